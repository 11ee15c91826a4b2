Design review
=============

The plan was read against the specification by reviewers who had no part in it.
Each finding below was worked as a concrete case, then fixed in the plan. The
last column names the test or run that covers the finding now, or says plainly
that nothing covers it yet.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - ss, band 0, DAC at full current: starving stacks of two 1-fin devices
       carry 8 to 11 uA, so the shortest D is 705 to 734 ps and 2.4 GHz is out
       of reach.
     - fatal
     - Starving stacks sized from the fastest band at ss with the full tap
       load and 30% DAC headroom (about 23 ps an inverter).
     - ``line`` bench at ss: ``line.d_min_ps`` and the range_high row.
   * - DR2
     - ss, 1.6 GHz: with 11 uW in the line its thermal jitter is 1.5 to
       2.7 ps, over the 1 ps row.
     - fatal
     - Line sized from kT/P, about 0.25 mW, with tens of fins a stack.
     - Not yet covered: the jitter estimate of the ``blocks`` bench is not
       built. The line's power at 2 GHz is printed by the ``loop`` bench.
   * - DR3
     - tt, 2 GHz: the DAC spans 1.2 band steps, so an input between two bands
       never locks and the overlap is 16.7% of a band.
     - fatal
     - 8-bit DAC spanning at least two band steps; the search ends with a
       nearest-band step; a DAC at an end steps the band with the outputs
       gated.
     - ``line`` bench: the band_overlap row at every corner. The ``blocks``
       bench's cold-lock sweep steps the input 1 ps in D across two band
       steps (model).
   * - DR4
     - ss, 2 GHz: three sampler clocks on tap 1 make interval 0 to 1 85 ps
       against 58.5 ps; tap 8 lacks the next-stage load.
     - fatal
     - One equal tap buffer per tap and a dummy stage on tap 8.
     - Built in the top level. The ``interp`` bench that prints every tap
       interval is not yet built.
   * - DR5
     - ss: tap 0 came from the input buffer with an 8 ps edge against 46 to
       55 ps on the other taps, so the loop settled with tap 8 about 10 ps
       early.
     - serious
     - Tap 0 comes from a starved stage 0 on the same bias and band.
     - ``line`` bench prints ``tap0_rise_ps`` and ``tap8_rise_ps``; ``loop``
       bench prints the static phase error at the tap nodes and after the tap
       buffers.
   * - DR6
     - ff, 1.6 GHz, band 0: a PFD armed at T/2 misses tap 8, pairs the wrong
       edges and drives the DAC to its top.
     - fatal
     - PFD re-armed on the rising edge of tap 4; every gear obeys a long-line
       sampler pattern first, and a short-line pattern defers to the detector
       (Design failures, Short-line pattern at 40% duty).
     - Built in ``ldv_pfd`` and the logic. The detector bench runs at ff and
       ss, and the harmonic_model and harmonic_logic rows preset every band at
       the DAC's ends and middle.
   * - DR7
     - ss: a DTC select that swaps while falling edges are in flight puts a
       runt on an armed PFD input.
     - serious
     - The select is latched on tap 6, when both DTC inputs are low.
     - Built in ``ldv_vdtc``. The sweep that counts PFD pulses at ff and ss
       is not yet built.
   * - DR8
     - After standby with a 20 ps drift a saturated detector reads as inside
       the window, so lock stays high 20 ps off.
     - serious
     - Lock window under tau_v/2, saturated updates never count, two
       saturated updates or standby clear lock, clk_in runs 16 cycles after
       stby.
     - Built in the logic. The logic bench's wake cases (with and without
       drift) and its lock-window case, which fails with the window forced
       open.
   * - DR9
     - A DAC write from 63 to 64 through per-bit synchronizers can reach the
       line as 0 or 127 for a cycle.
     - serious
     - Each word is held on the pclk side and handed over whole.
     - Built in the logic; the ``loop`` bench writes its presets through the
       port, and the logic bench writes with random per-bit delays and an
       unrelated pclk.
   * - DR10
     - pia and pib had no gate, so cutting the interpolator tails or a band
       change left a 40 ps pulse.
     - serious
     - pia and pib pass through ``ldv_outbuf`` gated on their own clock.
     - Built in the top level; the ``ldv_outbuf`` bench counts pulses while
       the enable moves. The stby and band toggling at 16 phases is not yet
       built.
   * - DR11
     - The closed transistor loop needed about 700 cycles from presets, 35 to
       40 minutes a corner.
     - serious
     - Tracking gear from presets with a 10 ps error and a lock count of 8;
       a 20-cycle slice is timed first.
     - ``loop`` bench prints ``projected_minutes`` and its own minutes
       (lock_typical, lock_corners). The tt run took 108 minutes here, not
       15: the deck holds about 1,570 devices, a time point costs about three
       times the planned figure, and the detector needs steps of 3 ps or less.
       Corners other than the nominal tt stop after the slice when they
       project over 30 minutes; the two-run form is not built.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR12
     - Interpolator weights change on clk4 at a fixed time in the period, so
       some code always has its output edge then. A step from w = 1 to w = 2
       2 ps after the sum crossed upward makes it fall back and cross again,
       a runt or double edge.
     - serious
     - Retime each interpolator's weights and selects on its own output,
       delayed until both selected taps are steady and equal.
     - Not built and not yet shown by simulation. Listed in the pending
       list (interp_glitch).
   * - DR13
     - 1.6 GHz, locked DAC 5 codes from its long-delay end, then a supply
       change asks for 20 ps more: a band step that re-centres the DAC
       removes about 90 ps and leaves a 64 ps error, so relock takes about
       124 ns.
     - serious
     - At a band step the DAC moves back by the codes of one band step (the
       band step field of control) instead of re-centring.
     - Built in the logic; the logic loop check steps the band at a DAC end,
       and the ``blocks`` bench's relock runs start from codes near both DAC
       ends (relock row, model).
   * - DR14
     - Two register writes while clk4 is stopped flip the single handover
       toggle twice, so neither word loads; the same with two writes faster
       than the synchronizer.
     - serious
     - Every word keeps its own pending flag on the pclk side and is handed
       over one at a time with a request and an acknowledge.
     - The logic loop check (tests/logic) writes four words with clk4
       stopped and reads them back after it resumes; the loop bench writes
       four words in a row.
   * - DR15
     - The output gate's enable arrives from clk4 at a fixed delay while the
       ten gates run on clocks spread over the period, so at some input
       frequency a gate latch closes as its enable changes and can pass a
       shortened pulse.
     - serious
     - A two-stage synchronizer on each buffer's own clock before the gate
       latch.
     - The ``ldv_outbuf`` bench counts pulses and their least width while
       the enable moves. A sweep of the enable's arrival in steps down to 1 fs
       across the latch's closing edge, run once outside CI, showed pulses of
       0.2 to 0.3 T with the plain latch at tt and ss and none with the
       synchronizer.

