koumix lo path: divider and mixer core, edges, non-overlap, skew, supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/koumix_divider.spice
.include ../circuit/koumix_core.spice
.param vdd=1.5
.param tclk=1.25n
.param duty=0.5

* common mode of the quads, as the bias block's divider makes it at each supply
.param vcm={0.3 * vdd}

* separate supplies
vddd vdd_div 0 {vdd}
vddc vdd_core 0 {vdd}

* 50 ohm clock, starting high so that lo0 holds until the first falling edge
vclk clksrc 0 pulse({vdd} 0 0.3n 40p 40p {(1-duty)*tclk-40p} {tclk})
rclk clksrc clk 50

xdiv clk ph0 ph90 ph180 ph270 vdd_div 0 koumix_divider
xcore ph0 ph90 ph180 ph270 rfp rfn bip bin bqp bqn vdd_core 0 koumix_core

* wire loads as at the top level
cwrfp rfp 0 40f
cwrfn rfn 0 40f
cwbip bip 0 30f
cwbin bin 0 30f
cwbqp bqp 0 30f
cwbqn bqn 0 30f

* about 1 kohm of transconductor output and 5 kohm of op-amp feedback to vcm, one source each
xtrfp rfp trfp 0 sky130_fd_pr__res_high_po w=1.41 l=4
xtrfn rfn trfn 0 sky130_fd_pr__res_high_po w=1.41 l=4
xtbip bip tbip 0 sky130_fd_pr__res_high_po w=1.41 l=21.4
xtbin bin tbin 0 sky130_fd_pr__res_high_po w=1.41 l=21.4
xtbqp bqp tbqp 0 sky130_fd_pr__res_high_po w=1.41 l=21.4
xtbqn bqn tbqn 0 sky130_fd_pr__res_high_po w=1.41 l=21.4
vtrfp trfp 0 {vcm}
vtrfn trfn 0 {vcm}
vtbip tbip 0 {vcm}
vtbin tbin 0 {vcm}
vtbqp tbqp 0 {vcm}
vtbqn tbqn 0 {vcm}

* on-resistance probe, zero except in the operating point
iprobe bip rfp 0

* switch threshold at 100 nA per square and vds near 50 mV, source at vcm, operating point only
xrep repd repg reps 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=5.8 as=5.8 pd=42.3 ps=42.3
vreps reps 0 {vcm}
irep 0 repd 26.7u
vrepr repr 0 0.5
erep repg 0 repd repr 200
crep repd 0 1p

* divider state with lo0 asserted and clk high, quads at vcm
.ic v(xdiv.mq)={vdd} v(xdiv.mqb)=0 v(xdiv.sq)=0 v(xdiv.sqb)={vdd}
.ic v(xdiv.ca1)=0 v(xdiv.cb1)={vdd} v(xdiv.ca2)={vdd} v(xdiv.cb2)=0 v(xdiv.ckm)={vdd} v(xdiv.cks)=0
.ic v(rfp)={vcm} v(rfn)={vcm} v(bip)={vcm} v(bin)={vcm} v(bqp)={vcm} v(bqn)={vcm}
.nodeset v(xdiv.mq)={vdd} v(xdiv.mqb)=0 v(xdiv.sq)=0 v(xdiv.sqb)={vdd}

.control
save v(rfp) v(bip) i(vtbip) v(repg) v(reps) v(vdd_core) i(vddc) i(vddd)
save v(xcore.lo0) v(xcore.lo90) v(xcore.lo180) v(xcore.lo270) v(ph0)

* on-resistance of the lo0 switch from rfp to bip, clock held high
alter iprobe dc = 100u
op
rusage time
let switch_ron_ohm = (v(rfp) - v(bip)) / (100u + i(vtbip))
let switch_vth_v = v(repg) - v(reps)
let vcm_v = v(reps)
set vcm_op = $&vcm_v
set vth_op = $&switch_vth_v
print switch_ron_ohm switch_vth_v
alter iprobe dc = 0
alter irep dc = 0
alter erep gain = 0

