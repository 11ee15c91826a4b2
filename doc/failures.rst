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

Vernier step follows the gate delay (open)
------------------------------------------

The Vernier step of the DTC is 4.2 ps at tt but 2.5 ps at ff and 6.9 ps at ss
(DTC bench), because its two elements are plain inverters that differ by
0.4 fF. The detector's linear range and the lock window scale with it. Holding
the step near 4 ps at every corner needs elements starved from a bias current,
which adds a bias port to ``ldv_vdtc``. This is not done yet and is listed as
pending.

Closed loop at ff stops on the time step (open)
-----------------------------------------------

At ff (-40 C) the closed-loop slice stops with a time step too small about
11 ns after power-up, at the 3 ps maximum step, where tt and ss run. The
detector bench at ff shows the same limit from 4 ps up. The cause is not found
yet, and the loop row at ff stays pending.
