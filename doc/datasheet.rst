Ledvern datasheet
=================

Ledvern is a multiphase delay-locked loop for the ASAP7 predictive kit. It
locks a line of eight current-starved stages to one period of a 1.6 to 2.4 GHz
oscillator clock and gives a time-to-digital converter eight taps T/8 apart and
two interpolated clocks of 32 phases each. A Vernier delta-sigma time detector
compares tap 8 with the next edge of tap 0, and logic at a quarter of the input
rate tunes the line through a 4-bit band and an 8-bit fine current DAC.

This is a pre-layout design. Every figure below names the run that made it and
whether it comes from the schematic or a model. Nothing is drawn, so no area is
reported.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk_in
     - input
     - oscillator clock, 1.6 to 2.4 GHz, CMOS levels, 45 to 55% duty
   * - iref
     - input
     - 10 uA reference current into the bias mirror
   * - rst_n
     - input
     - asynchronous reset, active low
   * - stby
     - input
     - standby request; clk_in must run for 16 more cycles after stby rises
   * - pclk, reg_we, reg_addr[2:0], reg_wdata[7:0], reg_rdata[7:0]
     - register port
     - synchronous register access on pclk
   * - ph[7:0]
     - output
     - taps 0 to 7, T/8 apart, 5 fF each
   * - pia, pib
     - output
     - interpolated clocks, 32 phases each, 5 fF each
   * - lock, calfail
     - output
     - lock flag and calibration failure
   * - vdd, vss
     - supply
     - 0.7 V, 5% either way

Start-up
--------

1. Hold rst_n low while vdd, iref and clk_in come up.
2. Release rst_n. The logic clock clk4 runs from clk_in divided by four, and
   the register port leaves reset three pclk cycles later. Write no register
   before then.
3. The sequencer waits 16 clk4 cycles for the bias, searches the band with the
   DAC at mid code, acquires with bang-bang steps and shifts to the tracking
   gear. lock rises after the lock count of unsaturated tracking updates inside
   the window.
4. To start from known codes instead, write band (0), DAC (1) and control (7)
   with go, preset and, if wanted, start_tracking set. The words are handed
   over in address order, so control is applied after the codes.

Modes
-----

The sequencer state can be read in the status register. Every output of the
logic is registered on clk4, except ph_en, pia_en, pib_en and lock, which stby
also clears at once, so they fall even while clk4 is stopped. A band or DAC
code changes only while ph_en is low, apart from the DAC steps of the two
gears.

.. list-table::
   :header-rows: 1

   * - Mode (status code)
     - Entered by
     - band and dac
     - ph_en, pia_en, pib_en
     - det_rst
     - tail_en
     - lock, calfail
   * - reset
     - rst_n low
     - band 8, DAC 128
     - low
     - high
     - low
     - low, low
   * - bias settle (1)
     - rst_n released, 16 clk4 cycles
     - held
     - low
     - high
     - high, low while stby is held
     - low, low
   * - band search (2)
     - end of the bias settle with go set, a control write, or a sampler pattern of a long line
     - 4-bit successive approximation from band 8 with the DAC at 128, then a nearest-band trial with half a band step of extra delay, and at an end band a trial at the DAC end
     - low
     - high for 2 cycles before each trial
     - high
     - low, low
   * - band change (3)
     - end of the search, a preset, or the DAC at an end
     - new codes applied on the third cycle of six
     - low
     - high
     - high
     - low, low
   * - acquisition (4)
     - band change, or leaving standby with kept codes
     - DAC moves by the acquisition step on a word of no or four ones, and by a quarter code on a word of one or three ones
     - high
     - high for one cycle after a move that reaches a DAC end, which clears the integrators, and after a wake or a band step from a DAC end also on every third cycle of a slew
     - high
     - low, low
   * - tracking (5)
     - the reversal count in acquisition, or a preset with start_tracking
     - DAC moves at most one code every fourth clk4 cycle, or by the acquisition step on a saturated word
     - high
     - high for one cycle after a saturated word, which clears the integrators
     - high
     - low, low
   * - locked (5)
     - the lock count of unsaturated updates inside the window
     - as tracking
     - high
     - as tracking
     - high
     - high, low
   * - idle (0)
     - a control write with go clear
     - held
     - high
     - high
     - high
     - low, low
   * - standby (6)
     - stby high
     - held, except that a code within 16 of a DAC end moves once to the neighbouring band while the line is stopped
     - low at once
     - high
     - low within three clk4 cycles of stby, high again for the four-cycle wake count after stby falls
     - low at once, calfail held
   * - calibration failure (7)
     - an end band with the decision still pointing outward
     - held at the end band and DAC end
     - low
     - high
     - high, low while stby is held
     - low, high until control is written

