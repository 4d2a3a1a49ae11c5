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
