* bias with op-amp stand-ins
xbias ib_tca ib_op1 ib_op2 ib_op3 ib_op4 vcm vdd 0 koumix_bias
xop1 ib_op1 ib_op1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xop2 ib_op2 ib_op2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xop3 ib_op3 ib_op3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xop4 ib_op4 ib_op4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
