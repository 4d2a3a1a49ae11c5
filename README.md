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

Every figure below comes from the clean-clone CI of commit 47ae09a (`bash .ci/run`, 2026-12-22),
the first with the op-amp of commit c204bf5, at the corners tt (1.5 V, 27 C), ss (1.4 V, -10 C,
passives high) and ff (1.6 V, 70 C, passives low), except where a row names another run. The run's figures are kept in doc/records as the record that the datasheet is made from. The
From column says what was simulated: the mixer core as extracted from its drawn layout (capacitance
only, parallel fingers merged; Design failures, CI past its time limit) with the other blocks as
schematics with junction areas and estimated wire loads (extracted core), one block alone as a
schematic (schematic), or the compiled baseband model with each mismatch sample's terms from short
transistor runs of that sample (model). signoff calls every row "met on the schematic" because four
of the five cells are schematics.

| Row | Limit | Worst | Corner | From | Run |
|---|---|---|---|---|---|
| I/Q phase, Q leading I (rx.iq_phase_deg) | 80 to 100 deg | 89.98 deg | ss | extracted core | CI 47ae09a |
| Conversion gain at 1 MHz, I and Q | 27 to 33 dB | 28.88 dB (30.60 dB highest) | ss (ff) | extracted core | CI 47ae09a |
| Baseband -3 dB corner | 1.5 to 2.7 MHz | 1.5965 MHz (2.471 MHz highest) | ss (ff) | extracted core | CI 47ae09a |
| DSB noise figure at 1 MHz, frozen-LO estimate | 9 dB at most (7 dB stretch) | 6.32 dB (5.65 dB at tt) | ss | extracted core | CI 47ae09a |
| Image rejection without mismatch | 35 dB at least | 55.0 dB | ff | extracted core | CI 47ae09a |
| Supply current at 1.5 V | 10 mA at most | 8.99 mA | tt | extracted core | CI 47ae09a |
| Op-amp phase margin, 4 op-amps, differential and common mode | 45 deg at least | 50.0 deg (op-amp 2, differential) | ff | extracted core | CI 47ae09a |
| Bias start-up after a supply ramp from zero | 10 us at most | 2.14 us | ss | extracted core | CI 47ae09a |
| Image rejection with mismatch, 20 samples at tt and 1.4 V | 90% of samples at 28 dB | 100% (31.6 dB lowest, 39.5 dB median) | tt | model | CI 47ae09a |
| Uncalibrated IIP2 with mismatch, 20 samples at tt and 1.4 V | 90% of samples at +35 dBm (+45 dBm stretch) | 95%, 19 of 20 (+45.0 dBm lowest, sample 4, Q, failing its slope check; +52.8 dBm median); stretch not met | tt | model | CI 47ae09a |
| Model agreement in conversion gain at 1 MHz | 0.5 dB at most | 0.11 dB (0.07 dB at tt, 0.04 dB at ff) | ss | model against extracted core | CI 47ae09a |

