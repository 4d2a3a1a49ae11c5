* koumix_core cut down to its quads, X5 with drain and source swapped, and koumix_opamp cut down to its input pair, from the merged extraction
.subckt koumix_core ph0 ph90 ph180 ph270 rfp rfn bip bin bqp bqn vdd vss
X3 bip bin sky130_fd_pr__cap_mim_m3_1 l=22.3 w=22.3
Cw16 bip lo0 1.58215e-15
Cw19 bip rfp 1.01581e-14
X0 bqn lo90 rfn vss sky130_fd_pr__nfet_01v8_lvt ad=1.1875 pd=7.975 as=0.825 ps=5.33 w=5 l=0.15 m=8 mult=8
X4 bqp lo90 rfp vss sky130_fd_pr__nfet_01v8_lvt ad=1.1875 pd=7.975 as=0.825 ps=5.33 w=5 l=0.15 m=8 mult=8
X5 rfp lo0 bip vss sky130_fd_pr__nfet_01v8_lvt ad=1.1875 pd=7.975 as=0.825 ps=5.33 w=5 l=0.15 m=8 mult=8
X10 bin lo0 rfn vss sky130_fd_pr__nfet_01v8_lvt ad=1.1875 pd=7.975 as=0.825 ps=5.33 w=5 l=0.15 m=8 mult=8
X13 bqn lo270 rfp vss sky130_fd_pr__nfet_01v8_lvt ad=1.1875 pd=7.975 as=0.825 ps=5.33 w=5 l=0.15 m=8 mult=8
X29 bip lo180 rfn vss sky130_fd_pr__nfet_01v8_lvt ad=1.1875 pd=7.975 as=0.825 ps=5.33 w=5 l=0.15 m=8 mult=8
X44 bin lo180 rfp vss sky130_fd_pr__nfet_01v8_lvt ad=1.1875 pd=7.975 as=0.825 ps=5.33 w=5 l=0.15 m=8 mult=8
X56 bqp lo270 rfn vss sky130_fd_pr__nfet_01v8_lvt ad=1.1875 pd=7.975 as=0.825 ps=5.33 w=5 l=0.15 m=8 mult=8
.ends koumix_core

.subckt koumix_opamp inp inn outp outn vcm ibias vdd vss
xmt tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmip stage1p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=12 mult=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin stage1n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=12 mult=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends koumix_opamp
