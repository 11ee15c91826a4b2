Design failures
===============

Each entry is a failure met while building Ledvern, with its cause and the fix.

Deserializer stand-in divided by twelve
---------------------------------------

The first closed loop with behavioural stand-ins ran its logic clock at a sixth
of the expected rate. The XSPICE flip-flops and bridges default to 1 ns of
output delay, so the divide-by-four ring could not keep up with a 2 GHz clock.
Every XSPICE model in the stand-ins now sets its delays (1 to 30 ps).

First register write lost after reset
-------------------------------------

The loop bench wrote the band preset 1 ns after rst_n rose, while the pclk
reset synchronizer still held the register block in reset, so the band stayed
at its reset value. The bench now starts writing 5 ns after rst_n rises. The
datasheet asks for three pclk cycles after reset before the first write.

Tracking limit cycle from integrator wind-up
--------------------------------------------

With stand-ins, the tracking gear crossed the lock point by 12 DAC codes and
swung back past its start. While the detector is saturated both integrators
sit against their rails, and after the error crosses zero they need about 60
input cycles to unwind, during which the bit stream keeps the old sign. The
logic now clears the integrators (det_rst for one clk4 cycle) after every
saturated tracking update, and counts no update until the 32-bit history has
refilled.

Stand-in PFD quantized to the time step
---------------------------------------

The XSPICE PFD stand-in took its input edges at the analog time points, so two
edges within one 2 ps step gave equal pulses and the integrators never moved.
Stand-in runs use a maximum step of 0.5 ps. The transistor PFD does not have
this limit.

Stand-in limit cycle from a small Vernier step
----------------------------------------------

The stand-in loop then swung between two DAC codes 8 apart, each update
saturated. The stand-in DTC's RC delays gave a Vernier step of about 1.2 ps
after the thresholds, so the saturated step of 8 codes (4.4 ps) jumped across
the whole linear range. The stand-in delays were set for a step near 4 ps.
The saturated step of the logic (twice the full-scale proportional step) stays
below twice the transistor detector's step at the DAC gains of the line bench.

Saturated words read from the detector reset
--------------------------------------------

After the integrator clear, the first deserialized words still held bits
decided while the integrators were in reset, so a small error read as
saturated and stepped the DAC the wrong way. The logic now takes a saturated
word only two clk4 cycles after the 16 bits since the clear are in.

Operating point of the whole deck
---------------------------------

The closed-loop deck with transistor leaves found no operating point at tt
(gmin and source stepping both failed), and neither did the open-line deck
with the transistor bias and the stand-in stages. The loop deck now starts at
power-up: the supplies ramp from zero over 1 ns and the transient starts from
zero with no operating point. The bias then needs about 10 ns to come up,
which the 16-cycle bias settle of the sequencer covers.

Convergence at large time steps
-------------------------------

With a maximum step of 5 ps or more the open-line deck stopped with a time step
too small at the bias reference node, while the same deck without the bias ran.
The bias alone ran at 5 ps. The whole loop deck at 5 ps stopped the same way
6 ns into the run once the final detector cells were in, and the detector bench
at ff fails from 4 ps up. The line bench keeps a 2 ps maximum step, and the
loop deck runs at T/170, never more than 3 ps.

DTC multiplexers without a DC path
----------------------------------

The first DTC used tri-state multiplexers. An idle stack left a node with no DC
path, and the operating point at ff failed. The four multiplexers are now
transmission gates, which also make the two paths the same circuit apart from
the long element's capacitor.

PFD flop set again after a short reset
--------------------------------------

With a short reset pulse a PFD flop could set again from its master. The
masters are now pulled low directly by the reset as well as the slaves.

Comparator hysteresis and slow falling decisions
------------------------------------------------

Loading the StrongARM decision nodes directly with the hold latch gave a few mV
of hysteresis, and a NOR hold latch made falling decisions take 120 ps at ss,
too close to the tap 6 select edge. Inverters now buffer the decision nodes,
and each side of the hold latch is driven by one device in each direction, so
both decisions are equally fast.

Vernier step follows the gate delay
-----------------------------------

The Vernier step of the DTC was 4.2 ps at tt but 2.5 ps at ff and 6.9 ps at ss
(DTC bench), because its two elements were plain inverters that differ by
0.4 fF. The elements are now starved from vbn and vbp, so the step follows the
bias current rather than the gate delay: 3.97 ps at tt, 4.29 ps at ss and
3.55 ps at ff (DTC bench driven through ``ldv_tapbuf``).

Time step too small at -40 C
----------------------------

At ff (-40 C) transients stopped with a time step too small "at vbn" or "at
iref", and the ``ldv_pi`` operating point failed. The named node is only the
first unknown of the matrix. The cause is the kit's compiled BSIM-CMG, whose
Verilog-A has no Newton limiting: across a fast edge a Newton update overshoots
to hundreds of volts, the gate tunnelling current reaches 1e36 A, and ngspice
never recovers. Solver options (KLU, gear, itl4, rshunt, cshunt, the tolerances)
do not help. On the kit's build the ``ldv_bias`` bench also stops at tt, 3.85 ns
into its start-up, and ``ldv_bias``, ``ldv_stage`` and ``ldv_pi`` fail at ff and
ss_cold (leaf benches, commits 325b2a8 and 3ffe569).

``scripts/clamped_model.py`` rebuilds the kit's Verilog-A with a $limit on
V(gi,si) and V(di,si) that keeps each Newton iterate within 0.3 V of the last.
Its first form made the ``ldv_stage`` delays 0.6 to 1.0% longer than the kit's
build at tt (band 0 rise 36.20 against 35.97 ps) at any step and tolerance
(design review, DR39). The clamp acted on the first load of each transient as
well. ngspice's OSDI loader keeps the charges of that load as the charges at
time zero, and the clamp's old value there is a state slot that still holds
zero, so every device with more than 0.3 V on its gate or drain was charged as
if it had 0.3 V. In the stage bench vsn fell by 7 mV and vsp rose by 11 mV
within 10 ps and took about 1 ns to recover, inside the window where the delays
are read. A clamp of 100 V, and a clamp on Vds alone, gave the kit's delays to
every printed digit, and a clamp on Vgs alone gave the whole difference.

