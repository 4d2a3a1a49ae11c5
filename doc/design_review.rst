Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification, the plan
and the locked limits, and it was reviewed a second time later by reading alone. The table keeps
each finding that held, with its failing case, its severity, the fix and the test or run that
covers it. A cover that is not built yet says so, and the item stands in signoff/pending.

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
     - Not built yet: the DC-shift bench, its floor row and its ring test come with the IIP2 work.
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
     - rx.f3db_mhz at ss and ff; the off-lock pairings are not run yet.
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
     - Not built yet: the model, and a test that one CW shift gives the same IIP2 in the model and
       in the measurement.
   * - 3
     - The binding rows are held on the schematic only, so a drawn core that adds quadrature error
       still signs off.
     - blocks the extracted-core rows
     - The analog configuration of the drawn core repeats conversion gain, bandwidth, noise figure,
       image rejection and supply current on the whole receiver with the extracted core.
     - Not built yet: the drawn core and its configuration.
   * - 4
     - In a master-slave divider the I and Q phases change on opposite clock edges, so each 1% of
       clock duty error adds 1.8 degrees of quadrature error.
     - costs image rejection
     - The clock's duty cycle is part of the interface, within 50 +/- 0.5%.
     - The project row lo_duty_image_rejection holds the image rejection that the LO timing
       allows at 49.5% and 50.5% clock duty to 35 dB at every corner, and core.toml holds the
       same figure on the extracted core (core_lo_image_rejection).
