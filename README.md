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

Nothing is drawn, so every figure comes from the schematic or from the
phase-domain model fitted to it. Each figure names the bench and commit of the
run that made it; the full list of CI's figures is `build/signoff/ledvern/spec/table.md`
after `signoff run`. Rows that are not built, and rows not yet met, are listed
with their reasons in `signoff/pending`, which CI prints.

Each cell gives the figure at wire_scale 1 with its margin to the limit as a
share of the limit (negative where the limit is missed). Every figure comes from
the CI run of commit 6584b93, on a clean clone, whose circuits, logic, model and
benches are those of commit 8dfce81 (`doc/runs.rst`, "CI run of commit 6584b93").
The model rows come from the model that the blocks bench fits at each corner in
that run, which is what sign-off judges.

| Row of the specification | Limit | tt | ss | ff | ss_cold | Source |
|---|---|---|---|---|---|---|
| lowest frequency covered | at most 1600 MHz | 1137 MHz (29%) | 1061 MHz (34%) | 1150 MHz (28%) | 1030 MHz (36%) | schematic, `line` bench |
| highest frequency covered | at least 2400 MHz | 3475 MHz (45%) | 2813 MHz (17%) | 3799 MHz (58%) | 3061 MHz (28%) | as above |
| least band overlap | at least 20% | 77.7% (288%) | 67.9% (240%) | 81.7% (309%) | 73.5% (267%) | as above |
| cold lock, worst input | at most 1500 ns | 502 ns (67%) | 472 ns (69%) | 509 ns (66%) | 473 ns (68%) | model fitted by the `blocks` bench |
| relock from standby, codes within 16 of each DAC end and mid code | at most 100 ns | 42.34 ns (58%) | 55.43 ns (45%) | 84.74 ns (15%) | 38.08 ns (62%) | as above; the datasheet's Relock table gives 33.69, 42.51, 24.89 and 39.95 ns on the committed parameters, fitted at commit b3a5bef on 24-cycle saturation segments before the samplers moved to line-stage taps (`python3 -m model.figures`, commits 0daac33 and 8dfce81) |
| harmonic locks from presets | none | 0 | 0 | 0 | 0 | as above |
| bandwidth over update rate | at most 0.1 | 0.0440 (56%) | 0.0269 (73%) | 0.0664 (34%) | 0.0288 (71%) | as above |
| tau_v in the detector's loop | | 3.78 ps | 3.93 ps | 3.39 ps | 4.47 ps | schematic, linear detector deck of the `blocks` bench at 1.5 ps |
| Vernier step (stretch) | 3 to 5 ps | 3.64 ps (21%) | 3.91 ps (22%) | 3.13 ps (4%) | 4.38 ps (12%) | schematic, DTC deck of the `blocks` bench |
| Vernier step over ten mismatch seeds | 3 to 5 ps | | 3.42 to 4.27 ps (14%) | | 3.89 to 4.92 ps (2%) | schematic, `detector_mismatch` bench |
| detector path offset over ten seeds (stretch) | within 1.5 ps | | +1.38 ps (8%), 0.85 ps rms | | -1.10 ps (27%), 0.72 ps rms | as above |
| DAC backward steps over ten seeds | none | | 92 | | 192 | schematic, `dac` bench on the binary DAC (`signoff/pending`) |
| DAC worst DNL over ten seeds | at least -1 LSB | | -10.2 LSB | | -16.8 LSB | as above |
| closed loop locks (two runs) | locked | locked | locked | locked | locked | schematic, `loop` bench: settling run, hold cases and both transistor cases |
| static phase error of tap 8 | at most 5 ps | 1.972 ps (61%) | 1.865 ps (63%) | 0.529 ps (89%) | 2.309 ps (54%) | schematic, `loop` bench; upper bound: hold cases at the codes where the behavioural settling run locks, not at the transistor loop's own zero, or that run's own hold where it is worse (`wire1_static_phase_behavioural`) |
| static phase error with threshold mismatch, ten seeds | at most 5 ps | | 3.13 ps (37%) | | | schematic, `loop` bench at ss with the detector path over seeds 1 to 10 |
| model against the settling run | at most 20% | 15.3% (24%) | 5.3% (73%) | 28.4% (-42%) | 12.2% (39%) | model and schematic, `loop` bench (`signoff/pending`) |
| power at 2 GHz | at most 2 mW | 0.67 mW (67%) | | | | schematic, transistor cases of the tt `loop` bench, with a Liberty estimate of the logic |
| logic bench failures | none | 1 of 115 cases (missed: tracking_response_0.1, `signoff/pending`) | | | | `logic` bench, on the committed model parameters of commit b3a5bef |
| calibration failure cases | at least 1 | 6 | | | | as above |
| unknown logic outputs after reset | none | 0 | | | | as above |
| harmonic locks in the logic bench | none | 0 | | | | as above |

