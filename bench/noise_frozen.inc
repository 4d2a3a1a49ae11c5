* lo frozen in lo0, for the frozen-lo .noise runs
* the runs keep the noise of every device, so that each part is counted in the run where the frozen
* circuit converts it as the switching one does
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
