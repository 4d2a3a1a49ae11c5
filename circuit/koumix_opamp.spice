.subckt koumix_opamp inp inn outp outn vcm ibias vdd vss

* bias mirror, half of ibias a unit
xmb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
* the cmfb tail carries as much as the main tail, because its sense side also feeds the diode
* that sets the loads
xmct ctail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair, bodies on the tail
* op-amp 1's input offset holds the mixer's virtual grounds apart, and the blocker changes the dc
* current that the switched rf port carries between them, so the uncalibrated iip2 goes with that
* offset. m = 72 is 24 times the first area and runs at gm/id 14, which also shrinks the loads'
* share. a longer l at the same area costs op-amp 2 its phase margin at ff
xmip stage1p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=72 mult=72 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin stage1n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=72 mult=72 ad=2.9 as=2.9 pd=20.58 ps=20.58

* first-stage loads, set by the cmfb
* their current offset grows as the blocker residue compresses the pair, so they take 6.25 times
* the first area at the same w/l. their gate capacitance sets the cmfb pole, and at 16 times the
* area the common-mode loop kept about 24 degrees of phase margin. a longer l at this w lifts the
* cmfb node past what the sense device leaves at ff
xmlp stage1p cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2.5 m=5 mult=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmln stage1n cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2.5 m=5 mult=5 ad=2.175 as=2.175 pd=15.58 ps=15.58

* output common-mode sense
xrsp outp sense vss sky130_fd_pr__res_high_po_0p35 l=40
xrsn outn sense vss sky130_fd_pr__res_high_po_0p35 l=40
xcsp outp sense sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn outn sense sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* cmfb pair
* the vcm side pushes current straight into the first-stage outputs, so the loop
* can pull a stuck output down from vdd even while the input pair is cut off.
* that current is a first-stage offset of its own, so the pair has about eight times the first area
* at the same w/l. the diode is one load's size, which leaves the load path two fifths of the
* common-mode gain and about twice the pole of a diode of two fifths, and the sense side is twice
* the vcm side because it carries the diode's current
xmcs cmfb sense ctail ctail sky130_fd_pr__pfet_01v8_lvt w=42 l=1.4 m=4 mult=4 ad=12.18 as=12.18 pd=84.58 ps=84.58
xmcrp stage1p vcm ctail ctail sky130_fd_pr__pfet_01v8_lvt w=42 l=1.4 ad=12.18 as=12.18 pd=84.58 ps=84.58
xmcrn stage1n vcm ctail ctail sky130_fd_pr__pfet_01v8_lvt w=42 l=1.4 ad=12.18 as=12.18 pd=84.58 ps=84.58
xmcd cmfb cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2.5 m=5 mult=5 ad=2.175 as=2.175 pd=15.58 ps=15.58

* second stage
xm2p outp stage1p vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=10 mult=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2n outn stage1n vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=10 mult=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2lp outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=22 mult=22 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2ln outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=22 mult=22 ad=2.9 as=2.9 pd=20.58 ps=20.58

* miller compensation
xccp outp zp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xccn outn zn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrzp zp stage1p vss sky130_fd_pr__res_high_po_1p41 l=4
xrzn zn stage1n vss sky130_fd_pr__res_high_po_1p41 l=4
.ends koumix_opamp