At wire_scale 2 (every wire load doubled, the stand-in for layout) the same run
gives 1069, 1000, 1080 and 970 MHz for the lowest frequency, 3367, 2720, 3699 and
2963 MHz for the highest and 73.3, 62.1, 77.4 and 68.6% of band overlap at tt, ss,
ff and ss_cold. There the loop bench holds the whole transistor deck at the codes
either side of D = T and interpolates the tap 8 error to a ones density of one
half: 0.006, 0.023, 0.189 and 0.037 ps of static phase error, and 0.68 mW at tt.
The model that the blocks bench fits at that wire load gives cold lock 487, 476 and
486 ns, and relock 39.67, 59.95 and 97.97 ns, at tt, ss and ff; at ff the relock
leaves 2% of the 100 ns row. At ss_cold the detector's fit fails, so the model rows
lack that corner (`blocks_ss_wire2x`).

Rows with no figure here (jitter, interpolated spacing, interpolator glitches, the
logic's flow) are not built yet and are listed in `signoff/pending`.

Every simulation loads the kit's BSIM-CMG rebuilt with a Newton step clamp. `make model`
builds it into `build/model` with `scripts/clamped_model.py`, and the sign-off configuration
names it in its `[spice]` table. The benches take the build from there, so a bench you run by
hand loads the same file as sign-off. To compare with another build, set `LEDVERN_OSDI` to it
outside sign-off. Sign-off ignores that variable.

The kit's own build has no Newton limiting. Transients on it stop with a time step too small
at -40 C, and the bias leaf's start-up stops even at tt. The clamp keeps each Newton iterate of
Vgs and Vds within 0.3 V of the last one. It is left out at the first load of each transient,
because ngspice keeps that load's charges as the charges at time zero. On every leaf bench at
tt the rebuilt model gives the kit's figures within 0.1%, apart from standby currents of a few
nanoamperes and figures near zero (`doc/runs.rst`, "Model build against the kit's").

The devices' charges are far below ngspice's default chgtol, so the time step never
shrinks at an edge and the maximum step sets the timing of every edge. At 3 ps the ff
detector deck read twice its step, and at 6 ps the settling run read a 3 ps step at the
detector's inputs as 0.5 ps. The detector decks therefore run at 1.5 ps and the loop
bench at 2 ps (Design failures, "Detector edges and pulses at a coarse time step").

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

CI (`.ci/run`) installs what it uses, builds the model, runs `make test`, then
`signoff run signoff/ledvern.toml` whole, prints `signoff/pending` and each
bench's minutes and core-minutes at each operating point, and its own total of
core-minutes; a run that did not end (one stopped at its time limit) is marked
so. Every bench makes its own block measurements, and no bench reads another's
results. The line and blocks benches lower their scheduling priority, and so do
the loop bench's transistor cases, so that the loop bench's chain of runs, the
longest, keeps its cores. On a clean clone of commit 6584b93 CI took 58 minutes
and 404.5 core-minutes on this 8-core machine (3 for `make test`, 54 for
sign-off) and ended SIGNOFF OPEN.

## Benches

| Target | What it runs |
|---|---|
| `make bench-ldv_stage` (one per leaf, also `bench-cosim_smoke`) | a plain ngspice deck at `CORNER` (default tt) that shows one leaf working between its real neighbours |
| `make pfd-sweep` | the PFD and pump at ff and ss_cold with x8 swept from -10 to +10 ps around x0, printing the transfer's slope near zero, its departure from a line and the shortest pulses (under a minute, in CI) |
| `make detector CORNER=ss` | the detector between its real neighbours, clk_cmp through the input buffer at 45% and 55% duty (30 to 40 minutes, outside CI) |
| `make line CORNER=ss` | the band tuning curves at the DAC's ends, with `doc/plots/tuning_ss.png` |
| `python3 benches/dac.py --corner ss_cold` | the bias and the DAC at DC over all 256 codes, nominal and over ten seeds of threshold mismatch, printing backward steps, worst DNL, gain spread and the largest gain over 8 codes (about 2 minutes) |
| `python3 benches/blocks.py --corner ss` | the line, tap loads, DTC, detector (linear, saturation and ramp decks) and sampler measurements, and the model's cold lock, relock, harmonic presets and gear bandwidths (`--detector-only` stops after the detector's fit) |
| `python3 benches/detector_mismatch.py --corner ss` | tap buffers 0 and 8 with the DTC's unswapped stages, and the DTC deck, over seeds 1 to 10 of threshold mismatch, printing the path offset (worst and rms) and the spread of tau_v (about 3 minutes on two cores) |
| `make loop CORNER=tt` | the blocks measurements, then the settling run with its small step, the two hold cases and the two transistor cases, and the model's comparison (at ss also the detector path over ten mismatch seeds) |
| `make loop-full CORNER=ss` | the whole transistor loop from the preset codes until lock is held (one to two hours, outside CI) |
| `python3 benches/logic/logic_bench.py` | the logic in Icarus under cocotb, closed around the model |
| `make signoff` | the whole sign-off configuration |

