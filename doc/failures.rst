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

Array mismatch drawn once for the whole array
---------------------------------------------

Every array was first written with m = N alone. The kit scales each device's mismatch draw by
1/sqrt(l w mult), and m does not set mult, so an array drew the mismatch of a single unit. In
bench/array_mismatch.sp (thirty diode-connected copies of the transconductor's 30-unit pair at
1.44 mA each, tt_mm, seed 7, one operating point) the gate voltages spread by 4.05 mV with m
alone and by 0.90 mV with m = 30 and mult = 30, close to the ratio sqrt(30). Every array on a kit
device or passive now carries mult = N beside m = N. Devices that must mismatch independently,
such as the eight switches of the quads, stay separate instances.

Shunt capacitors wider than the layout generator
------------------------------------------------

The core's shunt capacitors were single MIMs of 44.6 um and 31.5 um a side. Magic's generator
draws cap_mim_m3_1 at 30 um a side at most and clamps a larger size with only a message, so the
drawn core would have held less capacitance than its schematic. All sixteen are now units of
22.3 um, four across each baseband pair and two from each baseband node to vss, which keeps
3.98 pF across each pair and 1.99 pF to vss.

Unshielded phase buses in the drawn core
----------------------------------------

The first drawn core ran the four phase buses side by side on metal3 at 0.4 um spacing, 122 um
long. Adjacent buses coupled by 12.1 fF, and ph90 and ph180 had two switching neighbours where ph0
and ph270 had one. The extracted core's LO pulses came out 484, 499, 507 and 557 ps wide at the ss
corner with a 49.5% clock, and the image rejection that the LO timing allows fell to 31.1 dB
against the 35 dB of the row (40.9 dB on the schematic). Every net inside the core matched its
mirror image within 0.3 fF, so the buses were the only asymmetry. Grounded shields between the
buses took the phase-to-phase coupling below 0.7 fF and gave 35.5 dB, but each bus then carried
33 fF, and the divider's output edges slowed from 190 ps to 454 ps (10 to 90%). The buses are now
0.4 um wide with 1.2 um to each shield, 23 fF a phase, and the worst case reads 37.9 dB.

Via cut rounded below its minimum
---------------------------------

The first extracted core did not match its schematic on the four nand2 mid nodes. The via2 on the
mid node's track was centred on a point between two grid steps, so its 0.28 um side rounded to
0.275 um, under Magic's 0.28 um minimum, and no cut was written to the GDS. Magic's DRC of the
GDS does not see a missing cut. The layout script now puts every via centre on the 5 nm grid
before it draws the cut.

MIM top-plate contact on the plate
----------------------------------

The first drawn capacitor array put each via4 to the metal5 trunks on the unit's top plate and left
3 um between columns. Magic refuses a via4 in the top cell over the generator's MIM contact in the
unit cell (the two contacts overlap between cells), and the kit keeps a MIM 1.34 um from unrelated
metal3 (capm.11), which the channel trunks broke. Each top plate now reaches its via4 through a
metal4 stub just outside the plate, the rows are 25 um apart and the channels 4 um wide.

Threshold replica stalled the mismatch transient
------------------------------------------------

The first mc_ir deck kept the switch-threshold replica (a 40 um switch held at 100 nA per square by
a gain-of-200 loop) live through its transient. The transient stopped at 7.2 ns of 15 ns with
"Timestep too small", and ngspice still exited with status zero, so the bench went on to read a
short run. The replica is now read in an operating point and switched off before the transient, as
in the lo bench. The bench fails on that message, and the reader fails on a transient that ends
before its stop time.

Window model blind to a late switch-on
--------------------------------------

The planted gating-driver fault makes LO90's last driver stage ten times too small. At tt and
1.4 V its pulse rises in 440 ps and falls in 277 ps (10 to 90%) and peaks at 1.32 V, but because it
starts to fall from that lower peak, its switch-off at VCM + Vth moves only about 6 ps. The
switch-off window model reads 31.5 to 62.6 dB over the 20 mismatch samples with the fault (32.1 to
62.5 dB without it), so image_rejection_model still holds at a mean of 1 and the fault is not
caught. The whole-receiver transient of the same fault without mismatch reads 22.2 dB, with the Q
gain 1.24 dB under the I gain and Q leading I by 93.6 degrees. LO90 now closes about 280 ps after
LO0 opens, against 62 ps in the nominal part, and much of the RF charge of that gap leaks away at
the RF port before it reaches the Q channel.

With the across capacitors still one array a pair, on three mismatch seeds at tt and 1.4 V the
switch-off model read 38.96, 46.99 and 44.00 dB
against 37.31, 47.28 and 43.21 dB from the rx transient of the same draws, so one seed missed the
1 dB aim by 0.65 dB.

