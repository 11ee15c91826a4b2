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

Figures from the schematic (no layout exists), 2026-12-20. The closed-loop run is
`make loop` at tt (`build/loop/tt`); the line runs are the `line` bench at each
corner; the leaf figures come from the leaf benches at tt.

| Row of the specification | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| lowest frequency covered | at most 1600 MHz | 1193 MHz | 1127 MHz | 1207 MHz | schematic, `line` bench |
| highest frequency covered | at least 2400 MHz | 3956 MHz | 3217 MHz | 4366 MHz | schematic, `line` bench |
| least band overlap | at least 20% | 75.0% | 67.4% | 78.2% | schematic, `line` bench |
| closed loop reaches and holds lock | locked | locked 150 ns after the last register write, held 64 cycles | not run | not run | schematic, `loop` bench (ss: over its 30-minute budget; ff: time step too small) |
| static phase error of tap 8 | at most 5 ps | 0.77 ps | not run | not run | schematic, `loop` bench, mean over the 64-cycle hold |
| power at 2 GHz | at most 2 mW | 0.66 mW | | | schematic transistors (0.44 mW) plus a Liberty estimate of the logic (0.21 mW), `loop` bench |
| interpolated phase spacing error at 2 GHz | at most 4 ps (ss, with mismatch) | 2.35 ps | 1.04 ps | | schematic, `ldv_pi` bench without mismatch; the mismatch bench is not built |
| Vernier step (stretch, 3 to 5 ps) | | 4.17 ps | 6.86 ps | 2.49 ps | schematic, `ldv_vdtc` bench |

Other figures of the plan:

| Figure | Plan | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| longest line delay D | under 1000 ps | 838 ps | 888 ps | 828 ps | schematic, `line` bench |
| shortest line delay D | 375 ps or less | 253 ps | 311 ps | 229 ps | schematic, `line` bench |
| DAC step at band 8 | 0.3 to 0.7 ps | 0.715 ps | 0.618 ps | 0.797 ps | schematic, `line` bench (mean over the code range) |
| tap 0 / tap 8 rise, 20 to 80% | equal | 22.6 / 22.9 ps | 30.0 / 30.2 ps | 19.8 / 20.3 ps | schematic, `line` bench |
| settling from the preset error | | 71 ns to within 1 ps of the final error | | | schematic, `loop` bench |
| loop bench run time | 30 minutes | 108 minutes, run beside other benches (the 20-cycle slice projected 95 minutes for 520 cycles) | | | `loop` bench |

With every wire load doubled, the `line` bench at tt gives 1118 to 3816 MHz and
70.0% overlap.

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
`signoff run signoff/ledvern.toml` whole, and prints `signoff/pending`. A whole
CI run took 109 minutes on an 8-core machine, almost all of it the closed loop
at tt, so it is well over the 30-minute aim.

## Benches

| Target | What it runs |
|---|---|
| `make bench-ldv_stage` (one per leaf, also `bench-detector`, `bench-cosim_smoke`) | a plain ngspice deck at `CORNER` (default tt) that shows one leaf working into its real next stage |
| `make line CORNER=ss` | the band tuning curves at the DAC's ends, with `doc/plots/tuning_ss.png` |
| `make loop CORNER=tt` | the closed loop on transistors with the logic through d_cosim |
| `make signoff` | the whole sign-off configuration |

The closed loop starts at power-up from preset codes written through the
register port, about 10 ps late in the open line (13.5 ps in the loaded closed
loop), in the tracking gear with a lock count of 8. It first times a short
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
