Koumix op-amp loops in place: every op-amp of both biquads, differential and common mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/koumix_bias.spice
.include ../circuit/koumix_tca.spice
.include ../circuit/koumix_divider.spice
.include ../circuit/koumix_core.spice
.include loop_probed.spice

.param vdd=1.5

vsupply vdd 0 {vdd}
xrx rfp rfn clk outip outin outqp outqn vdd 0 loop_koumix

rsp rfp 0 50
rsn rfn 0 50

* clock held high with the lo frozen in lo0, so the i quad conducts and the q quad is open
vclk clks 0 {vdd}
rclk clks clk 50
.include divider_frozen.inc

clip outip 0 2p
clin outin 0 2p
clqp outqp 0 2p
clqn outqn 0 2p

.control
op

* each op-amp, then differential and common mode
foreach stage 1 2 3 4
  if $stage eq 1
    set amp = xrx.xbqi.xop1
    set outp = xrx.xbqi.midp
    set outn = xrx.xbqi.midn
  end
  if $stage eq 2
    set amp = xrx.xbqi.xop2
    set outp = outip
    set outn = outin
  end
  if $stage eq 3
    set amp = xrx.xbqq.xop1
    set outp = xrx.xbqq.midp
    set outn = xrx.xbqq.midn
  end
  if $stage eq 4
    set amp = xrx.xbqq.xop2
    set outp = outqp
    set outn = outqn
  end
  foreach sign -1 1
    * voltage injection
    alter @v.{$amp}.vprp[acmag] = 0.5
    alter @v.{$amp}.vprn[acmag] = 0.5*({$sign})
    ac dec 40 1k 2g
    let tv = -(v({$amp}.drvp) + ({$sign})*v({$amp}.drvn))/(v($outp) + ({$sign})*v($outn))
    set vplot = $curplot
    alter @v.{$amp}.vprp[acmag] = 0
    alter @v.{$amp}.vprn[acmag] = 0

    * current injection
    alter @i.{$amp}.iprp[acmag] = 0.5
    alter @i.{$amp}.iprn[acmag] = 0.5*({$sign})
    ac dec 40 1k 2g
    alter @i.{$amp}.iprp[acmag] = 0
    alter @i.{$amp}.iprn[acmag] = 0
    let iab = -(i(v.{$amp}.vprp) + ({$sign})*i(v.{$amp}.vprn))
    let ti = -iab/(iab + 1)

    * tian's combination
    let tv = {$vplot}.tv
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tmag = mag(t)
    let tph = cph(t)*180/pi
    let ugf = 0
    let phase = 0
    meas ac ugf when tmag=1 cross=last
    meas ac phase find tph at=ugf
    let pm = 180 + phase
    let pm = pm - 360*floor((pm + 180)/360)
    if ugf <= 0
      let pm = 0
    end
    let ugf_mhz = ugf/1e6
    echo pm_deg = $&pm
    echo ugf_mhz = $&ugf_mhz
  end
end
.endc
.end