The model now solves the RF port itself. One side of the port is the capacitance and the
transconductor's output resistance that an AC run with every switch off gives (about 1.1 kOhm and
340 fF at tt, a time constant near 380 ps), and each switch is a conductance that grows with its
gate voltage above VCM + Vth, scaled by the on-resistance of a replica switch at full drive. The
port's periodic steady state under a unit RF current gives each phase's share, so the charge of a
gap, its loss in the output resistance and the loss of a weakly driven switch all count, and the
rising edges enter. With the fault, three samples read 23.4 to 27.5 dB (Q gain 0.7 to 1.1 dB
under I), so image_rejection_model fails as it must. On the clean circuit the three seeds read
36.81, 55.90 and 44.37 dB against 36.56, 56.67 and 44.59 dB from rx (bench/mc_ir_rx.py on the
schematic, tt_mm, 1.4 V), within 0.8 dB.

Across capacitors with every bottom plate on one node
-----------------------------------------------------

The first drawn core put bip (bqp) on the top plate of all four across units of a pair, so bin
(bqn) carried their four bottom plates and the metal3 channel that joined them. The extracted
core gave bip 406 fF and bin 448 fF in all, 111 and 154 fF of it to vss. The across capacitance of
each pair is now two halves of opposite plate order, and each column holds one unit of each half,
so the array stays common-centroid. The bottom plates of the across units no longer share a
channel. Each goes up into the row gap beside its unit's top-plate stub and through via3 and via4
to the metal5 trunk of the other node. The extracted core now gives bip and bqp 426.7 fF and bin
and bqn 422.7 fF, of which 132.2 and 128.6 fF are to vss.

Wide-metal spacing at the bottom-plate pads
-------------------------------------------

The first metal4 pads of those bottom-plate stacks were 0.345 um from the unit's top-plate metal4,
which is 22 um wide. Metal4 wider than 3 um needs 0.4 um to other metal4 (m4.5ab in the KLayout
deck, met4.5b in Magic), and both DRCs failed at the eight across units. The pads now start
0.445 um above the top plate, and the metal5 trunks run 0.2 um further up to enclose the top
row's via4.

Noise bench's plot name
-----------------------

The frozen-LO deck selected its second noise run's results with setplot noise3, but a one-point
.noise run makes only its spectrum plot, so the two runs leave noise1 and noise2. The setplot
failed with an error line, and the write took the current plot, which was the right one, so the
figures were not touched. The bench's first runner read only ngspice's standard output and missed
the error; the shared runner reads both streams and failed every corner in the clean-clone CI of
commit 7339d25. The deck now names noise2.

IIP2 floor at the default time-step tolerance
---------------------------------------------

The first mc_iip2 deck ran at reltol = 1e-3 with ngspice's other tolerances at their defaults. Its
50 ns means of the differential outputs wandered by 10 to 20 uV between runs that differed only in
the time-step pattern, and the run without mismatch at tt and 1.4 V read a floor of +52 dBm, under
the +55 dBm that the plan asks of the floor. A reltol of 1e-4 only halved the wander for 1.6 times
the CPU. The wander follows the truncation-error control: at reltol = 1e-3 with trtol = 1 the first
level agreed within about 1 uV with a run at reltol = 1e-5. The bench's own deck now sets trtol = 1,
for about a third more CPU. The floor then reads +82.5 dBm, and +70 to +91 dBm in three more runs
whose time-step patterns differ (the schedule one beat period later, a 19 ps step limit, an earlier
reference window).

Reference window inside the start-up transient
----------------------------------------------

The first mismatch samples read the reference window at 0.35 us. The operating point is solved with
the LO frozen, and the differential outputs of a mismatch sample start 2 to 23 mV away from where
they settle once the LO runs. The biquads settle from there with their 114 ns envelope and
overshoot, so the reference window sat up to 1 mV off. The raw shifts then grew by -21 to -4 dB
between the two levels instead of 12 dB, and every channel failed its slope check. The second-order
part was right all along, because it uses only the two blocker windows: sample 2 read the same a2
against a run of the same draws without blocker. The reference window now starts at 1.0 us, where
the output of those samples lies within 3 uV of its final value.

IIP2 with mismatch
------------------

Uncalibrated IIP2 with mismatch missed its row until the third attempt below. Each figure below is
the worse channel of a sample at tt and 1.4 V from mc_iip2, with the same seeds in every run so
that the runs pair up. On the schematic the first three samples read +35.5, +28.9 and +31.6 dBm.
With the extracted core (signoff sim of mc_iip2 with 5 samples on commit c11b971) they read +33.6,
+35.4, +23.3, +49.7 and +35.3 dBm, and the row's share is 0.4 against 0.9.

Single mismatches planted in the nominal schematic ranked the mechanisms. A 2 mV input offset on
both op-amp 1 gave +48 dBm (I) and +56 dBm (Q), and a 1% wider input device +54 and +60 dBm. A
2 mV threshold step on one switch gave +64 and +75 dBm, a 1% wider second-stage device +74 and
+91 dBm, and 6 fF more on LO0 +93 and +97 dBm. The kit's threshold mismatch for pfet_01v8_lvt
(10.9 mV um over the square root of the gate area) gives op-amp 1's 30 um2 input devices 2.0 mV
each, so op-amp 1's offset against the blocker residue at the virtual ground is the largest
mechanism found. The residue falls with op-amp 1's loop gain at 20 MHz, and the DC term goes with
the offset times the square of the residue.

