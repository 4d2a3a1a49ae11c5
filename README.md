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

Every figure below comes from the clean-clone CI of commit eb59886 (`bash .ci/run`, 2026-12-20),
at the corners tt (1.5 V, 27 C), ss (1.4 V, -10 C, passives high) and ff (1.6 V, 70 C, passives
low), except where a row names another run. In that run the mixer core is simulated as extracted
from its drawn layout (capacitance only), with each transistor's parallel fingers merged into one
instance (Design failures, CI past its time limit), and the other blocks as schematics with
junction areas and estimated wire loads between blocks. The figures without mismatch in the tables
below, and the rx run's figures at tt, read as in single-bench runs (`signoff sim`) of
commit da1d056, before the fingers were merged, to the printed digits, but for the image rejection
at ff (54.694 against 54.696 dB) and the IIP2 bench's floor.
signoff calls the rows "met on the schematic" because four of the five cells are schematics. The
two mismatch rows are taken through the model's equations in koumix/ from short transistor runs of
every sample; they don't run the compiled model yet (Model).

| Row | Limit | Worst | Corner | From |
|---|---|---|---|---|
| I/Q phase, Q leading I (rx.iq_phase_deg) | 80 to 100 deg | 89.98 deg | ss | extracted core |
| Conversion gain at 1 MHz, I and Q | 27 to 33 dB | 28.95 dB (30.69 dB highest) | ss (ff) | extracted core |
| Baseband -3 dB corner | 1.5 to 2.7 MHz | 1.608 MHz (2.539 MHz highest) | ss (ff) | extracted core |
| DSB noise figure at 1 MHz, frozen-LO estimate | 9 dB at most (7 dB stretch) | 6.43 dB (5.77 dB at tt) | ss | extracted core |
| Image rejection without mismatch | 35 dB at least | 54.7 dB | ff | extracted core |
| Supply current at 1.5 V | 10 mA at most | 7.57 mA | tt | extracted core |
| Op-amp phase margin, 4 op-amps, differential and common mode | 45 deg at least | 70.7 deg | tt | extracted core |
| Bias start-up after a supply ramp from zero | 10 us at most | 2.14 us | ss | extracted core |
| Image rejection with mismatch, 20 samples at tt and 1.4 V | 90% of samples at 28 dB | 100% (31.6 dB lowest, 39.5 dB median) | tt | model equation |
| Uncalibrated IIP2 with mismatch, 20 samples at tt and 1.4 V | 90% of samples at +35 dBm (+45 dBm stretch) | 95%, 19 of 20 at tt (+32.1 dBm lowest, +43.7 dBm median); stretch not met | tt | model equation |
| Model agreement in conversion gain at 1 MHz | 0.5 dB at most | 0.15 dB (0.12 dB at tt, 0.09 dB at ff) | ss | model against extracted core |

The IIP2 row is judged at the typical corner and met there, with the third of three recorded
attempts (Design failures, IIP2 with mismatch). Since the fingers are merged, ngspice draws fewer
threshold offsets in the core, so every later draw differs and the samples are a new draw of the
same spread: sample 19 misses (+32.1 dBm, I), samples 4 and 11 read +35.1 and +35.3 dBm, and the
worse channels of the others read +36.8 to +62.5 dBm. The clean-clone CI of commit 3e1de12, with
the fingers apart, read 19 of 20 as well (+30.8 dBm lowest, +43.0 dBm median). The stretch row
(+45 dBm) reads 0, because the bench reports a channel within 20 dB of its +55 dBm floor as the
lower bound +35 dBm.

`make mc CORNER=ss` on da1d056, with the fingers apart, read 17 of 20 samples at +35 dBm at ss
(+29.1 dBm lowest, +39.7 dBm median, +34.2 dBm at the 10th percentile; misses: samples 3, 14 and
17), a floor of +89.6 dBm without mismatch, and image rejection with mismatch in every sample
(31.1 dB lowest, 37.0 dB median). Its table is kept under doc/ as Mismatch run at ss. No row judges
IIP2 at ss.

The noise figure is an estimate from .noise with the LO frozen in phase LO0, because ngspice has no
periodic noise analysis. One run at 401 MHz refers the noise of the source, the transconductor, the
switches and the bias to the input, and one run at 1 MHz takes the output noise of the I biquad,
divided by the conversion gain that the same bench measures in a short transient. The frozen state
sees no switched-capacitor resistance at the op-amp input, so the op-amp noise is underestimated.

