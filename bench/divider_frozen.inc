* lo0, whichever level the clock is held at
* the latch nodes are held by sources, because gmin stepping drops a nodeset and leaves the
* latches metastable; the sources carry well under 1 nA once the state is reached
vholdmq xrx.xdiv.mq 0 {vdd}
vholdmqb xrx.xdiv.mqb 0 0
vholdsq xrx.xdiv.sq 0 0
vholdsqb xrx.xdiv.sqb 0 {vdd}
