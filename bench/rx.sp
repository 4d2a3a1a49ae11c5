Koumix whole receiver: six tones above the LO, I and Q at baseband
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/koumix_bias.spice
.include ../circuit/koumix_tca.spice
.include ../circuit/koumix_divider.spice
.include ../circuit/koumix_core.spice
.include ../circuit/koumix_opamp.spice
.include ../circuit/koumix_biquad.spice
.include ../circuit/koumix.spice

.param vdd=1.5
.param tone=1m

vsupply vdd 0 {vdd}
xrx rfp rfn clk outip outin outqp outqn vdd 0 koumix

* six tones 0.5 to 3 MHz above the LO, tone is the differential EMF of each
vp1 sp1 0 sin(0 {tone/2} 400.5meg)
vp2 sp2 sp1 sin(0 {tone/2} 401.0meg)
vp3 sp3 sp2 sin(0 {tone/2} 401.5meg)
vp4 sp4 sp3 sin(0 {tone/2} 402.0meg)
vp5 sp5 sp4 sin(0 {tone/2} 402.5meg)
vp6 sp6 sp5 sin(0 {tone/2} 403.0meg)
vn1 sn1 0 sin(0 {-tone/2} 400.5meg)
vn2 sn2 sn1 sin(0 {-tone/2} 401.0meg)
vn3 sn3 sn2 sin(0 {-tone/2} 401.5meg)
vn4 sn4 sn3 sin(0 {-tone/2} 402.0meg)
vn5 sn5 sn4 sin(0 {-tone/2} 402.5meg)
vn6 sn6 sn5 sin(0 {-tone/2} 403.0meg)
rsp sp6 rfp 50
rsn sn6 rfn 50

* 800 MHz clock, 40 ps edges, 50 ohm
vclk clks 0 pulse(0 {vdd} 0 40p 40p 585p 1.25n)
rclk clks clk 50

* next stage
clip outip 0 2p
clin outin 0 2p
clqp outqp 0 2p
clqn outqn 0 2p

* divider starts with lo0 asserted
.include divider_start.inc

.save v(rfp) v(rfn) v(outip) v(outin) v(outqp) v(outqn) i(vsupply)
.save @r.xrx.rsupply_tca[i] @r.xrx.rsupply_div[i] @r.xrx.rsupply_core[i] @r.xrx.rsupply_bb[i] @r.xrx.rsupply_bias[i]
* klu: on the iip2 blocker deck it read the same window means as the default sparse solver
* within 0.3 uV for 22 to 32% less cpu; this deck was not timed against the default
.options klu
.tran 20p 3u 0.99u

.control
run
write rx.raw
.endc
.end