The project holds its own rows beside the specification's, from the same runs:

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Gain equation from the transconductor's g_m per side | 27 to 33 dB | 28.48 dB | ss |
| Vds - Vdsat of the transconductor's NMOS pair | 0.15 V at least | 0.286 V | ss |
| LO rise and fall times, 10 to 90%, at the switch gates | 125 ps at most | 99.4 ps | ss |
| Gap between adjacent LO phases at VCM plus the switch threshold | 0 ps at least | 5.7 ps (127 to 133 ps at ss) | ff |
| Divider output with a 1.2 GHz clock | 600 MHz | 600 MHz | every corner |
| Image rejection that the LO timing allows, clock duty 49.5% and 50.5% | 35 dB at least | 39.3 dB | ss, 49.5% |
| Gating and driver current | 1.3 mA at most | 0.67 mA | tt |
| -3 dB corner of the biquad alone | 1.5 to 2.7 MHz | 1.595 MHz (2.583 MHz highest) | ss (ff) |
| Floor of the IIP2 bench without mismatch, tt and 1.4 V | +55 dBm at least | +68.8 dBm | tt |

The floor's run reads +68.8 dBm (I) and +69.9 dBm (Q); with the fingers apart and the sparse solver
it read +82.7 dBm (I) and +68.2 dBm (Q) (signoff sim of mc_iip2 on the working tree of commit
94ad1f8 with this circuit).

The supply current at tt splits as 2.91 mA for the transconductor, 0.22 mA for the divider, 0.67 mA
for the gating and drivers, 3.64 mA for the four op-amps and 0.13 mA for the bias, read from the
supply straps of each block in the rx run at tt. The op-amps take 0.84 mA more than the plan's
budget of 2.8 mA since the first op-amp of each channel runs at twice its bias for IIP2; the total
stays within the plan's 7.9 mA. At ff (1.6 V, 70 C) the receiver draws 10.73 mA, of which 5.33 mA
in the op-amps; the supply-current row holds at the typical corner only. The noise bench's own
conversion gain lies within 0.01 dB of rx's at each corner.

Across the 20 image-rejection samples at tt the LO timing moves the Q gain by -0.30 to +0.45 dB and
the quadrature by -0.20 to +0.33 degrees, and the biquads add -0.05 to +0.07 dB and -0.45 to +0.42
degrees. On three mismatch seeds the equation reads within 0.8 dB of the whole-receiver transient
of the same draws, on an earlier circuit (Design failures, Window model blind to a late switch-on).

## Model

model/koumix.va is the receiver's baseband equivalent in Verilog-A, compiled with OpenVAF into
build/model/ by the Makefile. Its inputs are the I and Q parts of the RF envelope about the LO, as
the differential EMF of the 100 ohm source, and its outputs the two differential baseband voltages,
the Q output being the negative of the envelope's Q part (Koumix architecture, Conventions). Each
channel turns the transconductor's current into a baseband current (sqrt 2 / pi) g_m eta e and the
biquad's two integrators, written with ddt, turn that into a voltage with DC transimpedance R_F
and poles f0, Q. The Q channel has its gain and phase errors, each channel a second-order term
a2 |envelope|^2 / 2 at its output, and the input white and flicker noise sources.

The model bench (bench/model.py) takes the parameters from block runs at the corner: g_m from the
transconductor's AC run, eta from a 300 ns transient of the transconductor, divider and core with
ideal virtual grounds at vcm (the baseband current at 10 MHz against the ideally commutated one),
and R_F, f0 and Q from a fit to the biquad's transimpedance in an AC run with the core's shunt
capacitance at its inputs. It runs the model's AC response and a 1.8 us transient of the whole
receiver with one tone 1 MHz above the LO, and prints cg_error_db for the row model_agreement.
Runs of the bench (`signoff sim signoff/koumix.toml model --corner C`, on the working tree that
became the commit adding the model):

| Corner | g_m per side (mS) | eta I, Q | R_F (ohm) | f0 (MHz) | Q | Model gain (dB) | Transistors I, Q (dB) | Error (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 15.58 | 0.949, 0.951 | 4981 | 2.021 | 0.698 | 30.11 | 30.22, 30.24 | 0.12 |
| ss | 13.02 | 0.916, 0.917 | 5532 | 1.615 | 0.699 | 28.80 | 28.95, 28.95 | 0.15 |
| ff | 18.27 | 0.952, 0.957 | 4376 | 2.601 | 0.697 | 30.56 | 30.66, 30.69 | 0.09 |

The model reads 0.1 to 0.15 dB under the transistors at each corner. At tt the model's -3 dB
corner, 1.995 MHz, lies within 1 kHz of the biquad's own in the same AC run, read from the raw
files of the tt run. The Q channel's errors from the core run are 0.01 to 0.05 dB and -0.11 to
+0.04 degrees. The noise sources stand at zero, the mismatch benches don't run the model yet and
`make model` doesn't run the blocker sweeps yet; all three stand in signoff/pending.

## Mixer core layout

layout/koumix_core.tcl draws the core in Magic from the kit's device generators (`make core`,
into build/core/). It is 18,620 um2 and its extraction adds about 1.5 pF of wiring capacitance.
`signoff run signoff/core.toml` in the same `make check` passed Magic's and KLayout's DRC and LVS,
and its own row, the image rejection that the extracted core's LO timing allows, read 39.3 dB at
worst.

