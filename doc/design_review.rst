Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification, the plan
and the locked limits. It was reviewed a second time by reading alone, and a third time before the
mismatch runs and the drawn core. The tables keep each finding that held, with its failing case,
its severity, the fix and the test or run that covers it. A cover that is not built yet says so,
and the item stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A CW blocker switched on at once rings the 2 MHz biquad with about 70 mV, so after a short
       settling even a perfect receiver reads about +37 dBm, and the default tolerance at a 0.45 V
       node (0.45 mV) is above the 79 uV shift at the +35 dBm bar.
     - blocks IIP2
     - Raised-cosine blocker ramp over 0.3 us, 0.6 us settling, whole 50 ns periods, second-order
       part from two levels, a 12 +/- 1 dB slope check, reltol from a floor run held to +55 dBm.
     - The mc_iip2 bench steps each level with the running integral of a Blackman window over
       300 ns (a raised-cosine step left the beat's ring at up to 10 uV in the windows; Design
       failures, IIP2 with mismatch), settles 350 ns and reads 100 ns windows of whole beat
       periods at trtol = 1 in its own deck. The project row iip2_floor holds its reading without
       mismatch to +55 dBm (+64.9 dBm with the extracted core), and tests/test_iip2.py reads a
       70 mV, 114 ns ring over a 14 uV step (test_ring_of_the_blocker_reads_correctly).
   * - 2
     - A noise bench that divides by the rx bench's gain has no gain when it runs alone.
     - blocks noise figure
     - The noise bench measures its own gain in a short transient before it freezes the LO.
     - The noise bench run alone at each corner; its gain_db is listed beside rx's cg_db.
   * - 3
     - The gain equation with Gm as half of one side's g_m sizes the transconductor for 24 dB.
     - blocks conversion gain
     - CG = (sqrt 2 / pi) g_m R_F eta with g_m = 15.6 mS per side; gain tracking rests on the
       constant-gm bias.
     - The tca bench prints g_m per side and the equation's gain at every corner; rx.cg_db at tt
       against it.
   * - 4
     - 60 ps LO edges at the slow corner cost about 3.5 mA of drivers.
     - costs the current reserve
     - Edges of 125 ps or faster at ss, switches of 40 um or less, core budget 1.3 mA.
     - The lo bench prints the edge times at every corner; rx prints the core's own supply current.
   * - 5
     - The side of I + jQ on which the wanted signal lies was not stated, so the usual convention
       reads -39.6 dB for a good design.
     - blocks image rejection
     - Wanted signal at -f, ir_db = 10 log(P(-f)/P(+f)).
     - The measurement's tests: a -40 dB image reads +40.0 dB, and swapped I and Q read -40 dB
       and -90 degrees.
   * - 6
     - Small MIM units add their edge tolerance to the passive spread and push the corner out of
       the window.
     - costs margin
     - Biquad MIM units of 20 um square or larger.
     - rx.f3db_mhz at ss and ff. make crossed runs the off-lock pairings: the whole receiver reads
       1.402 MHz with fast transistors and high passives at 70 C and 1.4 V and 2.728 MHz with
       slow transistors and low passives at -10 C (commit 385fc62), both outside the window, so
       the pairing stands in signoff/pending (Crossed corners).
   * - 7
     - The mismatch runs at the plan's rates take the CI past its time aim.
     - costs the CI time aim
     - One ramped transient a sample, CPU time of every bench reported.
     - CPU time of each bench in the README.
   * - 8
     - pfet_01v8 has a threshold near 1 V at ss and cold, so PMOS stacks have no headroom at 1.4 V.
     - blocks every row at ss
     - PMOS devices in analog stacks are pfet_01v8_lvt with L of 0.35 um or more.
     - The tca and biquad benches print Vds - Vdsat at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - During the supply ramp the op-amp outputs can reach VDD first, pull every input to VDD
       through R_1, R_2 and R_F, cut off the PMOS input pairs and hold the biquads latched.
     - blocks the receiver
     - The CMFB pair's reference side injects current straight into the first-stage outputs, so
       it pulls a stuck output down while the input pair is off.
     - The startup bench ramps the whole receiver from zero with uic and fails unless every
       op-amp output common mode reaches vcm.
   * - 2
     - The model's term a2 |envelope|^2 gives twice the DC shift of the IIP2 convention, which
       moves IIP2 by 6 dB.
     - blocks the IIP2 row
     - The model's term is a2 |envelope|^2 / 2.
     - model/koumix.va writes the term as a2 |envelope|^2 / 2, and tests/test_model.py holds its
       DC output for a constant envelope to a2 A^2 / 2. Not built yet: a test that one CW shift
       gives the same IIP2 in the model and in the measurement.
   * - 3
     - The binding rows are held on the schematic only, so a drawn core that adds quadrature error
       still signs off.
     - blocks the extracted-core rows
     - The drawn core is given its layout in the receiver's configuration, so every bench there
       (rx, noise and the mismatch benches included) simulates the extracted core, and every
       binding row is held with it.
     - signoff run signoff/koumix.toml, whose rows read "on the extracted" layout of koumix_core;
       signoff/core.toml adds DRC, LVS and extraction.
   * - 4
     - In a master-slave divider the I and Q phases change on opposite clock edges, so each 1% of
       clock duty error adds 1.8 degrees of quadrature error.
     - costs image rejection
     - The clock's duty cycle is part of the interface, within 50 +/- 0.5%.
     - The project row lo_duty_image_rejection holds the image rejection that the LO timing
       allows at 49.5% and 50.5% clock duty to 35 dB at every corner, and core.toml holds the
       same figure on the extracted core (core_lo_image_rejection).
   * - 5
     - The gap between adjacent LO phases grows from 6 ps at ff to 127 to 133 ps at ss, so at ss
       no switch is on for about a fifth of each LO period, and the transconductor's current
       charges the RF port, which may cost gain or IIP2.
     - may cost gain and IIP2
     - Narrow the gap at ss only if a run shows the cost. On commit da1d056 none did, so the gap
       stays as drawn: at ss the whole receiver's gain lies 0.46 to 0.47 dB over the gain equation from
       the transconductor's g_m, against 0.16 to 0.19 dB at tt, and IIP2 at ss on mismatch seeds 1 to 8
       reads 0.2 dB under tt on average (-5.3 to +7.1 dB a seed).
     - The IIP2 bench prints the RF port's swing: without mismatch, each side swings 49.6 mV peak
       to peak at ss (39.9 mV at tt) and the port 288 mV differential under the -29 dBm blocker
       (236 mV at tt). Runs: signoff sim of rx and tca at each corner on da1d056, make mc
       CORNER=ss on da1d056, and eight IIP2 samples at tt of the same circuit.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - A slope check of 12 +/- 1 dB on the raw shifts holds only while the error common to both
       levels lies well under the -35 dBm shift, so it fails exactly the good channels near the
       floor and also rejects a linear residue that the two-level formula removes.
     - blocks the IIP2 row
     - The slope is checked only on a channel reading at least 20 dB under the floor. A quieter
       channel is a lower bound of the floor less 20 dB and is never a failed sample.
     - tests/test_iip2.py (test_channel_over_floor_sized_error_passes,
       test_linear_residue_does_not_fail_a_sample, test_loud_channel_must_grow_12_db) and the
       project row iip2_floor.
   * - 10
     - A mismatch sample of the whole receiver costs 20 minutes or more if it copies the rx bench,
       and a reltol set for every simulation doubles every bench.
     - costs the CI time aim
     - 8 CPU minutes a sample at most, the gain from the model's own block runs, tolerances only in
       the bench's own deck, minutes set on the bench.
     - The CPU time of every bench in the README. The IIP2 bench takes 638 to 764 CPU s a
       sample, over the 8 minutes, and stands in signoff/pending.
   * - 11
     - A core fault planted in the schematic alone changes nothing once the extracted core is
       simulated, and a layout fault without a rebuild checks the old GDS.
     - fails the faults check
     - Each core fault patches the schematic and the layout script together and rebuilds: the
       layout fault with build = "make core", the gating-driver fault with build = "make extracted",
       which also writes the merged netlist that the receiver's benches simulate.
     - signoff's faults check: tests/faults/gating_driver.patch must fail image_rejection_model and
       tests/faults/shunt_contact.patch must fail lvs of the drawn core.
   * - 12
     - Phase errors from pulse centres at half supply are 2.5 dB optimistic or 5.7 dB pessimistic,
       because a current-driven quad hands each channel the current between switch-off instants.
     - costs margin on image_rejection_model
     - Errors from the switching instants at VCM + Vth and the biquads' I/Q mismatch at 1 MHz. The
       equation now also solves the RF port, because a long gap before a switch-on loses charge in
       the transconductor's output resistance (Design failures, Window model blind to a late
       switch-on).
     - tests/test_image.py (test_late_lo90_switch_off gives 44.04 dB, test_rising_edge_leaves_the_result,
       test_port_ignores_a_rising_edge_only_without_leak) and bench/mc_ir_rx.py against rx on three
       seeds.
   * - 13
     - Magic's generator clamps cap_mim_m3_1 at 30 um a side, so the 44.6 um and 31.5 um shunt
       capacitors would be drawn smaller than their schematic.
     - blocks the drawn core
     - Every drawn MIM is a unit of 22.3 um in the schematic.
     - lvs of the drawn core in signoff/core.toml.
   * - 14
     - An array written with m = N alone draws one unit's mismatch for the whole array.
     - distorts both mismatch rows
     - Every m = N on a kit device or passive also carries mult = N.
     - bench/array_mismatch.sp: 4.05 mV of gate-voltage spread with m alone, 0.90 mV with mult
       (Design failures, Array mismatch drawn once for the whole array).

