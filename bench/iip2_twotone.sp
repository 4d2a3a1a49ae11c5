* two equal tones 20 and 21 MHz above the lo, for the im2 of each channel at their 1 MHz spacing
vsupply vdd 0 {vdd}
xrx rfp rfn clk outip outin outqp outqn vdd 0 koumix

* tone emf at f1 and f2, each of amplitude level, switched on together at rise with the blocker
* bench's blackman step over ramp. the device lines keep the blocker deck's order, so that the
* mismatch draws of a seed land on the same devices
.func envelope(x) {(0.42 * x - 0.5 / (2 * pi) * sin(2 * pi * x) + 0.08 / (4 * pi) * sin(4 * pi * x)) / 0.42}
btone emf 0 v = level * (sin(2 * pi * f1 * time) + sin(2 * pi * f2 * time)) * (time < rise ? 0 :
+ time < rise + ramp ? envelope((time - rise) / ramp) : 1)
esp sp 0 emf 0 0.5
esn sn 0 emf 0 -0.5
rsp sp rfp 50
rsn sn rfn 50

vclk clks 0 pulse(0 {vdd} 0 40p 40p 585p 1.25n)
rclk clks clk 50

clip outip 0 2p
clin outin 0 2p
clqp outqp 0 2p
clqn outqn 0 2p

.include divider_start.inc