Two saturated tracking updates in a row, a sampler pattern of a long line, or
a pattern of a short line (0,0,0) while the last 16 detector bits are all early
return the loop to acquisition and clear lock. Otherwise a short-line pattern is
left to the detector, because at a tap duty near 40% it can read short up to
7 ps past lock. A sampler pattern of a long line starts a new band search from
acquisition or tracking. Leaving
standby resumes acquisition from the kept codes, or restarts the search if
the codes were never settled, and a control word written during standby
takes effect on waking. clk_in must run for 16 input cycles after stby rises,
so that clk4 takes the standby state before it stops.

In standby the logic lowers tail_en within three clk4 cycles of stby. The DAC,
the charge pump, the second integrator and both interpolators then take no
current from their bias, and every stage of the line holds its tap high, so the
line stops wherever its edges were. ldv_bias stays on, together with the input
buffer, the comparator clock and the deserializer, so clk4 keeps running while
clk_in does, and the detector's integrators are held in reset. tail_en rises
again at the start of the four-cycle wake count. The bias needs no settling, and
the line's delay comes within 1% of its settled value 4.4 ns after tail_en rises
(tt, a run of the line alone), inside the wake count from 1.6 to 2.4 GHz. The
leaf testbenches at tt give these supply currents:

.. list-table::
   :header-rows: 1

   * - Block
     - tail_en high
     - tail_en low
   * - DAC (code 255)
     - 141 uA
     - 0.006 uA
   * - one line stage (2 GHz, band 15)
     - 24.9 uA
     - 0.0005 uA
   * - charge pump
     - 5.7 uA
     - under 0.0001 uA
   * - second integrator
     - 9.6 uA
     - 0.001 uA
   * - interpolator
     - 38.4 uA
     - 0.001 uA

Standby currents were simulated at tt only. The second integrator's reference
takes 8.6 ns after a wake to come within 1 mV of its level, so at 2.4 GHz it is
still 5.6 mV low when the wake count ends; the reset holds the integrator's
difference at zero meanwhile, so only its common mode is affected.

A code kept near a DAC end is moved before the wake. On the clk4 edge after
tail_en falls, if stby is still seen high and the codes come from acquisition or
tracking, a DAC code of 239 to 255 moves to the band below at the code one band
step lower, and a code of 0 to 16 moves to the band above at the code one band
step higher. The band step is the control register's field, the same that a
band step at a DAC end uses, so the new code gives about the same delay. A wake
after a supply or temperature change then finds room on both sides of the lock
code, and the loop relocks in that band without a band step. Band 0 at the top
and band 15 at the bottom have no neighbour and keep their codes. The move is
made once in each standby. If clk_in stops right after the logic takes standby,
the move comes on the first clk4 edge after clk_in returns, before tail_en rises.
A stby too short for the logic to see it high on the edge after tail_en falls
leaves the codes where they were, because the line has hardly stopped.