The settling run keeps the feedback path on transistors (input buffer, bias,
the tap buffers of taps 0, 1, 2, 4, 6 and 8, samplers, detector and
deserializer) with the logic through d_cosim, the transistor DAC on vbn, and a
behavioural line fitted to the transistor line the same bench measures: D at
three codes of the lock band, run at the loop's period without a break so that
the DAC replica sits at its level under switching, the DAC's lag and kick behind
a code step, and the tap edges of the lock band's own run. The behavioural line
is run alone first and its polynomial corrected until it realizes the measured D
within 0.05 ps. The input clock runs from the start, and the run starts in the
acquisition gear twice tau_v late when the detector leaves reset on a clk4 edge.
Once lock has been held for 64 input cycles, D steps by -tau_v/2 and the run goes
on for 48 clk4 words.

tau_v is the detector's own step, regressed on the blocks bench's linear
detector deck. The DTC deck's step serves the Vernier step row alone. The model's
detector has a leaking first integrator and a clipped second one, fitted to a
saturation deck of 64-cycle segments at plus and minus 2 tau_v and to a ramp deck.
Where no segment shows integrator 2's clip, the model takes it without one and the
log says so.

The whole transistor deck then runs four short cases beside the settling run's
hold. Two hold cases in the tracking gear, at the two codes that the hold visits
most, give the transistor line's error at each, and their errors weighted by the
hold's share at each give a second static phase figure. The static phase error is
the worse of that and the settling run's own mean over its hold. The late and early
cases start tau_v/2 either side of the zero found between the two hold cases, and
each must count its ones on the right side of half and move the DAC the right way
on a word whose decisions all follow the detector's release.

At ss the bench also runs the detector path (tap buffers 0 and 8 with the DTC's
unswapped stages) over seeds 1 to 10 of threshold mismatch beside the settling run,
and prints static_phase_mismatch_ps, the worst over the seeds of the loop's signed
static phase error less that seed's path offset (a slower tap 8 path settles tap 8
early). The chopped detector is not built, because this figure meets the 5 ps row
with the matched path.

At doubled wire loads no row reads lock or the model, so the bench skips the
detector decks, the model and the settling run. It measures the line and the lock
band at the loop's period at that wire load, holds the whole transistor deck in the
tracking gear at the codes either side of D = T, and interpolates the tap 8 error to
where the ones density is one half. It says in its log which form it ran, and gives
the power from the same hold cases.

model_error_pct is the largest of four comparisons with the model: the recovery
from the preset, on 16-cycle means of the tap 8 error, and three parts of the small
step. Those are the tracking gear's filter state (the code plus its residue over
1024) over 48 words from the step, its settling time and its overshoot, with the
model started from the settling run's own logic state read from its VCD. The
model's logic takes each word of decisions as ldv_des4 hands it over, the decisions
at the second to fifth comparator clocks before the clk4 edge. The records of long
runs are in `doc/runs.rst`.

## Documents

- `doc/datasheet.rst`: ports, start-up, modes and registers.
- `doc/design_review.rst`: the review of the plan and what covers each finding.
- `doc/failures.rst`: design failures met while building, with cause and fix.
- `doc/runs.rst`: runs too long for CI, with their commands and results.

The detector follows "A Vernier-type delta-sigma time-to-digital converter"
(conference paper, in Japanese), sections 2 and 3. Background on TDC figures is
from S. Henzler, "Time-to-Digital Converters", Springer, 2010, chapters 3 and 4.4.
