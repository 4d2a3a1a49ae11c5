Design failures
===============

Each entry is a failure met while the receiver was built, with its cause and the fix.

Transconductor gain tracking at L = 0.15 um
-------------------------------------------

With the transconductor pair and the bias core's NMOS at L = 0.15 um, the product g_m R_B of the
constant-gm loop moved by -1.7 dB and +1.3 dB over the corners, mostly between process corners,
because short-channel devices leave the square law. Both were moved to L = 0.25 um at the same
current density, which holds the product within -0.7 dB and +0.4 dB.

Transconductor short of its g_m
-------------------------------

The first cut gave 13.4 mS per side and an excess noise factor of 2.75. The input coupling
capacitor (5.9 pF) and the capacitive division at the output lost about 12% of the current. The
degeneration was cut from 20 ohm to 11.25 ohm, the input capacitor raised to 9.7 pF and the PMOS
loads narrowed, which gives 15.7 mS and an excess noise factor of 2.32 at the typical corner.

Op-amp common mode low at the fast corner
-----------------------------------------

The output common mode sat 72 mV below vcm at the ff corner, because the CMFB sense device was in
triode with its diode at 0.72 V. The NMOS load and diode units were widened, which brings the
diode to 0.60 V. Longer units (L = 2 um) then cut the common-mode phase margin to 51 degrees
through the pole at the CMFB node, so the units were set to W = 3 um and L = 1 um (68 degrees).

Operating point of an AC bench at zero supply
---------------------------------------------

A biquad AC run read a transimpedance of 20 kOhm because its supply was a PWL source, whose DC
value is its first point, so the operating point was taken at vdd = 0. Every source that an AC
run needs now has an explicit DC value.

Frozen LO left the divider metastable
-------------------------------------

With the clock held high and a .nodeset for LO0, the loop bench's operating point came out with
both latch outputs near 0.7 V and every LO phase low, so no switch conducted. Direct Newton
iteration failed on the whole receiver and ngspice fell back to gmin stepping, which drops the
nodeset and lands on the symmetric point. The frozen-LO benches now hold the four latch nodes with
sources at the LO0 levels; they carry well under 1 nA once the state is reached.

Overlapping LO pulses
---------------------

The first divider latches wrote through NMOS devices only and drove the phases through inverting
buffers. Adjacent LO pulses then overlapped by 130 ps at VCM plus the switch threshold, because the
rising latch node lags the falling one by the keeper delay and the AND gating widens each pulse by
that lag. The latches now have clocked pull-up and pull-down devices, and the buffers do not
invert, so a lag narrows the pulses and leaves a gap (11 ps at the fast corner, the smallest).

I and Q pulses of unequal width
-------------------------------

With one cross-coupled clock splitter the I and Q pulses differed by 45 ps in width, about 0.8 dB
of gain error between the channels. The latch clock was high for 657 ps of its 1250 ps period,
because the pass gate of the true path distorts the duty cycle. Three cross-coupled stages and a
1.2 um pass-gate PMOS bring the widths within 2.5 ps at every corner.

Slow whole-receiver transient
-----------------------------

The first rx run took 25 CPU minutes at reltol = 1e-4, five times the plan's estimate. About 86
time points a nanosecond are needed with that tolerance, and each costs about 1.2 ms for some 210
BSIM4 devices. At reltol = 1e-3 the same run took 15 CPU minutes and read the conversion gain
within 0.01 dB and the corner frequency within 0.001 MHz of the tighter run, so the
whole-receiver benches run at 1e-3.

Noise figure inflated by the frozen LO
--------------------------------------

The first frozen-LO estimate read 8.7 dB at the typical corner, against the 6.5 dB of the budget.
A breakdown by device showed two parts that the frozen circuit passes but the switching one does
not. Two thirds of the baseband run's output noise came from the transconductor's gate-bias
resistors: their 1 MHz noise modulates the transconductor current, which reaches the virtual
ground through the on switch, where a running LO would commutate it up to 400 MHz. In the RF run,
op-amp 1 and its resistors gave 39% of the noise at the virtual ground at 401 MHz, which the
op-amp does not carry to its baseband output. The noise bench now keeps the noise of every device
and counts the source, transconductor, switches and bias in the RF run and the I biquad in the
baseband run, as the method intends. The same circuit then reads 5.9 dB (RF part 3.32, baseband
part 0.60 of the noise factor).

Start-up bench read a settled receiver as stuck
-----------------------------------------------

At the ff corner the start-up bench read 20 us, the run length, because it asked each op-amp output
common mode to come within 10 mV of vcm, and the CMFB leaves a static error of 10.2 mV there. The
op-amps had settled at 1.1 us. The bench now times each common mode against its own final value
(1 mV) and fails a final value more than 30 mV from vcm, which is far below the offset of a latched
op-amp.