The clamp now passes the value through when analysis("ic") is true, which
ngspice sets for that first load alone. The rebuilt model then gives the kit's
figures on every leaf bench at tt within 0.1%, apart from standby currents of a
few nanoamperes and figures near zero (runs record, "Model build against the
kit's"). ``tests/test_model_build.py`` holds a gate at the supply through 1 Mohm
and fails a build whose first load is clamped. The loader also hands the clamp a
stale old value at the first iteration of every time point. That changes only
the iterates, and in a trace of ``ldv_stage`` no time point ended on a clamped
load. Every figure recorded before commit 325b2a8 was made on the first form.

Acquisition gear over a tenth of its update rate
------------------------------------------------

The acquisition gear stepped 2 codes on every unbalanced word. Inside the
detector's linear range the dither turns that sign decision into a linear
gain of about 1.1 at tt, a bandwidth of 0.27 of the clk4 rate (blocks bench at
tt and ss, model). A one-code step still gave 0.26 at the largest DAC gain, and
half a code gave 0.23 at ff, where 1.25 ps a code (bands 10 to 15 near the
bottom of the DAC at 1.6 GHz) over a tau_v of 3.55 ps makes a linearized K of
0.35. A word of one or three ones now moves a quarter code in bands 8 to 15 and
half a code in bands 0 to 7, counted in quarters for each direction, while words
of no or four ones keep the 2-code slew. The model on the committed parameter
files gives 0.062 at tt, 0.043 at ss and 0.065 at ff, where the tracking gear is
now the larger. Each acquisition run starts its counts at half a code, so the
first update from a start at tau_v/2 still comes with the second fresh word and
the transistor cycles of the loop bench keep their 16 input cycles.

Transistor case at ff off the fitted line (open)
------------------------------------------------

At ff the settling run locked and held DAC 119 to 120 with +0.52 ps, but the
early transistor case, started 2 codes above DAC 119, read a tap 8 error of
-0.18 ps over its first four cycles where the fitted line gives about -1.4 ps,
and held 7 ones in 16 with no DAC update; the late case read +2.96 ps and passed
(loop bench, ff, commit 69d0764). The whole transistor deck therefore reads
about 1.2 ps later than the behavioural line at the same code, and the whole
transistor loop at ff locked at DAC 121 (commit 744d0f7), where the settling
runs hold 119 to 120. The fitted line carries the output buffers and
interpolators as fixed 0.67 fF loads measured at tt, which is one candidate for
the difference.

The case deck of that run at DAC 121, cut at 8 ns with the tap nodes and the
bias saved, gives D = 624.74 to 624.85 ps from 3.8 to 7 ns, and the chord of the
band run between its codes 114 and 130 gives 624.80 ps there; vbn and vbp hold
their band-run levels to 0.1 mV. So the transistor line in the whole deck, with
its real output buffers and interpolators, has the band run's D, and the load is
not the cause. The band run measured codes 104, 114 and 130, picked on edges
alone, which run 0.7% short of D at the loop's period at band 8, so lock (120.2)
fell 6 codes above the middle code, and the quadratic through the three codes
gives 624.28 ps at DAC 121, 0.5 ps short of the chord and the whole deck. The
settling run locks where that quadratic gives D = T. The lock band and its codes
were then picked on the line points scaled by the ratio of D at the loop's
period to D of an edge alone, both at band 8 and mid code (1.00089 at tt,
0.99059 at ss, 1.00615 at ff), so that the middle code would fall on lock. At ff
that gave codes 107, 118 and 134 and lock at 120.1, the same within 0.1 code,
and the early case at DAC 121 again read -0.18 ps, 6 ones and no update; at ss
it moved the codes the wrong way (band 3 is built from the bank's bits, whose
sum runs long where band 8 runs short), so a second band run was needed. The
scaling was taken out again.

Both band runs at ff disagree by 0.45 ps at DAC 118 (627.14 ps measured, 627.59
ps on the earlier run's chord), so the band run's D carries a few tenths of a
picosecond of its own. The case deck at DAC 121 reads -0.2 to -0.3 ps at the
tap nodes and -0.03 ps at the tap buffers, so the buffers add +0.17 ps there,
against -0.08 to +0.01 ps in the settling runs at ff; the settling runs at ff
hold +0.5 to +0.76 ps at the buffers over their hold, where the whole transistor
loop held -0.04 ps. At tt too the cases lean the same way (late case +3.00 ps,
early case -0.93 ps, both passing), so the whole transistor deck runs about 1 ps
later than the settling run at the code where the settling run locks.

A third attempt calibrated the behavioural line at the detector's inputs: the
band run also saved aux 0 and aux 8, the calibration run put tap buffers 0 and 8
on transistors behind the behavioural line, and the residual became the line's
D plus its buffers' offset less the measured D plus the transistor line's
offset. The transistor line's offsets came out at -1.04, +0.12 and -0.64 ps at
tt and -0.09, -1.34 and +2.19 ps at ff, against +0.04 to +0.11 ps behind the
behavioural line, so the calibration tilted the polynomial by up to 1.4 ps. Each
code's last tap 8 edge pairs with the next code's first tap 0 edge, which the
code change moves, and whether that pair falls inside the window differs
between the tap nodes and the buffers, 20 ps later. Even read cleanly, the whole
transistor deck's +0.17 ps against the settling runs' -0.08 to +0.01 ps is too
small for the 1 to 1.4 ps, so the attempt was taken out rather than mended.

What is left is the band run's own scatter (0.45 ps at DAC 118 between two runs,
0.5 to 0.65 ps between the quadratic and the whole deck at DAC 121) and the
settling run's mean error over its hold (+0.5 to +0.76 ps at ff, where the whole
transistor loop held -0.04 ps). A longer settle of each band code than 5 ns
(the bias bench's vbn settles to 10 mV in 8.1 ns) is the next thing to try; it
adds to the loop bench's chain, which is already near its limit.

Model rings at ff (open)
------------------------

At ff the model, started from the settling run's preset, swings between -2.7
and +3.2 ps from 15 to 35 ns and holds no lock in the span, where the settling
run settles inside 2 ps (54.6%, loop bench, ff, commit 69d0764), and it rang the
same way against the whole transistor loop (49.0%, commit 744d0f7). At tt and ss
it stays within 10 to 13%. The model takes the DTC deck's step of 3.55 ps as
tau_v at ff, while the detector deck's own slope reads 6.4 ps in every ff run, so
the model's detector gain may be nearly twice the circuit's there.

Two attempts were run on the model alone against the ff settling run of the CI
run of commit d8c188c (57.99% there), with its parameters and band rows. With
tau_v at 1.3 times the DTC step (4.62 ps) the figure stays at 57.7%; at 1.6 and
1.8 times (5.68 and 6.39 ps) it falls to 34.0%, the model then holding -0.7 ps
from 15 ns where the run holds -0.6 to -0.9 ps, and the whole difference is in
the first 16-cycle window (run +3.53 ps, model +5.82 ps). There the run's DAC
first moves 2 input cycles after the detector's release and the model's 4
cycles later: the run's release falls inside a clk4 cycle and its first word
after it reads four ones, while the model's held detector alternates its bits.
Aligning the two records at their first DAC update as well gives 25.1% at 6.39
ps and 59.8% at the DTC step. Neither is taken into the bench: the detector
deck's slope scatters from 4.0 to 6.4 ps between runs at five bits a point, and
the alignment alone does not bring the figure under 20%.

A third attempt varied one measured parameter at a time on the model alone
against the ff settling run made outside CI with the 20 mV terms (53.6% there;
doc/runs.rst): the DAC kick at 0, 1.0 and 1.3 (84.4%, 55.8%, 54.7% against the
measured 1.58), the DAC lag at 0.5 and 2 ns (54.9%, 58.9% against 0.96 ns), the
second integrator's comparator weight at 0.1 and 0.5 (41.8%, 65.3% against
0.268) and the detector offset at zero (59.1%). Over tau_v at 1, 1.4 and 1.8
times the DTC step with that weight at 0.05 to 0.268, the least was 23.1%
(1.4 times, weight 0.1). No single measured parameter accounts for the ringing,
and the first 16-cycle window, where the run's first word after its release
reads four ones, stays the largest part.

Every run above had the settling run at a 6 ps step and the detector deck at 3 ps,
both of which misread the detector's edges at ff (Detector edges and pulses at a
coarse time step). At 1.5 ps the ff detector deck reads tau_v 3.73 ps, close to the
DTC step of 3.55 ps, and no longer twice it.

Line points read off the operating point
----------------------------------------

When the blocks measurements were split into three line runs side by side, the
first edge of the run that opens at band 8, DAC 128 came out 514.6 ps against
481.7 ps for the same point after the line had switched and rested (tt), and in
the old single run the first edge, band 0 at DAC 128, read 314.1 ps against 290.0
ps after a warm-up. Every stage of that first edge was about 4 ps slow and the
DAC's vsn dipped 12 mV under it, while every node voltage after a 1.2 ns rest
matched the operating point within 1 mV, so the cause is not a slow node and
is not found. The wrong point had bent the bank's interpolation: band 15 less
the sum of its bits' rises read +69.8 ps, and -1.0 ps once each line run opened
with six edges at its first point's band and code and a rest (blocks bench, tt).
The temperature sensitivity, read on the first edge, fell from -386 to -98 ppm a
kelvin at tt. With the bands 0 to 7 now read at 1.1 ps a code at ff, the half
code that the acquisition gear moved there put its bandwidth at 0.12 of its
update rate, over the tenth allowed (blocks bench, ff, model), so a word of one
or three ones now moves a quarter code in every band (0.062 at ff). Relock at ff
then took 56.3 ns, from band 9 near DAC 8 after a 10 C rise, which needs a band
step. The line bench still reads each band and DAC end as one edge from the
operating point; its D at tt was 10 to 14% longer than the blocks bench's
warmed points (CI run of commit 0dd8dc2).

With a quarter code in bands 0 to 7, the late transistor case at ss (tap 8 error
+1.14 ps over its first four cycles, 10 ones in 16) made no DAC update in its 16
cycles, because each acquisition run started its counts at half a code and the
case's words of three ones alternated with balanced ones (loop bench, ss, commit
09efa9d). Each run now starts its counts at three quarters of a code, so the
first fresh word of one or three ones moves the DAC, as half a code did in bands
0 to 7 before.

Relock stepped the band inside the lock window
----------------------------------------------

Relock at ss took 96 ns, and 124 ns with the parameters of a later blocks run
(model). After the wake the error was 3.6 ps (4.3 ps), inside the 5 ps
tolerance, and the gear walked the DAC to its end, where the tracking gear's
carried remainder asked for one more code and stepped the band. The band step is
set at mid code, so at a DAC end the new band was 10 to 12 ps away. A move inside
the detector's linear range now never passes a DAC end. In acquisition a word of
one or three ones that points past the end is read as balanced, and in tracking
an update inside the lock window is dropped there. Words of no or four ones,
saturated updates and updates outside the window still step the band. Relock at
ss is now 42 ns (34 ns with the later parameters, model). A loop whose lock point
lies just past a DAC end locks at the end with less than tau_v/2 of error.

Short-line pattern at 40% duty
------------------------------

At ss with the taps high for 40% of a period, tap 6 reads high at the rising
edge of tap 1 only when tap 8 is at least 3.7 ps late at 2.0 GHz, or 6.9 ps at
2.4 GHz. Near lock the samplers read a short line, the acquisition gear stepped
down on it while the detector asked for up, and presets at bands 0 and 1 with
the DAC at its top never locked (logic bench case harmonic_presets_ss, and the
model with the same duty). A short-line pattern now defers to the detector,
whose sign is right for any D between 0 and 2T. In tracking it returns the loop
to acquisition only once the last 16 detector bits are all early. A long-line
pattern keeps its priority in every gear, and the band search is unchanged.

Register words torn in the logic bench
--------------------------------------

About 2% of the cocotb bench's register writes carried a wrong word (0x47 for
7 after 64), because two data bits written in the same simulator instant lost
one change. Each bit now has its own scheduled change. The control word was
also written before the register port had left reset, so the band step was
lost; the bench now waits for the reset synchronizer.

DAC overshoot after a code step
-------------------------------

A first-order lag fitted to a code step missed an overshoot of about 20% one
cycle after the step (blocks bench at tt, step 128 to 144 at band 8), so the
behavioural line and the model moved too gently. Both now take a kick, the
share of the step that D takes at once, beside the lag.

Line delay depends on the edges before it
-----------------------------------------

At ss, band 15 code 0 gave 875 ps for an edge alone in the line but 732 ps for
an edge one period behind another. The DAC bias is kicked by every line edge.
The blocks bench reads each band and DAC end on an edge alone and the DAC step
at the loop's period.

Code step overshoot at ff
-------------------------

With the code step's lag searched over the span its edges can show, the ff step
(band 8, 128 to 144) took 1.158, 1.214, 1.044 and 1.008 of its size on the edges
after it and then decayed with 392 ps (blocks bench, ff, commit 035e3a8). A
single exponential from the code change reads that as a kick of 3.47, past the
limit of 3 that the fit, the behavioural line and the model's parameters held,
so the blocks bench failed at ff. The lag of 0.96 ns that earlier runs gave there
was the shortest of their search. The overshoot is real, so the largest kick is
now 5 in all three (commit a845d6a), and the ff parameters were written again.

Detector at ss_cold follows its second integrator alone
-------------------------------------------------------

At ss_cold the linear detector deck's decisions followed integrator 2 alone, whose
gain was 0.092 a cycle against 0.419 at tt, so they set no upper limit on its
comparator weight (blocks bench, ss_cold, commit 035e3a8). The second integrator's
input pair, both common-mode sense pairs and the pump's sense pair were lvt devices
with gates near vdd/2 over two-device tails. An lvt device there needs 0.300 V at
1.25 uA a fin, so the second integrator's tail kept 4 to 14 mV and the pump's sense
tail 33 mV. v1 stayed 0.07 to 0.14 V under vref. These eight devices are now slvt,
which keeps about 90 mV on both tails. Integrator 2 then reads 0.424 a cycle in the
linear deck (0.624 on the ldv_int2 bench), and the blocks bench fits at ss_cold
(commit b3a5bef). Making only the second integrator slvt gave 0.292 with a
comparator weight of 2.45, because v1 stayed low.

