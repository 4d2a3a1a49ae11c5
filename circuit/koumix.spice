.subckt koumix rfp rfn clk outip outin outqp outqn vdd vss

* shared bias
xbias ib_tca ib_op1 ib_op2 ib_op3 ib_op4 vcm vdd_bias vss koumix_bias

* rf transconductor, ac-coupled into the quads
xtca rfp rfn rfip rfin ib_tca vdd_tca vss koumix_tca

* lo generation and mixer core
xdiv clk ph0 ph90 ph180 ph270 vdd_div vss koumix_divider
xcore ph0 ph90 ph180 ph270 rfip rfin bip bin bqp bqn vdd_core vss koumix_core

* baseband filters
xbqi bip bin outip outin vcm ib_op1 ib_op2 vdd_bb vss koumix_biquad
xbqq bqp bqn outqp outqn vcm ib_op3 ib_op4 vdd_bb vss koumix_biquad

* supply straps, one per block, 10 squares of metal 4
rsupply_bias vdd vdd_bias sky130_fd_pr__res_generic_m4 w=20 l=200
rsupply_tca vdd vdd_tca sky130_fd_pr__res_generic_m4 w=20 l=200
rsupply_div vdd vdd_div sky130_fd_pr__res_generic_m4 w=20 l=200
rsupply_core vdd vdd_core sky130_fd_pr__res_generic_m4 w=20 l=200
rsupply_bb vdd vdd_bb sky130_fd_pr__res_generic_m4 w=20 l=200

* estimated wire loads between blocks
* the core's drawn phase buses reach from its edge to every gating input, so its extraction
* carries the phase wiring and no estimate stands in for it here
cw_rfip rfip vss 40f
cw_rfin rfin vss 40f
cw_bip bip vss 30f
cw_bin bin vss 30f
cw_bqp bqp vss 30f
cw_bqn bqn vss 30f
cw_vcm vcm vss 50f
.ends koumix
