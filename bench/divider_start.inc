* the clock starts low with the slave open, so the slave holds the master's level
.ic v(xrx.xdiv.mq)={vdd} v(xrx.xdiv.mqb)=0 v(xrx.xdiv.sq)={vdd} v(xrx.xdiv.sqb)=0