Tap buffers 0 and 8 pulled together at ff (open)
------------------------------------------------

At ff the early transistor case, two codes above the hold case's code, read
-0.18 ps where the hold case's zero (+0.42 ps at DAC 119) and the line's gain
give -1.50 ps, and made no DAC update in its 16 cycles (loop bench, ff, commit
93fb113). Over DAC 117 to 122 the whole deck's tap nodes read +4.04 to -1.27 ps
and the tap buffers' outputs to the detector +2.07 to -0.36 ps, so the buffers
pass about 0.46 of the line's error near lock. In copies of the case deck with
ph_en, pia_en and pib_en held low the buffers' difference is a constant +1.1 ps,
so the switching of the output buffers and interpolators on the tap buffers'
out nodes pulls the detector's edges together. The settling run has neither.
The fix belongs in tap buffers 0 and 8, whose path to the detector must not see
their out loads.

That run was at a 6 ps step, which misreads the detector's edges (Detector edges and
pulses at a coarse time step). At 2 ps, before the tap buffers changed, the ff hold
case read +0.134 ps at the tap buffers' outputs and +0.042 ps at the tap nodes, and
both transistor cases passed (loop bench, ff, commit 1ecc624). Every tap buffer now
takes aux straight from its tap, off the node that drives its out load.

Detector model fitted to a held saturation rang in the loop
-----------------------------------------------------------

With both integrators clipped and the clips fitted to the first opposite bit
after 24 cycles held at plus and minus 2 tau_v, the model followed the
saturation deck to 2 bits in 88 at tt (clips 46.2 and 349.4 ps), but from the
settling run's preset it slewed to DAC 162 where the transistor detector turned
at 158, and rang between -3.0 and +3.1 ps. The large step gave 40.95% at tt and
38.57% at ff (loop bench, commit 737770c and 18d195b). The circuit's integrator
1 leaks rather than clips, so a held saturation and the loop's slew, where dT
falls through tau_v to zero with the bits still saturated, leave it in different
states, and one hard clip cannot stand for both. Integrator 1 now leaks with a
rate regressed on the saturation deck's held cycles (0.030, 0.036 and 0.047 a
cycle at tt, ss and ff), integrator 2 alone clips, and its clip is fitted to a
ramp deck shaped like the loop's slew together with the saturation deck. The
large step against the same settling runs then gave 16.16% at tt and 9.28% at
ss (recomputed on the runs' files, commit 95739cb). A leak regressed on the
linear deck was tried first and failed, because that deck's integrator states
stay within 12 mV.

Detector fit at ff misses the ramp by two cycles
------------------------------------------------

At ff the clip fit puts the first opposite bit after the +2 tau_v ramp at cycle
28 where the circuit gives 30, outside the one cycle allowed, so the blocks bench
fails there and the loop bench runs without a model comparison (blocks bench,
ff, commit 95739cb). The pump's saturated steps are +20.3 and -18.6 ps a cycle,
3.0 and 2.7 times the linear deck's step, and the circuit recovers a cycle later
after the positive segments in both decks, while the model is symmetric apart
from its +0.07 ps offset. A large-signal pump step of each sign, regressed from
the saturated segments, is the next thing to try. The ff settling run also holds
+1.84 ps with cycle-to-cycle jumps of 4 to 5 ps over its hold, which no detector
of this family follows to within 26% (doc/runs.rst).

The PFD's pulse differences in the held segments are symmetric to about 1%
(+10.75 to +10.97 and -10.63 to -11.10 ps), so the sign difference arises after
them, and its cause in the pump was not found. The model now scales the pump's
pulse by a gain of its own sign in every cycle whose last two bits are equal. The
gains keep the ratio of the saturation deck's held steps, with their mean at 1
(1.0417 and 0.9583 at ff). Scaling beyond abs(dT) > tau_v, or by integrator 1's
state, or the dT part while held, each missed a segment by two cycles. Scaling
always fitted, but moved the linear-range offset by about 0.28 ps against the
deck's +0.066 ps. The fit now passes at every corner (blocks bench, commit
b3a5bef).

Tracking response at a tenth of the update rate (open)
------------------------------------------------------

On the tt parameters with the leaking first integrator (leak 0.030 a cycle,
integrator 2 clipped at 174.7 ps), the logic bench's tracking_response_0.1 case
measured a closed-loop gain of 0.011 at a tenth of the tracking gear's update
rate, where the linearized loop gives 0.226 (K 0.129), and failed; at a fiftieth
it measured 0.773 against 0.776 (logic bench, commit 5169812). The same case
passed on the clip-only parameters. The detector model alone still reads a
constant dT in its linear range to 0.001 of tau_v with the leak, so the loss is
in the loop's response to a fast modulation of tau_v / 4. The cause has not been
run down.
On the parameters with the pump gain of each sign (commit b3a5bef) it measures
0.056 against 0.224 (K 0.128), and 0.011 with the gains set to 1 (logic bench,
commit 72f4c4c and its merge with the relock rule of commit 2c2d2f5).

The case was run again with the modulation at other amplitudes on a scratch copy
(logic bench, response cases only, commit 5c9eb88, tt parameters of commit b3a5bef).
At a tenth of the update rate it measured 0.071, 0.053, 0.041, 0.047 and 0.277 at
0.15, 0.25, 0.30, 0.35 and 0.5 tau_v, against 0.224 to 0.225 linearized. At tau_v / 4
the DAC stayed at code 145 in 460 of the 490 samples and stepped to 144 in the rest,
where one code is 0.73 ps of D at that band. The linearized loop asks for a swing of
0.31 code there, which the tracking gear's one-code moves and its carried remainder
follow only on the occasional update, so the case reads the DAC's quantization rather
than the loop's linear transfer. The case is unchanged and still fails, as a listed
miss. A case at an amplitude where the quantization does not rule is not added in its
place.

Clock pulse lost in the line at ss_cold
---------------------------------------

At ss_cold (ss models, 0.665 V, -40 C) the blocks measurements stopped on a missing
point, band 15 at DAC 0 (loop bench, ss_cold, commit d3e22d4). The ends run holds the
input high for half a 2.4 GHz period, and at that band and code each stage passed the
rising edge about 116 ps after its input and the falling edge about 100 ps after, so
the 208 ps pulse shrank stage by stage and never reached tap 8. The line bench, which
sends one rising edge, gives 1013 ps there. An edge alone in a line run is now held
high for 0.4 ns, and the gap after it is 1.6 ns rather than 1.2 ns so that both edges
leave the line before the next change. With it every line point at ss_cold was read
(blocks bench, ss_cold). Edges at the loop's period keep half a period high. The
loop's band search at 2.4 GHz runs towards the short bands and does not reach band 15,
but a 2.4 GHz clock does not pass band 15 at DAC 0 at ss_cold, and the model takes
every edge to arrive.

Settling run started with kicked bias nodes
-------------------------------------------

The whole transistor deck started with uic from the bias voltages, but vdd was
not among the initial conditions, so it stepped from 0 V at the first time
point and the 100 fF and 200 fF decoupling to vdd kicked vsp to 0.96 V. The
line stayed stuck for about 10 ns (the first whole-loop run at ss lost its
first 12 ns this way). The initial conditions now hold vdd and the reference
node as well.

Behavioural stage that stood for two
------------------------------------

A behavioural stage with half the ramp current, standing for two stages
between fed-back taps, did not finish its ramp within half a period at 2 GHz,
so it crossed early and D read 40 to 70 ps short. The behavioural line keeps all
nine stages and leaves the unused taps inside.

Loop bench over its time limit (open)
-------------------------------------

The two-run loop bench does not finish inside the 25 minutes a bench run may
take here. Three attempts were made. The settling run with the whole feedback
path on transistors and the kit's model build cost 6 to 8 s an input cycle at a
3 ps maximum step (about 270 time points a cycle, half of them held to the
maximum step), and a run from 2.5 tau_v with a lock count of 4 needed about 300
cycles. Dropping the tap buffers of taps 3, 5 and 7 and raising the step to 6 ps
with the rebuilt model brought it to about 150 points a cycle, but the cost of a
point under a full machine stayed near 40 ms. A lock count of one, a preset at
twice tau_v and the two transistor cases side by side leave about 150 settling
cycles, so the bench still needs about 30 minutes: 5 for the blocks
measurements, 2 to 4 for the lock band, about 18 for the settling run and 5 for
the transistor cycles. The hold of 64 cycles and the tracking gear's 32-bit
refill set most of the settling cycles, and the detector and deserializer set
most of the cost of a point.

A fourth attempt cut the bench to 27 to 32 minutes on a machine running nine to
twelve simulations (commit ed86d21). The block measurements run side by side
(3.6 rather than 6.4 minutes alone), the three candidate lock bands are measured
side by side, the detector no longer starts wound up and the logic's outputs
come on time, so the settling run locks about 70 cycles after the detector's
release and ends after 113 to 153 cycles, two reversals before tracking cut the
acquisition, and the transistor cycles run beside the settling run's hold. On a
12.5 ns cut of the settling deck, a 12 ps maximum step took 37% more Newton
iterations than 6 ps and a looser Newton clamp saved 3%, so the cost of a cycle
stays near 7 s alone. In CI (commit 0dd8dc2) the bench reached its 25-minute
limit at every corner: sign-off's eight jobs at once stretched the block
measurements to 4 to 6 minutes and the lock band to about 6, the tt settling run
then took 13.4 minutes for 129 cycles and printed its static phase error at 24
minutes, and the transistor cycles beside its hold were still running.