Findings of the review of the first loop
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR16
     - CI took 109 of its 120 minutes on the transistor loop at tt; at ss it
       was projected at 115 to 165 minutes and at ff it stopped on the time
       step.
     - fatal
     - The two-run form at every corner, the whole transistor loop as a make
       target run once a corner.
     - ``loop`` bench at tt, ss and ff (lock_typical, lock_corners,
       static_phase). ``.ci/run`` prints each bench's minutes. Whole loops in
       the run record. The bench takes 18 to 19 minutes an operating point
       with a few other simulations running, and 22 to 24 minutes in CI, where
       one run of the same sources reached its 25-minute limit (design failure
       "Loop bench over its time limit").
   * - DR17
     - At -40 C transients stopped with a time step too small at vbn or
       iref, and every larger deck failed at steps of 4 ps or more.
     - fatal
     - The kit's compiled BSIM-CMG has no Newton limiting. The project
       rebuilds it with a 0.3 V step clamp and loads that build everywhere.
     - Every leaf bench and the detector bench at ff; the design failure
       note "Time step too small at -40 C".
   * - DR18
     - Threshold mismatch of the PFD flops and pump gives up to 4.3 ps of
       input-referred offset at ss.
     - serious
     - Chop from the DTC inputs to the first integrator.
     - Not built. The static_phase_mismatch row is listed as pending.
   * - DR19
     - At ff the DTC step was 2.5 ps while the saturated tracking step could
       be 6.4 ps, so lock never set.
     - serious
     - DTC elements starved from the bias; saturated step below tau_v at the
       largest DAC step.
     - vernier_step row at every corner (``blocks`` bench); the logic
       bench's case with the ff gains.
   * - DR20
     - The tracking gain at reset settings was near 0.15 of the update rate
       and the plan's rule undercounted K by two.
     - serious
     - K at most 0.3 where it is largest.
     - loop_bandwidth row (``blocks`` bench, model); the logic bench's gear
       response cases.
   * - DR21
     - A loop that starts at zero error stayed in acquisition for 1,500
       clk4 cycles.
     - serious
     - A balanced word counts as a reversal.
     - Logic bench cases: preset at zero error, wake with no drift.
   * - DR22
     - The line bench printed f_low_mhz = -1 when 2 GHz was not covered.
     - serious
     - A figure that cannot be measured fails the bench.
     - ``tests/test_measure.py`` (uncovered centre raises); the line bench
       exits non-zero.
   * - DR23
     - Measurement tests passed 13 of 48 planted bugs (tolerances in seconds,
       worst picks, signs).
     - serious
     - Tolerances in ps, worst picks and signs in ``ledvern.measure`` with
       tests in both orders, power at or below zero fails.
     - ``tests/test_measure.py``.
   * - DR24
     - Transistor cycles in the tracking gear hold no update, and the static
       error read at the settled code carries the fit error.
     - serious
     - Transistor cycles in the acquisition gear at plus and minus tau_v/2;
       static phase error averaged over the settling run's hold.
     - ``loop`` bench. The cases run 16 input cycles, because the
       deserializer's first word after the detector's release still holds the
       bits of the reset.
   * - DR25
     - Model and behavioural line fitted to the same static data cannot show
       a DAC gain or lag error.
     - serious
     - DAC gain, lag and kick from a transistor code step in the same bench,
       into both; the model compared once a corner with the whole loop.
     - model_agreement row; the whole loops in the run record.
   * - DR26
     - A retiming latch on pia passes a change inside a crossing.
     - serious
     - Flip-flop on the rising edge of pia, then about 100 ps of delay.
     - Not built. The interp_glitch row is listed as pending.
   * - DR27
     - Benches reported success on a broken run.
     - serious
     - Every bench checks its final time point and what it read.
     - Leaf benches, ``line``, ``blocks`` and ``loop`` benches.
   * - DR28
     - Leaf benches stood ideal parts in for the next stage, and the
       detector bench fired clk_cmp at exactly T/2.
     - serious
     - Real previous and next stages, code bits at vdd, clk_cmp through
       ``ldv_inbuf`` at 45% and 55% duty.
     - Leaf benches and the detector bench.
   * - DR29
     - The CPU budget counted three loop runs where six operating points
       run, and a settling run with 1,300 transistors cost 45 to 76 minutes.
     - serious
     - Only the feedback path on transistors, per-cycle cost printed, budget
       per operating point.
     - ``loop`` bench prints its seconds a cycle; ``.ci/run`` prints each
       bench's minutes and core-minutes. The block measurements run side by
       side, the transistor cycles run beside the settling run's hold, and the
       loop bench stops at once at doubled wire loads.

