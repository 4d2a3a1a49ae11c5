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

Every figure below comes from the schematic: the five blocks as transistors with junction areas and
estimated wire loads, simulated by `signoff run signoff/koumix.toml` on commit ba86afd (2026-12-19),
at the corners tt (1.5 V, 27 C), ss (1.4 V, -10 C, passives high) and ff (1.6 V, 70 C, passives low).
No figure comes from the model or from an extracted layout yet.

| Row | Limit | Worst | Corner | From |
|---|---|---|---|---|
| I/Q phase, Q leading I (rx.iq_phase_deg) | 80 to 100 deg | 89.95 deg | ss | schematic |
| Conversion gain at 1 MHz, I and Q | 27 to 33 dB | 29.10 dB (30.66 dB highest) | ss (ff) | schematic |
| Baseband -3 dB corner | 1.5 to 2.7 MHz | 1.593 MHz (2.487 MHz highest) | ss (ff) | schematic |
| DSB noise figure at 1 MHz, frozen-LO estimate | 9 dB at most (7 dB stretch) | 6.61 dB | ss | schematic |
| Image rejection without mismatch | 35 dB at least | 57.8 dB | ss | schematic |
| Supply current at 1.5 V | 10 mA at most | 6.26 mA | tt | schematic |
| Op-amp phase margin, 4 op-amps, differential and common mode | 45 deg at least | 63.5 deg | tt | schematic |
| Bias start-up after a supply ramp from zero | 10 us at most | 2.14 us | ss | schematic |
| Image rejection with mismatch, model | 90% of samples at 28 dB | not built | | |
| Uncalibrated IIP2 with mismatch, model | 90% of samples at +35 dBm (+45 dBm stretch) | not built | | |
| Model agreement in conversion gain | 0.5 dB at most | not built | | |

The noise figure is an estimate from .noise with the LO frozen in phase LO0, because ngspice has no
periodic noise analysis. One run at 401 MHz refers the noise of the source, the transconductor, the
switches and the bias to the input, and one run at 1 MHz takes the output noise of the I biquad,
divided by the conversion gain that the same bench measures in a short transient. The frozen state
sees no switched-capacitor resistance at the op-amp input, so the op-amp noise is underestimated.

The project holds its own rows beside the specification's, in the same run:

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Gain equation from the transconductor's g_m per side (15.71 mS at tt) | 27 to 33 dB | 28.48 dB | ss |
| Vds - Vdsat of the transconductor's NMOS pair | 0.15 V at least | 0.286 V | ss |
| LO rise and fall times, 10 to 90%, at the switch gates | 125 ps at most | 81.0 ps | ss |
| Gap between adjacent LO phases at VCM plus the switch threshold | 0 ps at least | 11.1 ps | ff |
| Divider output with a 1.2 GHz clock | 600 MHz | 600 MHz | every corner |
| Image rejection that the LO timing allows, clock duty 49.5% and 50.5% | 35 dB at least | 40.1 dB | tt, 49.5% |
| Gating and driver current | 1.3 mA at most | 0.56 mA | tt |

The supply current at tt splits as 2.91 mA for the transconductor, 0.20 mA for the divider, 0.56 mA
for the gating and drivers, 2.47 mA for the four op-amps and 0.13 mA for the bias, read from the
supply straps of each block in the same rx run. The noise bench's own conversion gain lies within
0.01 dB of rx's at each corner. What is not built yet stands in signoff/pending.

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

Each simulation is one ngspice thread. The times are the wall times of the runs of the signoff run
above, with one run a core, so they equal their CPU time within a few seconds.

| Bench | tt | ss | ff |
|---|---|---|---|
| rx (3 us whole-receiver transient and its measurement) | 939 s | 895 s | 987 s |
| noise (1.8 us gain transient and two frozen-LO .noise runs) | 603 s | 552 s | 628 s |
| loop (eight loop-gain probes) | 7 s | 13 s | 9 s |
| startup (20 us from a supply ramp) | 14 s | 13 s | 13 s |
| tca | 1 s | 0 s | 1 s |
| lo (each of three clock duty cycles) | 8 to 11 s | 8 to 10 s | 8 to 12 s |

The whole signoff run took 80 CPU minutes and 16.7 minutes of wall time on 8 cores. CI (`bash
.ci/run` in a fresh clone of commit 7c75acd with an empty HOME) took 16.5 minutes of wall time and
77 CPU minutes, of which the Python tests took 6 s.

## Interface

| Port | Function |
|---|---|
| rfp, rfn | RF input, AC-coupled, driven from a 100 ohm differential source |
| clk | 800 MHz LO clock, rail to rail, duty cycle 50 +/- 0.5%, fed through 50 ohm |
| outip, outin, outqp, outqn | I and Q baseband outputs at VCM, 2 pF load on each |
| vdd, vss | 1.4 to 1.6 V supply, -10 to 70 C |

The clock's duty cycle sets the spacing of the I and Q pulses, because the master and the slave of
the divider switch on opposite clock edges.

The baseband common mode vcm is 0.3 vdd from a resistor divider in the bias block, which is 0.45 V
at 1.5 V, 0.42 V at 1.4 V and 0.48 V at 1.6 V. Tying it to the supply keeps the headroom of the
op-amps' PMOS inputs and the gate drive of the switches at 1.4 V.