A fifth attempt took the bench to 18 to 19 minutes with up to four other
simulations running (tt at commit 4188643, ss at 69d0764, doc/runs.rst). The
line is read in three runs side by side, the lock band is measured beside the
detector deck as soon as the line's points and the DTC step are in, and the
transistor cases leave reset after 2 ns of settling rather than 5 and end 17.5
cycles after their release, so they finish inside the settling run's 64-cycle
hold. A case begun at the code where the settling run locked now stands when
the run's mean code over the hold lies within a quarter of the cases' offset,
where before a one-code difference ran both cases again after the hold. On a
4 ns cut of the settling deck, keeping ngspice's truncation tolerance at 7 for
the d_cosim devices (xtrtol) saved 28% of the time but moved the tap 8 edges by
up to 4.3 ps, so the step control stays as it is.

In CI (commit c5a79c9) that form did worse: the three line runs, the samplers
and the DTC of each of the three loop benches and two blocks benches, with the
three line benches, put about 28 simulations on the 8 cores at the start (load
average 16). The line benches took 10 to 11 minutes (6.6 before), the loop
benches reached their settling runs 12 to 14 minutes in, and all three reached
the 25-minute limit during them; the logic bench, started 9 minutes in, reached
its own 10-minute limit. The line and blocks benches now run at niceness 5, so
that the loop benches, whose chain of runs is the longest, keep their cores,
and the loop bench measures only the chosen lock band in its first band pass
(its neighbours had not been needed in any run since the bank's points were
warmed).

In CI at commit a9f4708 the loop benches reached their settling runs 7 to 8
minutes in rather than 12 to 14, and the logic bench finished in 6.2 minutes,
but the settling runs then shared the cores with their own transistor cases and
the yielding benches (17 to 19 simulations), took 9 to 11 minutes to lock and
were still in their 64-cycle holds at the 25-minute limit, at every corner. The
benches' CPU time adds up to about 190 core-minutes, 24 minutes of the whole
machine, so no ordering fits every bench inside its limit. The settling deck is
where time can still come from: on its 4 ns cut it takes 592 time points a
nanosecond, against 188 for the whole transistor deck of the cases, because the
behavioural line's stages switch on tanh terms 20 mV (input) and 10 mV (rail
clamp) wide. Softer terms, with the calibration run that already trims the
line's D, are the next attempt; they have not been tried.

The next CI run, at commit eb54b9c with the same benches, reached the settling
runs 5.5 to 7 minutes in, and the loop bench finished in 22.0, 22.5 and 23.5
minutes at tt, ss and ff, so the same sources land on either side of the limit
from one run to the next. The CI run of commit 3a0177c (same benches) reached
the limit at all three corners. Its minutes table showed 18.4 to 20.6 minutes
for them, because the table took a run's end from the last write of its output;
it now marks a run without its closing line as one that did not end.

A sixth attempt cuts the work beside the loop bench rather than the loop
bench's own chain. The blocks bench made the same block measurements as the
loop bench at each corner, so about 27 core-minutes of CI were made twice. The
two benches now share them (ledvern.shared): whichever reaches a measurement
first makes it under a file lock, and the other takes its result and files. At
tt, with the blocks bench started beside the loop bench and no other load, the
blocks bench took 3.5 minutes and the loop bench 20.2 (commit d8c188c's sources;
settling run 141 cycles in 14.6 minutes, 6.23 s a cycle, lock 37 ns after the
detector's release where the run at commit 4188643 locked after 27 ns in band
8). The line bench alone takes 4.0 minutes of CPU and the blocks bench at
doubled wire loads 7.8, so the shorter benches now run at niceness 10, and the
loop bench's transistor cases at niceness 2 beside its own settling run. The
behavioural line's threshold and clamp terms were widened to 50 mV, which cut
the time points of the 4 ns cut of the settling deck by 9% and its time by 12%.

In CI at commit d8c188c the loop bench then finished in 19.9, 18.5 and 20.9
minutes at tt, ss and ff, and the whole CI run in 29 minutes (8 for make test,
20 for sign-off), SIGNOFF OPEN. But with the wider terms the ss settling run
held DAC 163 to 164 with -0.73 ps, 3 codes from where the measured band gives
D = T (160.4), and its late transistor case read +0.68 ps and 8 ones, a fail;
at ff the run held 120 to 121 with -0.54 ps and its late case failed the same
way. At commit eb54b9c, with the 20 mV and 10 mV terms, the ss run held 161 with
-0.04 ps and both cases passed. The calibration run still trimmed D at the
measured codes to within 0.05 ps, so the wider terms moved the loop's
equilibrium through something the calibration does not see; the cause was not
run down, and the terms are back at 20 mV and 10 mV. With them the ss run held
DAC 160 with +0.23 ps and both cases passed again (loop bench alone beside the
tt and ff runs, 24.2 minutes).

Looser step control was tried on the same 4 ns cut against a run at a quarter of
the maximum step. Over the last four cycles, aux 8 less aux 0 reads 8.8 to
9.1 ps in that run and 8.3 to 9.3 ps at the bench's settings. A reltol of 2e-3
cut the Newton iterations by 13% but read 9.3 to 10.0 ps, 0.7 ps late on
average. Keeping trtol at 2 for the d_cosim devices (xtrtol) cut 12% and read
7.7 to 9.9 ps. Both are left out, because the loop settles to a fraction of a
picosecond.

Line delay at the loop's period differs from single edges
---------------------------------------------------------

At the loop's period D near lock differs from the blocks bench's single-edge
points by 3 to 5% (16 ps longer at tt band 9, 20 ps shorter at ff band 14), and
neighbouring codes scatter by up to 9 ps at ff, because every edge kicks the DAC
bias and D now spans a period. The loop bench therefore measures the lock band at
the loop's period, moving its codes or the band until they bracket lock and the
preset, and fits the behavioural line to those points alone.

Settling run reads early at its start
-------------------------------------

From a preset 8 ps late at tt and ss the settling run first stepped the DAC 8
codes the wrong way, growing the error to 19 ps over 12 ns, then turned and
locked (loop bench, commit 67a00e5). The words of its first 16 cycles read early.
The co-simulation wrapper released the detector reset on the bench's fast
start-up clock, 0.3 ns before the input clock started. The line's settling edge
on tap 8 had set the PFD's down flop with no tap 0 edge to follow, so the first
integrator took a down pulse of about 300 ps as soon as it left reset and ran to
-0.55 V, and the second integrator followed (settling deck cut at 12.5 ns, tt,
integrator nodes saved). The wrapper now holds the detector in reset until clk4
takes over from the fast clock, so the detector leaves reset on a clk4 edge with
the input clock running, as it does in the product. The same cut deck then reads
late from its first word.

Transistor cases away from the behavioural line
-----------------------------------------------

At ss both transistor cases, started 3 codes (tau_v/2) either side of the settling
run's code, read 12 ones in 16 and the logic went back to the band search
(commit 67a00e5). Reading a case's last DAC code also counted that band search as
an update of the right sign; the bench now takes the first update and fails a case
whose band moved. The behavioural line realized D 1.6 to 3.3 ps longer than the
polynomial fitted to the measured band (the line alone at a 0.5 ps step, tt band 8
and ss band 2), which put the settling run's lock 2 to 7 codes from the measured
line's, and the cases that far from where the transistor line locks. The bench
now runs the behavioural line alone at the measured codes before the settling
run and takes the residual off its polynomial; the residual after one correction
is under 0.05 ps, and the tt settling run then held the code where the measured
band gives D = T (loop bench, tt, commit ec4658d).

Transistor cases stopped before the input clock
-----------------------------------------------

Both transistor cases at tt stopped on a time step too small at 2.40 ns, in the
quiet time between the register writes and the input clock, and again at 2.29 ns
when run at 80% of the step (loop bench, tt, commit ec4658d). An earlier case
stopped at 2.30 ns. Each stop came just after a breakpoint of pclk, which the
bench kept running until the input clock started. pclk now stops 20 cycles after
the last write, once the writes have been handed over to the clk4 side.

Static phase error carries the last acquisition code
----------------------------------------------------

Halving the settling run's maximum step at tt moved its static phase error from
+0.14 to -0.46 ps, over the 0.5 ps allowed for a step check (commit 67a00e5). The
two runs left acquisition 2 DAC codes apart and held there: at an error of 0.5 ps
the tracking gear's remainder reaches a whole code only about once in 11
updates, longer than the 64-cycle hold. With the detector released on a clk4
edge and the logic's outputs on time, the check at commit ed86d21 moved the
figure by 0.13 ps (-0.18 to -0.31 ps), both runs holding DAC 108 (doc/runs.rst).

Band search restarts in the whole transistor deck
-------------------------------------------------

In the whole transistor loop at ss (2.4 GHz, commit e65534f) the logic went back
to the band search six times in 169 ns and never locked, and the transistor
cycles at ss fell back to the search the same way. At ff (commit 569f317) the
whole loop went back to the search at 11 ns and had not locked after 252 ns, and
at ss again with commit f7d0b47 (search at 8.9 ns, no lock in 169 ns). A
transistor case at ss was run again with the sampler outputs saved (a deck that
the loop bench wrote on the sources of commit ec4658d). The samplers read the
lock pattern 0, 0, 1 in every cycle, but the logic had entered acquisition with
its pattern synchronizers holding a long line, which they had taken on the
bench's fast start-up clock from the samplers' initial state. The first clk4
edge then started the search. The co-simulation wrapper now presents the lock
pattern to the logic until clk4 takes over, as it presents the start codes to
the analog deck.

Logic outputs a nanosecond late
-------------------------------

Every output of the logic reached the analog deck 1.0 ns after the clk4 edge
that set it (settling run at tt, commit bdbc888), which is d_cosim's default
output delay. It put half a clk4 period of extra delay into the loop, where the
settling run overshot the model by a DAC step, and it held the DAC codes, band
and detector reset at zero for the first nanosecond of every run. The bench now
gives d_cosim a delay of 20 ps, for the logic's clock to output.

Preset read back late in the logic bench
----------------------------------------

