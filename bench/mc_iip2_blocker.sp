* cw blocker 20 MHz above the lo, ramped on in two steps, for the dc shift of each channel
vsupply vdd 0 {vdd}
xrx rfp rfn clk outip outin outqp outqn vdd 0 koumix

* blocker emf at fblock, stepped to level1 at rise1 and to level2 at rise2. each step's envelope is
* the running integral of a blackman window over ramp: a raised-cosine step's spectrum at the beat
* offset starts a ring in the biquad of 80 uV that still reads up to 10 uV in the windows, and the
* blackman step's sidelobes leave about 2 uV (nominal runs at tt, 1.4 V)
.func envelope(x) {(0.42 * x - 0.5 / (2 * pi) * sin(2 * pi * x) + 0.08 / (4 * pi) * sin(4 * pi * x)) / 0.42}
bblk blk 0 v = sin(2 * pi * fblock * time) * (time < rise1 ? 0 :
+ time < rise1 + ramp ? level1 * envelope((time - rise1) / ramp) :
+ time < rise2 ? level1 :
+ time < rise2 + ramp ? level1 + (level2 - level1) * envelope((time - rise2) / ramp) : level2)
esp sp 0 blk 0 0.5
esn sn 0 blk 0 -0.5
rsp sp rfp 50
rsn sn rfn 50

vclk clks 0 pulse(0 {vdd} 0 40p 40p 585p 1.25n)
rclk clks clk 50

clip outip 0 2p
clin outin 0 2p
clqp outqp 0 2p
clqn outqn 0 2p

.include divider_start.inc