* 800 MHz clock, six lo periods, edges taken from the first lo0 pulse after 5 ns
tran 1p 15n 0 5p uic
rusage time
let tlo = 2.5n
let vsup = v(vdd_core)[0]
let lo10 = 0.1 * vsup
let lo50 = 0.5 * vsup
let lo90 = 0.9 * vsup
let lon = $vcm_op + $vth_op
meas tran t0 when v(xcore.lo0)=$&lo50 td=5n rise=1
let td0 = t0 - tlo / 8
let td90 = td0 + tlo / 4
let td180 = td0 + tlo / 2
let td270 = td0 + 3 * tlo / 4
let td360 = td0 + tlo

meas tran r0 trig v(xcore.lo0) val=$&lo10 td=$&td0 rise=1 targ v(xcore.lo0) val=$&lo90 td=$&td0 rise=1
meas tran r90 trig v(xcore.lo90) val=$&lo10 td=$&td90 rise=1 targ v(xcore.lo90) val=$&lo90 td=$&td90 rise=1
meas tran r180 trig v(xcore.lo180) val=$&lo10 td=$&td180 rise=1 targ v(xcore.lo180) val=$&lo90 td=$&td180 rise=1
meas tran r270 trig v(xcore.lo270) val=$&lo10 td=$&td270 rise=1 targ v(xcore.lo270) val=$&lo90 td=$&td270 rise=1
meas tran f0 trig v(xcore.lo0) val=$&lo90 td=$&td0 fall=1 targ v(xcore.lo0) val=$&lo10 td=$&td0 fall=1
meas tran f90 trig v(xcore.lo90) val=$&lo90 td=$&td90 fall=1 targ v(xcore.lo90) val=$&lo10 td=$&td90 fall=1
meas tran f180 trig v(xcore.lo180) val=$&lo90 td=$&td180 fall=1 targ v(xcore.lo180) val=$&lo10 td=$&td180 fall=1
meas tran f270 trig v(xcore.lo270) val=$&lo90 td=$&td270 fall=1 targ v(xcore.lo270) val=$&lo10 td=$&td270 fall=1

meas tran m0r when v(xcore.lo0)=$&lo50 td=$&td0 rise=1
meas tran m90r when v(xcore.lo90)=$&lo50 td=$&td90 rise=1
meas tran m180r when v(xcore.lo180)=$&lo50 td=$&td180 rise=1
meas tran m270r when v(xcore.lo270)=$&lo50 td=$&td270 rise=1
meas tran m0f when v(xcore.lo0)=$&lo50 td=$&td0 fall=1
meas tran m90f when v(xcore.lo90)=$&lo50 td=$&td90 fall=1
meas tran m180f when v(xcore.lo180)=$&lo50 td=$&td180 fall=1
meas tran m270f when v(xcore.lo270)=$&lo50 td=$&td270 fall=1

meas tran n0r when v(xcore.lo0)=$&lon td=$&td0 rise=1
meas tran n90r when v(xcore.lo90)=$&lon td=$&td90 rise=1
meas tran n180r when v(xcore.lo180)=$&lon td=$&td180 rise=1
meas tran n270r when v(xcore.lo270)=$&lon td=$&td270 rise=1
meas tran n360r when v(xcore.lo0)=$&lon td=$&td360 rise=1
meas tran n0f when v(xcore.lo0)=$&lon td=$&td0 fall=1
meas tran n90f when v(xcore.lo90)=$&lon td=$&td90 fall=1
meas tran n180f when v(xcore.lo180)=$&lon td=$&td180 fall=1
meas tran n270f when v(xcore.lo270)=$&lon td=$&td270 fall=1

meas tran idc avg i(vddc) from=5n to=12.5n
meas tran idd avg i(vddd) from=5n to=12.5n