The field holds one step for every band pair, taken at mid code, while the
delay between bands varies along the DAC, so the moved code is not exactly at
equal delay. Over the cases of the relock figure below the move shifts D by
-9.7 to +11.2 ps at tt, -13.4 to +9.8 ps at ss, -10.7 to -2.1 ps at ff and -13.5
to +8.8 ps at ss_cold (model, the relock figure's run below), and the acquisition
gear takes that up after the wake together with the drift.

Relock
------

Relock is timed in the model from the fall of stby to the last input cycle with
the outputs gated or D - T beyond 5 ps, and counts only once lock has then been
held for 64 clk4 cycles. The figure locks the model at every DAC code within 16
of each end and at mid code, at the lowest, middle and highest input, enters
standby, and changes the supply by 2% or the temperature by 10 C either way
while the line is stopped. The table gives the longest relock at each corner.
The specification asks for 100 ns, and 50 ns as a stretch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Relock
     - Longest case
   * - tt
     - 33.69 ns
     - band 9, DAC 5 at 1602.6 MHz, moved to band 10, DAC 41, temperature -10 C
   * - ss
     - 42.51 ns
     - band 5, DAC 253 at 2352.6 MHz, moved to band 4, DAC 209, supply +2%
   * - ff
     - 24.89 ns
     - band 9, DAC 0 at 1607.2 MHz, moved to band 10, DAC 32, supply +2%
   * - ss_cold
     - 39.95 ns
     - band 7, DAC 10 at 1601.9 MHz, moved to band 8, DAC 50, supply +2%

These are model figures from the committed parameters, which the blocks bench
made at commit b3a5bef at every corner (``scripts/model_params.py``), run by
``python3 -m model.figures`` at commit 0daac33. The model hands the detector's
words to the logic as ldv_des4 does. The decision on the tap 8 edge just after
a clk4 edge that raises det_rst comes about as late as the reset itself, and
every figure in the table is the same whether the model keeps that decision or
loses it to the reset (``--lose-reset-decision``). Without the standby move,
the logic of commit f47e2d8 took 59.25, 89.55, 12.44 and 72.89 ns on the same
parameters, with the words handed over one step late. Sign-off takes the
figure from the blocks bench's own fit at each corner, so its figures differ
from these: in the CI run of commit 6584b93 that fit gives 42.34, 55.43, 84.74
and 38.08 ns at tt, ss, ff and ss_cold (model), the longest from band 7, DAC 2 at
1604.9 MHz after a +10 C step. A wake planned on the longer figure at each
corner covers both fits.

At ff the longest relock is longer with the move than without it. The moved
code gives D 10.7 ps shorter than band 9 at DAC 0, where the code of equal delay
is 23, and the loop then slews to DAC 21.

Registers
---------

Every register is 8 bits wide. A written word is kept on the pclk side with its
own pending flag and handed over whole to the clk4 side, one word at a time,
lowest address first. Writes made while clk_in is stopped take effect once it
runs again.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Fields
     - Reset
   * - 0
     - band
     - [3:0] preset band
     - 0x08
   * - 1
     - dac
     - [7:0] preset DAC code
     - 0x80
   * - 2
     - pia
     - [4:0] target code, interval [4:2], weight [1:0]
     - 0x00
   * - 3
     - pib
     - [4:0] target code
     - 0x00
   * - 4
     - lock count
     - [7:0] unsaturated updates in the window that set lock
     - 0x10
   * - 5
     - gear
     - [2:0] tracking gain in 1/1024 DAC code a sinc2 count, [4:3] log2 of the acquisition step on a word of no or four ones, [7:5] sign reversals before tracking (0 holds the acquisition gear)
     - 0x8E
   * - 6
     - status (read only)
     - [0] lock, [1] calfail, [2] tracking gear, [3] write pending, [6:4] state (0 idle, 1 bias settle, 2 band search, 3 band change, 4 acquisition, 5 tracking, 6 standby, 7 calibration failure)
     - –
   * - 7
     - control
     - [0] go, [1] preset, [2] start_tracking, [7:3] band step in units of 4 DAC codes
     - 0xC1

The band step field sets how far the DAC moves back when it reaches an end and
the band steps by one, so that a locked code near an end keeps its place, and
how far standby moves a code near an end into the neighbouring band. Every
write of control must restate it.

Since standby moves a code near an end, a wake at a DAC end comes only in an
end band, or after a stby too short to move the codes. At a DAC end only a
confirmed error steps the band. In acquisition a word that
points past the end counts as balanced, unless it has no or four ones, the last
16 detector bits agree, and none of them came in the first three words after the
integrators were last cleared. In the model a run of 16 needs an error of about
0.85 tau_v or more at tt, ss and ff, while inside the lock window the longest
run is 5 bits, enough for a word of no or four ones in the integrators' start-up
after a wake. A move of the acquisition gear that reaches an end clears the
integrators, because on the way in they wind up and keep the old sign for
several cycles.

In tracking a saturated update steps the band. While lock is low, an update
whose error points past the end steps it too when the error lies outside the
lock window, because the loop cannot lock there. It also steps it when the
error lies beyond 60 counts (15/16 of the window) and fewer than four updates
in a row have come inside the window. Near the window's edge the sinc2 count
varies by up to 4 counts from update to update, so lock would come and go for
many updates before an update outside the window stepped the band, and the step
would come too late for the relock time. Any other update holds the DAC at the
end, and so does every unsaturated update once lock is high, since lock, once
set, is kept for errors inside the linear range. In the model at tt, ss and ff
a loop whose lock point lies up to 0.45 tau_v past the top end therefore locks
there, and one 0.46 tau_v or more past it steps the band. Holding the end is
preferred because the band step is set at mid code and can land 10 ps or more
away at an end.

After a wake, and after a band step from a DAC end, the acquisition gear also
clears the integrators after a move on a word of no or four ones, as long as a
bit of that word was decided since the last reset. Left to run, they wind up
during a slew and keep the old sign for about four cycles after the error has
crossed zero, which gave 5 to 7 ps of overshoot after a band step at ss. The
clearing ends when the loop enters tracking or the band search, so the cold
start and a preset are not affected.

The deserializer hands the logic, at each clk4 edge, the decisions of the 2nd
to 5th comparator clocks before that edge. The word taken while det_rst is
high therefore holds two decisions from before the clear and two from the
reset, and the word after it two from the reset and two from after it. In a
slew the gear repeats its move on both words rather than read them, so the DAC
keeps the acquisition step on every cycle while the integrators clear on every
third. Outside a slew a word taken while det_rst is high moves nothing and
counts no reversal. One of its decisions comes from the tap 8 edge that follows
the clk4 edge by 14 to 19 ps at tt, about when the reset takes hold, so the
logic never relies on it.

The tracking gear moves the DAC by the decimated error times the gain over
1024, and carries the remainder to the next update. One sinc2 count is
tau_v / 128, so an update corrects K = gain k_dac / (8 tau_v) of the error,
where k_dac is the DAC step in ps a code. Keep K at or below 0.3 at the largest
k_dac and the smallest tau_v. The reset gain of 6 gives K = 0.25 at 1.0 ps a
code (1.6 GHz) and tau_v = 3 ps, and 0.07 at 0.46 ps a code (2.4 GHz) and
tau_v = 5 ps.

The acquisition gear moves a quarter code on a word of one or three ones in
every band, which keeps its bandwidth under a tenth of the clk4 rate at every
corner. Half a code put it at 0.23 at ff in bands 8 to 15 (1.25 ps a code) and at
0.12 in bands 0 to 7 (1.1 ps a code). The gear counts quarter codes for each
direction and moves one code when the count reaches four. A balanced word or a
word of the other sign clears the count, except a balanced word while the
detector is held in reset or in the first two words after it, and each
acquisition run starts both counts at three quarters of a code, so the first
such word after a wake or a band change moves the DAC.

A word of no or four ones moves the DAC by the acquisition step, which sets
how fast the loop slews during cold lock and relock. The acquisition step is
also the step of a saturated tracking update, so it must stay below tau_v at
the largest k_dac. The reset step of 2 codes is 2 ps at 1.0 ps a code. A
balanced acquisition word counts as a sign reversal, so a loop that starts at
zero error still moves on to tracking.
