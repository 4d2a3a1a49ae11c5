* the biquad's transimpedance from a differential test current, with the receiver's bias and the
* mixer core's shunt capacitance at its inputs (4 pF across, 2 pF from each side to ground)
vsupply vdd 0 {vdd}
xbias ib_tca ib_op1 ib_op2 ib_op3 ib_op4 vcm vdd 0 koumix_bias
* the transconductor's bias output into a diode load, and stand-ins for the q channel's op-amp bias
xtcaload ib_tca ib_tca 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xop3 ib_op3 ib_op3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xop4 ib_op4 ib_op4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* differential test current through 1 meg from each side of vcm
esigp sigp vcm sig 0 0.5
esign sign vcm sig 0 -0.5
vsig sig 0 dc 0 ac 1
rsigp sigp senp 1meg
rsign sign senn 1meg
vsenp senp inp 0
vsenn senn inn 0

cacross inp inn 4p
cinp inp 0 2p
cinn inn 0 2p
cloadp outp 0 2p
cloadn outn 0 2p

xbq inp inn outp outn vcm ib_op1 ib_op2 vdd 0 koumix_biquad
