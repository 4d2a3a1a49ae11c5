# Koumix

Koumix is a 400 MHz quadrature receive front end for the body-worn telemetry radio of a wearable
monitoring chip, on SKY130. A source-degenerated transconductor turns the RF voltage into a
current, and four non-overlapping 25% LO phases commutate that current through two double-balanced
switch quads into current-input Tow-Thomas biquads. The biquads have no input resistor, so the
first op-amp of each is the mixer's virtual ground and its feedback resistor R_F turns the
downconverted current into the baseband voltage. The LO is an 800 MHz clock divided by two in
static CMOS, and a constant-gm bias makes the gain follow a resistor ratio.

```
            koumix_tca                    koumix_core                        koumix_biquad (I, Q)
 rfp,rfn ─► NMOS CS pair, R_deg ─Cc─► I quad (LO0, LO180) ─ bip,bin ─► op-amp 1 ─ op-amp 2 ─► outip,outin
            PMOS loads, CMFB     ─Cc─► Q quad (LO90, LO270) ─ bqp,bqn ─► R_F R_1 R_2 C_1 C_2 ─► outqp,outqn
                                       25% gating, drivers, shunt capacitors
 clk 800 MHz ─► koumix_divider ─ ph0 ph90 ph180 ph270 (50%, 400 MHz) ─► koumix_core
 koumix_bias ─► ib_tca, ib_op1 to ib_op4, vcm
```

## Results

RESULTS

## Interface

| Port | Function |
|---|---|
| rfp, rfn | RF input, AC-coupled, driven from a 100 ohm differential source |
| clk | 800 MHz LO clock, rail to rail, duty cycle 50 +/- 0.5%, fed through 50 ohm |
| outip, outin, outqp, outqn | I and Q baseband outputs at VCM, 2 pF load on each |
| vdd, vss | 1.4 to 1.6 V supply, -10 to 70 C |

The clock's duty cycle sets the spacing of the I and Q pulses, because the master and the slave of
the divider switch on opposite clock edges.

## Commands

`make typ` simulates the whole receiver at the typical corner and prints its figures.
`make check` installs the Python packages it uses, runs the tests of the measurements, runs
`signoff run` on every configuration in signoff/ and prints signoff/pending. CI runs `.ci/run`,
which calls `make check`.

`signoff` is a tool that the project needs: it is installed on the machines (`signoff help`), and
it judges every row of the specification from fresh simulations at every corner. Only a last line
that reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

## CPU time

CPUTIME