Fourth review
-------------

The landing that brought the model was reviewed from a clean clone of its last commit, from its
per-sample logs, and from a two-tone IIP2 test on the same mismatch draws.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The IIP2 bench gave every channel within 20 dB of its +55 dBm floor constant as +35 dBm, the
       bar itself, without the slope check, so sample 4 (Q) passed at a raw +35.14 dBm with a 10.7 dB
       slope where a two-tone test read +33.4 dBm.
     - the locked IIP2 row is met by a reading rule
     - The slope check on every channel within 10 dB of a bar, a lower bound only where it clears the
       bar by 6 dB, the floor from single-level readings of the run without mismatch, and a two-tone
       cross-check in `make mc` at tt (Design failures, IIP2 bound at the bar).
     - tests/test_iip2.py (test_raw_35_1_dbm_with_a_10_7_db_slope_fails_the_bar,
       test_clean_channel_at_38_dbm_over_the_floor_error_passes, test_bound_must_clear_the_bar_by_6_db,
       test_channel_near_a_bar_needs_its_slope) and the table Two-tone check at tt.
   * - 21
     - The shift at the bar is about 79 uV at the outputs, not 2.5 mV, and the failing samples'
       -29 dBm shifts still moved by 3 to 20% across their windows after 350 ns, while the 5 mV beat
       left its envelope's slope in the window means.
     - costs the IIP2 row its margin
     - Each window fitted with its drift and the beat's changing envelope, the drift bounded, 550 ns
       of settling and a 10 ps step cap (Design failures, Blocker shifts read before they settled;
       DC error at the blocker bench's step cap).
     - The IIP2 bench prints each window's drift and whether each channel settled;
       tests/test_iip2.py (test_settling_shift_read_high_is_refused,
       test_changing_beat_envelope_is_not_a_shift, test_unsettled_channel_is_never_a_bound).
   * - 22
     - The lo bench held the RF and baseband nodes and the threshold replica at 0.45 V at every
       corner, where VCM is 0.42 V at ss and 0.48 V at ff.
     - costs the gap row's accuracy
     - The bench's terminations and replica source sit at 0.3 vdd (Design failures, LO bench at a
       fixed common mode).
     - The lo bench at ss and ff, in CI.