Attempt 1 ran op-amp 1 of both channels at twice its bias current (ib_op1 and ib_op3 at 40 uA,
1.2 mA more in all), which doubles its gain-bandwidth. The same five samples read +43.2, +44.9,
+32.0, +46.7 and +42.7 dBm (share 0.6), and the worst phase margin rose to 70.9 degrees. Attempt
2 added four times the input-pair area (l = 1 um, m = 12) to attempt 1 for half the offset. Its
samples read +42.2, +41.9 and +52.9 dBm where they finished, no clear gain over attempt 1.

Neither attempt went into the circuit then, because the bench's nominal reading with attempt 1 fell
to +42.1 dBm, with shifts that did not grow as the square of the level, and each ramp left a ring
in the 50 ns window means. Nominal runs at tt and 1.4 V with every output saved as 50 ns means
across the whole run (the bench's deck run alone, on commit 94ad1f8 and its variants) then told
the bench and the circuit apart:

- The raised-cosine step starts a ring of the linear 20 MHz beat in the biquad, 80 uV (I) and
  160 uV (Q) at its peak, which still moved the window means by up to 10 uV when the 350 ns
  settling ended. Each step's envelope is now the running integral of a Blackman window over the
  same 300 ns, whose spectrum at the beat offset is far lower: the ring falls to 2 uV or less at
  the windows, and a 600 ns settling reads the same shifts within 0.5 uV. The schedule and its CPU
  time are unchanged. A 50 ps step limit in place of 20 ps took more CPU (2162 against 1985 s) and
  let the means wander by 20 uV, so the limit stays.
- Attempt 1's low reading is the circuit's, not the bench's: with the smooth step its outputs still
  drift for 400 ns after each step and settle at +33 uV at -35 dBm and -67 uV at -29 dBm (I), a
  shift that doesn't grow as the square of the level. With op-amp 1 at twice its bias the nominal
  floor is +42 dBm, under the +55 dBm that the floor row asks, so attempt 1 alone can't be taken.

Without mismatch the mended bench reads the circuit as it stands at +65.8 dBm (I) and +76.6 dBm
(Q), and +66.2 and +78.2 dBm with a 600 ns settling; the floors of the attempts below are read with
that longer settling.

Attempt 3 ran op-amp 1 at three times its bias current (ib_op1 and ib_op3 at 60 uA). Without
mismatch the mended bench reads +78.0 dBm (I) and +65.2 dBm (Q), and the worst phase margin is
72.1 degrees, but at ff the common-mode feedback of op-amp 1 leaves its outputs 44 mV from vcm, over
the start-up bench's 30 mV, so bias_startup fails (signoff sim of startup at the three corners).
The common-mode error grows with op-amp 1's current: 10, 23 and 44 mV at ff for one, two and three
times. So attempt 3 was taken instead as attempts 1 and 2 together: op-amp 1 at twice its bias and
every op-amp's input pair at l = 1 um, m = 12. It holds a phase margin of 70.7 degrees, start-up
with a 21.9 mV common-mode error at ff, a biquad corner of 1.595 to 2.583 MHz, and a floor of
+78.9 dBm (I) and +69.5 dBm (Q). Its first eight mismatch samples through the mended bench (signoff
sim of mc_iip2 with 8 samples, worse channel) read +41.7, +42.8, +30.8, +53.1, +44.2, +51.0, +43.1
and +37.0 dBm: 7 of 8 at +35 dBm, median +43.0 dBm. Against the first five seeds' readings on
commit c11b971 above, the median gain is 7.5 dB.
Sample 3 stays short by 4.2 dB.

Attempt 3 is in the circuit since commit da1d056, the best of the three. On that commit every bench
but the mismatch benches holds its rows at each locked corner (signoff sim of one bench at one
corner each): the worst phase margin is 70.7 degrees, the conversion gain 28.95 to 30.69 dB, the -3
dB corner 1.608 to 2.539 MHz, the noise figure 6.43 dB at ss (6.63 dB before the change; which of
its parts fell was not read), and bias start-up 2.14 us with a 21.9 mV common-mode error at ff. The
supply current at tt is 7.57 mA, of which the four op-amps take 3.64 mA against the plan's 2.8 mA;
the total stays within the plan's 7.9 mA and the 10 mA row. At ff (1.6 V, 70 C) the receiver draws
10.73 mA, which the supply-current row, set at the typical corner only, does not judge.

At ss and 1.4 V its 20 samples (`make mc CORNER=ss` on da1d056, table under Mismatch run at ss)
read 17 of 20 at +35 dBm: the worse channel +29.1 dBm lowest, +39.7 dBm median and +34.2 dBm at
the 10th percentile. The samples that miss are 3 (+29.1 dBm, I), 14 (+34.3 dBm, Q) and 17
(+32.5 dBm, I); sample 3 misses at tt as well. The floor without mismatch at ss reads +89.6 dBm, and
image rejection with mismatch at ss holds in every sample (31.1 dB lowest).

The row itself, judged at tt, is met with attempt 3: the clean-clone CI of commit 3e1de12 read 19
of 20 samples at +35 dBm (share 0.95), the worse channel +30.8 dBm lowest (sample 3) and +43.0 dBm
median, and the floor +68.2 dBm. Samples 1 to 8 read as in the eight-sample run above, to the
digit. At ss the share is 0.85, which no row judges.

What is left at the cause: op-amp 1 needs more loop gain at 20 MHz without its common-mode error
growing with current, that is a common-mode feedback that holds at three times the bias. More shunt
capacitance at the virtual ground helps less: with op-amp 1's gain at 20 MHz taken as about 5, the
10 pF of shunt carries about a sixth of the blocker current that the 10.8 pF feedback capacitor
carries, so doubling it would lower the residue by about 12% and add about 2 dB. That is an
estimate, not a run.

Kit path in an empty environment
--------------------------------

`bash .ci/run` in a fresh clone with an environment holding only PATH and an empty HOME stopped at
`make core`: the kit's Magic rc file reads PDK_ROOT from the environment and otherwise looks under
HOME, and the Makefile's default PDK_ROOT was not exported. The Makefile now exports it.

CI past its time limit
----------------------

The clean-clone CI of commit 3e1de12 took 117 minutes of wall time and 794 CPU minutes on 8 cores,
and the CI that lands a commit stopped at its limit of 7200 s. The mismatch IIP2 bench alone took
20 samples of 1543 to 1969 CPU s, against 8 CPU minutes a sample that Koumix architecture
(Verification) allows.

A profile of the first 300 ns of the blocker deck at tt and 1.4 V without mismatch (one ngspice
thread alone on the machine, `rusage all`) showed where the time goes: 206 s in all, 152 s of it
in loading the devices and 29 s in factoring a matrix of 1709 equations, at 15 ps a time point and
3.7 iterations a point. Two causes were cut, and neither moves a figure without mismatch (the lo
bench at tt reads the same to the digit with the merged netlist):

- The sparse solver: ngspice's KLU solver reads the same window means within 0.25 uV and takes
  141 s. It refuses .noise, so only the transient decks set it (rx, the noise bench's gain
  transient and the IIP2 blocker deck).
- Parallel fingers: Magic writes each finger of the core's switches and drivers as a device of its
  own, 160 transistors where the schematic has 48, and 299 in the whole receiver. `make extracted` now
  merges fingers that share their nets, model, w and l into one instance with m = mult = n
  (koumix/reduce.py), and the receiver's benches simulate that netlist. With KLU it takes 79 s.

Tried and rejected: device bypass (151 s, but the outputs moved by 59 uV during the start-up),
Gear integration (257 s) and a shorter blocker schedule. Ramps and settling of 250 and 250 ns, or
200 and 200 ns, in place of 300 and 350 ns, moved the readings of samples 1 to 3 by up to 1.8 dB
(sample 2, Q) and 3 dB (sample 1, I): in sample 1 the I output still moves by 20 uV for 400 ns
after each step, so the windows keep their settling.

ngspice draws one threshold offset per transistor instance, in netlist order, so with 112 fewer
instances in the core every later draw changes as well: the mismatch samples since the merge are a
new draw of the same spread, not the samples above.

With both, the clean-clone CI of commit eb59886 took 51 minutes of wall time, and the IIP2 bench's
transient 638 to 764 CPU s a sample: still over the 8 minutes, which stands in signoff/pending.
Its new draw met the IIP2 row with 19 of 20 samples (+32.1 dBm lowest, +43.7 dBm median) and the
image-rejection row with 20 of 20 (31.6 dB lowest, 39.5 dB median); the floor read +68.8 dBm.

Layout fault stopped before LVS
-------------------------------

The first clean-clone CI with the merged netlist (commit 2471d6c) failed the planted layout fault,
a shunt capacitor drawn without its top-plate contact. Its build was `make core`, which then also
ran `signoff extract` and the merge of parallel fingers. `signoff extract` refuses a layout that
does not match its schematic, so the build stopped with an error before LVS could judge the drawn
core, and a crash is no catch. `make core` now only draws the core, and `make extracted` adds the
extraction and the merge. The layout fault builds with `make core` and fails LVS as it must; the
gating-driver fault, which the receiver's benches must see, builds with `make extracted`
(commit eb59886).

Sign of the model's Q phase error
---------------------------------

The first draft of the baseband model added the Q channel's phase error with the sign of the
envelope's Q part. Because the Q output is the negative of the envelope's Q part for RF above the
LO, that draft turned a Q that leads by more than 90 degrees into one that leads by less. The sign
was found by working the phasors of RF above the LO through the model before its first run. The
model now applies the error to the Q output, and a test of the compiled model holds it: with a
phase error of +10 degrees, Q leads I by 100 degrees.

Model blocker runs at a coarse time step
----------------------------------------

The first blocker runs of the compiled model used a 0.5 ns step limit and ngspice's default
tolerances. A known a2 then read its IIP2 up to 0.23 dB off at 50 MHz and 0.06 dB off at 20 MHz,
and the error moved with the other channel's a2, because the step pattern follows both outputs. The
linear path alone left only nanovolts in the window means, so the error came from integrating the
a2 term's fast envelope. At a 0.1 ns step limit with reltol = 1e-6 the same runs read within
0.002 dB at 5, 20 and 50 MHz, for about 3 CPU seconds a run.

IIP2 mechanisms under the bench's noise
---------------------------------------

The plan ranks op-amp 1's input offset first among the mechanisms of uncalibrated IIP2, from single
mismatches planted in an earlier schematic (IIP2 with mismatch). The mechanism bench
(bench/iip2_mechanisms.py, which `make mechanisms` runs) read the budget again on the receiver as it
stands, at tt and 1.4 V with the extracted core (`signoff sim budget/koumix_budget.toml
iip2_mechanisms` on commit f9a339b, with the bench before it was committed), each mismatch planted
at a large step of either sign and scaled to one sigma of the kit's mismatch. At one sigma (1.21 mV for op-amp 1's input
pair, 2.14 mV for a switch) op-amp 1's offset in the I channel reads +59.4 dBm (I) and +65.8 dBm
(Q), the Q channel's +57.9 dBm (Q), and a switch's threshold +66.2 dBm (I quad) and +67.9 dBm
(Q quad, whose reading is not odd in the step and fails its check). The samples of the mismatch run
read +35 to +63 dBm as read, so a sample at +43 dBm would need about 12 sigma of op-amp 1's offset
alone. The input pairs at four times their first area (attempt 3) have taken op-amp 1's offset out
of first place, and what sets the samples' readings is not found yet.

