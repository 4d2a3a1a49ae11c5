Koumix start-up: the whole receiver after a supply ramp from zero, clock stopped
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/koumix_bias.spice
.include ../circuit/koumix_tca.spice
.include ../circuit/koumix_divider.spice
.include ../circuit/koumix_core.spice
.include ../circuit/koumix_opamp.spice
.include ../circuit/koumix_biquad.spice
.include ../circuit/koumix.spice

.param vdd=1.5
.param tramp=1u

vsupply vdd 0 pwl(0 0 {tramp} {vdd})
xrx rfp rfn clk outip outin outqp outqn vdd 0 koumix

rsp rfp 0 50
rsn rfn 0 50
rclk clk 0 50

clip outip 0 2p
clin outin 0 2p
clqp outqp 0 2p
clqn outqn 0 2p

.control
save v(xrx.ib_tca) v(xrx.ib_op1) v(xrx.ib_op2) v(xrx.ib_op3) v(xrx.ib_op4) v(xrx.vcm)
save v(xrx.xbqi.midp) v(xrx.xbqi.midn) v(outip) v(outin)
save v(xrx.xbqq.midp) v(xrx.xbqq.midn) v(outqp) v(outqn)
save @m.xrx.xbias.xmsu.msky130_fd_pr__nfet_01v8[id]
tran 5n 20u uic

let last = length(time) - 1
let vcm = v(xrx.vcm)

* bias nodes: diode voltages within 1 mV of their final values, vcm within 1%
let outside = abs(vcm - vcm[last]) gt 0.01 * vcm[last]
let node = v(xrx.ib_tca)
let outside = outside + (abs(node - node[last]) gt 1e-3)
let node = v(xrx.ib_op1)
let outside = outside + (abs(node - node[last]) gt 1e-3)
let node = v(xrx.ib_op2)
let outside = outside + (abs(node - node[last]) gt 1e-3)
let node = v(xrx.ib_op3)
let outside = outside + (abs(node - node[last]) gt 1e-3)
let node = v(xrx.ib_op4)
let outside = outside + (abs(node - node[last]) gt 1e-3)
let bias_settle_us = vecmax(time * (outside gt 0)) * 1e6

* op-amp outputs: each common mode within 1 mV of its final value, which must lie within 30 mV of vcm
* the cmfb leaves a static error, largest at ff of the locked corners (Design failures, Attempt 3),
* while a latched op-amp sits hundreds of mV away
let cm1 = (v(xrx.xbqi.midp) + v(xrx.xbqi.midn)) / 2
let cm2 = (v(outip) + v(outin)) / 2
let cm3 = (v(xrx.xbqq.midp) + v(xrx.xbqq.midn)) / 2
let cm4 = (v(outqp) + v(outqn)) / 2
let away = (abs(cm1 - cm1[last]) gt 1e-3) + (abs(cm2 - cm2[last]) gt 1e-3)
let away = away + (abs(cm3 - cm3[last]) gt 1e-3) + (abs(cm4 - cm4[last]) gt 1e-3)
let opamp_settle_us = vecmax(time * (away gt 0)) * 1e6
let error1 = abs(cm1[last] - vcm[last])
let error2 = abs(cm2[last] - vcm[last])
let error3 = abs(cm3[last] - vcm[last])
let error4 = abs(cm4[last] - vcm[last])
* largest of the four, as max(a, b) = (a + b + |a - b|) / 2
let worst12 = (error1 + error2 + abs(error1 - error2)) / 2
let worst34 = (error3 + error4 + abs(error3 - error4)) / 2
let cm_error_mv = (worst12 + worst34 + abs(worst12 - worst34)) / 2 * 1e3

* a dead bias settles on zero, and a latched op-amp far from vcm, so both read the run length
let alive = (v(xrx.ib_tca)[last] gt 0.3) * (vcm[last] gt 0.3)
if alive < 0.5
  let bias_settle_us = time[last] * 1e6
end
if cm_error_mv > 30
  let opamp_settle_us = time[last] * 1e6
end
let settle_us = bias_settle_us
if opamp_settle_us > settle_us
  let settle_us = opamp_settle_us
end

let istart_ua = abs(@m.xrx.xbias.xmsu.msky130_fd_pr__nfet_01v8[id][last]) * 1e6
let vcm_v = vcm[last]
print settle_us bias_settle_us opamp_settle_us cm_error_mv istart_ua vcm_v
.endc
.end
