# Ledvern

Ledvern is a multiphase delay-locked loop on the ASAP7 predictive kit that gives
the time-to-digital converter of a digital PLL its time base. It locks a line of
eight current-starved stages to one period of a 1.6 to 2.4 GHz oscillator clock,
gives eight taps T/8 apart and two current-mode interpolated clocks of 32 phases
each, and locks fast and relocks from standby faster still. Its detector is a
Vernier delta-sigma time detector: a Vernier DTC swaps the paths of tap 0 and
tap 8 on the fed-back bit, so the feedback step is the difference of two delays
(about 4 ps), and a PFD, charge pump, two integrators and a clocked comparator
shape the error in second order. Logic at a quarter of the input rate searches
the band, filters the decimated bit stream and drives the fine current DAC.

```
 clk_in -[inbuf]-[stage0]- tap0 -[stage1]- tap1 - ... -[stage8]- tap8 -[dummy stage]
                   |         |               |                  |
                   |      tapbuf0 ...     tapbuf1 ...        tapbuf8     (one per tap, equal loads)
                   |         |  outbuf ph0, pi inputs, sampler / detector clock / dummy
                   |         +---> Vernier DTC <----------------+
  clk_cmp = inbuf out          select latched on tap 6, PFD armed on tap 4
  inverted                         |  ^ dout
                   PFD (delayed reset) -> CP -> int1 -> int2 -> comparator (weighted sum, on clk_cmp)
                                                                  |
                                 deserializer 1:4, divide by 4 ---+--> dsm[3:0], clk4 --> logic
  samplers: taps 2, 4, 6 on tap 1 --> logic
  logic (clk4, pclk): sequencer, SAR band search, decimating filter with two gears, lock,
                      standby, registers --> band[3:0], dac[7:0], pi codes, gates
  taps 0..7 --> two interpolators (8:1 select, 4 weights) --> outbuf --> pia, pib
```

## Results

RESULTS_TABLE

Rows that are not met, and every part of the specification that is not built
yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Getting started

You need the machine's ASAP7 kit under `$PDK_ROOT`, ngspice with OSDI, Icarus
Verilog, Yosys and the sign-off command `signoff`. The project treats `signoff`
as a required tool: only its last line, `SIGNOFF PASS`, means signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine:

```
make loop     # installs the Python packages, builds the logic, runs the closed loop at tt
              # and writes doc/plots/lock_transient.png
make test     # installs the Python packages, builds the logic, runs the tests and every leaf bench
```

CI (`.ci/run`) installs what it uses, runs `make test`, then
`signoff run signoff/ledvern.toml` whole, and prints `signoff/pending`.

## Benches

| Target | What it runs |
|---|---|
| `make bench-ldv_stage` (one per leaf, also `bench-detector`, `bench-cosim_smoke`) | a plain ngspice deck at `CORNER` (default tt) that shows one leaf working into its real next stage |
| `make line CORNER=ss` | the band tuning curves at the DAC's ends, with `doc/plots/tuning_ss.png` |
| `make loop CORNER=tt` | the closed loop on transistors with the logic through d_cosim |
| `make signoff` | the whole sign-off configuration |

The closed loop starts from preset codes written through the register port,
10 ps late, in the tracking gear with a lock count of 8. It first times a short
slice and prints the projected minutes, then runs until lock has been held for
64 input cycles. Every leaf is a hand-written SPICE subcircuit under `ip/`, with
the reason for each size beside the device. The files under `ip/hier/` only
instantiate leaves. The logic is SystemVerilog under `rtl/`.

## Documents

- `doc/datasheet.rst`: ports, start-up, modes and registers.
- `doc/design_review.rst`: the review of the plan and what covers each finding.
- `doc/failures.rst`: design failures met while building, with cause and fix.

The detector follows "A Vernier-type delta-sigma time-to-digital converter"
(conference paper, in Japanese), sections 2 and 3. Background on TDC figures is
from S. Henzler, "Time-to-Digital Converters", Springer, 2010, chapters 3 and 4.4.