With the model parameters regenerated at commit c8eda1e, the logic bench's case
writes_per_bit_delay read three presets of band 8, DAC 64 back as band 8, DAC 20.
A trace of that case alone, with the state and codes printed every clk4 cycle,
showed that after the preset of band 7, DAC 63 the acquisition gear ran the DAC
down to 0 and the logic stepped the band by itself to band 8, DAC 20, while the
next preset's control word still waited behind the band and DAC words for its
handover. The bench's preset waited for any band change, so it took the loop's
own and read its codes. The RTL was right. The bench now waits for the clk4 load
of the preset's own control word and then for the band change it starts, and a
wait that runs out fails the case. The whole logic bench then passed its 73
cases, and with the lock window forced open it failed two.

Doubled wire loads at ss (open)
-------------------------------

With every wire load doubled at ss, the line bench stopped on a point whose tap 8
edge came after the run's 1.25 ns end, and the blocks bench's detector fit found
no two positive comparator weights (sign-off run of commit 59cb524). Both feed
stretch rows only.

Pump and integrator standby at ss cold
--------------------------------------

The first crossing run (leaf benches and cells of commit 13576e3) failed
ldv_vdtc, ldv_cp and ldv_int2 at ss_cold (ss models, 0.665 V, -40 C, capacitors
x1.1), and this note put all three down to the starved current sources running
out of headroom. That cause does not hold. Run again at that corner with the
same leaf cells (``python3 -m ledvern.spice benches/<leaf>.sp --corner
ss_cold``, commit d3e22d4, rebuilt model), ldv_vdtc passes with a Vernier step
of 4.87 ps, and the gain transients of ldv_cp (three runs) and ldv_int2 (two
runs) all pass. The DTC failure of the first run was not reproduced.

What failed in both benches was the standby reading after the transients, an
operating point with tail_en low and the reset held. At -40 C ngspice reaches
neither that point nor the one with tail_en high by Newton iteration, gmin
stepping or source stepping, and falls back to its transient operating point.
With tail_en high the fallback finished. With tail_en low it stopped with the
time step too small at node vbp, after singular matrix warnings at xf4.n_a_3.
That node sits on the input net of the INVx1 that loads clk4, but it does not
join only capacitors, because a gate resistor of the extracted cell ties it to
the input. The name only marks where the factorization gave up once the iterates
had run to NaN. Taking the five INVx1 loads out let the fallback finish, but
with the kit's own model build the same operating point fails without them as
well, and the warnings then name deserializer, bias and device-internal nodes.
At tt and ss (125 C) dynamic gmin stepping converges. At ff (-40 C) the standby
point also needs the fallback.

Note that the fallback's result is not a converged DC solution. Its node
voltages were up to about 0.1 mV off the rails they are tied to, and the supply
currents that follow are off by nanoamps. With various loads taken out of the
pump bench, the pump's standby current came out between -0.0065 and +0.010 uA,
where the transient reading below gives 0.0003 uA.

Both benches now read the supply current from a transient instead. After the
gain runs, the block is held idle in reset with the pump pulses and the
comparator clock stopped, tail_en falls at 3 ns, and the supply current is
averaged from 2 to 3 ns (tail_en high) and from 7 to 8 ns (tail_en low). The
bench fails if the transient ends early, if the running current moves by over 1%
between its last two nanosecond windows, if the standby current moves by over
0.2% of the running current between its two windows, if the standby current is
below -0.2% of the running current, or if it reaches 2% of the running current.
The loads, the figures and the 2% limit are unchanged. The transistor-level
benches give these supply currents with the rebuilt model (commit a35beb8):

.. list-table::
   :header-rows: 1

   * - Corner
     - pump high (uA)
     - pump low (uA)
     - integrator high (uA)
     - integrator low (uA)
   * - tt
     - 5.706
     - -0.00003
     - 9.557
     - 0.0010
   * - ss
     - 5.646
     - 0.0113
     - 9.377
     - 0.0122
   * - ff
     - 6.223
     - 0.0003
     - 10.271
     - 0.0007
   * - ss_cold
     - 3.485
     - 0.0003
     - 3.614
     - 0.0009

The largest standby share is 0.20% (pump at ss). At ss_cold the kit's model
build gives the same readings to within 0.00002 uA (3.485 and 0.0003 uA for the
pump, 3.614 and 0.0009 uA for the integrator). The pump's reading at tt, -26 pA,
lies well above the negative-reading limit there (-11 nA). Before commit
0ca8c4f, ldv_dac, ldv_stage and ldv_pi read their standby currents from an
operating point, which at ff and ss_cold also came from the fallback. ldv_dac
read -0.031 uA at ss_cold against 126.6 uA (commit d3e22d4).

The DAC, stage and interpolator benches now read their standby current the same
way, with the same five checks, but they hold standby for 20 ns and average from
21 to 22 ns and from 22 to 23 ns. The DAC needs the longer hold because nothing
clamps its LSB bias vbl with tail_en low. vbl leaks down through its own diode,
and until it has, the binary cells (all on at code 255) draw a falling current
from vsp. With the pump bench's 8 ns transient the DAC bench failed at tt, with
3.35 uA (2.4%) still falling by 1.5 uA a nanosecond and vsp at 0.651 V. Run on
to 40 ns in a copy of the bench (tt, cells of commit 1cf882c), the DAC still
draws 0.30 uA 37 ns after tail_en falls, against 0.006 uA at the operating
point, so the DAC figures below are upper bounds. The DAC reads at code 255 and
the interpolator at the last code of its sweep, as before. The stage takes its
running current from the band 15 run, now from 1.1 to 1.6 ns, and checks it
against the period before. Its clock now stops with the line low, so the stages
must pull their taps to vdd when tail_en falls. With the line stopped high every
tap was at vdd already, and a copy of the bench of commit 0ca8c4f with tail_en
tied high passed at tt. The benches give these supply currents with the rebuilt
model (``python3 -m ledvern.spice benches/<leaf>.sp --corner <corner>``, ldv_dac
at commit 0ca8c4f, ldv_stage at 36c383e, ldv_pi at 8fb6862):

.. list-table::
   :header-rows: 1

   * - Corner
     - DAC high (uA)
     - DAC low (uA)
     - stage running (uA)
     - stage low (uA)
     - interpolator high (uA)
     - interpolator low (uA)
   * - tt
     - 140.827
     - 0.5740
     - 24.868
     - 0.0004
     - 38.326
     - 0.0078
   * - ss
     - 138.472
     - 0.7616
     - 25.031
     - 0.0269
     - 36.986
     - 0.0359
   * - ff
     - 144.419
     - 0.4723
     - 26.997
     - -0.0002
     - 39.582
     - 0.0062
   * - ss_cold
     - 126.360
     - 0.4070
     - 21.298
     - -0.0002
     - 35.101
     - 0.0046

The largest standby share is 0.55% (DAC at ss). At ff and ss_cold the operating
points of the old benches gave 0.113 and 0.071 uA for the stage (commits 1cf882c
and a35beb8), where the transient gives -0.0002 uA. The DAC's current with
tail_en high reads 0.16% under its operating point at tt (141.05 uA, commit
1cf882c). With the rebuilt model the first steps of the transient move vsp up to
27 mV off the operating point within 10 ps (the same copy, tt), and the current
has not quite recovered by 3 ns. With the kit's model build the same transient
holds the operating point over its first 0.14 ns.

PFD bench's extra-edge window over its own pulse
------------------------------------------------

At ss_cold with doubled wire loads the PFD bench reported an up pulse from the x0 edge that
comes before arm, although there was none. Its window opened at a fixed 2.73 ns, and the
cycle's own up pulse fell through mid-supply only at 2.742 ns. The window now opens when that
pulse has fallen to a tenth of the supply, which must happen before the extra x0 edge.

Relock figure ended before a late band step
-------------------------------------------

The relock runs ended after 64 cycles inside 5 ps whether or not lock was high. At tt,
band 15 at DAC 253 after a 2% supply fall read 11.39 ns, and the band stepped later, which
took 344.11 ns (model, commit c3f3d47). A run now ends only once lock has been held inside
the tolerance for 64 cycles.

Band step on a wound-up run at a DAC end
----------------------------------------

With the acquisition gear confirming an end on 16 equal bits, a wake 3 tau_v past the top
at tt stepped from band 12 to 11 and, on reaching band 11's top with -0.23 ps of error, on to
band 10, because the 16 ones had been decided on the way in (logic bench,
wake_dac255_beyond_drift_tt). A move that reaches an end now clears the integrators, and no
run counts while det_rst is high.

Locked loop stepped the band at the window edge
-----------------------------------------------

Locked at DAC 255 with 1.95 ps of error against a 2.03 ps window at tt, one update of 64
counts with a carried code stepped the band. A locked loop now holds an end on every
unsaturated update.

Relock at the lock window's edge and after a band step
------------------------------------------------------

At ss from band 13, DAC 243 after a 2% supply drop the loop sat at DAC 255 with 2.13 ps of
error. The sinc2 count read 57 to 64, so lock never held for 16 updates, and the band
stepped on the first reading of 64, 58 cycles after the wake (200.88 ns, model, commit
c3f3d47). From band 7, DAC 0 to 4 after a 2% rise, the band step landed about 18 ps away,
and the integrators, wound up during the slew, kept the old sign about four cycles past
zero, giving 5 to 7 ps of overshoot (102.6 to 123.2 ns). Three rules were tried on the
committed parameters (model):

- Clearing the integrators in every acquisition slew, with the edge rule below, gave 61.53,
  89.55 and 12.44 ns at tt, ss and ff, but it changed the settling run of a preset, so the
  small step of the model comparison at ss moved no code and seven tests failed.
- The edge rule alone left 123.17 ns at ss.
- The edge rule with clearing only after a wake or a band step from an end gives 61.53,
  89.55 and 12.44 ns with cold lock unchanged (commit 2c2d2f5). This rule is kept.

While lock is low, a DAC end now steps the band on an error beyond 15/16 of the window in
the first four updates of a lock count. The acquisition slew after a wake or a band step
from an end clears the integrators on every third cycle, and the word filled during the
clear repeats the last move, so the slew keeps its 2 codes a cycle.

Small step at ff not followed in the loop bench (open)
------------------------------------------------------

