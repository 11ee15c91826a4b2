Recorded runs
=============

Runs that are too long for CI, or that were made once to settle a question, are
recorded here with the command, the commit of the sources, the corner and the
result, failures included. Every figure comes from the schematic (nothing is
drawn) unless it says model.

Whole transistor loop
---------------------

``make loop-full CORNER=<corner>`` runs the blocks measurements of the loop
bench, then the whole transistor deck (about 1,570 devices with the logic
through d_cosim) from the preset codes until lock has been held for 64 input
cycles, and compares the model with it on the same phase step (the figure of
``loop.model_error_pct``, defined in the loop bench).

.. list-table::
   :header-rows: 1
   :widths: 8 12 14 12 12 12 30

   * - Corner
     - Commit, model build
     - Locked, time to lock
     - Static phase error
     - Settling
     - Minutes
     - Comparison with the model and notes
   * - tt
     - 1d8a63c (run on the sources it records), kit build
     - locked, 150 ns after the last register write
     - 0.77 ps
     - 71 ns to within 1 ps
     - 108
     - The first closed loop, started in the tracking gear with a lock count of
       8. No model existed then.
   * - ss
     - f7a7f9a, kit build, 2.45 ps step
     - locked, 119.7 ns after the input clock started
     - +0.24 ps at the tap buffers, +0.16 ps at the tap nodes
     - 65 ns
     - 85
     - Started in the tracking gear from DAC 54 (band 2), lock count 8. The
       initial conditions lacked vdd, so the bias was kicked and the line ran
       irregularly for the first 12 ns. The logic of that commit still
       stepped 2 codes on every unbalanced acquisition word, so the model of
       the current logic does not describe it; compared from the first
       regular edge the model locks in 108.3 ns against 109.2 ns, and the
       trajectory figure is 31.7%, most of it from those first 30 ns.
   * - ss
     - e65534f, kit build, 2.45 ps step
     - not locked in 400 cycles (169 ns)
     - 
     - 
     - 115
     - Started in the acquisition gear from DAC 122 at band 3, which the
       single-edge line put 11 ps late. At 8.8 ns the logic went back to the
       band search, and five more times after that (bands 8, 4, 2, 3, 2, 3):
       the sampler pattern read slow in the whole transistor deck, as in the
       transistor cycles at ss. The bench's report stopped on the band check, so
       these figures were read from its record. No model comparison.
   * - ff
     - 569f317, rebuilt model, 6 ps step
     - not locked in 400 cycles (252 ns)
     - 
     - 
     - 135
     - Started in the acquisition gear from DAC 118 at band 14, placed 17 ps
       late by the single-edge line. At 11.4 ns the logic went back to the
       band search and searched through bands 8, 12, 14 and 15 before acquiring
       again at band 14, DAC 80, without lock by the end. The bench's report
       stopped on the band check, so these figures were read from its record.
       No model comparison.
   * - ss
     - f7d0b47, rebuilt model, 5.2 ps step
     - not locked in 400 cycles (169 ns)
     - 
     - 
     - 71
     - Back to the band search at 8.9 ns, then bands 4, 2, 3 and 2 again by
       149 ns, with no lock by the end. The logic's sampler synchronizers had
       taken a long line from the samplers' initial state on the fast start-up
       clock (doc/failures.rst, "Band search restarts in the whole transistor
       deck"), and d_cosim still delayed every logic output by 1 ns. No model
       comparison.
   * - ff
     - f7d0b47 and d3aac76, rebuilt model
     - stopped by hand
     - 
     - 
     - 
     - Both runs were stopped before the end, the first once the faults of
       the start-up above were found, the second to free the machine.
   * - ss
     - eb05998, rebuilt model, 5.2 ps step
     - locked, 42.5 ns after the detector left reset
     - -0.15 ps at the tap buffers, -0.22 ps at the tap nodes
     - 28.3 ns to within 1 ps
     - 36 for the deck, 49 in all
     - Started in the acquisition gear from DAC 137 at band 3, input clock
       from the start, detector released 1.17 ns after it, held at DAC 160.
       The DAC's own nodes started from zero, so D was about 30 ps long for the
       first cycles and the run's first four cycles average 34 ps rather than
       the preset's 8.9 ps; the model, started from the preset, locks after
       35.0 ns, and the trajectory figure is 25.3%, most of it from the first
       window (run +16.9 ps, model +8.3 ps). The loop bench now starts the
       DAC's nodes at their levels under switching.
   * - ss
     - cb2eb28, rebuilt model, 5.2 ps step
     - locked, 40.8 ns after the detector left reset
     - +0.28 ps at the tap buffers, +0.15 ps at the tap nodes
     - 30.4 ns to within 1 ps
     - 30 for the deck, 42 in all
     - Same start as the run above (DAC 137, band 3), with the bias and DAC
       nodes started by .ic alone, so the first four cycles average 49 ps and
       the first window reads +18.1 ps against the model's +8.3 ps; held at
       DAC 159. The trajectory figure is 19.9%.
   * - ff
     - cb2eb28, rebuilt model
     - stopped by hand
     - 
     - 
     - 
     - Stopped 46 minutes into the deck to free the machine for CI.
   * - ff
     - 744d0f7, rebuilt model, 6 ps step
     - locked, 56.3 ns after the detector left reset
     - -0.04 ps at the tap buffers, -0.22 ps at the tap nodes
     - 39.4 ns to within 1 ps
     - 52 for the deck, 63 in all
     - Started in the acquisition gear from DAC 113 at band 14, 7.6 ps late
       on the band's line at the loop's period, with the bias and DAC nodes
       held at their levels under switching until 0.25 ns; held at DAC 121.
       The run overshot to -2.2 ps at 15 ns and stayed within 0.4 ps from
       25 ns. The model, started from the same preset in the same gear, rang
       between +4.3 and -3.5 ps from 25 to 55 ns and locked after 92.5 ns,
       so the trajectory figure is 49.0%, with the parameters that the bench
       measured in the same run (the lock band's D from its runs at the loop's
       period).
   * - ff
     - bf22ace, kit build, 3 ps step
     - not run to lock
     - 
     - 
     - 
     - Stopped with a time step too small about 11 ns in, the fault traced
       to the kit's model build (doc/failures.rst, "Time step too small at
       -40 C").
   * - tt
     - 9259f82, rebuilt model, 6 ps step
     - locked, 37.0 ns after the detector left reset
     - +0.29 ps at the tap buffers, +0.24 ps at the tap nodes
     - 24.0 ns to within 1 ps
     - 28 for the deck, 33 in all
     - Started in the acquisition gear from DAC 142 at band 9, 7.3 ps late on
       the band's line at the loop's period, with the bias and DAC nodes held
       until 0.25 ns; held at DAC 154, where the settling runs in CI hold 155.
       The model, from the same preset in the same gear, locks after 38.0 ns
       and holds -1.11 ps from 20 to 44 ns where the run holds +0.11 to
       +0.29 ps, so the trajectory figure is 19.2%.

Two-run loop bench
------------------

``python3 benches/loop.py --corner <corner>`` with the rebuilt model, at the
sources of commit ed86d21 (before the transistor cases held the bias and DAC
levels through their start). The machine ran nine to twelve simulations at once,
so the minutes are longer than in CI.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Figure
     - tt, 2 GHz
     - ss, 2.4 GHz
     - ff, 1.6 GHz
   * - Lock band at the loop's period
     - band 8, D = T at DAC 107.8 (0.73 ps a code)
     - band 3, D = T at DAC 160.0 (0.37 ps a code)
     - band 14, D = T at DAC 120.1 (1.02 ps a code)
   * - Settling run
     - 137 cycles in 19.1 min (8.4 s a cycle); preset DAC 97, 8.1 ps late;
       lock 35.0 ns after the detector left reset, held at DAC 108
     - 153 cycles in 19.5 min (7.7 s a cycle); preset DAC 137, 8.9 ps late;
       lock 35.8 ns after release, held at DAC 161
     - 113 cycles in 18.7 min (10.0 s a cycle); preset DAC 113, 7.6 ps late;
       lock 28.8 ns after release, held at DAC 119 to 120
   * - Static phase error (mean over the hold, at the tap buffers)
     - -0.18 ps
     - -0.16 ps
     - +0.90 ps (read from the run's record after the bench stopped on its
       settling time, which then failed a run whose error never stayed within
       1 ps; the bench now prints no settle_ns in that case)
   * - Model comparison
     - 9.5%
     - 9.0%
     - not run
   * - Transistor cycles (late, early by tau_v/2)
     - DAC 105: 16 ones, pass; DAC 111: 16 ones, fail
     - DAC 155: 16 ones, pass; DAC 167: 15 ones, fail
     - not run
   * - Power
     - 0.44 mW of transistors plus 0.17 mW of logic estimate
     - 0.43 mW plus 0.18 mW (not the power row's corner)
     - 
   * - Whole bench
     - 29.3 min
     - 31.7 min
     - 

At commit 4dcc954, with the cases started from held levels and released after 5
ns, the bench locked at tt and ss (same machine, nine or more simulations at
once):

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Figure
     - tt, 2 GHz
     - ss, 2.4 GHz
   * - Settling run
     - 129 cycles in 15.0 min (7.0 s a cycle); lock 31.0 ns after release,
       held at DAC 107
     - 149 cycles in 15.5 min (6.2 s a cycle); lock 34.2 ns after release,
       held at DAC 160
   * - Static phase error at the tap buffers
     - +0.57 ps
     - +0.19 ps
   * - Model comparison
     - 17.6%
     - 10.0%
   * - Transistor cycles
     - DAC 104: 12 ones, DAC up, pass; DAC 110: 6 ones, DAC down, pass
     - DAC 154: 11 ones, DAC up, pass; DAC 166: 4 ones, DAC down, pass
   * - locked
     - 1
     - 1
   * - Power
     - 0.45 mW of transistors plus 0.18 mW of logic estimate
     - 0.44 mW plus 0.20 mW
   * - Whole bench
     - 22.9 min
     - 26.2 min

With the line read in three runs side by side, the lock band measured beside
the detector deck and the transistor cases released after 2 ns of settling and
ended 17.5 cycles after their release, the bench ran on a machine with up to
four other simulations:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Figure
     - tt, commit 4188643
     - ss, commit 09efa9d
     - ss, commit 69d0764
     - ff, commit 69d0764
   * - Block measurements and lock band
     - 4.2 min
     - 4.4 min (no second band pass)
     - 4.4 min
     - 4.9 min
   * - Settling run
     - 121 cycles in 13.1 min (6.5 s a cycle); lock 27.0 ns after release,
       held at DAC 108 to 109
     - 145 cycles in 14.4 min (6.0 s a cycle); lock 32.5 ns after release,
       held at DAC 162 to 163
     - 157 cycles in 13.5 min (5.2 s a cycle); lock 37.5 ns after release,
       held at DAC 161
     - 121 cycles in 12.2 min (6.1 s a cycle); lock 33.8 ns after release,
       held at DAC 119 to 120
   * - Static phase error at the tap buffers
     - -0.38 ps
     - -0.58 ps
     - -0.04 ps
     - +0.52 ps
   * - Model comparison
     - 10.0%
     - 13.2%
     - 8.9%
     - 54.6% (the model rings, doc/failures.rst)
   * - Transistor cycles (tap 8 error over the first four cycles)
     - DAC 106: +1.95 ps, 11 ones, DAC up, pass; DAC 112: -2.18 ps, 4 ones,
       DAC down, pass (5.8 min each)
     - DAC 157: +1.14 ps, 10 ones, no DAC update, FAIL; DAC 169: -3.07 ps,
       3 ones, DAC down, pass
     - DAC 155: +1.91 ps, 10 ones, DAC up, pass; DAC 167: -2.39 ps, 4 ones,
       DAC down, pass (4.5 min each)
     - DAC 117: +2.96 ps, 12 ones, DAC up, pass; DAC 121: -0.18 ps, 7 ones,
       no DAC update, FAIL (6.7 min each)
   * - locked
     - 1
     - 0
     - 1
     - 0
   * - Power
     - 0.45 mW of transistors plus 0.17 mW of logic estimate
     - 0.44 mW plus 0.21 mW
     - 0.44 mW plus 0.20 mW
     - 0.47 mW plus 0.14 mW (not the power row's corner)
   * - Whole bench
     - 17.9 min
     - 19.2 min
     - 18.4 min
     - 18.4 min

The tt run's code step came from a line run that opened straight off the
operating point (0.885 ps a code and a kick of 1.35, against 0.518 and 1.70 once
the runs opened with a warm-up at commit 7a2be1a). The ss run at 09efa9d had a
quarter-code acquisition step in every band with the counts started at half a
code, and its late case made no update (doc/failures.rst, "Line points read off
the operating point").

From commit a9f4708 the bench's first band pass measures the chosen band alone.
At tt that pass now takes band 9 (D = T at DAC 154.3, 0.643 ps a code), where the
three-band pass took band 8. In CI at commit eb54b9c the bench ran to its end at
every corner:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Figure
     - tt, band 9
     - ss, band 3
     - ff, band 14
   * - Settling run
     - 133 cycles in 15.1 min (6.8 s a cycle); lock 33.0 ns after release,
       held at DAC 155
     - 157 cycles in 16.1 min (6.2 s a cycle); lock 37.5 ns after release,
       held at DAC 161
     - 121 cycles in 15.4 min (7.7 s a cycle); lock 33.8 ns after release,
       held at DAC 119 to 120
   * - Static phase error at the tap buffers
     - -0.54 ps
     - -0.04 ps
     - +0.52 ps
   * - Model comparison
     - 11.6%
     - 8.9%
     - 54.6%
   * - Transistor cycles
     - DAC 152: +2.08 ps, 11 ones, DAC up, pass; DAC 158: -1.60 ps, 6 ones,
       DAC down, pass
     - DAC 155: +1.91 ps, 10 ones, DAC up, pass; DAC 167: -2.39 ps, 4 ones,
       DAC down, pass
     - DAC 117: +2.96 ps, 12 ones, DAC up, pass; DAC 121: -0.18 ps, 7 ones,
       no DAC update, FAIL
   * - locked
     - 1
     - 1
     - 0
   * - Power
     - 0.46 mW of transistors plus 0.18 mW of logic estimate
     - 0.44 mW plus 0.20 mW
     - 0.47 mW plus 0.14 mW
   * - Whole bench
     - 22.0 min
     - 22.5 min
     - 23.5 min

In the CI run of commit a9f4708, with the same benches, the settling runs locked
at the same codes, but all three benches reached the 25-minute limit during the
hold.

In the CI run of commit 3a0177c, with the same benches, all three loop benches
reached the 25-minute limit. From commit d8c188c the blocks and loop benches
share their block measurements at each corner, the shorter benches run at
niceness 10, and (at d8c188c only) the behavioural line's threshold and clamp
terms were 50 mV wide. Its CI run ended SIGNOFF OPEN in 29 minutes (8 for make
test, 20 for sign-off):

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Figure
     - tt, band 9
     - ss, band 3
     - ff, band 14
   * - Settling run
     - 141 cycles in 14.7 min (6.25 s a cycle), held at DAC 155
     - 145 cycles in 13.3 min (5.53 s a cycle), held at DAC 163 to 164
     - 117 cycles in 13.4 min (6.88 s a cycle), held at DAC 120 to 121
   * - Static phase error at the tap buffers
     - -0.21 ps
     - -0.73 ps
     - -0.54 ps
   * - Model comparison
     - 11.2%
     - 12.5%
     - 58.0%
   * - Transistor cycles (late, early)
     - pass, pass
     - DAC 158: +0.68 ps, 8 ones, FAIL; DAC 170: -3.51 ps, 3 ones, pass
     - DAC 119: +0.53 ps, 8 ones, FAIL; DAC 123: -2.44 ps, 5 ones, pass
   * - locked
     - 1
     - 0
     - 0
   * - Whole bench
     - 19.9 min
     - 18.5 min
     - 20.9 min

The widened terms moved the ss and ff equilibria (doc/failures.rst, "Loop bench
over its time limit"), so they were narrowed again. At the sources of commit
d8c188c with the 20 mV and 10 mV terms and the lock band picked on scaled points
(an attempt since taken out; neither change was committed in that form),
``python3 benches/loop.py --corner <corner>`` run outside CI, three at once with
no blocks bench beside them, gave:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Figure
     - tt
     - ss
     - ff
   * - Settling run
     - 133 cycles in 15.9 min (7.18 s a cycle), held at DAC 154
     - 149 cycles in 15.9 min (6.41 s a cycle), held at DAC 160
     - 113 cycles in 15.4 min (8.18 s a cycle), held at DAC 119
   * - Static phase error at the tap buffers
     - +0.11 ps
     - +0.23 ps
     - +0.76 ps
   * - Model comparison
     - 15.6%
     - 9.8%
     - 53.6%
   * - Transistor cycles (late, early)
     - +3.00 ps, 12 ones, pass; -0.93 ps, 6 ones, pass
     - +2.20 ps, 11 ones, pass; -2.10 ps, 4 ones, pass
     - +2.96 ps, 10 ones, pass; -0.18 ps, 6 ones, no update, FAIL
   * - locked
     - 1
     - 1
     - 0
   * - Whole bench
     - 21.9 min
     - 24.2 min (a second band run)
     - 22.7 min

In CI at commit 13576e3, with the terms back at 20 mV and 10 mV and the
measurements shared, CI took 34 minutes (12 for make test, 22 for sign-off),
SIGNOFF OPEN. The settling runs took 133, 157 and 121 cycles in 14.0, 15.1 and
14.3 minutes (6.34, 5.78 and 7.11 s a cycle) and the loop bench 20.4, 21.1 and
22.5 minutes at tt, ss and ff. Every loop figure came out as at commit eb54b9c:
static phase error -0.54, -0.04 and +0.52 ps, model comparison 11.6%, 8.9% and
54.6%, both transistor cases passing at tt and ss, and at ff the late case
passing (+2.96 ps, 12 ones) and the early case at DAC 121 failing (-0.18 ps, 7
ones, no update); power 0.46 mW of transistors plus 0.18 mW of logic estimate at
tt. The line bench took 5.5 to 7.1 minutes, the blocks bench 0.8 to 4.9 and the
logic bench 4.9.

In CI at commit 5450a3b, with the loop bench's detector and sampler decks at
niceness 5, CI took 33 minutes (11 for make test, 22 for sign-off), SIGNOFF
OPEN, with every figure as at 13576e3. The settling runs began 4.8 to 5.7
minutes into the loop bench and locked 13.3 to 14.5 minutes in, and the loop
bench took 20.2, 21.2 and 22.3 minutes at tt, ss and ff. The blocks bench at
doubled wire loads gave cold lock 477.5 and 460.2 ns, relock 12.20 and 11.49 ns,
bandwidth ratio 0.0422 and 0.0624 and Vernier step 3.902 and 3.487 ps at tt and
ff, and failed its detector fit at ss.

In both failed cases the whole transistor deck started with D over 100 ps long,
because the devices' own charge at the DAC's replica was zero under the .ic, and
the detector, released 1.4 ns after the input clock, wound up on it. The bench
now holds the bias and DAC levels through switches until 0.25 ns and releases the
detector of a case only after 5 ns. A case deck at tt with the levels held
settled from -11.5 ps to within 1.3 ps of its steady error in 2 ns (the early
case's deck of the run above, cut at 4.5 ns), against +117 ps and 3.5 ns with
the .ic alone.

Earlier forms of the bench, at the sources of commit 67a00e5 (the detector left
reset before the input clock ran, logic outputs came 1 ns late), took 40 minutes
an operating point: the settling runs at tt and ss locked after first moving
the DAC 8 codes the wrong way, the model comparison gave 156% and 149%, and both
transistor cases at ss fell back to the band search (doc/failures.rst).

Loop bench with the hold case and the small step
------------------------------------------------

``python3 benches/loop.py --corner <corner> --out <folder>`` at the sources of
commit 93fb113 (tt at 02e9f4d and 93fb113 with the same figures but the large
step), one bench at a time on an otherwise quiet machine. The settling run
carries the transistor DAC on vbn and takes the small step of -tau_v/2 after its
hold; the hold case, the late case and the early case are the whole transistor
deck.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure
     - tt, 2 GHz
     - ff, 1.6 GHz
     - ss, 2.4 GHz
   * - Lock band
     - band 9, D = T at DAC 154.3 (0.643 ps a code)
     - band 14, D = T at DAC 120.2 (0.959 ps a code)
     - stopped: the DAC lag of the code step fit is 2.000 ns, the top of its
       search
   * - Settling run
     - 237 cycles in 8.9 min (2.25 s a cycle); lock 35.0 ns after the
       detector's release, DAC 155 over the hold
     - 205 cycles in 10.4 min (3.05 s a cycle); lock 23.8 ns after the
       release, DAC 119 to 120 over the hold
     -
   * - Static phase error: settling run's hold, hold case
     - -0.390 ps, -0.295 ps at DAC 155 (0.390 ps)
     - +0.811 ps, +0.423 ps at DAC 119 (0.811 ps)
     -
   * - Late case
     - DAC 151, +3.00 ps (expected +2.30 within 0.30 ps), 12 ones, up 2, pass
     - DAC 118, +2.51 ps (expected +1.41 within 0.42 ps), 11 ones, up 2, pass
     -
   * - Early case
     - DAC 158, -1.60 ps (expected -2.20 within 0.26 ps), 6 ones, down 3, pass
     - DAC 121, -0.18 ps (expected -1.50 within 0.29 ps), 6 ones, no update,
       FAIL
     -
   * - Model: large step, small step
     - 9.72%, 32.27%
     - 59.62%, 54.01%
     -
   * - locked
     - 1
     - 0
     - not measured
   * - Minutes: settling, hold, late, early, bench
     - 8.9, 2.6, 2.1, 2.2, 10.8
     - 10.4, 4.0, 3.4, 3.6, 12.4
     - 1.6 for the block measurements, then the stop

At tt the small step misses by one code in 3.1. The run's first update after the
step moves the DAC and the model's third one does, because the tracking gear's
residue stood at 50 of 1024 in the run (read from the run's logic waveform) and
at 750 in the model, which entered tracking 7 ns earlier. The model given the
run's residue at the step reproduces all 16 words (0%).

At ff the hold cases of the whole deck at DAC 117, 119, 120 and 122 read +2.07,
+0.42, +0.22 and -0.36 ps at the tap buffers and +4.04, +1.91, +0.85 and -1.27 ps
at the tap nodes (diagnostic runs of ``hold_case`` on the ff run's band levels).
The tap nodes follow the line's gain (1.06 ps a code), while the tap buffers give
0.46 of it over those codes, so the early case two codes above the zero reads
-0.18 ps and the detector gives half its words balanced. With tap 8 late (DAC 117)
buffer 0's rising delay is 24.87 ps and buffer 8's 22.91 ps, with tap 8 early
(DAC 122) 23.38 and 24.30 ps, so the buffer of the earlier edge slows and the
other speeds up. The same decks at DAC 117 and 122 with ph_en, pia_en and pib_en
held low (output buffers and interpolators off, a copy of the decks) read +4.10 and
-1.17 ps at the tap nodes and +5.24 and -0.07 ps at the tap buffers, a constant
+1.13 and +1.10 ps between them, so the pull comes from the output buffers and
interpolators switching. The settling run has neither of them on the tap buffers.

At ss the bench stops at the fitted DAC lag. After the code step from DAC 128
to 144 at band 8, D overshoots to 531.52 ps and is still rising at 532.19 ps
2.5 ns later, and the four edges before the step scatter from 536.71 to 541.34 ps,
so the one-lag fit runs to its bound. In a copy of the sources that carried on past
that check (not committed), the settling run locked 30.8 ns after the release and
held DAC 162 with -0.408 ps, the hold case read -0.915 ps (static phase error
0.915 ps), the late case at DAC 153 read +2.49 ps with 11 ones and the early case
at DAC 165 -1.83 ps with 4 ones, both passing, and the model gave 8.94% on the
large step and 33.26% on the small step, where it held DAC 160 against the run's
162 (9.9 min).

ss_cold stopped in the block measurements, because at band 15 and DAC 0 the
half-period input pulse does not reach tap 8 (taps 0 to 7 pass it, and it narrows
from 228 to 97 ps on the way). In a copy of the sources that extrapolated that
bank point and carried on past the detector deck's saturation check (not
committed), the detector read 0.33 ones at dT = +9.73 ps and 1.00 at -9.73 ps;
the settling run then locked at DAC 152 to 153 with -1.129 ps, the hold case
read -1.708 ps, the late case at DAC 143 passed and the early case at DAC 154
moved up one code on the first word after its release and failed (18.8 min).

Crossings
---------

``make crossings`` (``python3 scripts/crossings.py --jobs 8``) runs every leaf
bench once at each crossing of the specification's ranges, eight at a time, one
ngspice thread each, with the rebuilt model. The crossings are ss_cold (ss
models, 0.665 V, -40 C, capacitors x1.1), ff_hot_low (ff models, 0.665 V,
125 C, x0.9), ff_hot (ff, 0.735 V, 125 C, x0.9), ss_hot_cap_low (ss, 0.665 V,
125 C, x0.9) and ff_cold_cap_high (ff, 0.735 V, -40 C, x1.1). The first record
below is superseded by the rerun at the end of this section. Run with the leaf
benches and cells of commit 13576e3, 27 minutes in all; 67 of 70 runs passed:

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16 16

   * - Leaf bench
     - ss_cold
     - ff_hot_low
     - ff_hot
     - ss_hot_cap_low
     - ff_cold_cap_high
   * - ldv_bias
     - pass (7.8 min)
     - pass (6.7 min)
     - pass (7.0 min)
     - pass (7.0 min)
     - pass (7.3 min)
   * - ldv_inbuf
     - pass (2.1 min)
     - pass (2.5 min)
     - pass (2.3 min)
     - pass (1.9 min)
     - pass (2.4 min)
   * - ldv_stage
     - pass (0.8 min)
     - pass (0.6 min)
     - pass (0.5 min)
     - pass (0.5 min)
     - pass (0.6 min)
   * - ldv_dac
     - pass (1.9 min)
     - pass (1.3 min)
     - pass (1.3 min)
     - pass (1.4 min)
     - pass (1.7 min)
   * - ldv_tapbuf
     - pass (1.9 min)
     - pass (2.5 min)
     - pass (2.6 min)
     - pass (2.0 min)
     - pass (2.3 min)
   * - ldv_outbuf
     - pass (0.6 min)
     - pass (0.5 min)
     - pass (0.3 min)
     - pass (0.6 min)
     - pass (0.5 min)
   * - ldv_vdtc
     - FAIL (0.2 min)
     - pass (0.3 min)
     - pass (0.3 min)
     - pass (0.3 min)
     - pass (0.3 min)
   * - ldv_pfd
     - pass (0.2 min)
     - pass (0.2 min)
     - pass (0.1 min)
     - pass (0.1 min)
     - pass (0.1 min)
   * - ldv_cp
     - FAIL (3.4 min)
     - pass (1.3 min)
     - pass (1.3 min)
     - pass (1.2 min)
     - pass (1.5 min)
   * - ldv_int2
     - FAIL (2.5 min)
     - pass (0.6 min)
     - pass (0.7 min)
     - pass (0.8 min)
     - pass (1.0 min)
   * - ldv_cmp
     - pass (0.9 min)
     - pass (0.6 min)
     - pass (0.6 min)
     - pass (0.6 min)
     - pass (0.5 min)
   * - ldv_des4
     - pass (4.1 min)
     - pass (3.6 min)
     - pass (3.9 min)
     - pass (3.8 min)
     - pass (3.7 min)
   * - ldv_sampler
     - pass (1.9 min)
     - pass (1.9 min)
     - pass (1.9 min)
     - pass (1.9 min)
     - pass (1.9 min)
   * - ldv_pi
     - pass (8.7 min)
     - pass (8.0 min)
     - pass (8.1 min)
     - pass (7.8 min)
     - pass (8.6 min)

The three failures are all at ss_cold, the slow models at the low supply and
-40 C. ldv_vdtc's deck saw no edge at x0 or x8 in any cycle, so the starved DTC
elements did not switch; ldv_bias there gives vbn 0.397 V and vbp 0.251 V, which
leaves 0.41 V of source-gate drive on the PMOS side at 0.665 V. ldv_cp and
ldv_int2 stopped at their operating points (time step too small in the
transient operating point), and both take their bias from the same generator.
None of the three is mended yet; the failure is listed in signoff/pending.

That cause did not hold when the same leaf cells were run again (see "Pump and
integrator standby at ss cold" in Design failures).

The crossings were run again after the pump and integrator benches moved their
standby reading to a transient (``python3 scripts/crossings.py --jobs 3 --out
<run folder>``, commit a35beb8, rebuilt model, three at a time). The run took
19.3 minutes, and all 70 runs passed:

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16 16

   * - Leaf bench
     - ss_cold
     - ff_hot_low
     - ff_hot
     - ss_hot_cap_low
     - ff_cold_cap_high
   * - ldv_bias
     - pass (2.5 min)
     - pass (2.3 min)
     - pass (2.7 min)
     - pass (2.6 min)
     - pass (2.8 min)
   * - ldv_inbuf
     - pass (0.5 min)
     - pass (0.8 min)
     - pass (0.7 min)
     - pass (0.6 min)
     - pass (0.8 min)
   * - ldv_stage
     - pass (0.2 min)
     - pass (0.2 min)
     - pass (0.1 min)
     - pass (0.2 min)
     - pass (0.2 min)
   * - ldv_dac
     - pass (0.6 min)
     - pass (0.4 min)
     - pass (0.4 min)
     - pass (0.4 min)
     - pass (0.5 min)
   * - ldv_tapbuf
     - pass (0.5 min)
     - pass (0.9 min)
     - pass (1.0 min)
     - pass (0.7 min)
     - pass (0.9 min)
   * - ldv_outbuf
     - pass (0.2 min)
     - pass (0.2 min)
     - pass (0.2 min)
     - pass (0.2 min)
     - pass (0.2 min)
   * - ldv_vdtc
     - pass (0.1 min)
     - pass (0.1 min)
     - pass (0.1 min)
     - pass (0.1 min)
     - pass (0.1 min)
   * - ldv_pfd
     - pass (0.1 min)
     - pass (0.0 min)
     - pass (0.1 min)
     - pass (0.0 min)
     - pass (0.1 min)
   * - ldv_cp
     - pass (0.8 min)
     - pass (0.4 min)
     - pass (0.5 min)
     - pass (0.5 min)
     - pass (0.4 min)
   * - ldv_int2
     - pass (0.5 min)
     - pass (0.3 min)
     - pass (0.3 min)
     - pass (0.3 min)
     - pass (0.3 min)
   * - ldv_cmp
     - pass (0.3 min)
     - pass (0.2 min)
     - pass (0.3 min)
     - pass (0.2 min)
     - pass (0.2 min)
   * - ldv_des4
     - pass (1.2 min)
     - pass (1.2 min)
     - pass (1.6 min)
     - pass (1.2 min)
     - pass (1.2 min)
   * - ldv_sampler
     - pass (0.6 min)
     - pass (0.5 min)
     - pass (0.8 min)
     - pass (0.6 min)
     - pass (0.6 min)
   * - ldv_pi
     - pass (2.8 min)
     - pass (2.6 min)
     - pass (2.9 min)
     - pass (2.4 min)
     - pass (2.9 min)

At ss_cold ldv_vdtc gives a Vernier step of 4.87 ps. The pump's standby current
is 0.0003 uA against 3.485 uA with tail_en high, and the second integrator's is
0.0009 uA against 3.614 uA. The largest standby share over the five crossings is
0.28% (pump at ff_hot_low, 0.0210 uA against 7.434 uA).

Maximum step halved
-------------------

The tt settling run was repeated with the maximum step halved
(``python3 benches/loop.py --corner tt --max-step-scale 0.5 --stop-after
settling``, commit ed86d21, same preset). It locked 27.0 ns after the detector
left reset (35.0 ns at the full step) and held at DAC 108 to 109 (108 at the
full step). The static phase error was -0.31 ps at the tap buffers against
-0.18 ps, a move of 0.13 ps, inside the 0.5 ps asked. The halved run took 20.7
minutes for 121 cycles (10.3 s a cycle, on the same loaded machine).

An earlier check at commit 67a00e5 moved the static phase error by 0.60 ps
(+0.14 to -0.46 ps): the two runs left acquisition 2 codes apart, and that
form of the bench read the detector early at its start.

Largest maximum step of the detector deck
-----------------------------------------

The detector deck (``ldv_bias``, ``ldv_inbuf``, four ``ldv_tapbuf``, the
detector and ``ldv_des4``, dT = 0, 12 ns) was run once at each step with the
kit's model build and with the build that ``scripts/clamped_model.py`` makes.

.. list-table::
   :header-rows: 1

   * - Maximum step
     - ff, kit build
     - tt, kit build
     - ff, clamped build
     - tt, clamped build
   * - 3 ps
     - runs, 116 s
     - 
     - 
     - 
   * - 4 ps
     - stops at 1.11 ns
     - runs, 110 s
     - 
     - 
   * - 6 ps
     - stops at 0.21 ns
     - stops at 0.46 ns
     - runs, 104 s
     - runs, 98 s
   * - 8 ps
     - stops at 0.04 ns
     - stops at 0.45 ns
     - runs, 79 s
     - runs, 93 s

At ff and 3 ps the kit and clamped builds give the same tap edges within
0.01 ps until 4.2 ns, where one comparator decision at dT = 0 goes the other
way.

Detector bench
--------------

``make detector CORNER=<corner>`` (commit 4736c47, kit build), bit density
against dT at 45% and 55% input duty, clk_cmp through ``ldv_inbuf``:

.. list-table::
   :header-rows: 1

   * - Run
     - Slope, 45% / 55% duty
     - tau_v from the slope
     - Offset
     - Widest PFD pulse
     - Minutes
   * - ss, 2.4 GHz
     - 0.117 / 0.117 a ps
     - 4.27 ps
     - 0.00 / -0.09 ps
     - 52 ps
     - 29
   * - tt, 2 GHz
     - 0.141 / 0.125 a ps
     - 3.56 / 4.00 ps
     - +0.22 / +0.25 ps
     - 39 ps
     - 42
   * - ff models at 25 C
     - 0.156 / 0.164 a ps
     - 3.20 / 3.05 ps
     - -0.07 / 0.00 ps
     - 32 ps
     - 41

The run at ff and -40 C with the kit build stopped with a time step too small
in 4 of 14 transients. With 32 bits a point the slope is good to about 7%.

Detector decks
--------------

The blocks bench measures the detector in three decks, each at the run's
corner with the tap loads it measures itself. The linear deck holds dT at 0
and at plus and minus 0.25, 0.5 and 0.75 of the DTC step for six cycles each,
and tau_v, the offset and the comparator weights come from it. Two decks then
run side by side at that tau_v. The saturation deck holds 24 cycles at
+2 tau_v, 20 at -tau_v / 2, 24 at -2 tau_v and 20 at +tau_v / 2. The ramp deck
holds 12 cycles at +2 tau_v, lets dT fall in a straight line through zero over
20 cycles to -tau_v / 2 and holds that for 12 cycles, and then does the same
from -2 tau_v. The ramp stands for the loop's own approach from a preset, where
the DAC slews and dT falls through tau_v to zero while the bits stay saturated.

In the model, integrator 1 leaks and has no clip level, and integrator 2
clips. The leak is regressed on the held cycles of the saturation deck, where
each increment of integrator 1 falls on a line against its last state (one step
for each segment and one slope for both). The clip level of integrator 2 is
searched in steps of 2^(1/8) up to a factor of 4 either side of integrator 2's
state at the ends of the saturation deck's segments. Each level is scored by the
sum, over the four segments of both decks, of the model's distance in cycles
from the circuit's first opposite bit. The fit fails where the best level lies
on the edge of the search, where it misses any segment by more than one cycle,
and where integrator 2 of the fitted model takes its largest state of a
saturation deck segment at that segment's last cycle.

``python3 benches/blocks.py --corner <corner>`` at commit 95739cb gave the
table, one corner at a time on three cores of a shared machine. Every figure is
schematic unless it says model.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - tau_v from the detector deck
     - 4.054 ps (standard error 0.062)
     - 4.482 ps (0.075)
     - 6.809 ps (0.395)
   * - Vernier step from the DTC deck
     - 3.983 ps
     - 4.300 ps
     - 3.551 ps
   * - Detector offset
     - +0.024 ps
     - +0.052 ps
     - +0.072 ps
   * - Comparator weight of integrator 2 (span the bits allow)
     - 0.240 (0.190 to 0.303)
     - 0.149 (0.111 to 0.200)
     - 0.254 (0.220 to 0.293)
   * - Integrator 1 leak a cycle (standard error)
     - 0.0304 (0.0002)
     - 0.0356 (0.0010)
     - 0.0474 (0.0008)
   * - Integrator 1 at the end of the +2 and -2 tau_v segments
     - 73.7 and 81.6 ps, still rising 1.9 and 1.8 ps a cycle
     - 93.8 and 105.3 ps, rising 2.4 and 1.5 ps a cycle
     - 296.5 and 282.5 ps, rising 5.0 and 5.6 ps a cycle
   * - First opposite bit after the +2 and -2 tau_v segments of the saturation deck, circuit (model)
     - 14 (15), 15 (15)
     - 17 (17), 18 (18)
     - 18 (18), 17 (18)
   * - The same for the ramp deck, counted from the end of the hold
     - 25 (25), 26 (25)
     - 28 (28), 28 (28)
     - 30 (28), 29 (29)
   * - Clip level of integrator 2
     - 174.7 ps
     - 460.7 ps
     - fails (702.1 ps at the best score, 2 cycles early on the +2 tau_v ramp)
   * - Tap loads, taps 0 to 7 and tap 8
     - 0.67 and 0.45 fF
     - 0.60 and 0.39 fF
     - 0.77 and 0.52 fF
   * - Code step (lag, kick)
     - 644.5 ps, 1.911
     - 1986.9 ps, 1.177
     - 392.4 ps, 3.471
   * - Detector decks
     - 4.1 min
     - 3.4 min
     - 5.1 min, failed
   * - Whole bench
     - 4.7 min, 8.9 core-minutes
     - 4.1 min, 7.7 core-minutes
     - 5.4 min, failed
   * - Model cold lock, relock
     - 520.0 ns, 12.42 ns
     - 470.0 ns, 19.96 ns
     - not run
   * - Model harmonic locks, bandwidth ratio
     - 0, 0.0428
     - 0, 0.0251
     - not run

Integrator 1 leaks rather than clips. Its increments in a held segment fall on
a line against its state, with a slope of 0.030 a cycle at tt, 0.036 at ss and
0.047 at ff, so after 24 cycles at 2 tau_v it still rises. Integrator 2 reaches
its rail 11 to 18 cycles into a 24-cycle segment at tt and ff, and not within it
at ss. In the saturation deck the first opposite bit comes when integrator 2 is
still at half its rail (268 ps at tt, against 24 ps on integrator 1), because
the comparator's second input pair compresses. The clip level of integrator 2
takes up that compression, so it lies well under the states that the circuit
reaches.

At ff the pump adds 20.3 ps a cycle (in the model's units) in the +2 tau_v
segment and 18.6 ps in the -2 tau_v segment, 3.0 and 2.7 times the step that
the linear deck's regression gives for that dT. The model has the
linear deck's step and offset (+0.072 ps), so its recovery is symmetric, while
the circuit's is one cycle later after the +2 tau_v segments of both decks.
With an offset of 0.3 to 0.6 ps the model would fit, but the linear deck gives
none of that size, so the bench fails at ff.

At ff the detector's own step is 1.9 times the DTC step. The first cycle after
each change of dT in the linear deck moves integrator 1 by about twice the
steady share of the change, so the regression leaves those cycles out. A run
with four cycles a share (commit 10e9af7) gave 7.18 ps with those cycles and
8.95 ps without at ff, and 4.09 ps both ways at tt.

At ss_cold the linear deck's bits follow integrator 2 alone, whose gain is
0.092 a cycle (0.419 at tt), so they set no upper limit on its weight and the
bench fails before the saturation deck (commit 035e3a8; the linear deck and the
weight fit are unchanged since and were not run again there). An earlier run of
the same deck at commit f5a5560, with 16 saturated cycles, read no opposite bit
in the 20 cycles after the +2 tau_v segment.

Model against the settling runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each corner's fitted detector was put into a copy of the parameters of that
corner's loop bench run, with its lock band points, and the model's large step
was computed with ``ledvern.modelcompare`` against the run's settling record up
to the end of its hold, as the loop bench does. The settling runs are those of
the loop bench at tt (commit 737770c) and at ss and ff (commit 18d195b). The
figures are the model's against the schematic runs (limit 20%).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Detector in the model
     - tt
     - ss
     - ff
   * - Clips on both integrators, fitted to the saturation deck (the loop bench's own figure)
     - 40.95%
     - 18.39%
     - 38.57%
   * - Leak on integrator 1 and clip on integrator 2, fitted to both decks (this bench)
     - 16.16%
     - 9.28%
     - 38.58% at the best level, whose fit fails
   * - Small step, either detector (recomputed)
     - 30.98%
     - 15.57%
     - 26.85%

At tt the model now turns at DAC 160 where the run turns at DAC 158 (162 with
the earlier clips), and locks at 38.0 ns against the run's 33.0 ns. It then
comes back to DAC 152 and holds 152 to 153 where the run holds 154, and that
difference is the +1.56 ps that sets the figure. Clip levels of integrator 2 from
134.7 to 207.7 ps give 8.17 to 16.16%, and a leak of 0.025 to 0.04 gives 8.34 to
16.16%.

The ff figure does not come from the detector's recovery. From 20 to 70 ns the
ff settling run holds DAC 150 to 151 with its error jumping between about 0.5
and 5 ps from one cycle to the next (mean +1.84 ps over its hold), where the
model holds -0.29 ps. The model's detector forms tried here, with a leak from 0
to 0.08, a clip level of integrator 2 from 100 to 1400 ps and a clip of 10 to
80 ps on integrator 2's weighted share at the comparator, gave 26.2% at best.

Two other forms were fitted to the same decks and did not hold. With clips on
both integrators and no leak (the earlier form) fitted to both decks, the best
pair misses the ramp deck by 2 to 3 cycles at tt and ss and lies on the edge of
its search at ff (44.21%, 18.36% and 38.57%). A leak regressed from the linear
deck, as a fourth term beside dT, the last bit and the offset, is 0.0453
(standard error 0.0122) at tt, -0.0248 (0.0196) at ss and 0.0146 (0.0291) at
ff. Its states stay within 12 mV, which sets the leak too loosely: at tt it
moves tau_v to 3.894 ps and gives 20.29%, and at ss and ff it fails.

Loop bench on the leaking detector model
----------------------------------------

``python3 benches/loop.py --corner <corner> --out <folder>`` at commit b428d5b,
the four corners side by side on this 8-core machine, with a blocks bench and
the logic bench beside them for part of the time. Every figure is schematic
except the model's comparison. At ff and ss_cold the model's detector does not
fit the blocks bench's decks, so the bench makes no model comparison there and
exits non-zero.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure
     - tt, 2.0 GHz
     - ss, 2.4 GHz
     - ff, 1.6 GHz
     - ss_cold, 2.4 GHz
   * - tau_v from the detector deck, Vernier step from the DTC deck
     - 4.054, 3.983 ps
     - 4.482, 4.300 ps
     - 6.809, 3.551 ps
     - 5.372, 4.867 ps
   * - Lock band, D = T at, gain there
     - band 9, DAC 154.5, 0.628 ps
     - band 3, DAC 160.4, 0.349 ps
     - band 15, DAC 152.7, 0.914 ps
     - band 3, DAC 149.8, 0.436 ps
   * - Settling run: lock after release, code over the hold
     - 33.0 ns, DAC 154
     - 30.8 ns, DAC 162
     - 31.3 ns, DAC 150 to 151
     - 67.5 ns, DAC 150
   * - Settling run's mean over its hold (tap buffers)
     - +0.305 ps
     - -0.359 ps
     - +1.837 ps
     - +0.089 ps
   * - Hold case's mean over 20 cycles (tap buffers)
     - +0.255 ps at DAC 154
     - -0.915 ps at DAC 162
     - +0.366 ps at DAC 151
     - -0.703 ps at DAC 150
   * - static_phase_error_ps
     - 0.305
     - 0.915
     - 1.837
     - 0.703
   * - Late case: code, error over four cycles, ones in 16, update
     - DAC 151, +3.00 ps, 12, +2
     - DAC 153, +2.49 ps, 11, +1
     - DAC 148, +4.35 ps, 16, +2
     - DAC 142, +3.10 ps, 13, +2
   * - Early case: code, error over four cycles, ones in 16, update
     - DAC 158, -1.60 ps, 6, -2
     - DAC 166, -2.10 ps, 4, -1
     - DAC 155, -1.76 ps, 5, -2
     - DAC 155, -3.17 ps, 4, -2
   * - locked
     - 1
     - 1
     - 1
     - 1
   * - Model: large step, small step
     - 16.10%, 0.00%
     - 9.27%, 0.00%
     - not made
     - not made
   * - Power: transistors plus logic estimate
     - 0.458 + 0.176 mW
     - 0.436 + 0.202 mW
     - 0.481 + 0.130 mW
     - 0.399 + 0.208 mW
   * - Minutes: settling run, hold case, late and early cases
     - 9.7, 3.4, 2.4, 2.4
     - 9.7, 3.0, 2.5, 2.4
     - 12.1, 4.0, 3.1, 3.1
     - 13.0, 3.7, 2.5, 2.6
   * - Bench minutes, core-minutes
     - 14.9, 27.1
     - 15.1, 26.8
     - 26.2, 46.7
     - 14.8, 24.7

At ss_cold the late and early cases each saw a first DAC move of the wrong sign
on the word 0.80 ns after the detector's release, whose decisions still came
from before it; the cases now take their update only from words whose decisions
all follow the release. The ff settling run holds +1.84 ps with cycle-to-cycle
jumps of 4 to 5 ps over its hold, where the hold case on the whole deck reads
+0.37 ps at the same code.

CI run of commit 69ee265
------------------------

``bash .ci/run`` on a clean clone with an empty HOME, on this 8-core machine:
exit 0, SIGNOFF OPEN, 32 minutes and 226.0 core-minutes (4 minutes and 12.9
core-minutes for ``make test``, 27 minutes for sign-off). The loop figures at tt,
ss, ff and ss_cold equal those of the runs at commit b428d5b above, and so do the
blocks figures at tt and ss. Bench minutes at each operating point, with the
core-minutes of each bench's closing line (n/a where a bench stopped on a failed
fit before it):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - ss_cold
     - tt, wire x2
     - ss, wire x2
     - ff, wire x2
     - ss_cold, wire x2
   * - line
     - 4.2 (1.4)
     - 4.3 (1.4)
     - 4.3 (1.5)
     - 4.8 (1.5)
     - 6.6 (1.4)
     - 2.6 (1.3)
     - 2.5 (1.3)
     - 2.4 (1.4)
   * - blocks
     - 19.2 (10.9)
     - 17.9 (8.9)
     - 20.2 (n/a, detector fit)
     - 4.5 (n/a, detector fit)
     - 7.2 (9.5)
     - 7.0 (n/a, samplers)
     - 7.7 (11.2)
     - 5.3 (n/a, samplers and detector)
   * - loop
     - 18.1 (29.1)
     - 16.5 (27.0)
     - 27.9 (44.8)
     - 17.0 (26.0)
     - 0.0 (stops by design)
     - 0.0
     - 0.0
     - 0.0
   * - logic (no corner)
     - 2.2 (2.1)
     -
     -
     -
     -
     -
     -
     -

Figures of the run, all schematic except the model rows:

- Line: lowest frequency 1105.1, 1067.5, 1118.9 and 986.9 MHz, highest 3481.3,
  3022.8, 3670.1 and 3011.0 MHz, least overlap 74.77, 67.83, 78.34 and 73.34% at
  tt, ss, ff and ss_cold.
- Blocks (model): cold lock 520.0 and 470.0 ns, relock 12.42 and 19.96 ns, no
  harmonic lock, bandwidth ratio 0.0428 and 0.0251 at tt and ss; the detector's
  fit fails at ff and ss_cold. tau_v from the detector deck 4.054, 4.482, 6.809
  and 5.372 ps, Vernier step from the DTC deck 3.983, 4.300, 3.551 and 4.867 ps.
- Loop: locked at every corner; static phase error 0.305, 0.915, 1.837 and
  0.703 ps; model against the settling run 16.10% (large step) and 0.00% (small
  step) at tt, 9.27% and 0.00% at ss, not made at ff and ss_cold; power 0.634 mW
  at tt.
- Logic bench: 1 failure in 73 cases (tracking_response_0.1), 6 calibration
  failure cases, no unknown output after reset, no harmonic lock.

PFD transfer near zero
----------------------

``make pfd-sweep`` (or ``python3 -m ledvern.spice benches/ldv_pfd.sp --corner <corner>``)
drives ``ldv_pfd`` into ``ldv_cp`` with x8 at 0, 0.5, 1, 2, 3 and 10 ps either side of
x0, one point a cycle, and reads the pump's step on v1p - v1n. The gain comes from the
10 ps points, the slope near zero from the five points within 1 ps, and the departure
from a line through the nine points within 3 ps. The figures below come from the
schematic at commit fa55b6c with the rebuilt model and a 1 ps maximum step. Halving the
step moved the slope ratio by at most 0.016 and the departure by at most 0.028 ps (ff and
ss_cold).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain
     - Slope near zero
     - Ratio
     - Departure
     - Shortest up / dn pulse
     - Minutes
   * - tt
     - 1.920 mV/ps
     - 1.872 mV/ps
     - 0.975
     - 0.027 ps
     - 32.48 / 31.23 ps
     - 0.25
   * - ss
     - 1.756 mV/ps
     - 1.717 mV/ps
     - 0.978
     - 0.017 ps
     - 44.40 / 42.84 ps
     - 0.28
   * - ff
     - 2.121 mV/ps
     - 2.100 mV/ps
     - 0.990
     - 0.052 ps
     - 24.51 / 23.63 ps
     - 0.25
   * - ss_cold
     - 1.646 mV/ps
     - 1.663 mV/ps
     - 1.010
     - 0.018 ps
     - 39.14 / 37.48 ps
     - 0.29

Every pulse on up, upb, dn and dnb reaches its rail (101.6 to 103.0% with the drivers'
overshoot), so the reset loop, whose delay sets the shortest pulse, needs no added delay
element. With doubled wire loads the ratio is 0.989 at ff and 1.018 at ss_cold, and the
shortest pulse is 28.12 and 46.10 ps.

Relock from the DAC ends
------------------------

``python3 -m model.figures tests/cases/model_params_<corner>.json`` at commit 2c2d2f5 runs
the relock figure from codes 0 to 16, 128 and 239 to 255 at the lowest, middle and highest
input, each after a 2% supply and a 10 C step either way (105 starts and 420 runs a
corner, about 18 s). On the committed parameters (model) relock takes 61.53, 89.55 and
12.44 ns at tt, ss and ff. The worst cases start from band 15 at DAC 253 (1755.3 MHz,
supply -2%, ending at band 14, DAC 211), band 13 at DAC 243 (1652.7 MHz, supply -2%,
ending at band 12, DAC 192) and band 9 at DAC 0 (1607.2 MHz, supply +2%). Cold lock stays
at 520.0, 470.0 and 525.0 ns, with no harmonic lock. The same figure over the logic of
commit bbc5042 gives 211.93, 101.22 and 12.44 ns.

A wider sweep outside the figure, with the lock point 0 to 1.98 tau_v past codes 0, 4, 251
and 255 (1.5 minutes a corner), gave at most 87.2 ns at tt and 89.9 ns at ss. At ff, band 7
at DAC 0 with 10.3 to 13.5 ps past it took 124.2 to 126.5 ns over two band steps, because
the step from band 7 to 8 lands 27.9 ps away. That drift is beyond a 2% step at ff.

The logic bench at commit 2c2d2f5 (2.2 minutes) fails 1 case in 91, the known
tracking_response_0.1 (the gain magnitude 0.011 against 0.226). Its 18 wake cases from DAC 0 and 255 pass.

Model build against the kit's
-----------------------------

Every leaf bench was run at tt on the kit's compiled BSIM-CMG and on the build that
``make model`` makes at commit 325b2a8, whose clamp leaves the first load of a transient
unlimited (``python3 -m ledvern.spice benches/<leaf>.sp --corner tt`` with ``LEDVERN_OSDI``
naming each build, schematic, cells of commit bbc5042). The ``ldv_bias`` bench stops on the
kit's build 3.85 ns into its start-up, so both builds were run on a copy of its deck with the
start-up's maximum step at 2 ps, and its rows come from that copy. The kit's runs took 10.3
bench-minutes and the corrected build's 12.7.

Fourteen of the 282 figures differ by more than 0.1%. The loaded bias means of ``ldv_bias``
agree to every digit, but its shifts subtract the DC sweep's point at 10 uA, where the kit's
solution stopped 160 uV (vbn) and 200 uV (vbp) away inside ngspice's default tolerance. At
reltol 1e-6 both builds give 0.366851 and 0.321266 V there. The standby currents are read
after 23 ns of standby. The kit's standby operating point fails gmin stepping and is found by
source stepping, up to 90 uV away on the DAC's slow nodes. With gminsteps=0 both builds take
source stepping, and ``ldv_stage`` then gives 0.39700 and 0.39711 nA, while the kit's own line
standby current in ``ldv_dac`` moves from 2.542 to 2.883 nA with that option alone. The rest
are figures near zero: the DTC path mismatch is 1 fs apart (-0.056525 and -0.0565 ps at reltol
1e-5), and the pump's offset 0.05 fs apart.

At ff and ss_cold the corrected build passed every leaf bench (14.6 and 23.9 bench-minutes,
commit 3ffe569) and the line bench (1.1 and 1.3 minutes), while the kit's build failed
``ldv_bias``, ``ldv_stage`` and ``ldv_pi`` at both corners and ``ldv_pfd`` at ff. The blocks
bench ran every deck at both corners and stopped on the detector's model fit.

===========  ===========================  ============  ===============  ==============
Leaf         Figure                       Kit build     Corrected build  Difference (%)
===========  ===========================  ============  ===============  ==============
ldv_bias     n_unit_vds150m_ua_iref8      1.84388       1.84388          0
             n_unit_vddv_ua_iref8         2.11167       2.11167          0
             n_4unit_vds150m_ua_iref8     7.37551       7.37551          0
             n_4unit_vddv_ua_iref8        8.44669       8.44669          0
             p_unit_vds150m_ua_iref8      1.80811       1.80811          0
             p_unit_vddv_ua_iref8         2.17675       2.17675          0
             p_4unit_vds150m_ua_iref8     7.23245       7.23245          0
             p_4unit_vddv_ua_iref8        8.70699       8.70699          0
             n_unit_vds150m_ua_iref10     2.27069       2.26971          -0.043
             n_unit_vddv_ua_iref10        2.59666       2.59564          -0.039
             n_4unit_vds150m_ua_iref10    9.08275       9.07886          -0.043
             n_4unit_vddv_ua_iref10       10.3866       10.3825          -0.039
             p_unit_vds150m_ua_iref10     2.23087       2.22964          -0.055
             p_unit_vddv_ua_iref10        2.68565       2.68491          -0.028
             p_4unit_vds150m_ua_iref10    8.92348       8.91857          -0.055
             p_4unit_vddv_ua_iref10       10.7426       10.7396          -0.028
             n_unit_vds150m_ua_iref12     2.68809       2.68809          0
             n_unit_vddv_ua_iref12        3.07187       3.07187          0
             n_4unit_vds150m_ua_iref12    10.7524       10.7524          0
             n_4unit_vddv_ua_iref12       12.2875       12.2875          0
             p_unit_vds150m_ua_iref12     2.64171       2.6417           <0.001
             p_unit_vddv_ua_iref12        3.18756       3.18756          0
             p_4unit_vds150m_ua_iref12    10.5668       10.5668          0
             p_4unit_vddv_ua_iref12       12.7502       12.7502          0
             vbn_v                        0.367012      0.366852         -0.044
             vbp_v                        0.321066      0.321266         +0.062
             power_uw                     34.5229       34.5169          -0.017
             vbn_loaded_v                 0.366851      0.366851         0
             vbp_loaded_v                 0.321266      0.321266         0
             vbn_ripple_mv                0.957694      0.957797         +0.011
             vbp_ripple_mv                1.12308       1.12308          0
             vbn_shift_mv                 -0.160754     -0.000350936     +99.782
             vbp_shift_mv                 0.200747      0.000210895      -99.895
             vbn_settle_10mv_ns           8.145         8.145            0
             vbp_settle_10mv_ns           4.7275        4.7275           0
ldv_inbuf    tp1                          1.26308e-09   1.26308e-09      0
             tp2                          1.76308e-09   1.76308e-09      0
             clock_mhz                    2000          2000             0
             out_delay_rise_ps            10.0905       10.0905          0
             out_delay_fall_ps            10.4352       10.4352          0
             clk_cmp_delay_ps             23.6934       23.6934          0
             out_r                        1.27317e-09   1.27317e-09      0
             out_f                        1.523e-09     1.523e-09        0
             in_r                         1.26308e-09   1.26308e-09      0
             in_f                         1.51256e-09   1.51256e-09      0
             cmp_r                        1.03625e-09   1.03625e-09      0
             cmp_f                        1.28689e-09   1.28689e-09      0
             duty_clk_in_pct              49.8962       49.8962          0
             duty_out_pct                 49.965        49.965           0
             duty_clk_cmp_pct             50.1268       50.1268          0
             r20                          1.27124e-09   1.27124e-09      0
             r80                          1.27537e-09   1.27537e-09      0
             f80                          1.02112e-09   1.02112e-09      0
             f20                          1.02481e-09   1.02481e-09      0
             c20                          1.03178e-09   1.03178e-09      0
             c80                          1.04417e-09   1.04417e-09      0
             g80                          1.28263e-09   1.28263e-09      0
             g20                          1.29201e-09   1.29201e-09      0
             out_rise_20_80_ps            4.129         4.129            0
             out_fall_80_20_ps            3.695         3.695            0
             clk_cmp_rise_20_80_ps        12.387        12.387           0
             clk_cmp_fall_80_20_ps        9.382         9.382            0
             power_uw                     4.21098       4.21098          0
ldv_stage    vsn_v                        0.385329      0.385329         0
             vsp_v                        0.296712      0.296712         0
             band0_rise_ps                35.971        35.971           0
             band0_fall_ps                35.1517       35.1517          0
             band15_rise_ps               83.9004       83.9004          0
             band15_fall_ps               78.2142       78.2142          0
             running_ua                   24.8405       24.8405          0
             standby_ua                   0.000397708   0.000382316      -3.870
             standby_pct                  0.00160105    0.00153908       -3.871
ldv_dac      vsn_c0_v                     0.371432      0.371432         0
             vsn_c128_v                   0.385328      0.385328         0
             vsn_c255_v                   0.397231      0.397231         0
             vsp_c0_v                     0.315208      0.315208         0
             vsp_c128_v                   0.296712      0.296712         0
             vsp_c255_v                   0.280736      0.280736         0
             delay_c0_ps                  73.5988       73.5988          0
             delay_c128_ps                59.6773       59.6773          0
             delay_c255_ps                51.8662       51.8662          0
             range_pct                    29.5285       29.5285          0
             quiescent_ua                 141.052       141.052          0
             standby_ua                   0.573985      0.57398          -0.001
             standby_pct                  0.406933      0.406929         -0.001
             vbn_shift_mv                 -0.0215       -0.0215          0
             line_standby_ua              0.00254235    0.00245833       -3.305
ldv_tapbuf   tp1                          8.83396e-10   8.83418e-10      +0.002
             tp2                          1.38353e-09   1.38355e-09      +0.001
             clock_mhz                    1999.45       1999.47          +0.001
             out_delay_rise_ps            17.8149       17.8155          +0.003
             out_delay_fall_ps            18.135        18.1359          +0.005
             aux_shift_rise_ps            -1e-05        0                +100.000
             aux_shift_fall_ps            0             0                0
             aux_delay_heavy_ps           32.0608       32.061           +0.001
             r20                          1.39851e-09   1.39852e-09      +0.001
             r80                          1.40464e-09   1.40466e-09      +0.001
             f80                          1.14098e-09   1.14099e-09      +0.001
             f20                          1.1465e-09    1.14652e-09      +0.002
             a20                          1.41288e-09   1.41289e-09      +0.001
             a80                          1.42004e-09   1.42005e-09      +0.001
             t20                          1.37206e-09   1.37207e-09      +0.001
             t80                          1.39465e-09   1.39467e-09      +0.001
             out_rise_20_80_ps            6.137         6.137            0
             out_fall_80_20_ps            5.527         5.527            0
             aux_rise_20_80_ps            7.159         7.159            0
             tap_rise_20_80_ps            22.592        22.595           +0.013
             power_heavy_uw               4.29553       4.29558          +0.001
             power_light_uw               3.06291       3.06291          0
ldv_outbuf   pulses                       9             9                0
             trise                        9.0061e-09    9.0061e-09       0
             tfall                        9.21555e-09   9.21555e-09      0
             min_width_ps                 208.904       208.904          0
             max_width_ps                 209.453       209.453          0
             min_width_per_t              0.501369      0.501369         0
             tclk                         2.73346e-09   2.73346e-09      0
             tout                         2.75634e-09   2.75634e-09      0
             tr20                         2.75016e-09   2.75016e-09      0
             tr80                         2.76405e-09   2.76405e-09      0
             tf80                         2.95898e-09   2.95898e-09      0
             tf20                         2.97298e-09   2.97298e-09      0
             clk_to_out_ps                22.881        22.881           0
             rise_20_80_ps                13.896        13.896           0
             fall_80_20_ps                13.998        13.998           0
             power_enabled_2ghz_uw        7.50493       7.50493          0
             power_gated_2ghz_uw          1.44591       1.44591          0
ldv_vdtc     e0                           2.18231e-09   2.18231e-09      0
             e8                           2.18027e-09   2.18027e-09      0
             t0e                          6.35347e-10   6.35347e-10      0
             r1                           6.7458e-10    6.74581e-10      <0.001
             r2                           6.83861e-10   6.83862e-10      <0.001
             skew_bit_low_ps              5.9128        5.9137           +0.015
             skew_bit_high_ps             -2.033        -2.032           +0.049
             vernier_step_ps              3.9729        3.97285          -0.001
             path_mismatch_ps             -0.0601       -0.05915         +1.581
             latency_ps                   42.963        42.9631          <0.001
             x0_rise_ps                   9.2815        9.2816           +0.001
             checks_passed                1             1                0
ldv_pfd      ur                           2.1491e-09    2.1491e-09       0
             uf                           2.18156e-09   2.18156e-09      0
             dr                           2.13925e-09   2.13925e-09      0
             df                           2.18226e-09   2.18226e-09      0
             width_diff_plus10_ps         10.672        10.682           +0.094
             width_diff_zero_ps           0.019         0.019            0
             width_diff_minus10_ps        -10.55        -10.55           0
             min_pulse_ps                 34.096        34.096           0
             pulse_end_after_input_ps     83.172        83.176           +0.005
             u4r                          2.64875e-09   2.64875e-09      0
             d4r                          2.66913e-09   2.66913e-09      0
             extra_edge_pair_ps           20.388        20.388           0
             checks_passed                1             1                0
ldv_cp       dap                          0.329529      0.32953          <0.001
             dan                          0.347189      0.347191         +0.001
             dbp                          0.267431      0.26743          <0.001
             dbn                          0.378422      0.378423         <0.001
             ca                           0.267431      0.26743          <0.001
             cb                           0.378422      0.378423         <0.001
             step_up10_mv                 15.6515       15.6518          +0.002
             step_equal_mv                -0.000283333  -0.0002          +29.412
             step_down10_mv               -15.5551      -15.5554         -0.002
             gain_mv_per_ps               1.56033       1.56036          +0.002
             offset_ps                    -0.000181585  -0.000128176     +29.413
             v1_common_mode               0.33709       0.337089         <0.001
             checks_passed                1             1                0
             quiescent_ua                 5.71149       5.71149          0
             standby_ua                   -2.62604e-05  -2.60844e-05     +0.670
             standby_pct                  -0.000459781  -0.0004567       +0.670
             vbn_shift_mv                 -0.0433       -0.0433          0
ldv_int2     ap                           0.329473      0.329474         <0.001
             an                           0.353996      0.353998         +0.001
             bp                           0.321359      0.321359         0
             bn                           0.359313      0.359314         <0.001
             r0p                          0.33977       0.339769         <0.001
             r0n                          0.3401        0.340099         <0.001
             v1_step_up3_mv               4.86907       4.8691           +0.001
             v1_step_down3_mv             -4.8381       -4.8381          0
             gain_per_cycle_pos           0.606224      0.606221         <0.001
             gain_per_cycle_neg           0.60469       0.604689         <0.001
             reset_residue_mv             0.3297        0.3297           0
             checks_passed                1             1                0
             quiescent_ua                 9.56643       9.56643          0
             standby_ua                   0.000972888   0.00097302       +0.014
             standby_pct                  0.0101698     0.0101712        +0.014
             vbn_shift_mv                 -0.0433       -0.0433          0
ldv_cmp      bit                          1.79672e-07   1.79688e-07      +0.009
             flip_cycle                   16            16               0
             weight_ratio                 2.0625        2.0625           0
             tclk                         8.36553e-09   8.36553e-09      0
             tout                         8.42495e-09   8.42495e-09      0
             clk_to_dout_ps               59.425        59.426           +0.002
             checks_passed                1             1                0
ldv_des4     c4_rise1                     1.02799e-09   1.02799e-09      0
             f2400_clk4_first_ps          161.325       161.325          0
             c4_first                     3.028e-09     3.028e-09        0
             c4_last                      5.028e-09     5.028e-09        0
             c4_fall                      4.02444e-09   4.02444e-09      0
             f2400_clk4_ratio             4.00013       4.00013          0
             f2400_clk4_duty_pct          49.7864       49.7864          0
             f2400_power_uw               3.79338       3.7934           +0.001
             tk                           1.12157e-08   1.12157e-08      0
             bit                          0.699891      0.699891         0
             f2400_stable_before_t4       0.364199      0.364199         0
             f2400_stable_after_t4        0.371303      0.371303         0
             f2400_pattern_offset         1             1                0
             f1600_clk4_first_ps          202.991       202.991          0
             f1600_clk4_ratio             4.00008       4.00008          0
             f1600_clk4_duty_pct          49.8576       49.8576          0
             f1600_power_uw               2.54483       2.54484          <0.001
             f1600_stable_before_t4       0.3666        0.3666           0
             f1600_stable_after_t4        0.372536      0.372536         0
             f1600_pattern_offset         1             1                0
             f2000_clk4_first_ps          177.991       177.991          0
             f2000_clk4_ratio             3.99999       3.99999          0
             f2000_clk4_duty_pct          49.8221       49.822           <0.001
             f2000_power_uw               3.1912        3.1912           0
             checks_passed                1             1                0
ldv_sampler  te1                          7.3393e-10    7.3393e-10       0
             te2                          1.23393e-09   1.23393e-09      0
             tca                          1.23395e-09   1.23395e-09      0
             tc                           1.23393e-09   1.23393e-09      0
             t3                           1.22382e-09   1.22382e-09      0
             t4                           1.22332e-09   1.22332e-09      0
             t5                           1.23382e-09   1.23382e-09      0
             f2400_d_rise_before_clk_ps   10.129        10.129           0
             f2400_d_fall_before_clk_ps   10.609        10.609           0
             f2400_d_mid_before_clk_ps    0.105         0.105            0
             tc1                          2.33953e-10   2.33952e-10      <0.001
             tq1                          2.62037e-10   2.62036e-10      <0.001
             tq3                          2.62062e-10   2.6206e-10       -0.001
             f2400_clk_to_q_ps            28.0849       28.0834          -0.005
             f2400_clk_to_q_near_edge_ps  28.1092       28.1078          -0.005
             tc2                          7.33949e-10   7.33949e-10      0
             te                           2.73393e-09   2.73393e-09      0
             q5v                          0.698697      0.698697         0
             f2400_mid_edge_off_rail_mv   1.3097        1.3099           +0.015
             tp0                          7.3393e-10    7.3393e-10       0
             tp1                          2.73393e-09   2.73393e-09      0
             f2400_power_each_uw          1.2472        1.24724          +0.003
             f2000_d_rise_before_clk_ps   10.129        10.129           0
             f2000_d_fall_before_clk_ps   10.609        10.609           0
             f2000_d_mid_before_clk_ps    0.105         0.105            0
             f2000_clk_to_q_ps            28.0848       28.0834          -0.005
             f2000_clk_to_q_near_edge_ps  28.1092       28.1078          -0.005
             f2000_mid_edge_off_rail_mv   1.3082        1.3084           +0.015
             f2000_power_each_uw          1.0473        1.04733          +0.003
             checks_passed                1             1                0
ldv_pi       vbn_v                        0.366851      0.366851         0
             tref                         1.02682e-09   1.02682e-09      0
             tout                         1.7226e-09    1.7226e-09       0
             tcell                        1.69955e-09   1.69955e-09      0
             tap_lo                       1.02411e-09   1.02411e-09      0
             tap_hi                       1.03022e-09   1.03022e-09      0
             spacing_err_ps               2.218         2.218            0
             spacing_err_cell_ps          2.517         2.516            -0.040
             step_min_ps                  13.765        13.765           0
             step_max_ps                  17.843        17.843           0
             latency_ps                   209.696       209.696          0
             power_uw                     30.365        30.365           0
             tap_edge_ps                  6.112         6.112            0
             quiescent_ua                 38.3503       38.3503          0
             standby_ua                   0.00777105    0.00780329       +0.415
             standby_pct                  0.0202633     0.0203474        +0.415
             vbn_shift_mv                 -0.0216       -0.0215          +0.463
cosim_smoke  band_preset                  5             5                0
             dac_preset                   200           200              0
             lock_preset                  1             1                0
             enable_preset                1             1                0
             tail_preset                  1             1                0
             dac_ones                     244           244              0
             lock_ones                    0             0                0
             status_word                  64            64               0
             band_end                     4             4                0
             calfail_end                  0             0                0
             band_preset_code             5             5                0
             dac_preset_code              200           200              0
             lock_before_ones             1             1                0
             enable_before_ones           1             1                0
             tail_enable_before_ones      1             1                0
             dac_after_ones_code          244           244              0
             dac_rise_codes               44            44               0
             lock_after_ones              0             0                0
             band_after_dac_end           4             4                0
===========  ===========================  ============  ===============  ==============

Detector at every corner
------------------------

The second integrator and the pump's sense pairs moved to slvt (commit f37d4c0), and the
model's pump took a gain of each sign while the bits hold (commit b3a5bef). The blocks bench
(``python3 benches/blocks.py --corner <corner>``, commit b3a5bef, on the first form of the
rebuilt model, two cores of a loaded machine) then fitted the detector at every corner.
Figures are schematic except the model rows.

.. list-table::
   :header-rows: 1

   * -
     - tt
     - ss
     - ff
     - ss_cold
   * - tau_v (standard error)
     - 4.089 (0.060) ps
     - 4.479 (0.071) ps
     - 6.819 (0.391) ps
     - 5.115 (0.149) ps
   * - DTC step
     - 3.983 ps
     - 4.300 ps
     - 3.551 ps
     - 4.867 ps
   * - Integrator 2 gain a cycle
     - 0.492
     - 0.278
     - 0.535
     - 0.424
   * - Leak a cycle
     - 0.0288
     - 0.0344
     - 0.0471
     - 0.0326
   * - Held steps
     - +4.11 / -4.29 ps
     - +5.50 / -5.33 ps
     - +20.18 / -18.56 ps
     - +6.33 / -6.01 ps
   * - Pump gains
     - 0.980 / 1.020
     - 1.016 / 0.984
     - 1.042 / 0.958
     - 1.026 / 0.974
   * - Clip of integrator 2
     - 109.4 ps
     - 259.2 ps
     - 695.0 ps
     - 216.1 ps
   * - Cold lock (model)
     - 512.5 ns
     - 457.8 ns
     - 480.0 ns
     - 530.0 ns
   * - Relock from codes 8 and 247 (model)
     - 12.42 ns
     - 42.42 ns
     - 12.25 ns
     - 16.29 ns
   * - Harmonic locks, bandwidth ratio (model)
     - 0, 0.0423
     - 0, 0.0251
     - 0, 0.0262
     - 0, 0.0257
   * - Minutes (core-minutes)
     - 6.8 (11.4)
     - 6.0 (9.9)
     - 8.3 (14.3)
     - 6.0 (10.6)

On these parameters (``tests/cases/model_params_*.json``, written by
``scripts/model_params.py tt ss ff ss_cold`` at commit b3a5bef in 23.0 minutes) and the
relock rule of commit 2c2d2f5, ``python3 -m model.figures`` gives relock from every code
within 16 of each DAC end and mid code of 59.25, 89.55, 12.44 and 72.89 ns at tt, ss, ff
and ss_cold (model, merge of the two, about 15 s a corner).

The ldv_int2 bench's gain a cycle went from 0.606, 0.406, 0.868 and 0.418 to 0.653, 0.448,
0.903 and 0.624 at tt, ss, ff and ss_cold, and its quiescent current at ss_cold from 3.61 to
8.24 uA. The ldv_cp bench's v1 common mode at ss_cold went from 0.299 to 0.324 V.

The loop bench at ff (commit 72f4c4c, one core, 46.3 minutes, 44.2 core-minutes) locked at
DAC 152 with +0.377 ps over the settling run's hold, +0.134 ps in the hold case, both
transistor cases passing and 0.620 mW, and exited 1 because the DAC did not move within 19
words of the small step. The logic bench at that commit failed 1 case in 73
(tracking_response_0.1, gain magnitude 0.056 against 0.224 linearized, and 0.011 with the pump gains
set to 1).

Blocks bench at ff with the pump started near mid-supply
--------------------------------------------------------

``python3 benches/blocks.py --corner ff`` at commit 5c9eb88 on the corrected model build
(one core, 5.0 minutes, 10.2 core-minutes) measured tau_v 6.818 ps (standard error
0.391 ps), a DTC step of 3.550 ps and a code step of 0.684 ps a code at band 8, and its
model gave cold lock 480.0 ns, relock 12.44 ns, no harmonic lock and a bandwidth ratio of
0.0262, with the tracking gear's linearized K at 0.136 (model). The same bench at commit
044762b had stopped in its DTC deck (Design failures, "Pump operating point at -40 C in
the DTC deck at ff").

Loop bench at ss_cold and ff on the corrected model build
---------------------------------------------------------

``python3 benches/loop.py --corner <corner>`` at commit 5c9eb88, one core each, side by
side with two other benches. Figures are schematic except the model comparison.

.. list-table::
   :header-rows: 1

   * -
     - ss_cold
     - ff
   * - Settling run
     - locked at 35.8 ns from DAC 128, DAC 151 to 152 over the hold
     - locked at 26.3 ns from DAC 145, DAC 152 over the hold
   * - Static phase error, settling run and hold case
     - -0.650 and -1.709 ps
     - +0.399 and +0.212 ps
   * - Transistor cases, late and early by tau_v / 2
     - pass, pass
     - pass, pass
   * - Model comparison
     - 14.90% (large step), 0.00% (small step)
     - none: the DAC did not move from 152 in 19 words after the small step
   * - Power, analog and logic
     - 0.404 and 0.195 mW
     - 0.482 and 0.137 mW
   * - Minutes (core-minutes)
     - 12.7 (24.6)
     - 13.9 (29.8)
   * - Exit
     - 0
     - 1

Detector path under mismatch
----------------------------

``python3 benches/detector_mismatch.py --corner <corner>`` drives tap 0 and tap 8 through
line stages from one edge pair 3 ps apart, into tap buffers 0 and 8 and the DTC with its
PFD, and reads the delay from each tap node to the element input that its path reaches.
The offset is the tap 8 path's delay less the tap 0 path's, averaged over both select
states, so the loop settles with tap 8 early by that much. The bench also runs the DTC
deck and reads tau_v from its x0 and x8 edges. Both decks run once for each of seeds 1 to
10, with threshold mismatch on every device of ``ldv_tapbuf`` and ``ldv_vdtc``. The figures
below come from the schematic, two seeds at a time, at ss and ss_cold at the sources of
commit 3b90827 and at tt and ff at commit 2787bc5, whose circuits are the same.

.. list-table::
   :header-rows: 1

   * - Corner
     - Path offset, worst seed
     - Path offset, rms
     - tau_v, least to greatest
     - tau_v spread (rms)
     - Minutes (core-minutes)
   * - ss
     - +1.378 ps (seed 10)
     - 0.853 ps
     - 3.424 to 4.273 ps
     - 0.215 ps
     - 2.9 (5.6)
   * - ss_cold
     - -1.096 ps (seed 2)
     - 0.725 ps
     - 3.894 to 4.924 ps
     - 0.281 ps
     - 3.1 (6.0)
   * - tt
     - +0.992 ps (seed 10)
     - 0.604 ps
     - 3.239 to 4.193 ps
     - 0.253 ps
     - 3.0 (6.0)
   * - ff
     - -0.771 ps
     - 0.497 ps
     - 2.750 to 3.910 ps (two seeds under 3 ps)
     - 0.323 ps
     - 3.5 (6.9)

The DTC deck of the same seeds also prints its path mismatch, from its sources through
tap buffers driven by kit inverters and the whole DTC to x0 and x8. That figure takes in
the two-fin restoring inverters after the elements, which no select swaps either, and
reads 0.93 ps rms and +2.07 ps at the worst seed (seed 4) at ss, and 0.96 ps rms and
+1.94 ps at ss_cold, where the path to the element inputs reads +0.54 and +0.46 ps for
seed 4. The rows hold tau_v at ss and ss_cold. At ff seeds 4 and 8 put it at 2.884 and 2.750 ps,
below the 3 ps that the architecture asks at every corner (open, ``signoff/pending``).
Seeds 1 to 10 at ss gave +1.199, -1.176, -1.053, +0.544, -0.386, -0.070, +0.292, +0.536,
+0.786 and +1.378 ps of path offset, and at ss_cold +0.970, -1.096, -1.017, +0.463,
-0.370, -0.151, +0.292, +0.227, +0.618 and +1.087 ps. With the path deck's maximum step
halved to 0.5 ps, seed 10 at ss read +1.386 ps. ``signoff sim signoff/ledvern.toml
detector_mismatch --corner ss`` gave the same figures in 3.0 minutes (5.9 core-minutes).

Two earlier forms of the change fell short. With aux stages of 8 fins on both sides and
80 uA elements (not committed) the path offset at ss was -2.000 ps at the worst seed and
1.24 ps rms, and tau_v reached 5.71 ps. With the present tap buffers and 80 uA elements
(commit 452e482) tau_v at ss_cold reached 6.06 ps (seeds 3 and 6), with the path offset
1.09 ps at the worst seed. The failure note "One-fin inverter in the detector path" gives
the causes.

The leaf benches at the same sources (``python3 -m ledvern.spice benches/ldv_vdtc.sp`` and
``benches/ldv_tapbuf.sp``, no mismatch, under a minute each):

.. list-table::
   :header-rows: 1

   * - Corner
     - DTC step (before)
     - DTC path mismatch
     - DTC latency
     - Tap edge, 20 to 80%
     - aux delay, sampler load
     - Tap buffer power
   * - tt
     - 3.637 ps (3.983)
     - -0.096 ps
     - 21.5 ps
     - 30.6 ps
     - 8.7 ps
     - 5.40 uW
   * - ss
     - 3.914 ps (4.289)
     - +0.008 ps
     - 26.2 ps
     - 38.9 ps (30.1 before)
     - 10.7 ps
     - 5.71 uW (4.31 before)
   * - ff
     - 3.134 ps (3.551)
     - +0.009 ps
     - 18.5 ps
     - 28.6 ps
     - 7.0 ps
     - 5.30 uW
   * - ss_cold
     - 4.376 ps (4.867)
     - -0.057 ps
     - 24.2 ps
     - 31.9 ps
     - 12.2 ps
     - 5.03 uW

Every leaf check passed, and aux moves out by at most 0.034 ps. The nominal step is 9 to
12% below its earlier value at every corner, because the ss_cold seeds leave no room
above it.

With these tap loads ``python3 benches/blocks.py --corner ss`` (4.0 minutes, 8.2
core-minutes) fitted the detector model with a step of 4.111 ps (4.482 before) and gave
474.9 ns of cold lock, 88.58 ns of relock, no harmonic lock, a bandwidth ratio of 0.0261
and a DTC step of 3.914 ps (model, DTC step from the schematic). ``python3 benches/line.py
--corner tt`` (1.0 minute) gave 1136.9 to 3474.5 MHz (1105.1 to 3481.3 before), a least
band overlap of 77.69% (74.77%), D from 287.8 to 879.6 ps, and tap 0 and tap 8 edges of
30.88 and 31.19 ps.

Segmented DAC
-------------

``python3 benches/dac.py --corner <corner>`` sweeps ``ldv_bias`` and ``ldv_dac`` over all
256 codes at DC and reads the current of the PMOS replica diode (the device with its drain
and gate on vsp), first without mismatch and then over seeds 1 to 10 of threshold
mismatch on every device of both cells. The figures below come from the schematic at
commit 6e09970 (one core each).

.. list-table::
   :header-rows: 1

   * - Corner
     - Backward steps
     - Worst DNL
     - Gain spread
     - Largest gain ratio
     - Nominal mean step
     - Minutes
   * - tt
     - 0
     - -0.688 LSB (seed 4, code 127 to 128)
     - 55.94%
     - 1.390
     - 103.65 nA
     - 2.0
   * - ss
     - 0
     - -0.520 LSB (seed 4, code 127 to 128)
     - 38.81%
     - 1.281
     - 109.10 nA
     - 1.4
   * - ss_cold
     - 1
     - -1.158 LSB (seed 4, code 127 to 128)
     - 65.85%
     - 1.432
     - 89.85 nA
     - 2.0

The nominal DAC has no backward step at either corner. Its DNL is -0.03 to -0.04 LSB on
the binary steps and about +0.6 LSB at each carry into a unit. The one backward step at
ss_cold is unit 8 of seed 4 against the binary cells, so dac_backward_steps and
dac_worst_dnl stay pending there. ``signoff sim signoff/ledvern.toml dac --corner ss_cold``
at commit db9cd9d, before the series ties, gave the same figures (1 and -1.16 LSB) in 2.1
minutes (2.1 core-minutes).

Taken against each seed's own current at code 0, which is what sets the line's step a
code, the gain spreads by 50.0% at ss and 87.1% at ss_cold (same runs, from
``dac_curves.csv``), more than the absolute figures above. The spread therefore comes from
the DAC's reference mirror rather than from vbn, which feeds the base current too. The binary DAC
it replaces gave the same ends with no mismatch (commit 5c9eb88): 43.42 to 69.23 uA at tt,
43.14 to 68.75 uA at ss and 40.35 to 62.79 uA at ss_cold. The segmented DAC gives 43.14 to
70.96 uA at ss and 40.34 to 63.26 uA at ss_cold, so its span is 8.7% wider at ss and 2%
wider at ss_cold.

On the leaf bench (``python3 -m ledvern.spice benches/ldv_dac.sp --corner <corner>``,
commit 5636ae2, about 3 minutes) the segmented DAC gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage delay at codes 0, 128, 255
     - Range
     - Quiescent current
     - Standby current
   * - tt
     - 73.60, 59.43, 51.55 ps
     - 29.96%
     - 156.46 uA
     - 0.787 uA (0.50%)
   * - ss_cold
     - 81.89, 67.75, 59.02 ps
     - 27.93%
     - 140.67 uA
     - 0.572 uA (0.41%)

At ss_cold the binary DAC gave 81.89, 68.01 and 59.26 ps, a range of 27.64% and 126.61 uA.
The segmented DAC draws 14 uA more, mostly its 10 uA reference and the mirror's copy.

``python3 benches/line.py --corner ss_cold`` at commit 6e09970 (1.3 minutes) gives the band
ends with the segmented DAC: 1078.5 MHz for the lowest frequency (row at most 1600), 3400.0
MHz for the highest (at least 2400), a least band overlap of 72.44% (at least 20), D from
294.12 to 927.22 ps, 0.724 ps a code at band 8 and tap edges of 24.59 and 24.89 ps. The
same bench stopped at commit db9cd9d, before the series ties, on operating points that
failed (Floating series nodes of the segmented DAC at -40 C, in the failure notes).

``python3 benches/blocks.py --corner tt`` at commit 6e09970 (6.0 minutes, 11.5
core-minutes, two cores) measures the DAC's gain ratio itself, 1.390 over seeds 1 to 10
with no backward step, and prints the gear gains with it: K = 0.278 for the acquisition
gear and 0.417 for the tracking gear at 2.310 ps a code (1.662 ps a code times 1.390),
and a saturated tracking step of 4.62 ps against tau_v of 4.15 ps. The bench exited 1
because the model's acquisition gear limit-cycles (Slow settling of the segmented DAC
after a code change, in the failure notes). Cold lock was 537.5 ns, relock 96.00 ns and
no preset ended in a harmonic lock (model). The code step from 128 to 144 at band 8 read
0.559 ps a code with a kick of 3.19 and a lag of 1736.8 ps.

``python3 benches/line.py --corner ss_cold`` on the same commit with the binary DAC put
back (1.3 minutes) gives 1078.5 MHz, 3387.3 MHz and 71.92%, and D at DAC 255 of 295.2 ps
in band 0 and 657.8 ps in band 15, against 294.1 and 654.7 ps with the segmented DAC.


Benches at the steps that resolve the detector
----------------------------------------------

After the detector decks moved to 1.5 ps and the loop bench to 2 ps, with the tap buffers
and DTC sized for matching and the binary DAC, the blocks and loop benches were run at
commit 0cd0e89 (the loop at ss_cold and ff at commit c7ddb51, the same circuits), side by
side on a loaded machine. Model rows are model figures, the rest schematic.

.. list-table::
   :header-rows: 1

   * -
     - tt
     - ss
     - ff
     - ss_cold
   * - tau_v, detector linear deck
     - 3.779 ps
     - 3.927 ps
     - 3.393 ps
     - 4.474 ps
   * - Tracking gear K at the largest DAC gain
     - 0.209
     - no fit
     - 0.280
     - 0.150
   * - Cold lock, relock (model)
     - 512.1, 87.03 ns
     - no fit
     - 543.4, 34.93 ns
     - 507.5, 73.68 ns
   * - Bandwidth ratio (model)
     - 0.0460
     - no fit
     - 0.0711
     - 0.0296
   * - Loop: locked, static phase error
     - 1, 1.846 ps
     - 1, 1.955 ps (exit 1, no model comparison)
     - settling run locked
     - 1, 2.411 ps
   * - Model comparison
     - 32.54%
     - none
     - 57.35%
     - 17.48%
   * - Blocks, loop minutes
     - 11.2, 29.9
     - stopped, 19.9
     - 12.3, stopped after the comparison
     - 10.4, 18.5

At ss the detector fit stops because integrator 2 does not clip in the saturation deck
(Design failures). The DAC bench on the binary DAC (0.5 to 0.7 minutes a corner) found 157,
92 and 192 backward steps over seeds 1 to 10 at tt, ss and ss_cold, with largest gain
ratios of 2.274, 1.857 and 2.545.

Relock with the standby move
----------------------------

``python3 -m model.figures tests/cases/model_params_<corner>.json`` at commit efcc115
(16 to 22 s a corner, one core) gives these model figures on the committed parameters,
which the blocks bench made at commit b3a5bef. The same command with the logic of commit
f47e2d8, before standby moved a code near a DAC end, gives the last row. Cold lock,
harmonic locks and the bandwidth ratio are the same at both commits.

.. list-table::
   :header-rows: 1

   * -
     - tt
     - ss
     - ff
     - ss_cold
   * - Relock (model)
     - 27.45 ns
     - 43.46 ns
     - 27.38 ns
     - 39.95 ns
   * - Cold lock (model)
     - 512.5 ns
     - 457.8 ns
     - 480.0 ns
     - 530.0 ns
   * - Relock at commit f47e2d8 (model)
     - 59.25 ns
     - 89.55 ns
     - 12.44 ns
     - 72.89 ns

Every worst case follows a 2% supply rise from a code near an end: band 9 at DAC 5 (tt),
band 13 at DAC 248 (ss), band 9 at DAC 0 (ff) and band 7 at DAC 10 (ss_cold), moved to
DAC 41, 204, 32 and 50 in the neighbouring band. The same runs print how far the move
lands from equal delay over the 102 cases it moves at each corner: D changes by -9.7 to
+11.2 ps at tt, -13.4 to +9.8 ps at ss, -10.7 to -2.1 ps at ff and -13.5 to +8.8 ps at
ss_cold, because the band step field is one median step (36, 44, 32 and 40 codes) for
every band pair.

``python3 benches/logic/logic_bench.py`` at commit a712b05 took 2.68 minutes and 2.7
core-minutes and fails 1 case in 115, the listed tracking_response_0.1 (the gain magnitude 0.053 against
0.224). Its 24 cases at DAC 3 and 252 (tt, ss, ff, supply and temperature either way) each
move once to the neighbouring band with tail_en and ph_en low and relock without a band
step, within 5 ps 10.0 to 34.9 ns after stby falls. At commit f47e2d8 the same bench took
2.42 minutes and failed the same case in 91 (the gain magnitude 0.056). The tracking case is unchanged.
It draws its register-write timings from the bench's seeded generator after the cases
before it, which changed.

Wake slew on the circuit's word timing
--------------------------------------

``python3 -m model.figures tests/cases/model_params_<corner>.json`` gives these model
figures on the committed parameters (blocks bench, commit b3a5bef), before the change at
commit 9420a98 and after it at commit 0daac33, each corner in 17 to 18 s on one core.
Adding ``--lose-reset-decision`` takes the decision on the tap 8 edge just after each clk4
edge that raises det_rst as lost to the reset. The lost row before the change is the same
command with the word handover of commit 0daac33 and the logic of commit 9420a98.

.. list-table::
   :header-rows: 1

   * -
     - tt
     - ss
     - ff
     - ss_cold
   * - Relock before, decision kept
     - 35.32 ns
     - 83.37 ns
     - 37.33 ns
     - 64.92 ns
   * - Relock before, decision lost
     - 60.05 ns
     - 96.72 ns
     - 70.06 ns
     - 97.38 ns
   * - Relock after, decision kept
     - 33.69 ns
     - 42.51 ns
     - 24.89 ns
     - 39.95 ns
   * - Relock after, decision lost
     - 33.69 ns
     - 42.51 ns
     - 24.89 ns
     - 39.95 ns
   * - Cold lock before, kept
     - 480.0 ns
     - 462.7 ns
     - 472.5 ns
     - 497.3 ns
   * - Cold lock after, kept and lost
     - 480.0 and 465.0 ns
     - 462.7 and 462.7 ns
     - 472.5 and 472.5 ns
     - 497.3 and 487.5 ns
   * - Harmonic locks, before and after
     - 0
     - 0
     - 0
     - 0
   * - Bandwidth ratio before (acquisition, tracking)
     - 0.0259, 0.0423
     - 0.0161, 0.0251
     - 0.0163, 0.0262
     - 0.0163, 0.0257
   * - Bandwidth ratio after (acquisition, tracking)
     - 0.0234, 0.0406
     - 0.0152, 0.0246
     - 0.0154, 0.0256
     - 0.0154, 0.0251

The bandwidth ratio is the larger of the two gears, the tracking gear's at every corner.
Before the change it read each update's words four input cycles late, and after it two, as
ldv_des4 hands them over. The rule for the word taken with det_rst high does not enter it.

At commit 8dfce81, whose logic, model and committed parameters are those of commit
0daac33, the same command without ``--lose-reset-decision`` gives the same relock (33.69,
42.51, 24.89 and 39.95 ns), cold lock with the decision kept (480.0, 462.7, 472.5 and 497.3
ns), harmonic locks (none) and bandwidth ratio, the larger gear's (0.0406, 0.0246, 0.0256
and 0.0251), in 16 to 17 s a corner on one core each.

``python3 benches/logic/logic_bench.py`` fails 1 case in 115 at both commits, the listed
tracking_response_0.1: the gain magnitude 0.053 against 0.224 linearized at commit 9420a98
(2.14 minutes, 2.2 core-minutes), and 0.067 against 0.221 at commit 0daac33 (2.35 minutes,
2.4 core-minutes), where the bench hands the words over as ldv_des4 does and its linearized
reference reads them two cycles late. Its 24 cases at DAC 3 and 252 relock within 5 ps
10.0 to 34.9 ns after stby falls before the change, and 10.0 to 32.8 ns after it.
At commit 8dfce81 the same bench took 2.13 minutes and 2.2 core-minutes and failed the
same case in 115 (0.067 against 0.221), with 6 calibration failure cases, no harmonic
lock and no unknown output after reset.

Samplers at doubled wire loads
------------------------------

``python3 scripts/sampler_leads.py --corner <corner> --param wire_scale=<1 or 2>`` measures
the tap loads and runs the blocks bench's sampler deck alone, one ngspice run at a time.
The deck drives taps 1, 2, 4 and 6 from line stages at band 8 and mid code and reads
eleven cases 3 ps apart. The figures below come from the schematic at the sources of
commit f8329bb. A threshold is the midpoint between the two measured leads where the
reading changes, so it is known to about 1.5 ps either way. The slowest decision is the
longest time, over both samplers and every case, from the sampler clock's rise until its
sense nodes stand 80% of vdd apart, against the clock's high phase at the corner's lock
rate.

.. list-table::
   :header-rows: 1

   * - Corner, wire load
     - Rising tap reads high from
     - Falling tap reads low from
     - Sampler offset
     - Slowest decision, high phase
     - Minutes (core-minutes)
   * - tt
     - -4.36 ps
     - +1.26 ps
     - -1.55 ps
     - 37.5 of 250.0 ps
     - 1.0 (1.0)
   * - tt, wire x2
     - -7.23 ps
     - -1.29 ps
     - -4.26 ps
     - 54.3 of 250.0 ps
     - 1.0 (1.0)
   * - ss
     - -4.46 ps
     - -0.39 ps
     - -2.43 ps
     - 45.0 of 208.3 ps
     - 1.0 (1.0)
   * - ss, wire x2
     - -7.43 ps
     - -3.68 ps
     - -5.56 ps
     - 62.0 of 208.3 ps
     - 1.0 (1.0)
   * - ff
     - -4.24 ps
     - +0.87 ps
     - -1.68 ps
     - 28.8 of 312.5 ps
     - 1.6 (1.6)
   * - ff, wire x2
     - -4.23 ps
     - +1.36 ps
     - -1.44 ps
     - 38.9 of 312.5 ps
     - 1.2 (1.2)
   * - ss_cold
     - -4.54 ps
     - +0.02 ps
     - -2.26 ps
     - 38.6 of 208.3 ps
     - 0.9 (0.9)
   * - ss_cold, wire x2
     - -7.56 ps
     - -2.87 ps
     - -5.21 ps
     - 53.1 of 208.3 ps
     - 0.8 (0.8)

The rising threshold at ff sits near -2.8 ps, where a lead of -2.83 ps read low in one run
and a lead of -2.77 ps read high in another, so on the earlier set of cases (-21 to +9 ps)
the same corner gave -1.42 ps. At ss with doubled wire loads and a 1 ps maximum step the
deck reads the same thresholds, with the slowest decision at 60.6 ps. The committed model
parameters in tests/cases (from scripts/model_params.py) still hold the offsets measured
on the former tap buffers and deck, -10.3, -14.8, -7.2 and -11.7 ps at tt, ss, ff and
ss_cold.

The leaf bench (``make bench-ldv_sampler CORNER=<corner>``, with ``--param wire_scale=2``
through ``python3 -m ledvern.spice benches/ldv_sampler.sp`` for doubled loads) passes at
every corner and both wire loads at commit a0d36c9, each run in 0.6 to 0.7 minutes. The
smallest sense split is the least distance between the sense nodes of the mid-edge and
late-falling cases 20 ps before their clock falls.

.. list-table::
   :header-rows: 1

   * - Corner, wire load
     - Clock to q at 2.4 GHz
     - Smallest sense split
     - Power of one sampler at 2.4 GHz
   * - tt
     - 26.5 ps
     - 700 mV
     - 1.33 uW
   * - tt, wire x2
     - 33.7 ps
     - 700 mV
     - 1.98 uW
   * - ss
     - 36.9 ps
     - 665 mV
     - 1.14 uW
   * - ss, wire x2
     - 48.0 ps
     - 664 mV
     - 1.75 uW
   * - ff
     - 19.7 ps
     - 735 mV
     - 1.58 uW
   * - ff, wire x2
     - 24.5 ps
     - 735 mV
     - 2.29 uW
   * - ss_cold
     - 31.7 ps
     - 665 mV
     - 1.10 uW
   * - ss_cold, wire x2
     - 41.2 ps
     - 665 mV
     - 1.68 uW

The line bench at ss (``python3 benches/line.py --corner ss``, commit a0d36c9, 1.1 minutes
and 1.1 core-minutes) gives 1061.1 and 2812.8 MHz and 67.92% of least band overlap, the
figures of the CI run of commit 5b9b469. It holds no sampler, and the sampler's pins are
unchanged.

Loop bench with hold cases at two codes
---------------------------------------

``taskset -c 0-2 python3 benches/loop.py --corner <corner> --out <folder>``, with
``--param wire_scale=2`` for the doubled-wire form, one bench at a time on three cores
while other simulations ran on the machine. The form before it ran at tt from commit
f47e2d8 on all eight cores. The tt run took the sources of commit 4b14466 with holds of
8 cycles (the commit holds 6, which read the same holds within 0.002 ps), the ss run
took commit 4b14466, and the doubled-wire runs took commit 6a0afad. Figures are schematic
except the model's.

.. list-table::
   :header-rows: 1

   * -
     - tt, form before
     - tt
     - ss
     - tt, wire_scale 2
     - ss, wire_scale 2
   * - Lock band
     - band 7, D = T at DAC 157.4 (0.641 ps a code)
     - the same
     - band 1, D = T at DAC 135.9 (0.329 ps a code)
     - band 6, D = T at DAC 149.41
     - band 0, D = T at DAC 82.95
   * - Settling run
     - 221 cycles in 13.9 min; lock 27.0 ns after the release; DAC 159 to 160 over the hold
     - the same run in 13.6 min
     - 249 cycles in 10.7 min; lock 34.2 ns after the release; DAC 137 to 138 over the hold
     - not run
     - not run
   * - Settling run's mean over its hold
     - -0.969 ps
     - -0.969 ps
     - -0.448 ps
     -
     -
   * - Hold cases, tap 8 error (share of the hold or ones density)
     - DAC 160 -2.423 ps, then DAC 159 -1.846 ps after the settling run, 20 cycles from the
       release
     - DAC 159 -1.829 ps (0.750), DAC 160 -2.400 ps (0.250); weighted -1.972 ps
     - DAC 137 -1.621 ps (0.250), DAC 138 -1.946 ps (0.750); weighted -1.864 ps
     - DAC 149 -0.579 ps (0.417), DAC 148 -0.006 ps (0.500)
     - DAC 82 -0.611 ps (0.417), DAC 80 +0.173 ps (0.500), DAC 81 -0.218 ps (0.500)
   * - static_phase_error_ps
     - 1.846
     - 1.972
     - 1.864
     - 0.006
     - 0.022
   * - Late case, early case
     - DAC 153 +2.04 ps, 11 ones, up 2; DAC 160 -2.52 ps, 5 ones, down 2; both pass, each
       run twice
     - DAC 153 +2.04 ps, 11 ones, up 2; DAC 159 -1.91 ps, 5 ones, down 2; both pass
     - DAC 126 +2.26 ps, 12 ones, up 2; DAC 138 -2.00 ps, 4 ones, down 1; both pass
     - not run
     - not run
   * - static_phase_mismatch_ps
     -
     -
     - 3.130 (seed 10, path offset +1.266 ps)
     -
     -
   * - model_error_pct
     - 32.54
     - 32.54
     - left out: the model's detector does not fit
     -
     -
   * - power_mw
     - 0.6585
     - 0.6588
     - 0.6626
     - 0.6754, over the hold cases
     - 0.6790, over the hold cases
   * - locked
     - 1
     - 1
     - 1, exit 0
     -
     -
   * - Minutes, core-minutes
     - 31.7, 60.0
     - 21.9, 45.5
     - 18.4, 38.8
     - 10.3, 10.7
     - 8.8, 13.0

The settling run and the block measurements at tt are the same in both forms, to every
printed digit. The hold at DAC 159, averaged over 6 cycles from 2.5 ns after the
release, reads 0.017 ps from the same code's 20 cycles from the release, and the static
phase error moves from 1.846 to 1.972 ps because it now weighs in DAC 160. At tt the
first hold started when the settling run locked and the second halfway through its hold,
so the late and early cases ran beside its small step and ended 1.3 minutes after it; at
ss the second started when the hold ended, and the cases ended 2.6 minutes after the
settling run. At ss the ten path decks ran one after another before the settling run
locked, 26 s each, and the path offsets at band 1 and DAC 136 (worst +1.266 ps, seed 10)
follow those of the detector mismatch bench at band 8 and DAC 128 (worst +1.38 ps).

From the wall minutes of each run, the tt run's core-minutes split into about 15 for the
block measurements (10 in the detector decks), 1.7 for the lock band, 14 for the
settling run, 9 for the two hold cases and 9 for the late and early cases. The earlier
doubled-wire runs of commit 4b14466 and e217adc held both codes either side of the
measured lock code first and took 18.0 core-minutes at tt (holds of 20 cycles at DAC
148, 149 and 150, 0.006 ps) and 17.7 at ss (four holds of 12 cycles, 0.022 ps).

After the merge of the small step's comparison over 48 words (commit 0988f89) the same tt
run took 317 settling cycles in 19.5 minutes, and the bench 27.4 minutes and 54.0
core-minutes. It held DAC 159 and 160 with the same shares, read -0.954 ps over its hold
(the acquisition gear now skips the word taken while det_rst is high), -1.829 and
-2.401 ps in its hold cases and 1.972 ps of static phase error, passed both cases, and
gave 15.29% of model_error_pct and 0.6659 mW.

The detector mismatch bench, whose path deck the loop bench now shares from
``ledvern.detpath``, ran at ss at commit 1cb4a43 on the same three cores in 3.9 minutes and
7.7 core-minutes, with the figures recorded before it (worst path offset +1.378 ps,
0.853 ps rms, DTC step 3.424 to 4.273 ps).

Saturation deck of 64-cycle segments
------------------------------------

The saturation deck holds 64 cycles at +2 tau_v, 32 at -tau_v / 2, 64 at -2 tau_v and 32
at +tau_v / 2 (192 cycles, against 88 before), and the ramp deck is unchanged. The leak
and the pump gains are regressed on the first 24 cycles of each segment, and the clip of
integrator 2 is searched up to a factor of 8 either way of the state that integrator 2
reaches at the segments' ends. ``python3 benches/blocks.py --corner <corner>`` at commit
ff01ab1, pinned to two cores of a shared machine (``taskset -c 6,7``), gave the table at
wire_scale 1, and ``python3 benches/blocks.py --detector-only --corner ss_cold --param
wire_scale=2`` the last column. Model rows are model figures, the rest schematic.

.. list-table::
   :header-rows: 1

   * -
     - tt
     - ss
     - ff
     - ss_cold
     - ss_cold, wire_scale 2
   * - tau_v (standard error)
     - 3.779 (0.024) ps
     - 3.927 (0.034) ps
     - 3.393 (0.033) ps
     - 4.474 (0.122) ps
     - 4.179 (0.753) ps
   * - Detector offset
     - -0.051 ps
     - -0.013 ps
     - -0.007 ps
     - -0.025 ps
     - -0.574 ps
   * - Integrator 2 gain a cycle, its comparator weight
     - 0.531, 0.287
     - 0.269, 0.036
     - 1.095, 0.571
     - 0.361, 0.428
     - 0.474, 0.297
   * - Leak a cycle over the first 24 cycles
     - 0.0288
     - 0.0331
     - 0.0309
     - 0.0298
     - 0.0338
   * - Held steps
     - +4.12 / -4.16 ps
     - +4.23 / -4.31 ps
     - +3.73 / -3.55 ps
     - +5.20 / -4.93 ps
     - +4.56 / -4.39 ps
   * - Integrator 1 and 2 at the end of the +2 tau_v segment
     - 118.7, 441.9 ps
     - 106.9, 832.4 ps
     - 102.2, 195.9 ps
     - 138.6, 759.5 ps
     - 116.5, 581.4 ps
   * - First opposite bit after the +2 and -2 tau_v segments, circuit (model)
     - 19 (19), 19 (20)
     - 18 (18), 18 (19)
     - 18 (19), 18 (18)
     - 21 (21), 20 (20)
     - 17, 17 (no fit)
   * - The same in the ramp deck, counted from the end of the hold
     - 25 (25), 25 (25)
     - 25 (25), 26 (26)
     - 24 (25), 24 (24)
     - 26 (26), 26 (26)
     - 24, 24 (no fit)
   * - Clip of integrator 2
     - 120.3 ps
     - 763.5 ps
     - 75.6 ps
     - 173.9 ps
     - fails, 3 cycles late after the -2 tau_v segment
   * - Cold lock, relock (model)
     - 512.1, 87.03 ns
     - 460.2, 97.87 ns
     - 543.4, 37.31 ns
     - 507.5, 73.68 ns
     - not run
   * - Harmonic locks, bandwidth ratio (model)
     - 0, 0.0460
     - 0, 0.0276
     - 0, 0.0711
     - 0, 0.0296
     - not run
   * - Saturation and ramp decks
     - 8.5, 4.1 min
     - 6.9, 3.3 min
     - 10.8, 4.5 min
     - 8.3, 3.9 min
     - 7.8, 3.6 min
   * - Whole bench (core-minutes)
     - 11.9 (17.2) min
     - 9.6 (13.9) min
     - 14.5 (20.3) min
     - 11.5 (16.6) min
     - 10.0 (13.7) min, detector decks alone

The relock at ss comes from band 11 at DAC 255 after a +10 C step. At tt, ff and ss_cold the
model's figures are those of the 24-cycle deck at commit 0cd0e89, except relock at ff (37.31
against 34.93 ns). The ss_cold fit at doubled wire loads fails on the linear deck's offset
(Design failures, "Comparator decision after the select latch at ss_cold with doubled
wires").

With segments of 64 cycles and a leak regressed over all of them (``--detector-only``,
commit 2c85a0f) tt and ff fitted, but ss_cold did not: its leak read 0.0346 a cycle, and
the best clip level recovered 2 cycles late after the -2 tau_v segment of the ramp deck.
The same code with 48-cycle recoveries, which was not committed, fitted at ss and read the
first opposite bit 18 cycles into the recoveries there and 17 at ss_cold with doubled
wires, so the recoveries were cut to 32 cycles.

On an otherwise idle machine the detector decks alone at ss took the times below, with
``--detector-only`` at commit ff01ab1 (which also measures the tap loads and the DTC step)
and, at commit f47e2d8, which has no such option, a short script that calls the same
functions in the same order. The longer deck adds 3.7 minutes of one core a corner.

.. list-table::
   :header-rows: 1

   * -
     - commit f47e2d8, 24-cycle segments
     - commit ff01ab1, 64-cycle segments
   * - Linear deck
     - 1.5 min
     - 1.4 min
   * - Saturation deck
     - 2.9 min, 88 cycles (fit fails)
     - 6.6 min, 192 cycles
   * - Ramp deck
     - 3.0 min
     - 3.1 min
   * - Tap loads, DTC and detector (core-minutes)
     - 4.8 (7.7) min
     - 8.4 (11.5) min

CI run of commit 6584b93
------------------------

``bash .ci/run`` on a clean clone with an empty HOME, on this 8-core machine, with
the circuits, logic, model and benches of commit 8dfce81: exit 0, SIGNOFF OPEN, 58
minutes and 404.5 core-minutes (3 minutes and 11.3 core-minutes for ``make test``, 54
minutes for sign-off). Bench minutes at each operating point, with the core-minutes of
each bench's closing line:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - ss_cold
     - tt, wire x2
     - ss, wire x2
     - ff, wire x2
     - ss_cold, wire x2
   * - line
     - 3.1 (1.0)
     - 3.2 (1.0)
     - 3.1 (1.0)
     - 3.2 (1.0)
     - 1.3 (1.0)
     - 1.3 (1.0)
     - 1.3 (1.0)
     - 1.3 (1.0)
   * - blocks
     - 34.5 (17.3)
     - 31.5 (14.5)
     - 40.8 (20.1)
     - 32.1 (15.2)
     - 15.7 (16.1)
     - 14.5 (14.0)
     - 16.6 (19.8)
     - 11.7 (14.3, detector fit fails)
   * - loop
     - 28.9 (46.9)
     - 28.0 (46.0)
     - 33.2 (54.4)
     - 28.6 (43.7)
     - 9.0 (8.9)
     - 8.6 (11.8)
     - 10.9 (15.3)
     - 9.5 (13.1)
   * - detector_mismatch
     -
     - 2.6 (5.1)
     -
     - 2.8 (5.4)
     -
     -
     -
     -
   * - dac
     -
     - 0.3 (0.3)
     -
     - 0.6 (0.6)
     -
     -
     -
     -
   * - logic (no corner)
     - 2.1 (2.1)
     -
     -
     -
     -
     -
     -
     -

The README's results table gives the run's figures at wire_scale 1. Model figures
are those of the model that the blocks bench fits in the run; the rest are schematic.

- Relock's worst cases: band 7, DAC 0 at 1606.0 MHz after a 2% supply rise (tt,
  42.34 ns), band 3, DAC 249 at 2309.3 MHz after a 2% supply rise (ss, 55.43 ns),
  band 7, DAC 2 at 1604.9 MHz after a +10 C step (ff, 84.74 ns) and band 7, DAC 247 at
  1995.7 MHz after a 2% supply rise (ss_cold, 38.08 ns). Relock misses the 50 ns
  stretch at ss and ff.
- At wire_scale 2: cold lock 487.4, 476.3 and 485.8 ns, relock 39.67, 59.95 and
  97.97 ns, no harmonic lock and bandwidth ratio 0.0402, 0.0243 and 0.0653 at tt, ss
  and ff; at ff relock's worst case starts at band 8, DAC 242 at 2286.5 MHz after a
  -10 C step and ends in band 6. At ss_cold the detector's fit finds no clip level
  that gives the first opposite bit after the -2 tau_v segment within a cycle of the
  circuit's (cycle 17, model 20), so the model rows lack that corner. Static phase
  error of the interpolated form 0.006, 0.023, 0.189 and 0.037 ps, power 0.6768 mW
  at tt.
- The static phase stretch (2 ps) is missed at ss_cold, 2.309 ps.