The same runs show why. The circuit without mismatch read +69.0 dBm (I) and +70.2 dBm (Q), and with
a 10 uV offset on op-amp 1 of I, which can't move a2 by a measurable amount, +46.3 and +55.7 dBm:
one reading of the blocker bench moves by 0.18 of a2 (I) with the time-step pattern alone, so it
resolves only about +50 dBm, and the floor row's +69.0 dBm is one lucky reading. The mechanism
figures above are differences of steps far over that noise. The mismatch readings above about
+45 dBm, the floor row and the stretch row can't be trusted until the bench reads settled shifts
(iip2_reading in signoff/pending).

IIP2 bound at the bar
---------------------

The first reading rule of the IIP2 bench gave every channel that read within 20 dB of its +55 dBm
floor constant as the lower bound +35 dBm, which is the bar itself, and skipped the slope check
there. Sample 4 (Q) passed that way at a raw +35.14 dBm with a shift that grew 10.7 dB between the
two levels, where a two-tone test of the same draw read +33.35 and +32.9 dBm and its -35 dBm shift
alone read +33.4 dBm. With the slope check on every channel within 10 dB of the bar, the clean-clone
CI of commit f9a339b would have read 11 of 20 samples instead of 19. A channel within 10 dB of a bar
now meets it only with a slope of 12 +/- 1 dB, a channel within 14 dB of the floor is the bound
+41 dBm and counts only against a bar that it clears by 6 dB, and the floor row holds the run
without mismatch to its lowest reading from one level's shift alone. With that reading, the windows
below and the circuit of the third attempt (IIP2 with mismatch), `make mc CORNER=tt` on commit
bb93073 read 12 of 20 samples at +35 dBm, so the row is missed again. The three attempts above were
judged by the earlier reading, and the attempts at the cause start again from this figure.