The IIP2 row is met since commit c204bf5, which enlarges op-amp 1's whole first stage and runs it
at 70 uA (Design failures, Attempt 3). The bench reads each window by a fit of its DC level with its
drift, waits 550 ns after each step, caps the transient's step at 10 ps, and holds a channel within
10 dB of a bar to a slope of 12 +/- 1 dB between the levels (Design failures, IIP2 bound at the bar,
Blocker shifts read before they settled, DC error at the blocker bench's step cap). `signoff sim` of
mc_iip2 with 20 samples at tt on the circuit of commit c204bf5 reads 19 of 20 samples at +35 dBm.
Over the 20 samples the worse channel as read has a median of +52.8 dBm, a 10th percentile of
+47.3 dBm and its lowest at +45.0 dBm, where sample 4 (Q) grows by 10.85 dB between the levels and
fails the slope check 0.015 dB inside the span that it applies to. Every window moved by 0.6 uV at
most against the bound of 4.7 uV, and the run without mismatch reads +80.7 dBm from one level's
shift alone. The clean-clone CI of commit 47ae09a read the same figures to the printed digit. On
commit bb93073, before the change, `make mc CORNER=tt` read 12 of 20 with a median of +45.0 dBm. The stretch row (+45 dBm) reads 0, because a channel that the +55 dBm floor constant
can't resolve is the bound +41 dBm, which doesn't clear +45 dBm by 6 dB.

The two-tone bench reads the same draws with two tones at LO + 20 and LO + 21 MHz and the IM2 at 1
MHz (table Two-tone check at tt, bench/iip2_twotone.py on the sample folders of the run above, from
commit c204bf5, where the uncommitted changes were README.md, signoff/pending and doc/failures.rst).
Of samples 1, 4 and 19, the one channel whose readings both grow 12 +/- 1 dB (4 I) agrees within 0.5
dB: +51.4 against +51.9 and +51.6 dBm. Four of the other five read within 0.6 dB of the DC shift at
one level at least, while sample 19 (I), at +64 dBm, follows no square law in either reading (slopes
of 10.69 and 17.78 dB). The two channels nearest the bar follow the same law in both readings:
sample 4 (Q) reads +45.0 dBm from its shifts and +44.6 and +45.6 dBm from the IM2, which grows by
10.96 dB against the shifts' 10.85 dB, and sample 19 (Q) reads +47.5 against +47.2 and +48.1 dBm.
Sample 11 (Q), run the same way outside the table, reads +45.6 dBm from its shifts and +45.6 and
+44.4 dBm from the IM2, with slopes of 13.05 and 13.23 dB. So the miss of sample 4 is the IM2's own
slope and not the reading's.

Each sample's shift comes from op-amp 1's input offset. The offset holds the mixer's virtual grounds
apart, the capacitance of the RF port switched between them carries a DC current that op-amp 1's
feedback supplies, and the blocker changes that current; a current-type offset of op-amp 1's first
stage also grows as the blocker's residue at the virtual ground compresses the input pair (Koumix
architecture, Budgets). Each channel's shift follows its own output offset, 5.56 uV per mV at -29
dBm over the 40 channels of the run above. `make opamp1` reads op-amp 1's offset at 0.68 mV rms over
80 copies, against 2.44 mV before the change, and the virtual ground's impedance at 50.8 ohm at 20
MHz, against 113 ohm. Sample 4's op-amp 1 (Q) carries 2.53 mV, about 3.7 times that rms, in a
frozen-LO operating point of its draw.

