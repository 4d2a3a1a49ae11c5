* share of the commutated current that reaches the virtual ground: the transconductor, divider and
* core of the receiver, with the biquads' virtual grounds as sources at vcm that read the current
vsupply vdd 0 {vdd}
.param offset=10meg tone=10m

.include bias_standins.inc

* one tone offset above the lo from the 100 ohm source, tone is the differential emf
vp sp 0 sin(0 {tone/2} {400meg + offset})
vn sn 0 sin(0 {-tone/2} {400meg + offset})
rsp sp rfp 50
rsn sn rfn 50

xtca rfp rfn rfip rfin ib_tca vdd 0 koumix_tca
vclk clks 0 pulse(0 {vdd} 0 40p 40p 585p 1.25n)
rclk clks clk 50
xdiv clk ph0 ph90 ph180 ph270 vdd 0 koumix_divider
xcore ph0 ph90 ph180 ph270 rfip rfin bip bin bqp bqn vdd 0 koumix_core

* the receiver's wire loads at the mixer ports
cw_rfip rfip 0 40f
cw_rfin rfin 0 40f

* virtual grounds, each a source at vcm that reads its current
evg vg 0 vcm 0 1
vbip bip vg 0
vbin bin vg 0
vbqp bqp vg 0
vbqn bqn vg 0

* the clock starts low with the slave open, so the slave holds the master's level
.ic v(xdiv.mq)={vdd} v(xdiv.mqb)=0 v(xdiv.sq)={vdd} v(xdiv.sqb)=0
