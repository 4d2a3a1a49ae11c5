.subckt koumix_bias ib_tca ib_op1 ib_op2 ib_op3 ib_op4 vcm vdd vss

* constant-gm core, 25 uA a branch
* m1 matches the transconductor pair in type, length and current density, so the pair gm follows 1/rb
xm1 ng ng vss vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.25 ad=0.957 as=0.957 pd=7.18 ps=7.18
xm2 pg ng ns vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.25 m=4 mult=4 ad=0.957 as=0.957 pd=7.18 ps=7.18
xrb ns vss vss sky130_fd_pr__res_high_po_0p69 l=4.65
xm3 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gate decoupling
* these hold the core off while the supply ramps, so the start-up device and not coupling brings it up
xcpg vdd pg sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcng ng vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* start-up
* su falls to a few mV once m1 conducts, which turns msu off and leaves about 1 uA in the pull-up
xmpu su vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsense su ng vss vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.25 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmsu pg su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* transconductor bias, sourced
xm5 ib_tca pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* op-amp biases, sunk
* ib_op1 and ib_op3 feed the first op-amp of each channel at the mixer outputs at 70 uA, so that its
* loop gain at the 20 MHz blocker beat holds the virtual ground's residue down. at 80 uA its cmfb
* runs out of headroom at ff. op-amp 2 runs at 10 uA, because with the large input pair its
* differential loop loses phase margin at ff as its bandwidth rises
xm6 nm pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7 nm nm vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 ib_op1 nm vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=14 mult=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9 ib_op2 nm vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm10 ib_op3 nm vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=14 mult=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm11 ib_op4 nm vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vcm divider, 3 of 10 units
* vcm scales with the supply on purpose, to keep headroom for the op-amp pmos inputs and the switch drive at 1.4 V
xrv1 vdd v1 vss sky130_fd_pr__res_high_po_0p35 l=29
xrv2 v1 v2 vss sky130_fd_pr__res_high_po_0p35 l=29
xrv3 v2 v3 vss sky130_fd_pr__res_high_po_0p35 l=29
xrv4 v3 v4 vss sky130_fd_pr__res_high_po_0p35 l=29
xrv5 v4 v5 vss sky130_fd_pr__res_high_po_0p35 l=29
xrv6 v5 v6 vss sky130_fd_pr__res_high_po_0p35 l=29
xrv7 v6 vcm vss sky130_fd_pr__res_high_po_0p35 l=29
xrv8 vcm v8 vss sky130_fd_pr__res_high_po_0p35 l=29
xrv9 v8 v9 vss sky130_fd_pr__res_high_po_0p35 l=29
xrv10 v9 vss vss sky130_fd_pr__res_high_po_0p35 l=29
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends koumix_bias