`make mc CORNER=ss` has not been run with the op-amp of commit c204bf5. On commit 75a25c6, with the
earlier op-amp and the settled reading (table under Mismatch run at ss), it read 4 of 20 samples at
+35 dBm at ss. In 24 of the 40 channels the reference window moved by more than the drift bound of
4.45 uV, up to 31.2 uV (sample 4, Q), so those channels failed as unsettled, because the start-up
transient from the frozen-LO operating point still decays at 1 us there: the reference window's
drift follows the output offset, 0.55 uV per mV with a correlation of 0.945 (tables Output offset
and blocker shift at ss and at tt). As read, the worse channel had a median of +41.2 dBm, the run
without mismatch read +73.8 dBm, and image rejection held in 20 of 20 (28.5 dB lowest).
The 100-sample image rejection at ss was not run again: 97 of 100 with `make mc-ir100 CORNER=ss`
on commit cc1d6cc (23.7 dB lowest, 29.9 dB at the 10th percentile). `make mc CORNER=ff` (Mismatch
run at ff) read 17 of 20 at +35 dBm with the earlier reading, and image rejection in 20 of 20
(34.1 dB lowest) and in 100 of 100 (29.0 dB lowest); ff has not been read again with the settled
reading. At tt the 100 samples of image rejection read
98 of 100 at 28 dB (26.6 dB lowest, 33.3 dB at the 10th percentile, `make mc-ir100` on commit
bb93073, where the uncommitted changes were documents, tests and the datasheet's generator), with
the op-amp before commit c204bf5; on the new op-amp the CI's 20 samples read within 0.7 dB of their
first 20. No row judges ss or ff with mismatch.

The noise figure is an estimate from .noise with the LO frozen in phase LO0, because ngspice has no
periodic noise analysis. One run at 401 MHz refers the noise of the source, the transconductor, the
switches and the bias to the input, and one run at 1 MHz takes the output noise of the I biquad,
divided by the conversion gain that the same bench measures in a short transient. The frozen state
sees no switched-capacitor resistance at the op-amp input, so the op-amp noise is underestimated,
and it folds no noise from the LO harmonics. The Koumix datasheet (Noise) estimates both. At tt the
excess noise factor of 2.68 splits as 2.32 for the transconductor, 0.05 and 0.12 for op-amps 1 and
2, 0.19 for the biquad's resistors and 0.006 for the switches and gating.

The project holds its own rows beside the specification's, from the same run:

| Row | Limit | Worst | Corner | From |
|---|---|---|---|---|
| Gain equation from the transconductor's g_m per side | 27 to 33 dB | 28.48 dB | ss | schematic |
| Vds - Vdsat of the transconductor's NMOS pair | 0.15 V at least | 0.286 V | ss | schematic |
| LO rise and fall times, 10 to 90%, at the switch gates | 125 ps at most | 100.6 ps | ss | extracted core |
| Gap between adjacent LO phases at VCM plus the switch threshold | 0 ps at least | 11.0 ps (119.2 to 126.1 ps at ss) | ff | extracted core |
| Divider output with a 1.2 GHz clock | 600 MHz | 600 MHz | every corner | extracted core |
| Image rejection that the LO timing allows, clock duty 49.5% and 50.5% | 35 dB at least | 39.3 dB | ss, 49.5% | extracted core |
| Gating and driver current | 1.3 mA at most | 0.67 mA | tt | extracted core |
| -3 dB corner of the biquad alone | 1.5 to 2.7 MHz | 1.597 MHz (2.581 MHz highest) | ss (ff) | schematic |
| Floor of the IIP2 bench without mismatch, lowest single-level reading, tt and 1.4 V | +55 dBm at least | +80.7 dBm | tt | extracted core |

The gap row's figures at ss read 119.2 to 126.1 ps over the three clock duty cycles, with the
bench's terminations at the corner's VCM (Design failures, LO bench at a fixed common mode). Without mismatch the IIP2 bench's shifts read
-0.41 and 0.52 uV (I) and -0.12 and -0.24 uV (Q), and +80.7 dBm is the I channel's -35 dBm shift
alone (+77.0 dBm before the op-amp of commit c204bf5).

The supply current at tt splits as 2.91 mA for the transconductor, 0.22 mA for the divider, 0.67 mA
for the gating and drivers, 5.06 mA for the four op-amps and 0.13 mA for the bias, read from the
supply straps of each block in the rx run at tt. The op-amps take 2.26 mA more than the plan's
budget of 2.8 mA, because op-amp 1 of each channel runs at 70 uA for IIP2 and every op-amp's CMFB
tail carries as much as its main tail (Design failures, Attempt 3), so the total of 8.99 mA uses
about half of the plan's reserve of 2.1 mA. At ff (1.6 V, 70 C) the receiver draws 12.82 mA, of which 7.42 mA
in the op-amps; the supply-current row holds at the typical corner only. The noise bench's own
conversion gain lies within 0.01 dB of rx's at each corner.

Across the 20 image-rejection samples at tt the LO timing moves the Q gain by -0.30 to +0.45 dB and
the quadrature by -0.21 to +0.33 degrees, and the biquads add -0.05 to +0.07 dB and -0.38 to +0.42
degrees. On three mismatch seeds the image-rejection equation read within 0.8 dB of the
whole-receiver transient of the same draws on an earlier circuit (Design failures, Window model
blind to a late switch-on). Run again in `make mc CORNER=tt` on commit bb93073 (bench/mc_ir_rx.py,
with the core as a schematic, record doc/mc_ir_against_rx.txt), it reads 0.34 dB over, 3.61 dB
under and 0.06 dB under the transient's 37.9, 56.5 and 45.1 dB; the large difference lies where
both read over 50 dB. Through the compiled model each sample reads the equation's figure to four
decimals. The planted gating-driver fault moves the model's image rejection of samples 1 to 3
from 37.97, 42.78 and 31.57 dB to 19.36, 22.08 and 23.16 dB (signoff sim of mc_ir on a patched copy
of the working tree that became commit cc1d6cc, with its core drawn again), so image_rejection_model fails with it, as the CI's
faults check shows.

## Model

model/koumix.va is the receiver's baseband equivalent in Verilog-A, compiled with OpenVAF into
build/model/ by the Makefile. Its inputs are the I and Q parts of the RF envelope about the LO, as
the differential EMF of the 100 ohm source, and its outputs the two differential baseband voltages,
the Q output being the negative of the envelope's Q part (Koumix architecture, Conventions). Each
channel turns the transconductor's current into a baseband current (sqrt 2 / pi) g_m eta e and the
biquad's two integrators, written with ddt, turn that into a voltage with DC transimpedance R_F
and poles f0, Q. The Q channel has its gain and phase errors, each channel a second-order term
a2 |envelope|^2 / 2 at its biquad input, and each envelope part an independent white and flicker
input noise en (corner fc).

The model bench (bench/model.py) takes the parameters from block runs at the corner: g_m from the
transconductor's AC run, eta from a 300 ns transient of the transconductor, divider and core with
ideal virtual grounds at vcm (the baseband current at 10 MHz against the ideally commutated one),
R_F, f0 and Q from a fit to the biquad's transimpedance in an AC run with the core's shunt
capacitance at its inputs, and en and fc from the noise bench's frozen-LO parts. The receiver's
added noise referred to the envelope's I part is en^2 = 2 (S_rf - 4kTR_s) + S_bb / G, where S_rf is
the RF run's input-referred density, S_bb the I biquad's output density and G the conversion power
gain, and fc comes from the baseband part at 10 kHz and 1 MHz. The bench runs the model's AC
response, drives both of its outputs with the envelope of RF above the LO, and runs a 1.8 us
transient of the whole receiver with one tone 1 MHz above the LO. cg_error_db is the worse of the
two channels. In the CI of commit 47ae09a:

| Corner | g_m per side (mS) | eta I, Q | R_F (ohm) | f0 (MHz) | Q | en (nV/sqrt(Hz)) | fc (kHz) | Model gain I, Q (dB) | Transistors I, Q (dB) | Error (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15.58 | 0.949, 0.951 | 4978 | 2.026 | 0.695 | 2.98 | 1.2 | 30.09, 30.10 | 30.15, 30.17 | 0.07 |
| ss | 13.02 | 0.916, 0.917 | 5528 | 1.621 | 0.696 | 3.09 | 0.7 | 28.77, 28.78 | 28.88, 28.88 | 0.11 |
| ff | 18.27 | 0.952, 0.957 | 4371 | 2.593 | 0.692 | 2.96 | 1.8 | 30.53, 30.58 | 30.57, 30.60 | 0.04 |

The model reads 0.02 to 0.11 dB under the transistors at each corner, and its -3 dB corner lies
within 0.7 kHz of the biquad's own in the same AC run. Its own .noise run gives the frozen-LO noise
figure of the same parts to the printed digit (5.6524 dB at tt). With the op-amp before commit
c204bf5, fitted at 10 kHz and 1 MHz, the model's input noise lay within -9% and +6% of the
transistors' from 30 kHz to 2 MHz, and 31% under at 1 kHz, where the op-amps' flicker noise fell
faster than 1/f (one run at tt, not in CI); that comparison has not been run again.

The mismatch benches read each sample's figure through the compiled model. mc_ir gives the model the
sample's Q gain and phase errors at 1 MHz (its LO windows through the switched RF port, and the two
biquads' mismatch) and reads the image rejection from the model's outputs. mc_iip2 takes each
channel's a2 from the two levels of the sample's transistor transient, runs the model under the
same blocker schedule with the corner's g_m, eta, R_F, f0 and Q from block runs without mismatch,
and reads the IIP2 from the model's shifts with the model's own DC gain. Whether a channel is bounded
by the bench's floor, fails its slope check or has not settled is decided on the transistors' shifts. The closed-form
equations in koumix/ stay as the tests' oracle.

`make model` runs the blocker sweeps through the model at the typical corner with the median and the
worst sample of the CI's mismatch record, and records them under doc/ (Model blocker sweeps). The
model's a2 stands for a memoryless square law at the biquad input, with the value that the sample's
transistors showed under a blocker 20 MHz above the LO at -35 and -29 dBm, at tt and 1.4 V. It holds
no dependence on the blocker's offset, while on transistors op-amp 1's input offset acts through the
blocker residue at its virtual ground, which falls with op-amp 1's loop gain at the offset, and a
switch's threshold through the RF port's swing. So the offset sweep shows the model's assumption,
not the transistors'. The DC shift
grows 2.0000 dB/dB from -45 to -20 dBm, a two-tone test through the model (LO + 20 and LO + 21 MHz,
IM2 at 1 MHz) reads the same IIP2 within 0.001 dB, and the biquad rejects the beat by 15.9 dB at
5 MHz, 39.8 dB at 20 MHz and 55.7 dB at 50 MHz against its in-band gain (make model on commit
3e6ba0e, samples 13 and 19).

## Datasheet

The Koumix datasheet, kept under doc/, is made by `make datasheet` from the records under
doc/records: the CI's run, which also gives the mismatch samples at tt, `make mc` at ss and ff,
`make mc-ir100` at each corner, `make crossed`,
`make model` and the mechanism bench. It gives the design, its interface and operating conditions, the results per
corner with their source and run, the mismatch distributions, the budgets for noise, image
rejection and IIP2, the crossed corners and the layout, with its plots.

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
with high passives and cold with low. Its table is kept under doc/ as Crossed corners, with the rows
that the run missed. On commit 385fc62 the -3 dB corner leaves the window at two of the points: the
whole receiver reads 1.402 MHz with fast transistors and high passives at 70 C and 1.4 V, and
2.728 MHz with slow transistors and low passives at -10 C, where the biquad alone reads 2.749 MHz.
The passive spread alone covers a ratio of about 1.76 against the window's 1.8, so no centring holds
both, and the pairing stands in signoff/pending. With the present op-amp, the common-mode loop of
op-amp 1 also falls below 45 degrees of phase margin with slow transistors cold and low passives
(41.85 degrees), and the start-up bench reads its run length there, with a common-mode error of
31.3 mV against the 30 mV at which it takes an op-amp for latched. That run's start-up deck, run
again with each op-amp's error printed, puts the error on op-amp 1, whose output common mode has
settled by 1.5 us and stays below VCM to the end of the run. Both stand in
signoff/pending (Design failures, Op-amp 1 with slow transistors cold and low passives). Every other
row holds at every point.

## Commands

`make typ` simulates the whole receiver at the typical corner and prints its figures.
`make check` installs the Python packages it uses, runs the tests of the measurements and the
model, draws and extracts the core, compiles the model, runs `signoff run` on every configuration
in signoff/ and prints signoff/pending. CI runs `.ci/run`, which calls `make check`. `make record`
then keeps that run's figures under doc/records.

`make mc CORNER=ss` runs the two mismatch benches over 20 samples at the named corner, keeps their
table under doc/ and their record under doc/records, and runs `make mc-ir100` (image rejection alone
over 100 samples). At tt it also runs `make twotone`, the two-tone IIP2 bench
(bench/iip2_twotone.py) on samples 1, 4 and 19 of the same draws, whose table Two-tone check at tt
sets both readings side by side, and compares the image-rejection equation with the whole-receiver
transient on three seeds. `make model` compiles the model and runs its blocker sweeps. `make
mechanisms` reads the IIP2 budget by mechanism from single mismatches planted one at a time in the
nominal receiver. `make crossed` records the crossed corners, and `make datasheet` makes the
datasheet and its plots from the records. A run of these targets that misses a row still writes its
table and record, with the miss in it.

`signoff` is a tool that the project needs: it is installed on the machines (`signoff help`), and
it judges every row of the specification from fresh simulations at every corner. Only a last line
that reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending. Magic, netgen and KLayout must be installed as well, for the drawn core, and
OpenVAF for the model.

## CPU time

Each simulation is one ngspice thread. The clean-clone CI of commit f03cc1d, alone on the 8 cores
of this machine (an Intel Xeon at 2.00 GHz, as /proc/cpuinfo names it), took 70 minutes of wall
time and 486 CPU minutes (`bash .ci/run`, user and system time), of which the koumix
configuration's rows took 4039 s and its faults 117 s. The command benches print the CPU time of
their own simulations:

| Bench, CPU in the CI of f03cc1d | tt | ss | ff |
|---|---|---|---|
| noise: 1.8 us gain transient, frozen-LO .noise runs | 415 s, 2 s | 413 s, 2 s | 441 s, 1 s |
| model: block runs, frozen-LO .noise runs, 1.8 us whole-receiver transient | 31 s, 1 s, 357 s | 42 s, 4 s, 345 s | 52 s, 2 s, 336 s |
| mc_iip2, a sample at tt and 1.4 V: block runs, blocker transient | 27 to 53 s, 845 to 1180 s | | |

The IIP2 transients are most of the CPU, and the machines that CI lands on differ: the clean-clone
CI of commit d069833 took 32 minutes and 196 CPU minutes on an 8-core AMD EPYC machine, with 392 to
436 CPU s an IIP2 transient, that of commit 47ae09a 85 minutes and 589 CPU minutes on an 8-core
AMD EPYC machine, with 988 to 1411 CPU s an IIP2 transient, and that of commit 182f3c8 98 minutes
and 635 CPU minutes on an Intel Xeon at 2.0 GHz. CPU figures are therefore compared only side by
side on one machine. On the machine of the CI of 47ae09a, beside the 20-sample run of mc_iip2 on the
circuit of commit c204bf5 (996 to 1289 CPU s a blocker transient, seven at a time), two samples of
the circuit of commit d069833 took 1074 and 1083 CPU s, so the larger op-amp costs the transient no
measurable CPU. Koumix architecture (Verification) budgets the IIP2 transient at half of its CPU on
commit d069833 and the whole CI at 40%, which this commit does not reach; that stands in
signoff/pending. The minutes of each bench in signoff/koumix.toml are time-outs.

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
