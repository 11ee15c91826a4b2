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

Bias convergence at large time steps
------------------------------------

With a maximum step of 5 ps or more the open-line deck stopped with a time step
too small at the bias reference node, while the same deck without the bias ran.
The bias alone ran at 5 ps. The line bench keeps a 2 ps maximum step. The loop
deck, which starts at power-up, runs at T/100 (5 ps at 2 GHz); 6.5 ps failed.

Runt pulses from the output gate latch
--------------------------------------

An enable that changed within a fraction of a picosecond of the rising clock
left the output gate latch metastable, and it resolved while the clock was
high. A sweep of the enable's arrival found pulses of 0.2 to 0.3 T at tt and
ss. Each output buffer now passes the enable through two flip-flops on its own
clock before the gate latch, which adds 24 devices a buffer and 1.5 to 2.5
periods of enable latency. No runt was found with the synchronizer in the same
sweeps.

Tap buffer auxiliary load moved the output edge
-----------------------------------------------

A single auxiliary inverter on the tap buffer moved the output edge by 0.83 to
0.98 ps between the lightest and heaviest auxiliary loads. The auxiliary path
is now a chain of three inverters off the input stage, and the output moves by
less than 0.001 ps.

Band switch slowed one edge
---------------------------

A plain NMOS switch in series with each band capacitor passed only part of the
swing, so the falling edge saw more charge than the rising one and was about
30 ps slower a stage, which distorted the duty cycle along the line. Each band
switch is now a transmission gate with its own inverter, and a 1-fin keeper
grounds an unused capacitor so that no node floats at the operating point.

Deserializer operating point at cold corners
--------------------------------------------

At 0 and -40 C the operating point of the first deserializer returned NaN. A
node between two series devices that are both off had no defined voltage. The
deserializer was redrawn without such stacks: the reset uses single pull-ups
and the enables use pass gates with a pull-down, so every node is always
driven. It now converges at ff -40 C, ss -40 C, tt and ss 125 C.
