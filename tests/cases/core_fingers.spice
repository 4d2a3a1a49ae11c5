* a cut-down extracted core: two switch fingers in opposite orientation, a lone driver, a cap
.subckt koumix_core ph0 rfp bip vdd vss
X0 rfp lo0 bip vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X1 bip lo0 rfp vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 rfp lo0 bip vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=4 l=0.15
X3 lo0 ph0 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X4 bip vss sky130_fd_pr__cap_mim_m3_1 l=22.3 w=22.3
X5 bip vss sky130_fd_pr__cap_mim_m3_1 l=22.3 w=22.3
Cw0 bip rfp 2.7e-15
.ends