Findings of the review after the logic, model and corners
---------------------------------------------------------

This review added the corner ss_cold (ss models, 0.665 V, -40 C, capacitors
+10%, lock at 2.4 GHz) to every row without its own corner list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR30
     - The blocks and loop benches shared their block measurements through a
       cache keyed on the text of the model's set-up but not on the model
       binary, so after a model rebuild a run printed the model's parameters
       with no simulation of the blocks.
     - fatal
     - The cache is removed. Each bench measures its own blocks.
     - ``.ci/run`` prints each bench's minutes and core-minutes at each
       operating point.
   * - DR31
     - The model's integrator clip levels were the largest states of a
       22-cycle detector deck, not limits. At ff the model's first opposite
       bit after saturation came 9 cycles late and the model rang from 15 to
       45 ns (model_agreement 41 to 55%).
     - serious
     - Segments at plus and minus 2 tau_v, each followed by tau_v/2 of the
       other sign, and a ramp deck shaped like the loop's slew. The segments
       were 24 cycles and are 64 since DR48.
       Integrator 1 leaks at a rate regressed on the held cycles, and
       integrator 2's clip is fitted to the cycles to the first opposite bit
       of every segment. A fit at an edge of its search, a miss of over one
       cycle, or a clip not reached within a held segment fails.
     - ``blocks`` and ``loop`` benches at every corner (model_agreement);
       ``tests/test_blocks.py``, ``tests/test_model.py``. Open at ff, where
       the fit misses the ramp by two cycles, and at ss_cold, where the
       comparator's weight of integrator 2 has no upper limit (pending).
   * - DR32
     - tau_v of the model, the transistor cases and the lock window was the
       DTC deck's step (3.55 ps at ff), while the detector in its loop reads
       1.2 to 1.8 times more.
     - serious
     - tau_v comes from the detector deck's regression. The DTC deck's step
       serves the vernier_step row only.
     - ``blocks`` bench prints both at every corner (4.05 and 3.98 ps at tt,
       6.81 and 3.55 ps at ff); ``tests/test_model.py``; model_agreement.
   * - DR33
     - The transistor cases were centred on the behavioural line's zero,
       which sat 1.0 to 1.4 ps from the transistor line's, so the early case
       at ff read -0.18 ps with no update.
     - serious
     - A short hold case on the whole transistor deck at the settled code
       gives the transistor zero and a second static phase figure. The cases
       start tau_v/2 either side of that zero, with the line's error bound in
       the log.
     - lock_corners and static_phase at every corner (``loop`` bench); the
       cases take their update only from words after the detector's release
       (``tests/test_loopbench.py``).
   * - DR34
     - model_error_pct could not fail a wrong model: doubled detector gain,
       tripled DAC lag and a 1 ps offset all gave under 20% at tt.
     - serious
     - A small step of D inside the linear range after lock, compared word by
       word on the DAC codes and aligned at the first update. The large step
       from the presets stays as a second comparison.
     - model_agreement at every corner. The small step starts the model from
       the settling run's own logic state, read from its VCD.
       ``tests/test_modelcompare.py`` runs the wrong models on the reported
       figure. Open: a 1 ps offset at ss and a tripled DAC lag at tt and ss
       stay under 20% (listed misses, pending).
   * - DR35
     - The DAC lag at ss sat at the top of its search unflagged, the output
       loads were tt's at every corner, the behavioural edges came from band 8
       and the behavioural line drew nothing from vbn.
     - serious
     - Every fit fails at a bound of its search. Loads and edge rates are
       taken at the corner, wire load and lock band, and the settling run
       keeps the transistor DAC on vbn.
     - ``blocks`` and ``loop`` benches at every corner; ``tests/test_blocks.py``.
   * - DR36
     - Relock at ff from retained codes at a DAC end took 107 to 122 ns
       (model), because a word of no ones soon after a wake at DAC 0 stepped
       the band inside the detector's linear range.
     - serious
     - Relock from every code within 16 of each DAC end. After a wake a DAC
       end steps the band only on an error confirmed outside the linear range.
     - The relock row, from codes 0 to 16, 128 and 239 to 255 at the lowest,
       middle and highest input after a 2% supply and a 10 C step either way,
       ending only with lock held inside 5 ps for 64 cycles (``blocks`` bench,
       model). Replay tests of the DAC-end rules against the RTL
       (``tests/test_model_logic.py``); logic bench cases
       ``wake_dac0/255_small/edge/beyond_drift`` at tt, ss and ff.
   * - DR37
     - ldv_dac steps backwards under threshold mismatch (7 to 106 codes over 8
       seeds at ss_cold, worst DNL -16.7 LSB).
     - serious
     - A segmented DAC with thermometer-coded unit cells in moderate inversion
       and a matched reference.
     - ``dac`` bench at ss and ss_cold: every code at DC, nominal and over ten
       seeds of threshold mismatch on the bias and the DAC, with the backward
       steps, worst DNL, gain spread and largest gain ratio; rows
       dac_backward_steps and dac_worst_dnl, both pending, because the
       product still has the binary DAC (157 and 192 backward steps at tt and
       ss_cold). A segmented DAC (commits e91e5eb to c1b5f07) had none at ss
       and one at ss_cold, but lagged a code step by 1.76 ns against 0.64 ns
       and broke the loop bench's transistor case at tt, so it was not taken
       (Design failures). The loop-gain rule does not take the gain ratio yet:
       with it the acquisition gear limit-cycles at tt with either DAC.
   * - DR38
     - Tap buffers 0 and 8 have a one-fin inverter in the path to the
       detector. With the DTC's unswapped stages their offset is 5.97 ps worst
       over 8 seeds at ss, and tau_v spreads from 2.44 to 5.29 ps.
     - serious
     - Every tap buffer takes aux straight from the tap through stages of 8
       fins or more. The DTC's input inverters, steering and return gates have
       8 to 16 fins, and its elements are starved at 160 uA.
     - ``detector_mismatch`` bench at ss and ss_cold, seeds 1 to 10 (commit
       3b90827): the path offset is 1.38 and 1.10 ps at the worst seed, and
       tau_v stays within 3.42 to 4.27 and 3.89 to 4.92 ps
       (vernier_step_mismatch_min and _max, detector_path_offset as a stretch
       row). ``tests/test_detpath.py``. The static_phase_mismatch row of the
       closed loop is still pending.
   * - DR39
     - The model build with Newton limiting makes ldv_stage's delays 0.6 to
       1.0% longer than the kit's build at tt.
     - serious
     - Remove the difference to within 0.1% on every leaf bench at tt, or
       sign off on the kit's build and mend the -40 C convergence in the
       decks.
     - Leaf benches at tt on the kit's build and on the corrected build, with
       ``ldv_bias`` on both at a 2 ps step (runs record, "Model build against
       the kit's", commit 325b2a8). ``tests/test_model_build.py`` fails a build
       that clamps the first load of a transient. Leaf, line and blocks benches
       at ff and ss_cold on the corrected build (commit 3ffe569).
   * - DR40
     - The recorded cause of the ss_cold crossing failure did not hold. The
       pump and integrator benches failed at their standby operating point at
       -40 C, which ngspice reaches only through its transient fallback.
     - serious
     - Standby current read from a transient held in standby, with settling
       and sign checks, and the crossings run again.
     - Leaf benches at tt, ss, ff and ss_cold; ``tests/test_standby_read.py``;
       the crossing record in ``doc/runs.rst`` (70 of 70 runs passed).
   * - DR41
     - ldv_pfd has no reset delay element, and no bench applies input
       differences of 1 to 3 ps, so a dead zone is unmeasured.
     - minor
     - A sweep of small input differences at ff and ss_cold, or a reset delay.
     - ``ldv_pfd`` bench, with x8 swept against x0 at 0, 0.5, 1, 2, 3 and 10 ps
       either way and the pump integrating, at tt, ss, ff and ss_cold (commit
       fa55b6c). The slope within 1 ps of zero is 0.975 to 1.010 of the 10 ps
       gain, the points within 3 ps depart from a line by at most 0.052 ps, and
       the shortest pulse (23.6 ps at ff) reaches full swing, so the reset loop
       needs no added delay. ``tests/test_pfd_bench.py``; ``make pfd-sweep``
       in CI.

Findings of the review after the repairs of the corners
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR42
     - The small step of the model comparison took the largest difference of
       whole DAC codes over a step of 1.7 to 5.7 codes, so one code was 17 to
       57% of the step.
     - serious
     - The small step compares the tracking gear's whole state, the code plus
       its residue over 1024, read from the run's VCD, over 48 words from the
       step, with its settling time and overshoot. The tt settling run of
       commit f47e2d8, read on this comparison, showed that the 32.54%
       recorded at tt came from the large step. The model's logic took the
       detector's words two input cycles later than ldv_des4 hands them.
       With the handover as the circuit makes it, the loop bench at tt gave
       15.29% (commit 0988f89).
     - model_agreement at every corner (``loop`` bench);
       ``tests/test_modelcompare.py`` runs the doubled detector gain, the
       +1 ps offset and the tripled DAC lag on the reported figure at every
       corner. A tripled lag at tt, ss and ss_cold reads under 20% (listed
       misses, ``signoff/pending``).
   * - DR43
     - The loop bench exited non-zero when the model's detector could not be
       fitted, so sign-off took none of its transistor figures at ss.
     - serious
     - The loop and blocks benches exit non-zero only when a simulation fails
       or a transistor figure cannot be read. A model figure that cannot be
       made is left out and named in the log.
     - lock_corners and static_phase at ss; ``tests/test_blocks_bench.py``
       and ``tests/test_loopbench.py``.
   * - DR44
     - The hold case read the error at one code, up to half a code from the
       time average of a loop that dithers between two codes.
     - serious
     - Hold cases at the two codes that the settling run's hold visits most,
       their errors weighted by the hold's share at each. The row takes the
       worse of that and the settling run's own time average.
     - static_phase at every corner (``loop`` bench);
       ``tests/test_staticphase.py``.
   * - DR45
     - Relock from within 16 codes of a DAC end stepped the band after a
       small drift, and took 59 to 90 ns at tt, ss and ss_cold.
     - serious
     - Entering standby within 16 codes of a DAC end, the logic moves to the
       neighbouring band at the band step register's code of equal delay while
       the line is stopped. The acquisition gear also holds on the word taken
       while det_rst is high, whose decisions straddle a clear of the
       integrators, so the wake slew no longer rests on a decision within
       20 ps of a clk4 edge.
     - relock and relock_stretch at every corner (``blocks`` bench, model);
       logic bench cases ``recentred_relock`` at DAC 3 and 252;
       ``tests/test_model_logic.py`` replays a standby entry at both ends and
       a wake with its clears against the RTL.
   * - DR46
     - The binary DAC steps back by up to 17 LSB under mismatch, and no
       transistor run times a wake from standby.
     - serious
     - A segmented DAC in strong inversion and a wake timed on transistors.
     - Not yet covered: taken up with the jitter estimate, the bias filter
       and the DAC (``signoff/pending``: dac_backward_steps, dac_worst_dnl,
       jitter).
   * - DR47
     - Bias noise on vsp and vsn is common to every stage, some 1.5 ps at
       tap 8 at 2.4 GHz at ss by itself.
     - serious
     - Filter vsp and vsn, and run the bias and DAC sources at low gm/I.
     - Not yet covered: taken up with the jitter estimate, the bias filter
       and the DAC (``signoff/pending``: jitter).
   * - DR48
     - At ss integrator 2 never clipped in the 24-cycle saturation segments,
       so the model rows had no figure there.
     - serious
     - Segments of 64 cycles with 32-cycle recoveries. Where a segment still
       shows no clip, integrator 2 is taken without one over the swing the
       decks reached, and the log says so. No corner has needed that form.
     - cold_lock, relock, harmonic_model and loop_bandwidth at ss
       (``blocks`` bench); ``tests/test_blocks.py``.