At ff the settling run locked at DAC 152 and held +0.377 ps, but after the -3.41 ps
step the tap-buffer error read only -0.5 to -1.3 ps. Its DAC moved to 151 on the
20th word, so the bench made no model comparison and exited non-zero (loop bench,
ff, commit 72f4c4c). The cause has not been found. A -3.41 ps step read as -1.3 ps is
about the fraction that tap buffers 0 and 8 passed at ff near lock (Tap buffers 0
and 8 pulled together at ff), but that link was not checked.
On the corrected model build the run locked at DAC 152 again, held +0.399 ps, and
the DAC again did not move from 152 within 19 words of the step (loop bench, ff,
commit 5c9eb88).

Pump operating point at -40 C in the DTC deck at ff
---------------------------------------------------

After the pump's sense pair moved to slvt, the blocks bench at ff stopped in its DTC
deck with no x0 or x8 edge (blocks bench, ff, commit 044762b). The deck's transient
operating point had failed at -40 C, where dynamic and true gmin stepping and source
stepping all failed and every node of the bias and the pump came out as nan. It was
not the model build, because the build without the transient pass-through failed
alike, and without the pump the point converged. The deck now starts vref, v1p and
v1n of the pump at 0.35 V with a .nodeset, and the bench at ff completed with cold
lock 480.0 ns, relock 12.44 ns and no harmonic lock (model, commit 5c9eb88).

Detector edges and pulses at a coarse time step
-----------------------------------------------

The settling run at ff read the -3.41 ps small step as -0.5 ps at the tap buffers'
outputs while the tap nodes moved by -3.3 ps (loop bench, ff, commit 5c9eb88). The
DTC deck, run at ff with its tap inputs 0.5 and -3 ps apart, read the tap buffers'
outputs 0.49 and -3.01 ps apart at a 1 ps maximum step, 0.41 and -2.70 ps at 2 ps,
0.25 and -2.92 ps at 3 ps, and 0.02 and -1.77 ps at 6 ps, the settling run's step.
At tt 6 ps read 0.19 and -2.15 ps against 0.49 and -3.01 ps. The trtol setting
changed nothing and a chgtol of 1e-19 C restored the 1 ps figures, so the devices'
charges are far under the default chgtol and an edge never shortens the step. The
blocks bench's detector deck at 3 ps read tau_v 6.82 ps at ff, and at 2, 1.5 and
1 ps 3.70, 3.73 and 3.75 ps (blocks bench, ff, commits 5c9eb88 and 1ecc624 on
scratch copies), so the fitted ff detector had half the circuit's gain. The detector
decks now run at 1.5 ps and the loop bench at 2 ps. With the settling run at 3 ps
the ff run followed the small step within four words, while the model fitted at
3 ps moved one code eight words later (53.65%).

One-fin inverter in the detector path
-------------------------------------

Tap buffers 0 and 8 were the generic cell, whose aux chain of one-, two- and four-fin
inverters behind node x clocks the detector, and the DTC's input inverters and steering
gates had two fins. No select swaps these stages, so their threshold mismatch is an
offset of the detector. Over 8 seeds at ss the tap buffers alone gave 2.2 ps rms (worst
3.38 ps), with the DTC's unswapped stages 3.3 ps rms (worst 5.97 ps), and the DTC step
spread from 2.44 to 5.29 ps. Steps of 10 mV on one threshold at a time showed two causes.
The first gate that sees the slow tap edge turns its threshold into time at about 0.07 ps
a mV at ss, so its NMOS alone moved the path by 0.62 ps (one sigma) even at 8 fins. The
DTC step followed the current of the elements' starving stacks, which sit near weak
inversion at ss_cold and moved tau_v by 1.4 ps for 10 mV on one device of a 64-fin stack.

aux now leaves the tap through two stages of its own (a 24-fin NMOS into the tap edge and
a 16-fin PMOS onto aux, no device under 8 fins), so it no longer shares node x with the
out loads. Every tap takes the same cell, so the line sees one load on every tap. The DTC's
input inverters, steering gates and return gates have 8 to 16 fins, and each element is
starved at 160 uA by 128-fin stacks, with 1.2 fF between the elements and slvt switches and
return gates. Over seeds 1 to 10 the path offset is now 0.85 ps rms (1.38 ps worst) at ss
and 0.72 ps rms (1.10 ps worst) at ss_cold, and tau_v stays within 3.42 to 4.27 ps and 3.89
to 4.92 ps (``detector_mismatch`` bench, commit 3b90827). The tap load has grown from 4 to
36 fins of gate, so the tap edge at ss takes 38.9 ps from 20 to 80% against 30.1 ps
(``ldv_tapbuf`` bench).

The restoring inverters after the elements (two fins) are not swapped either, and are
not resized. In the DTC deck of the same seeds, which reads x0 and x8, the unswapped
offset reaches +2.07 ps at ss (seed 4), where the path to the element inputs reads
+0.54 ps. Until the chop is built they stay an open part of the detector's offset.

DTC step at ff under mismatch (open)
------------------------------------

With the elements at 160 uA, seeds 4 and 8 put the DTC step at 2.884 and 2.750 ps at ff,
while the highest seed at ss_cold reads 4.924 ps (``detector_mismatch`` bench, commits
2787bc5 and 3b90827, the same circuits). The nominal step is 3.134 ps at ff and 4.376 ps at ss_cold, a ratio of 1.40, of
which the 10% capacitor spread either way gives 1.22. With a mismatch spread near 0.3 ps
rms at both corners no value of the Vernier capacitor keeps every seed within 3 to 5 ps
at all four corners. Either the spread or the step's dependence on the corner must fall
further.

Binary DAC stepping back under mismatch
---------------------------------------

The first ldv_dac summed binary cells of 2 to 256 fins in weak inversion, about 0.1 uA
an LSB. With threshold mismatch on every device at ss_cold, 7 to 106 codes of each of 8
seeds stepped back, the worst DNL was -16.7 LSB at code 63 to 64, and the LSB spread
from 44 to 117 nA. At a binary carry one large cell replaces all the smaller ones, and
cells of a few fins at a gm/I near 50 /V differ from their share by several LSB.

A segmented DAC was built (commits e91e5eb to c1b5f07). d4 to d7 switched fifteen equal
units of 16 LSBs through a thermometer decoder in the cell, d0 to d3 switched binary
cells, and every cell was biased from a reference diode built from six units. A carry
then set one unit against the four binary cells, which carried about 3% less than their
share, so each carry had about 0.6 LSB of margin. Over ten seeds the DAC bench found no
backward step at ss (worst DNL -0.520 LSB) and one at ss_cold (seed 4, code 127 to 128,
DNL -1.158 LSB), where unit 8 is about 3.5 sigma weak.

That DAC lags a code step by 1.76 ns at tt (below), and in the loop bench at tt (merge
commit b2350e6) its late transistor case read -2.89 ps where +tau_v/2 was set, so the
loop did not count as locked. The binary DAC therefore stays in the product until the
segmented one settles as fast. On it the DAC bench finds 157 backward steps at tt and
192 at ss_cold over the ten seeds, with worst DNL of -13.3 and -16.8 LSB (DAC bench,
commit 5c9eb88's DAC with the bench of commit 59543b8).

DAC sweep read off the solver's tolerance
-----------------------------------------

The first DC sweeps of the DAC bench at ss_cold fell back to a transient operating point
at most codes and read up to 19 backward steps with no mismatch at all. The nodes
between an off switch and its cell carry femtoamps at -40 C, so Newton did not converge
from the previous code. A 100 pS shunt on every node removed every fallback. The sweep
then still stepped one seed back by 0.7 LSB at codes 1 to 2, because at the default
reltol of 1e-3 the solver's error on the 60 uA replica current is comparable with an
LSB. The sweep runs at reltol 1e-5, and at 2e-6 no DNL moves by more than 0.002 LSB.

Floating series nodes of the segmented DAC at -40 C
---------------------------------------------------

With the segmented DAC the line bench at ss_cold stopped: at several band and code
points the operating point failed gmin and source stepping, and the transient fallback
then failed too (trouble at aux1, xline.xstage3.k3 and xline.xdummy.ns1). The nodes
between two series devices of the decoders and of the unit switches are cut off from
every driven node at the codes that turn both devices off, and at -40 C only femtoamps
of leakage define them. A one-fin tie from each such node to a driven node, on exactly
when the series path is off, leaves the logic as it was, and the operating point of the
same line point converges by gmin stepping again, as with the binary DAC.

Slow settling of the segmented DAC after a code change (open)
-------------------------------------------------------------

On the blocks bench at tt (commit 6e09970) the code step from 128 to 144 has a lag of
1736.8 ps and a kick of 3.19, against 644.5 ps and 1.91 with the binary DAC (committed
parameters, commit b3a5bef). The blocks bench's line runs also read band 14 and 15 at DAC
255 as 448.8 and 461.6 ps, against 543.1 and 568.8 ps before, while the line bench at
ss_cold, which reads every point straight off its operating point, gives the binary
DAC's band ends within 0.5%. The model then takes 1.662 ps a code as the largest DAC
gain, and with the gain ratio of 1.390 under mismatch the tracking gear's K is 0.417,
the saturated step 4.62 ps against tau_v of 4.15 ps, and the acquisition gear
limit-cycles, so bandwidth_ratio fails.

The probable cause, not yet checked, is the charge on the nodes inside each unit's
768-fin stack. They sit near ground while the unit is off, and a unit that turns on draws
their charge from vsp at 1.7 uA, which takes about as long as the measured lag. Steering
each unit's current to vdd while it is off would keep those nodes charged, at about
27 uA more supply current.
In the loop bench at tt (merge commit b2350e6) the settling run locked at DAC 152 with
0.75 ps, but the late transistor case, started at DAC 148 from held bias levels, read
-2.89 ps and stepped down, so locked was 0. The cases hold the DAC's bias nodes at their
levels until 0.25 ns and leave the units' inner nodes to settle; whether they settle
before the detector's release at this lag was not checked.

Integrator 2 does not clip in the ss saturation deck
----------------------------------------------------

With the detector decks at 1.5 ps and the DTC sized for matching, the blocks bench at ss
fitted a detector step of 3.927 ps with integrator 2's gain at 0.269 a cycle, and the
fit of integrator 2's clip then failed: the fitted model's integrator 2 takes its
largest state at the last cycle of the -2 tau_v segment of the saturation deck, so no
clip was seen to fit (blocks bench, ss, commit 0cd0e89). At 3 ps the same corner had
fitted, with a gain of 0.278 on the earlier DTC. The fit keeps this check, because a
clip level taken where the integrator never clipped would be a guess, so the model rows
at ss stay open until the saturation deck holds its segments long enough for
integrator 2 to clip at that gain, or the model takes an unclipped integrator 2 where
the deck shows none.

The saturation deck now holds 64 cycles at plus and minus 2 tau_v, each followed by 32
cycles at tau_v / 2 of the other sign. At ss the model's integrator 2 then reaches its
clip of 763.5 ps 20 and 23 cycles into the two segments, and the model gives the
circuit's first opposite bits within a cycle in both decks (blocks bench, ss, commit
ff01ab1). The leak and the pump gains are still regressed on the first 24 cycles of each
segment: over all 64, where integrator 1 nears its rail, the leak read 0.0346 a cycle at
ss_cold against 0.0298, and no clip level then met the ramp deck within a cycle (2
cycles late after the -2 tau_v ramp, commit 2c85a0f). The fitted clip lies up to 4.4
times under the state that the circuit's integrator 2 reaches in a 64-cycle segment,
because the comparator's second pair compresses, so the clip is searched up to a factor
of 8 either way of that state. Where a held segment still shows no clip, the fit takes
integrator 2 without one, and says so in the log with the swing that the decks reached;
that form must still give every first opposite bit within a cycle. No corner has needed
it so far.

