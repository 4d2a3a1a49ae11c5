.subckt koumix_core ph0 ph90 ph180 ph270 rfp rfn bip bin bqp bqn vdd vss

* every lo pulse is the and of two adjacent phases: its rising edge comes from the later phase
* on the input next to the nand output, and its falling edge from the earlier one on the input
* next to vss, so all four pulses see the same devices and each phase the same load.
* the weak nand pull-down delays the rising edges and keeps adjacent pulses apart at the ff corner

* lo0 gate and driver
xna0 nd0 ph0 mid0 vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xnb0 mid0 ph270 vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xpa0 nd0 ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpb0 nd0 ph270 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xd1n0 da0 nd0 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xd1p0 da0 nd0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xd2n0 db0 da0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd2p0 db0 da0 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xd3n0 lo0 db0 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xd3p0 lo0 db0 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58

* lo90 gate and driver
xna90 nd90 ph90 mid90 vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xnb90 mid90 ph0 vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xpa90 nd90 ph90 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpb90 nd90 ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xd1n90 da90 nd90 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xd1p90 da90 nd90 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xd2n90 db90 da90 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd2p90 db90 da90 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xd3n90 lo90 db90 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xd3p90 lo90 db90 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58

* lo180 gate and driver
xna180 nd180 ph180 mid180 vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xnb180 mid180 ph90 vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xpa180 nd180 ph180 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpb180 nd180 ph90 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xd1n180 da180 nd180 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xd1p180 da180 nd180 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xd2n180 db180 da180 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd2p180 db180 da180 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xd3n180 lo180 db180 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xd3p180 lo180 db180 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58

* lo270 gate and driver
xna270 nd270 ph270 mid270 vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xnb270 mid270 ph180 vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xpa270 nd270 ph270 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpb270 nd270 ph180 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xd1n270 da270 nd270 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xd1p270 da270 nd270 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xd2n270 db270 da270 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd2p270 db270 da270 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xd3n270 lo270 db270 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xd3p270 lo270 db270 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58

* i quad, junctions of eight 5 um fingers
xs0p rfp lo0 bip vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=5.8 as=5.8 pd=42.3 ps=42.3
xs0n rfn lo0 bin vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=5.8 as=5.8 pd=42.3 ps=42.3
xs180p rfp lo180 bin vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=5.8 as=5.8 pd=42.3 ps=42.3
xs180n rfn lo180 bip vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=5.8 as=5.8 pd=42.3 ps=42.3

* q quad
xs90p rfp lo90 bqp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=5.8 as=5.8 pd=42.3 ps=42.3
xs90n rfn lo90 bqn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=5.8 as=5.8 pd=42.3 ps=42.3
xs270p rfp lo270 bqn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=5.8 as=5.8 pd=42.3 ps=42.3
xs270n rfn lo270 bqp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=5.8 as=5.8 pd=42.3 ps=42.3

* shunt capacitors, 22.3 um units
* the lo harmonics of the rf current arrive in differential mode, so most of the capacitance
* sits across each pair: 4 pF across and 2 pF to vss load each op-amp input with 10 pF in
* differential mode and 2 pF in common mode, 20 ohm at the 800 MHz harmonic.
* one unit size for all sixteen, under the 30 um that the layout generator draws
* the across units come in two halves of opposite plate order, so that bip and bin see the
* same bottom-plate capacitance to the substrate
xcia bip bin sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=2 mult=2
xcib bin bip sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=2 mult=2
xcqa bqp bqn sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=2 mult=2
xcqb bqn bqp sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=2 mult=2
xcbip bip vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=2 mult=2
xcbin bin vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=2 mult=2
xcbqp bqp vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=2 mult=2
xcbqn bqn vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=2 mult=2
.ends koumix_core
