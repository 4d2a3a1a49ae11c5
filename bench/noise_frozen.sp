* lo frozen in lo0: rf noise at the i virtual ground, baseband noise at the i output
* both runs keep the noise of every device, so that each part is counted in the run where the
* frozen circuit converts it as the switching one does
vsupply vdd 0 {vdd}
xrx rfp rfn clk outip outin outqp outqn vdd 0 koumix

* floating differential source, returned to ground through 1 meg for dc
vin sp sn dc 0 ac 1
rsp sp rfp 50
rsn sn rfn 50
rrp sp 0 1meg
rrn sn 0 1meg

vclk clks 0 dc 0
rclk clks clk 50

clip outip 0 2p
clin outin 0 2p
clqp outqp 0 2p
clqn outqn 0 2p

.include divider_frozen.inc

.control
* a one-point run makes its spectrum plot only, with no integrated-noise plot, so the two runs
* leave the plots noise1 and noise2
noise v(xrx.bip, xrx.bin) vin lin 1 401meg 401meg 1
setplot noise1
write rf_noise.raw all
noise v(outip, outin) vin lin 1 1meg 1meg 1
setplot noise2
write bb_noise.raw all
.endc