Comparator decision after the select latch at ss_cold with doubled wires (open)
-------------------------------------------------------------------------------

At ss_cold with wire_scale 2 the linear detector deck regressed a step of 4.179 ps with
a standard error of 0.753 ps and an offset of -0.574 ps (0.122 ps and -0.025 ps at
wire_scale 1). In the 4th and the 26th cycle of that deck integrator 1 moved as the bit
before had asked, not as the bit that dout then held. dout fell 136 ps after the rising
edge of clk_cmp in the cycles before them, while tap 6, which latches the DTC select,
rose 127 to 128 ps after that edge, and in the other cycles that changed the bit dout
moved 94 to 129 ps after it. The select kept the old bit in those two cycles alone. The
circuit recovers symmetrically (first opposite bits 17 and 17 cycles after the two
segments of the saturation deck, 24 and 24 in the ramp deck), while with the fitted
offset the best clip level recovers 3 cycles late after the -2 tau_v segment of the
saturation deck, so the fit fails and the model rows at ss_cold with doubled wires have
no figure (blocks bench with --detector-only, ss_cold, wire_scale 2, commit ff01ab1).
With no offset, a clip of 122 ps would meet all four within a cycle. The comparator and
its output path need more margin against tap 6 at the slow, cold corner with doubled
wire loads.

Band step after a wake near a DAC end
-------------------------------------