Blocker shifts read before they settled
---------------------------------------

The plan put the shift of a channel at the +35 dBm bar at 2.5 mV at the outputs; it is 79 uV at
-35 dBm and 316 uV at -29 dBm, so an error of 8 uV in the first is 1 dB. After 350 ns of settling
the failing samples' -29 dBm shifts still moved by 3 to 20% across their 50 ns means, and a mean
over whole beat periods takes in -dA / (2 pi N) of a beat whose amplitude changes by dA over N
periods, about 12 uV for 150 uV over two periods of the 5 mV beat. Runs of the blocker deck with
1 us of settling after each step (at tt and 1.4 V without mismatch and on two draws other than the
CI's samples, one ngspice thread each) moved by
at most 1.7 uV across a 100 ns window after 350 ns, 0.5 uV after 550 ns and 0.3 uV after 750 ns.
Each window is now read by a least-squares fit of its DC level with a linear drift and of the beat's
first three harmonics with envelopes that may change linearly. The drift of every window is
printed, and a channel whose window moves by more than 2% of the shift difference of a channel at
the bar (4.7 uV at tt) fails every bar and is never a bound. The settling is 550 ns, which costs
0.4 us of transient a sample.

DC error at the blocker bench's step cap
----------------------------------------

With the window fits and 650 ns of settling, the run without mismatch still read 12.8 uV (I) at
-35 dBm and 17.3 uV at -29 dBm, a shift that does not grow with the level and that alone reads
+50.7 dBm, under the floor row's +55 dBm. The bench's transient ran with tstep = 20 ps, which
ngspice also takes as its largest step, and most steps sat at that cap. The same deck read 0.9 and
-1.1 uV at reltol = 1e-4, for 2.5 times the CPU, so the error was the integration's and not the
circuit's. At the cap it is larger
where the signal is: sample 19 of the CI's draws read 412.2 uV (Q) at -29 dBm against 359.9 uV with
a 10 ps cap, +32.5 against +34.1 dBm, where the two-tone test of the review read +33.7 and
+33.9 dBm. reltol = 2e-4 and 5e-4 left the steps to the truncation error instead, and their window
means wandered by 5 to 13 uV from one 100 ns window to the next. The bench now caps the step at
10 ps with reltol = 1e-3 and trtol = 1. In the runs with 650 ns of settling the run without
mismatch read 0.64 and 0.95 uV (I) and 0.03 and 0.04 uV (Q), +76.7 dBm from one level alone, for
1380 CPU s a sample against 840 s at the 20 ps cap. The floor row's earlier +69.0 dBm was the
difference of two shifts that carried this error. These runs were made by hand from signoff's run
folders of the circuit as it stands, with signoff's ngspice start-up file, one thread each.

LO bench at a fixed common mode
-------------------------------

The lo bench held the RF and baseband nodes and the source of the threshold replica at 0.45 V at
every corner, while VCM is 0.3 vdd, 0.42 V at ss and 0.48 V at ff, so the gaps between the LO phases
were read 30 mV off the switches' real source voltage at both extremes. With the corner's VCM
(signoff sim of lo at ss and at ff on the working tree that became commit bb93073) the gaps read
119.5 to 125.7 ps at ss against 127 to 133 ps, and 11.0 to 12.8 ps at ff against 5.6 to 7.5 ps;
the edges, the divider and the LO timing's image rejection read as before.

IIP2 with mismatch under the settled reading
--------------------------------------------

Under the settled reading each channel's blocker shift follows its own output offset. Over the 40
channels of `make mc CORNER=tt` on commit bb93073 the -29 dBm shift is 7.58 uV per mV of the
differential output in the reference window, with a correlation of 0.944, and the -35 dBm shift
2.17 uV per mV (0.949) (table Output offset and blocker shift at tt). The two channels under the
bar carry the largest offsets, -54.6 mV (sample 4, Q) and +43.6 mV (sample 19, Q).

The blocker deck of samples 1, 4 and 19 run again with both levels at zero (the CI's draws, by hand
from signoff's run folders, one thread each, the virtual grounds saved) shows where the offset
comes from:

- Without a blocker the shifts read 0.2 to 2.6 uV, so the windows settle and the slopes under
  12 dB are the circuit's. Sample 1's I channel, whose two shifts had looked like a square law plus
  a level-independent -16.5 uV, reads 0.63 uV without the blocker.
- The differential DC between the virtual grounds is op-amp 1's input offset: 9.58 mV for sample 4
  (Q), -6.54 mV for sample 19 (Q) and 1.48 mV for sample 1 (I), the same at t = 0 with the LO frozen
  and in the reference window. With the LO frozen the output offset is about twice it (-20.2 mV for
  sample 4, Q); with the mixer switching, 5.7 times (-54.6 mV). The capacitance at the RF port,
  switched between the four virtual grounds, carries a DC current between them that op-amp 1's
  feedback must supply, and the blocker changes that current by a share that grows with its level:
  on average 0.22% of the output offset at -35 dBm and 0.76% at -29 dBm, 10.9 dB apart, the slope
  of the failing channels.

So the uncalibrated IIP2 goes as op-amp 1's input offset, and as the blocker residue at the virtual
ground that drives the RF port. bench/opamp1.py (`make opamp1`) reads both at tt and 1.4 V: 80
op-amps in unity gain at op-amp 1's bias, each its own mismatch draw, and the differential impedance
of a biquad's inputs with the core's shunt capacitors at 20 MHz. With the op-amp and bias of commit
75a25c6 the offset is 2.44 mV rms, against 1.4 mV from the input pair's area alone, and the
impedance 113 ohm. Runs of the 80 copies with one group of devices at 16 times its area (same w/l;
by hand with the kit's library read without the HSPICE mode, 2.57 mV rms for the circuit as it
stood) cut the variance most for the first-stage loads (44%), whose gm is 0.97 of the pair's at
gm/id 11, then for the common-mode feedback's reference pair (23%), which pushes its current
straight into the first stage; the larger devices also move the operating point, so the shares are
approximate.

Attempt 1 under this reading gave the input pair m = 24 (gm/id 13), and the loads, the CMFB pair and
its diode four times their area at the same w/l. bench/opamp1.py reads 1.20 mV rms and 94 ohm at
20 MHz. The blocker decks of samples 4, 11 and 19 with that op-amp (the CI's draws, by hand at tt,
one thread each) read their worst channels 5.6, 5.9 and 5.8 dB higher than `make mc CORNER=tt` on commit bb93073: sample 4 (Q)
-62.9 and -222.7 uV against -118.3 and -422.1 uV, its virtual-ground offset 4.39 mV against 9.58 mV.
But those three channels still grew 10.98, 10.40 and 10.88 dB between the levels, so each still
fails the slope check, and the 20 samples were not run with this op-amp alone.

Attempt 2 under this reading took attempt 1's op-amp and ran op-amp 1 of each channel at three times
the others' bias instead of twice (ib_op1 and ib_op3 61 uA), which widens its gain-bandwidth:
bench/opamp1.py reads 1.13 mV rms and 70 ohm at 20 MHz. It changes these lines of commit 75a25c6,
with mult equal to m throughout and the instance order kept, so that the draws pair up:

- koumix_opamp: xmip and xmin w=10 l=1 m=24; xmlp and xmln w=6 l=2 m=5; xmcd w=6 l=2 m=2; xmcs
  w=30 l=1 m=2; xmcrp and xmcrn w=30 l=1; ad, as, pd and ps follow w.
- koumix_bias: xm8 and xm10 m=12.

`signoff sim` of mc_iip2 with 20 samples at tt on that circuit (the same draws as the CI's) reads
17 of 20 samples at +35 dBm (0.85 against 0.9). Every sample's worse channel as read rose, by 6.5 dB at
the median (0.5 to 14.7 dB): median +50.2 dBm, 10th percentile +43.9 dBm, lowest +41.8 dBm, all 20
at +38 dBm or more, the run without mismatch +77.0 dBm, and no window drifted by more than 0.92 uV.
Samples 1, 3, 8, 9 and 10 now pass. The three that fail read over the bar but fail the slope check:
sample 4 (Q, +41.8 dBm, 10.55 dB), 11 (I +44.6 dBm, 9.69 dB, and Q +44.1 dBm, 13.31 dB) and 19 (Q,
+42.1 dBm, 10.24 dB). The shift still follows the output offset, 5.72 uV per mV at -29 dBm with a
correlation of 0.835, and still grows by less than 12 dB. Its other figures, each from `signoff sim`
of one bench at one corner on the same tree: worst phase margin 73.4, 75.5 and 72.5 degrees at tt, ss
and ff; start-up common-mode error 4.7, 5.0 and 14.1 mV (21.9 mV at ff before); the biquad's corner
2.002, 1.596 and 2.588 MHz; the noise figure at ss 6.26 dB (6.43 dB before); model agreement at ss
0.10 dB; at tt a supply current of 8.71 mA, conversion gain 30.16 to 30.18 dB, corner 1.99 MHz and
image rejection 57.9 dB. The phase margins in that list were read on the earlier op-amp, as the next
section shows, and the attempt did not go into the circuit.

Loop bench on a stale copy of the op-amp
----------------------------------------

The loop bench reads bench/loop_probed.spice, a copy of the op-amp, the biquad and the top level
with a probe at each op-amp's output, which bench/make_loop.py writes from the circuit files. A test
holds the committed copy in step with the committed circuits, but attempt 2 was run without a
commit, so the copy stayed that of the earlier op-amp and its phase margins of 73.4, 75.5 and
72.5 degrees were that op-amp's. With the copy written from attempt 2's op-amp, `signoff sim` of
loop reads 46.9, 47.7 and 45.4 degrees at tt, ss and ff, each in a common-mode loop (op-amp 2 of Q
at ff). The larger loads and diode put more gate capacitance on the CMFB node and lower its pole.
make_loop.py must be run after every change to the op-amp, the biquad or the top level, before the
loop bench is read.

Attempt 3: op-amp 1's whole first stage
---------------------------------------

Attempt 3 takes every device group of the first stage to a larger area, since both parts of the
shift go with op-amp 1's whole input offset (Koumix architecture, Budgets). Runs of bench/opamp1.py
on attempt 2 with one group at 16 times its area (same w/l) put the loads at 43% of the variance, the
input pair at 34%, the CMFB reference pair at 11% and the sense device and diode at 3%. The first
cut keeps attempt 2's bias and changes these lines of commit d069833:

- koumix_opamp: xmip and xmin w=10 l=1 m=48; xmlp and xmln w=12 l=4 m=5; xmcd w=12 l=4 m=2; xmcs
  w=42 l=1.4 m=2; xmcrp and xmcrn w=42 l=1.4; mult equal to m, ad, as, pd and ps following w.
- koumix_bias: xm8 and xm10 m=12.

bench/opamp1.py reads 0.657 mV rms and 60.0 ohm at 20 MHz. `signoff sim` of mc_iip2 with 20 samples
at tt on that circuit (the CI's draws) reads 20 of 20 at +35 dBm, with a median of +52.0 dBm for the
worse channel as read. The lowest are sample 11 (Q, +44.9 dBm, slope 12.98 dB) and sample 4 (Q,
+45.1 dBm, 10.1 dB over the bar and so not held to the slope). But the loop bench reads 23.6, 22.5
and 23.0 degrees at tt, ss and ff in op-amp 1's common-mode loop. The loads and the diode, at 16
times the first area, put about 3 pF of gate capacitance on the CMFB node (from the device areas),
whose pole then falls near 13 MHz against a common-mode crossover of 37 MHz. This cut was not kept.

Attempt 3 as it went into the circuit (commit c204bf5) keeps the CMFB pole above the common-mode
crossover. The CMFB diode is one load's size, so the load path has two fifths of its common-mode
gain and about twice its pole, and the CMFB tail has eight units like the main tail, with the sense
device at twice the vcm side's area because it carries the diode's current. The loads and diode are
at 6.25 times their first area (w = 7.5 um, l = 2.5 um) and the input pair at m = 72. That pair took
op-amp 2's differential loop to 45.07 degrees at ff, and a larger bias made it worse (40.6 degrees
at one and a half times), so op-amp 2 runs at half its bias (10 uA, 50.0 degrees). Op-amp 1 runs at
70 uA, three and a half times op-amp 2's first bias. At 80 uA its CMFB ran out of headroom at ff
and the start-up bench read a common-mode error of 32 mV, which it takes for a latched op-amp (an
operating point at ff puts the sense device at the edge of triode). The phase margins and the
start-up error are from `signoff sim` of the loop or start-up bench at ff on each candidate.

bench/opamp1.py reads 0.681 mV rms and 50.8 ohm at 20 MHz. `signoff sim` of mc_iip2 with 20 samples
at tt on that circuit reads 19 of 20 samples at +35 dBm (0.95), the worse channel as read with a
median of +52.8 dBm, a 10th percentile of +47.3 dBm and the lowest at +45.0 dBm, and every window
within 0.6 uV of drift. The run without mismatch reads +80.7 dBm. Sample 4 (Q) fails: it reads
+44.985 dBm and grows by 10.85 dB between the levels, just inside the 10 dB span over the bar where
a channel must grow by 12 +/- 1 dB. Its output offset is -15.1 mV (-13.0 mV with the first cut),
and a frozen-LO operating point of its draw puts op-amp 1's offset at 2.53 mV, about 3.7 times the
rms of the copies, against 2.03 mV with the first cut and its larger loads. The next lowest are
sample 11 (Q, +45.6 dBm) and sample 19 (Q, +47.5 dBm), both more than 10 dB over the bar. The shift
still follows the output offset, 5.56 uV per mV at -29 dBm with a correlation of 0.71 over the 40
channels.

The other benches on that circuit, each from `signoff sim` of one bench at one corner: the lowest
phase margin is 50.0 degrees (op-amp 2's differential loop at ff), 54.3 degrees in the common-mode
loops; the start-up bench settles in 1.75, 2.14 and 1.44 us at tt, ss and ff with common-mode errors
of 12.8, 18.2 and 24.1 mV; at tt the receiver draws 8.99 mA with a conversion gain of 30.15 to
30.17 dB, a corner of 1.987 MHz and 58.1 dB of image rejection; the noise figure at ss is 6.32 dB.
The target of 90% of samples at +45 dBm or more at tt is missed by sample 4 alone, and ss has not
been run with this op-amp.

Op-amp 1 with slow transistors cold and low passives
----------------------------------------------------

`make crossed` on commit 385fc62, the first since attempt 3 changed op-amp 1 and the bias, misses
two rows with slow transistors at -10 C and 1.4 V and low passives that the op-amp of commit
2643167 met there. Op-amp 1 of the I channel keeps 41.85 degrees of phase margin in its
common-mode loop (63.88 degrees before), its lowest margin at any corner: the larger loads and
diode lower the CMFB pole, as they do at the locked corners. The start-up bench reads 20 us, its run
length, with a common-mode error of 31.3 mV against the 30 mV at which it takes an op-amp for
latched. That run's start-up deck, run again with each op-amp's error printed, reads 31.5 mV on
op-amp 1 of both channels and 3.5 mV on op-amp 2, with op-amp 1's output common mode settled by
1.5 us and unchanged to 20 us. It is the CMFB's static error, not a latch: the diode at one load's
size leaves the load path two fifths of its common-mode gain, and the error, 10.2 mV at ff when the
start-up bench was written, is 12.8, 18.2 and 24.1 mV at tt, ss and ff with this op-amp. No fix is in
the circuit yet, and both rows stand in signoff/pending.
