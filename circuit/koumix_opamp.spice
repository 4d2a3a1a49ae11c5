.subckt koumix_opamp inp inn outp outn vcm ibias vdd vss

* bias mirror, 10 uA a unit
xmb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmct ctail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair, bodies on the tail
* l = 1 um and m = 12 give four times the area of l = 0.5 um, m = 6, which halves the offset that
* meets the blocker residue at the mixer's virtual ground (uncalibrated IIP2 with mismatch)
xmip stage1p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=12 mult=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin stage1n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=12 mult=12 ad=2.9 as=2.9 pd=20.58 ps=20.58

* first-stage loads, set by the cmfb
xmlp stage1p cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 m=5 mult=5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmln stage1n cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 m=5 mult=5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output common-mode sense
xrsp outp sense vss sky130_fd_pr__res_high_po_0p35 l=40
xrsn outn sense vss sky130_fd_pr__res_high_po_0p35 l=40
xcsp outp sense sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn outn sense sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* cmfb pair
* the vcm side pushes current straight into the first-stage outputs, so the loop
* can pull a stuck output down from vdd even while the input pair is cut off.
xmcs cmfb sense ctail ctail sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 m=2 mult=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmcrp stage1p vcm ctail ctail sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmcrn stage1n vcm ctail ctail sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmcd cmfb cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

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
