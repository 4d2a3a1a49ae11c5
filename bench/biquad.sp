koumix biquad transimpedance and op-amp supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.5
.include ../circuit/koumix_opamp.spice
.include ../circuit/koumix_biquad.spice

* supply ramp from zero, bias and vcm settling behind it
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vcm vcm 0 dc 0.45 pwl(0 0 1u 0.45)
vbias vbias 0 {vdd}
iref vbias nref dc 20u pwl(0 0 0.5u 0 1.5u 20u)
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb1 ib1 nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb2 ib2 nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* differential test current through 1 meg from each side
vsigp sigp vcm dc 0 ac 0.5
vsign sign vcm dc 0 ac -0.5
rsigp sigp senp 1meg
rsign sign senn 1meg
vsenp senp inp 0
vsenn senn inn 0

* mixer shunt caps and output loads
cmixp inp 0 4p
cmixn inn 0 4p
cloadp outp 0 2p
cloadn outn 0 2p

xbq inp inn outp outn vcm ib1 ib2 vdd 0 koumix_biquad

* the inputs and outputs are held at vdd until 3 us, the state a fast supply
* ramp can leave behind, so the transient shows that the biquad leaves it.
vhold hold 0 dc 0 pwl(0 1 3u 1 3.02u 0)
shinp vdd inp hold 0 hold
shinn vdd inn hold 0 hold
shoutp vdd outp hold 0 hold
shoutn vdd outn hold 0 hold
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
set num_threads=1
save outp outn xbq.midp xbq.midn i(vdd) i(vsenp) i(vsenn)

* start-up from zero supply and release from vdd, then supply current once settled
tran 5n 12u uic
let idd_opamp = 0
let outcm1 = 0
let outcm2 = 0
let idd = -i(vdd)/2
meas tran idd_opamp avg idd from=10u to=12u
let cm1 = (v(xbq.midp) + v(xbq.midn))/2
let cm2 = (v(outp) + v(outn))/2
meas tran outcm1 avg cm1 from=10u to=12u
meas tran outcm2 avg cm2 from=10u to=12u
let idd_opamp_ma = idd_opamp*1e3
echo idd_opamp_ma = $&idd_opamp_ma
echo outcm1_v = $&outcm1
echo outcm2_v = $&outcm2

* transimpedance, with f0 and q fitted to |z| at 1 and 2 mhz
op
ac dec 40 10k 100meg
let zdc = 0
let z1 = 0
let z2 = 0
let f3db = 0
let zt = (v(outp) - v(outn))/(i(vsenp) - i(vsenn))
let zm = abs(zt)
meas ac zdc find zm at=10k
meas ac z1 find zm at=1meg
meas ac z2 find zm at=2meg
let z3 = zdc/sqrt(2)
meas ac f3db when zm=z3 fall=1
let u1 = 1e12
let u2 = 4e12
let y1 = (zdc/z1)^2 - 1
let y2 = (zdc/z2)^2 - 1
let b = (u1*y2 - u2*y1)/(u1*u2*(u2 - u1))
let a = y1/u1 - b*u1
let f0 = b^(-0.25)
let q = 1/sqrt(a*f0^2 + 2)
let zt_dc_kohm = zdc/1e3
let f3db_mhz = f3db/1e6
let f0_mhz = f0/1e6
echo zt_dc_kohm = $&zt_dc_kohm
echo f3db_mhz = $&f3db_mhz
echo f0_mhz = $&f0_mhz
echo q = $&q
.endc
.end
