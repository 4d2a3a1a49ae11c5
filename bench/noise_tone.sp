* one tone 1 MHz above the LO, for the noise bench's own gain
.param tone=1m

vsupply vdd 0 {vdd}
xrx rfp rfn clk outip outin outqp outqn vdd 0 koumix

vp sp 0 sin(0 {tone/2} 401meg)
vn sn 0 sin(0 {-tone/2} 401meg)
rsp sp rfp 50
rsn sn rfn 50

vclk clks 0 pulse(0 {vdd} 0 40p 40p 585p 1.25n)
rclk clks clk 50

clip outip 0 2p
clin outin 0 2p
clqp outqp 0 2p
clqn outqn 0 2p

.include divider_start.inc

.save v(rfp) v(rfn) v(outip) v(outin)
* klu: on the iip2 blocker deck it read the same window means as the default sparse solver
* within 0.3 uV for 22 to 32% less cpu; this deck was not timed against the default
.options klu
.tran 20p 1.8u 0.79u

.control
run
write tone.raw
.endc