let lo_rise0_ps = r0 * 1e12
let lo_rise90_ps = r90 * 1e12
let lo_rise180_ps = r180 * 1e12
let lo_rise270_ps = r270 * 1e12
let lo_fall0_ps = f0 * 1e12
let lo_fall90_ps = f90 * 1e12
let lo_fall180_ps = f180 * 1e12
let lo_fall270_ps = f270 * 1e12
print lo_rise0_ps lo_rise90_ps lo_rise180_ps lo_rise270_ps
print lo_fall0_ps lo_fall90_ps lo_fall180_ps lo_fall270_ps

* gap from one phase dropping below vcm + vth to the next rising above it, negative when both conduct
let lo_gap0_ps = (n90r - n0f) * 1e12
let lo_gap90_ps = (n180r - n90f) * 1e12
let lo_gap180_ps = (n270r - n180f) * 1e12
let lo_gap270_ps = (n360r - n270f) * 1e12
print lo_gap0_ps lo_gap90_ps lo_gap180_ps lo_gap270_ps

* pulse centres at half supply against lo0 and the ideal quarter period
let c0 = (m0r + m0f) / 2
let lo_skew90_ps = ((m90r + m90f) / 2 - c0 - tlo / 4) * 1e12
let lo_skew180_ps = ((m180r + m180f) / 2 - c0 - tlo / 2) * 1e12
let lo_skew270_ps = ((m270r + m270f) / 2 - c0 - 3 * tlo / 4) * 1e12
let lo_width0_ps = (m0f - m0r) * 1e12
let lo_width90_ps = (m90f - m90r) * 1e12
let lo_width180_ps = (m180f - m180r) * 1e12
let lo_width270_ps = (m270f - m270r) * 1e12
print lo_skew90_ps lo_skew180_ps lo_skew270_ps
print lo_width0_ps lo_width90_ps lo_width180_ps lo_width270_ps

* image rejection that the lo timing alone allows, from the i and q pulse centres and widths
let quad_s = (lo_skew90_ps + lo_skew270_ps - lo_skew180_ps) / 2 * 1e-12
let theta = 2 * pi * quad_s / tlo
let width_i = (lo_width0_ps + lo_width180_ps) / 2 * 1e-12
let width_q = (lo_width90_ps + lo_width270_ps) / 2 * 1e-12
let ratio = sin(pi * width_q / tlo) / sin(pi * width_i / tlo)
let lo_quad_error_deg = theta * 180 / pi
let lo_gain_error_db = 20 * log10(ratio)
let lo_ir_db = 10 * log10((1 + 2 * ratio * cos(theta) + ratio^2) / (1 - 2 * ratio * cos(theta) + ratio^2))
print lo_quad_error_deg lo_gain_error_db lo_ir_db

* every edge and gap once more under one name for the rows
echo lo_edge_ps = $&lo_rise0_ps
echo lo_edge_ps = $&lo_rise90_ps
echo lo_edge_ps = $&lo_rise180_ps
echo lo_edge_ps = $&lo_rise270_ps
echo lo_edge_ps = $&lo_fall0_ps
echo lo_edge_ps = $&lo_fall90_ps
echo lo_edge_ps = $&lo_fall180_ps
echo lo_edge_ps = $&lo_fall270_ps
echo lo_gap_ps = $&lo_gap0_ps
echo lo_gap_ps = $&lo_gap90_ps
echo lo_gap_ps = $&lo_gap180_ps
echo lo_gap_ps = $&lo_gap270_ps

let idd_core_ma = -idc * 1e3
let idd_div_ma = -idd * 1e3
print idd_core_ma idd_div_ma

* divider at a 1.2 GHz clock
alterparam tclk = 833.33p
reset
alter irep dc = 0
alter erep gain = 0
tran 1p 10n 0 5p uic
rusage time
let lo50 = 0.5 * v(vdd_core)[0]
meas tran p1 when v(ph0)=$&lo50 td=3.8n rise=1
meas tran p2 when v(ph0)=$&lo50 td=3.8n rise=3
let div_out_1g2_mhz = 2 / (p2 - p1) / 1e6
print div_out_1g2_mhz
.endc
.end