![The drawn mixer core](doc/koumix_core_layout.png)

The Q half is drawn first and the I half is its mirror image. Each quad places its four switches
as A B C D D C B A, every switch split into two halves of four 5 um fingers about the centre. The
four gating chains are one cell placed four times. The sixteen 22.3 um capacitor units sit in two
arrays of eight, common-centroid within each half, and the across units come in two halves of
opposite plate order, so bip and bin extract at 426.7 and 422.7 fF.

## Crossed corners

`make crossed` runs each block's shortest bench, and the whole receiver at two of the points, at
the pairings that the locked corners leave out: slow transistors cold with low passives, slow hot
with high, fast hot at 1.4 V with high, fast cold at 1.6 V with low, and typical transistors hot
with high passives and cold with low. Its table is kept under doc/ as Crossed corners. Every block works at
each of them. The -3 dB corner leaves the window at two of them: on commit da1d056 the whole
receiver reads 1.474 MHz with fast transistors and high passives at 70 C and 1.4 V, and 2.736 MHz
with slow transistors and low passives at -10 C, where the biquad alone reads 2.742 MHz. The
passive spread alone covers a ratio of about 1.76 against the window's 1.8, so no centring holds
both, and the pairing stands in signoff/pending.

## Commands

`make typ` simulates the whole receiver at the typical corner and prints its figures.
`make check` installs the Python packages it uses, runs the tests of the measurements and the
model, draws and extracts the core, compiles the model, runs `signoff run` on every configuration
in signoff/ and prints signoff/pending. `make model` compiles the model; its blocker sweeps are not
built yet, so it ends with an error that says so. CI runs
`.ci/run`, which calls `make check`. `make mc CORNER=ss` runs the two mismatch benches over 20
samples at the named corner and records their table under doc/, and at tt it also compares the
image-rejection equation with the whole-receiver transient on three seeds. `make crossed` records
the crossed corners.

`signoff` is a tool that the project needs: it is installed on the machines (`signoff help`), and
it judges every row of the specification from fresh simulations at every corner. Only a last line
that reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending. Magic, netgen and KLayout must be installed as well, for the drawn core.

## CPU time

Each simulation is one ngspice thread. The table gives the wall time of each run in the clean-clone
CI of commit eb59886, with eight runs sharing the 8 cores of an Intel Xeon at 2.0 GHz, so it
overstates CPU time a little; the IIP2 bench prints the CPU time of its own transient.

| Bench | tt | ss | ff |
|---|---|---|---|
| rx (3 us whole-receiver transient and its measurement) | 783 s | 780 s | 809 s |
| noise (1.8 us gain transient and two frozen-LO .noise runs) | 459 s | 453 s | 470 s |
| loop (eight loop-gain probes) | 7 s | 10 s | 8 s |
| startup (20 us from a supply ramp) | 13 s | 9 s | 10 s |
| tca, biquad | 2 s or less | 2 s or less | 2 s or less |
| lo (each of three clock duty cycles) | 8 to 9 s | 8 to 14 s | 7 to 10 s |
| mc_ir, a sample at tt and 1.4 V | 30 to 45 s | | |
| mc_iip2, a sample at tt and 1.4 V (CPU of its transient) | 638 to 764 s | | |
| model (block runs, the model's AC run, a 1.8 us whole-receiver transient) | 588 s | 763 s | 795 s |

That CI took 51 minutes of wall time (`bash .ci/run`, 3036 s), of which the koumix configuration's
rows took 2823 s and its faults 160 s. Koumix architecture (Verification) allows the IIP2 bench 8
CPU minutes a sample; it takes 11 to 13, and that stands in signoff/pending. Before the core's
fingers were merged and the transient decks took the KLU solver, the clean-clone CI of commit
3e1de12 took 117 minutes of wall time and 794 CPU minutes on the same machine, with IIP2 samples of
1543 to 1969 CPU s (Design failures, CI past its time limit). The minutes of each bench in
signoff/koumix.toml are time-outs. The model bench came after that CI; its times are those of the
runs in Model, with nine or ten runs sharing the cores.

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