The relock figure from every code within 16 of each DAC end took 59.25, 89.55, 12.44 and
72.89 ns at tt, ss, ff and ss_cold on the committed parameters (model, logic of commit
f47e2d8), over the 50 ns stretch at three corners. At ss, from band 13 at DAC 243 after a
2% supply fall, the loop ran into DAC 255 and stepped to band 12. The band step gated the
outputs for 6 clk4 cycles and put the DAC at 211, while the lock code was 192, and the
acquisition gear then slewed there at 2 codes a cycle. Standby now moves a code within 16
of an end to the neighbouring band at the code one band step (the control register's)
inwards, once the tails are off, so the wake finds room on both sides and needs no band
step. The figure is now 27.45, 43.46, 27.38 and 39.95 ns (model, commit efcc115). It rose at ff, where the worst case moves from band 9 at DAC 0 to band 10 at
DAC 32. D is 10.7 ps shorter there, because the field holds one step for every band pair,
taken at mid code, and the code of equal delay is 23. After a 2% supply rise the loop
slews from 32 to 21.

Small step of the model comparison read on whole DAC codes
----------------------------------------------------------

The small step of -tau_v/2 moves the loop by 1.7 to 5.9 codes, and its comparison took
the largest difference of whole DAC codes over the step, so one code was 17 to 57% of the
step. On the committed parameters a 1 ps detector offset and a tripled DAC lag at ss each
read exactly one code (17.0%). The comparison now reads the tracking gear's whole state,
the code plus its residue over 1024, from the run's VCD, over 48 words from the last clk4
edge before the step, and adds the settling time and overshoot of that state. The tt
settling run of commit f47e2d8 went on 24 words after the step. Its log gives 32.54% on
the large step and 0.00% on the small step read on codes, so the 32.54% recorded at tt
(loop bench, commit 0cd0e89) equals this run's large step, not a code of its small
step. Read with the
new comparison on that run's folder, its 24 words give 6.76% on the state, 5.61% on the
settling time and 0.00 points on the overshoot. A tripled DAC lag still reads under 20%
at ss (8.1%) and ss_cold (6.1%) on the committed parameters, because the tracking gear
moves a code only every few updates and the lag hardly changes its state, so these
remain listed misses.

Detector words reached the model's logic two cycles late
--------------------------------------------------------

The large step of the tt settling run read 32.54% (loop bench, tt, commit f47e2d8). The
model and the run took the same DAC codes word by word up to DAC 160, where the run's
acquisition gear handed over to tracking. The model's gear ran on to DAC 162, turned back
to 156 and locked at 38.0 ns against the run's 27.0 ns.

Each part of the model was run alone on the run's own records. Given the run's DAC code at
each tap 8 edge, the model's line gives the run's tap 8 error within 0.1 ps over the slew,
and within 0.10 ps at DAC 160 and 0.26 ps at DAC 159. Given the run's dT, the model's
detector gives the run's words through the slew and the turn, and the run's share of ones
over the hold at DAC 159 to within one decision in 48. The fault was in the loop's timing.
In both transistor cases of that run, every word that the logic took held the decisions
at the second to fifth comparator clocks before its clk4 edge. In the settling run, the
code set on an edge first moved the tap 8 edge after next. The model handed the logic,
on the edge that ends a step, the four decisions of the step before, which put two more
input cycles into the loop than the circuit has. The settling run also releases its
detector on the falling clk4 edge where the co-simulation wrapper hands the logic over to
clk4, half a word before the first rising edge, while the model released it on a rising
edge.

The model's loop now hands the logic, at each edge, the last two decisions of the step
before and the first two of its own. The large step now releases the model's detector as
many input cycles ahead of its first edge as the run's tap 8 edges show. On the files of
the same run the model then takes the run's codes on every word to the gear change, locks
at 27.0 ns and gives 15.58% (model of commit 80ba4d1, recomputed on the run's files,
loop bench not run again). Neither change alone brings the figure under 20%: the word
timing alone gives 24.08%, and the release alone gives 39.36%.

.. list-table::
   :header-rows: 1

   * - Window centre
     - Run (ps)
     - Model before (ps)
     - Model now (ps)
   * - 4 ns
     - +5.86
     - +6.53
     - +6.03
   * - 12 ns
     - +0.66
     - +1.61
     - +0.96
   * - 20 ns
     - -1.58
     - -2.28
     - -0.91
   * - 28 ns
     - -1.57
     - +0.88
     - -0.39
   * - 36 ns
     - -1.06
     - +0.89
     - -0.39
   * - 44 to 60 ns
     - -0.77
     - +0.89 to +0.24
     - -0.39

The 15.58% that remains comes from one decision. The fourth decision of the word on which
the gear changed was a one in the run and a zero in the model, so the model took a last
acquisition step of 2 codes (1.18 ps at 28 ns, 15.6% of the step). The tracking gear moved
the run's code once in the 40 ns before the small step, so it carried those two codes to
the end of the record. Given the run's own dT, the model's detector gives its first one
after the turn 11 cycles after the turn, and the circuit 5. The saturation and ramp decks
end 6 to 7 cycles after their turns, so the fit does not see this. Over the clip levels,
leaks and comparator weights of the present detector model that keep the decks' first
opposite bits within a cycle, that one comes 7 or more cycles after the turn. The figure
moves a code (8.5% of the step at tt) at a time: a detector offset 0.2 ps either way
gives 24.1% or 32.7%, and a leak 20% lower gives 41.7%.

On the committed parameters, the tripled DAC lag at tt now reads 10.0% against 26.2%
before, because with the shorter loop delay the lag no longer moves the code where the
acquisition gear stops. It is now a listed miss, beside ss (4.1%) and ss_cold (7.7%). The
doubled detector gain and the 1 ps offset still read over 20% at every corner, and so
does the tripled lag at ff (31.0%).

Wake slew rests on the detector's word timing
---------------------------------------------

With the detector's words handed over as ldv_des4 does, the relock figure on the committed
parameters rose at every corner (model, commit 80ba4d1), and on the parameters of the tt
loop bench run (commit f47e2d8) from 42.3 to 72.2 ns.

.. list-table::
   :header-rows: 1

   * - Relock on the committed parameters
     - tt
     - ss
     - ff
     - ss_cold
   * - Words one step late, as before
     - 27.5 ns
     - 43.5 ns
     - 27.4 ns
     - 40.0 ns
   * - Words as ldv_des4 hands them
     - 35.3 ns
     - 83.4 ns
     - 37.3 ns
     - 64.9 ns
   * - Same, with the decision after det_rst rises also lost
     - 60.1 ns
     - 96.7 ns
     - 70.1 ns
     - 97.4 ns

After a wake the acquisition gear clears the integrators after each saturated move. It
expects the next word to hold the four decisions made before the clear, so that it moves
again, and the word after that to hold reset decisions alone, on which it repeats the move
(the coast). With the new timing the next word holds two decisions from before the clear
and two from the reset, reads as one or three ones and moves a quarter code, and no coast
follows. At ss from band 4, DAC 208, the slew falls from 2 codes a word to about 5 codes
in 6 words. The last row also takes the tap 8 edge that arrives just after the clk4 edge
that raises det_rst as lost to the reset (14 to 19 ps after the edge in the tt transistor
cases, where the logic's outputs follow it by 20 ps). It was run on the model alone and
is not committed. The relock row holds in every row of the table, but its margin rests on
decisions within 20 ps of a clk4 edge, and no transistor run times a wake or a clear of
the integrators.

The acquisition gear now skips the word taken while det_rst is high. In a slew it repeats
the move on that word and on the first word after the reset, as it already did on the
latter. Outside a slew it holds on it, with no move, no reversal counted and no remainder
cleared. The words that a slew reads then hold only decisions made after the last clear,
and never the one from the tap 8 edge just after a clk4 edge that raises det_rst. The
model's word handover can take that decision as lost to the reset
(``python3 -m model.figures --lose-reset-decision``). With the logic of commit 9420a98 it
gives 60.05, 96.72, 70.06 and 97.38 ns, the last row of the table above. With the logic
of commit 0daac33 both ways give the same relock at every corner (model, committed
parameters):

.. list-table::
   :header-rows: 1

   * - Relock, logic of commit 0daac33
     - tt
     - ss
     - ff
     - ss_cold
   * - Decision after det_rst rises kept
     - 33.69 ns
     - 42.51 ns
     - 24.89 ns
     - 39.95 ns
   * - Same decision lost
     - 33.69 ns
     - 42.51 ns
     - 24.89 ns
     - 39.95 ns

The worst cases are band 9 at DAC 5 after a 10 C fall (tt), and band 5 at DAC 253 (ss),
band 9 at DAC 0 (ff) and band 7 at DAC 10 (ss_cold) after a 2% supply rise. Cold lock
moves with the lost decision at tt (480.0 to 465.0 ns) and ss_cold (497.3 to 487.5 ns),
because the detector can then leave each reset with the other feedback bit. The first
word after det_rst falls is still read at the start of each acquisition run. One of its
decisions comes from the tap 8 edge just after the clk4 edge that lowered det_rst, which
the model always takes as a reset decision, and no run has taken it as a fresh one.

Bandwidth figure read the words two cycles late
-----------------------------------------------

The model's bandwidth figure gave each update of both gears the decisions that ended four
input cycles before it, one whole word, while ldv_des4 hands over those that end two cycles
before. Both gears now read the decisions that end two cycles before each update, the
acquisition gear's run through the model loop's word handover, and the logic bench's
linearized reference of the tracking gear takes the same latency. On the committed
parameters the ratio fell from 0.0423, 0.0251, 0.0262 and 0.0257 to 0.0406, 0.0246,
0.0256 and 0.0251 at tt, ss, ff and ss_cold, each the tracking gear's (model, commits
9420a98 and 0daac33).

Samplers left undecided by a tap falling after the clock
--------------------------------------------------------

With every wire load doubled, the blocks bench's sampler deck at ss and ss_cold read 0
at every lead from -21 to +9 ps (CI run of commit 69ee265). Run again on the sources of
that commit and the present model build at ss with the sampler's nodes saved, the
falling case read 0 at every lead and the rising case changed at -13.5 ps. The tap
buffer of that commit took aux from its out trunk through three stages, and aux1, with
the three sampler clocks on it, trailed tap 1 by 44.6 ps and rose in 11.4 ps (20 to
80%), so a falling tap had to fall more than 21 ps after tap 1 to be read high, beyond
the deck's first case (-19 ps at wire_scale 1). The tap buffers of commit 452e482 take
aux straight from the tap, aux1 then trails tap 1 by 8.6 ps at ss with doubled wire
loads, and the same deck found both thresholds at ss and ss_cold (commit f47e2d8).

The saved nodes also showed a fault in the sampler itself, at every corner and both wire
loads. When the data aux fell 6 to 25 ps after the sampler clock rose, Nin_d turned off
while sd was partly down. xd then floated, so sd lost its path to the tail, and sr could
discharge only through Nlat_nr, whose gate was the stalled sd. At ss with doubled wire
loads and a tap falling 12 ps after tap 1, sd stayed at 0.31 V and sr at 0.58 V until
the clock fell. q kept the value of the case before, and the deck counted that as a
reading. Two to four of the eleven falling cases were undecided at each corner and wire
load. The leaf bench's mid-edge case rises with the clock, where the stage does decide,
so it passed.

A one-fin NMOS with its gate at vdd now joins xd and xr, so the side that leads keeps a
path to the tail through Nin_r and regenerates to the rails. The pins and their loads
are unchanged, so the tap buffers, the line bench's tap loads and D see the same load. A
decision with d low takes about 10 ps longer (52.5 against 42.5 ps at ss with doubled
wire loads, on the deck's former taps), because xd now discharges with xr. At every
corner and wire load every case decides within 62 ps of the sampler clock's rise,
against a high phase of 208 ps at 2.4 GHz (Recorded runs, "Samplers at doubled wire
loads").

The deck drove its taps from kit inverters, with edges of 6 to 12 ps (20 to 80%) at ss
with doubled wire loads, where a line stage gives 35 to 40 ps. A slow tap edge delays a
rising and a falling aux edge by different amounts, and with the mended sampler at ss
and doubled wire loads the falling threshold moved from -7.5 to -3.7 ps once the taps
were driven by stages. The deck now drives each tap from a line stage that follows
another stage, with a next stage on the tap, at band 8 and mid code, loads each sampler
output with a kit flop as the logic's synchronizer does, reads each case against the
measured tap 1 edge, and fails when a decision is not made while the sampler clock is
high. The leaf bench adds a tap that falls 6 to 22 ps after the clock (6 to 14 ps at 2
GHz), later each cycle, and fails when its sense nodes, or the mid-edge case's, are less
than 80% of vdd apart as the clock falls. Without the new device the sampler leaves them
556, 395 and 465 mV apart at tt, ss and ss_cold, while at ff it decides (689 mV).

Loop bench exits 1 for want of a model figure
---------------------------------------------

At ss the model's detector has no clip to fit (Integrator 2 does not clip in the ss
saturation deck), and the loop bench then exited 1, although its settling run had
locked with 1.955 ps and both transistor cases had passed (loop bench, ss, commit
0cd0e89). Sign-off takes no figure from a bench that exits non-zero, so lock_corners
and static_phase went unmeasured there along with model_agreement. The bench now names
a model figure that it cannot make in its log with FAIL and leaves it out, prints the
rest and exits 0, so only model_agreement fails at that corner. Samplers that give no
threshold feed the model alone and are taken the same way. A simulation that fails or a
transistor figure that cannot be read still ends the bench with exit code 1. At ss the
bench now prints locked, static_phase_error_ps, static_phase_mismatch_ps and power_mw
without a model (loop bench, ss, commit 4b14466).

Hold case run again after the settling run
------------------------------------------

At tt the settling run locked at DAC 160 and the hold case started there beside its
hold, but the run then held DAC 159 for three quarters of its hold (mean 159.2), so the
hold case and both transistor cases ran a second time after the settling run had ended
(loop bench, tt, commit f47e2d8). The six whole-deck runs took about half of the
bench's 60.0 core-minutes and 10 of its 31.7 minutes, and the static phase error was
still the error at one code, -1.846 ps at DAC 159 against -2.423 ps at DAC 160. The
settling run now writes its codes halfway through its hold and at its end, a hold case
starts at each of the two codes held longest as soon as that record shows it, and the
static phase error takes both holds weighted by their shares of the hold (-1.972 ps at
tt on the same run). The holds average 6 cycles from 2.5 ns after the detector's
release, where the line has settled to within 0.02 ps of its steady delay. Over the
first 20 cycles the earlier hold read 0.017 to 0.023 ps further from that delay.

Loop bench stopped at doubled wire loads
----------------------------------------

At wire_scale 2 the loop bench printed a failure and exited 1 before any simulation,
because the two-run form would have doubled its cost for rows that read neither lock
nor the model, so static_phase_wire2x and power_wire2x had no figure. The bench now
runs a form of its own there. It measures the line's points and the lock band at the
loop's period, holds the whole deck in the tracking gear at the code below D = T, and
then at the codes either side of the zero that this hold's tap 8 error gives, and
interpolates the tap 8 error to where the detector's ones density is one half. The
transistor line's zero sat 1.4 codes below the measured band's lock code at tt and 2.4
codes below it at ss, so two codes taken either side of D = T on the measured band held
ones densities on one side of a half at both corners (0.400 and 0.300 at tt, 0.417 and
0.333 at ss), and a third and fourth hold were needed.

Loop bench core-minutes over the budget (open)
----------------------------------------------

CI's budget needs the loop bench about a third cheaper at every corner before the
interpolator, jitter and flow benches join. With the hold cases at two codes beside the
settling run, the bench took 45.5 core-minutes at tt against 60.0 for the form before
it on the same machine (24% less), and 38.8 at ss with the ten mismatch path decks
against 41.6 in the landed CI without them (Recorded runs, "Loop bench with hold cases
at two codes"). The saving comes from the whole-deck runs: the earlier form ran its hold
case and both transistor cases a second time at tt (six whole-deck runs of about 5
core-minutes each), and its hold averaged 20 cycles from the detector's release where
the new holds average 6 after the line has settled. What is left at tt is about 15
core-minutes of block measurements, 10 of them the detector's linear, saturation and
ramp decks at 1.5 ps, about 14 in the settling run's 221 cycles, and about 18 in the
four whole-deck runs. The settling run's cycles are set by its preset of 2 tau_v, its
64-cycle hold and the words after its small step (24 in those runs, 48 for the model's
comparison since, which took the tt run to 317 cycles and 54.0 core-minutes at commit
0988f89), and the whole deck costs about three times the settling deck a nanosecond,
most of a case being the 3.6 ns start before the detector's release and the line's
settling after it. Looser truncation error control for the co-simulation (xtrtol of 7)
cut the settling deck's Newton iterations by 21% on an 8 ns cut but moved every tap edge
by 0.5 to 0.9 ps and the tap 8 error by 0.3 to 0.5 ps, and bias nodes held through the
first 2.5 ns of a hold case settled later after their release, not sooner. Neither is
used.
