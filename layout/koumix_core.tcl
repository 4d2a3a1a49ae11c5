set root [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $root build core]
file mkdir $outdir
cd $outdir

# magic would load the cells of an earlier run from here and draw over them
foreach old [glob -nocomplain *.mag koumix_core.gds] {
    file delete $old
}

drc off
units microns

# the q half is drawn in its own frame (x > 0) and the i half is its mirror image, so every
# coordinate below goes through rect and place with the mirror sign sx
set sx 1

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set a [expr {$::sx * $x1}]
    set b [expr {$::sx * $x2}]
    if {$a > $b} { lassign [list $b $a] a b }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $a] [um $y1] [um $b] [um $y2]
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    set a [expr {$::sx * $x1}]
    set b [expr {$::sx * $x2}]
    if {$a > $b} { lassign [list $b $a] a b }
    box values [um $a] [um $y1] [um $b] [um $y2]
    label $name c $layer
}

# cut of size w by h centred on x y, with its two metals around it
proc via {level x y w h} {
    switch $level {
        1 { lassign {m1 m2 via1 0.03 0.03} lower upper cut below above }
        2 { lassign {m2 m3 via2 0.045 0.03} lower upper cut below above }
        3 { lassign {m3 m4 via3 0.03 0.03} lower upper cut below above }
        4 { lassign {m4 m5 via4 0.1 0.15} lower upper cut below above }
    }
    # centre on the grid, so that an odd half-size can't round the cut below its minimum
    set x [expr {round($x * 200.0) / 200.0}]
    set y [expr {round($y * 200.0) / 200.0}]
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    rect $lower [expr {$x - $hw - $below}] [expr {$y - $hh - $below}] [expr {$x + $hw + $below}] [expr {$y + $hh + $below}]
    rect $upper [expr {$x - $hw - $above}] [expr {$y - $hh - $above}] [expr {$x + $hw + $above}] [expr {$y + $hh + $above}]
    rect $cut [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# generator cells, made once each and placed by name
set generated [dict create]

proc device {type args} {
    set key [concat $type $args]
    if {[dict exists $::generated $key]} {
        return [dict get $::generated $key]
    }
    set params [sky130::sky130_fd_pr__${type}_defaults]
    foreach {name value} $args {
        dict set params $name $value
    }
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type scratch {*}$params
    set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
    delete
    dict set ::generated $key $cell
    return $cell
}

proc place {cell x y {flip 0}} {
    set ax [expr {$::sx * $x}]
    if {$flip ^ ($::sx < 0)} {
        getcell $cell h child 0 0 parent [um $ax] [um $y]
    } else {
        getcell $cell child 0 0 parent [um $ax] [um $y]
    }
}

# strip and gate pad centres, pad offset and ring of the kit's mos generator at l = 0.15.
# the numbers were read from the cells it draws; a change of kit shows up in drc and lvs
proc mosgeo {type w nf} {
    set hw [expr {$w / 2.0}]
    if {$nf == 1} {
        set strips {-0.22 0.22}
        set top {0.0}
        set bottom {0.0}
        set ringx 0.875
    } else {
        set strips {}
        for {set i 0} {$i <= $nf} {incr i} {
            lappend strips [expr {($i - $nf / 2.0) * 0.48}]
        }
        set top {}
        set bottom {}
        for {set j 0} {$j < $nf} {incr j} {
            set x [expr {($j - ($nf - 1) / 2.0) * 0.48}]
            if {$j % 2} { lappend top $x } else { lappend bottom $x }
        }
        set ringx [expr {0.24 * $nf + 0.655}]
    }
    if {[string match pfet* $type]} {
        set pad 0.205
        set ringy [expr {$hw + 0.915}]
    } else {
        set pad 0.16
        set ringy [expr {$hw + 0.87}]
    }
    return [dict create hw $hw strips $strips top $top bottom $bottom pad $pad \
                ringx $ringx ringy $ringy ringc [expr {$ringy - 0.085}]]
}

# strips of one device that a track picks: even (outer) or odd (inner) strip index
proc pick {strips parity} {
    set out {}
    set i 0
    foreach x $strips {
        if {$i % 2 == $parity} { lappend out $x }
        incr i
    }
    return $out
}

# via1 from every listed strip to an m2 track spanning lo..hi
proc strip_vias {xc yc strips lo hi} {
    foreach x $strips {
        set ax [expr {$xc + $x}]
        rect m1 [expr {$ax - 0.16}] [expr {$yc + $lo}] [expr {$ax + 0.16}] [expr {$yc + $hi}]
        rect via1 [expr {$ax - 0.13}] [expr {$yc + $lo + 0.03}] [expr {$ax + 0.13}] [expr {$yc + $hi - 0.03}]
    }
}

# gate bar over the pads on one side (1 top, -1 bottom), run out to a via on the spine at x spine
proc gate_bar {geo xc yc side spine} {
    set pads [dict get $geo [expr {$side > 0 ? "top" : "bottom"}]]
    set inner [expr {[dict get $geo hw] + [dict get $geo pad]}]
    set y1 [expr {$yc + $side * $inner}]
    set y2 [expr {$yc + $side * ($inner + 0.23)}]
    set y3 [expr {$yc + $side * ($inner + 0.32)}]
    set xmax [expr {$xc + [tcl::mathfunc::max {*}$pads] + 0.145}]
    set xmin [expr {$xc + [tcl::mathfunc::min {*}$pads] - 0.145}]
    if {$spine < $xmin} { set xmin [expr {$spine - 0.2}] }
    if {$spine > $xmax} { set xmax [expr {$spine + 0.2}] }
    rect m1 $xmin $y1 $xmax $y2
    rect m1 [expr {$spine - 0.2}] $y1 [expr {$spine + 0.2}] $y3
    set ym [expr {($y1 + $y3) / 2.0}]
    rect via1 [expr {$spine - 0.13}] [expr {$ym - 0.13}] [expr {$spine + 0.13}] [expr {$ym + 0.13}]
}

# gating chain: one nand2 and three inverters, inputs on the left spines, output on the right.
# last sizes the final stage as nfet width, fingers, pfet width, fingers
proc chain_cell {cell last} {
    load $cell
    set ::sx 1
    set gap 1.4
    set frame {
        nb {1.15 1 1.3 1}
        na {1.15 1 1.3 1}
        inv1 {1.6 1 3.6 1}
        inv2 {2.5 2 3 4}
        inv3 {3.75 4 4.5 8}
    }
    set columns [dict replace $frame inv3 $last]

    # column positions and row heights, from the full-size frame so that a cell with another
    # final stage keeps its spines and rails where the top cell joins them
    set spine [list [expr {$gap / 2.0}]]
    set centre {}
    set nheight 0
    set pheight 0
    foreach {name sizes} $frame {
        lassign $sizes nwidth nfingers pwidth pfingers
        set ngeo [mosgeo nfet_01v8 $nwidth $nfingers]
        set pgeo [mosgeo pfet_01v8 $pwidth $pfingers]
        set width [expr {2 * max([dict get $ngeo ringx], [dict get $pgeo ringx])}]
        set left [expr {[lindex $spine end] + $gap / 2.0}]
        lappend centre [expr {$left + $width / 2.0}]
        lappend spine [expr {$left + $width + $gap / 2.0}]
        set nheight [expr {max($nheight, 2 * [dict get $ngeo ringy])}]
        set pheight [expr {max($pheight, 2 * [dict get $pgeo ringy])}]
    }
    set width [expr {[lindex $spine end] + $gap / 2.0}]
    set top [expr {$nheight + 1.5 + $pheight}]
    set ::chain [dict create width $width top $top spine $spine]

    set k 0
    set pbottom $top
    foreach {name sizes} $columns {
        lassign $sizes nwidth nfingers pwidth pfingers
        set xc [lindex $centre $k]
        set left [lindex $spine $k]
        set right [lindex $spine [expr {$k + 1}]]
        if {$name eq "nb"} {
            set out [expr {$xc + 0.65}]
        } else {
            set out $right
        }

        # nfet: source track low, drain track high
        set geo [mosgeo nfet_01v8 $nwidth $nfingers]
        set hw [dict get $geo hw]
        set yc [dict get $geo ringy]
        place [device nfet_01v8 w $nwidth nf $nfingers viagb 100] $xc $yc
        set h [expr {min(1.0, $hw - 0.07)}]
        set sources [pick [dict get $geo strips] 0]
        set drains [pick [dict get $geo strips] 1]
        set slo [expr {-$hw}]
        set shi [expr {-$hw + $h}]
        set dlo [expr {$hw - $h}]
        set dhi $hw
        strip_vias $xc $yc $sources $slo $shi
        strip_vias $xc $yc $drains $dlo $dhi
        set sleft [expr {$xc + [lindex $sources 0] - 0.16}]
        if {$name eq "na"} { set sleft [expr {$xc - 0.85}] }
        rect m2 $sleft [expr {$yc + $slo}] [expr {$xc + [lindex $sources end] + 0.16}] [expr {$yc + $shi}]
        rect m2 [expr {$xc + [lindex $drains 0] - 0.16}] [expr {$yc + $dlo}] [expr {$out + 0.2}] [expr {$yc + $dhi}]
        if {$name ne "na"} {
            set rc [expr {$yc - [dict get $geo ringc]}]
            foreach x $sources {
                set ax [expr {$xc + $x}]
                rect m2 [expr {$ax - 0.16}] [expr {$rc - 0.16}] [expr {$ax + 0.16}] [expr {$yc + $shi}]
                via 1 $ax $rc 0.26 0.26
            }
        }
        gate_bar $geo $xc $yc 1 $left
        if {$nfingers > 1} {
            gate_bar $geo $xc $yc -1 $left
        } else {
            rect m1 [expr {$xc - 0.2}] [expr {$yc - $hw - 0.39}] [expr {$xc + 0.2}] [expr {$yc - $hw - 0.16}]
        }
        if {$name eq "nb"} {
            set midnb [list [expr {$xc + 0.64}] [expr {$yc + ($dlo + $dhi) / 2.0}]]
        }
        if {$name eq "na"} {
            set midna [list [expr {$xc - 0.64}] [expr {$yc + ($slo + $shi) / 2.0}]]
            set ymid [list [expr {$yc + $slo}] [expr {$yc + $dhi}]]
        }

        # pfet: source track high, drain track low
        set geo [mosgeo pfet_01v8 $pwidth $pfingers]
        set hw [dict get $geo hw]
        set yc [expr {$top - [dict get $geo ringy]}]
        set pbottom [expr {min($pbottom, $top - 2 * [dict get $geo ringy])}]
        place [device pfet_01v8 w $pwidth nf $pfingers viagt 100] $xc $yc
        set h [expr {min(1.0, $hw - 0.07)}]
        set sources [pick [dict get $geo strips] 0]
        set drains [pick [dict get $geo strips] 1]
        set slo [expr {$hw - $h}]
        set shi $hw
        set dlo [expr {-$hw}]
        set dhi [expr {-$hw + $h}]
        strip_vias $xc $yc $sources $slo $shi
        strip_vias $xc $yc $drains $dlo $dhi
        rect m2 [expr {$xc + [lindex $sources 0] - 0.16}] [expr {$yc + $slo}] [expr {$xc + [lindex $sources end] + 0.16}] [expr {$yc + $shi}]
        rect m2 [expr {$xc + [lindex $drains 0] - 0.16}] [expr {$yc + $dlo}] [expr {$out + 0.2}] [expr {$yc + $dhi}]
        set rc [expr {$yc + [dict get $geo ringc]}]
        foreach x $sources {
            set ax [expr {$xc + $x}]
            rect m2 [expr {$ax - 0.16}] [expr {$yc + $slo}] [expr {$ax + 0.16}] [expr {$rc + 0.16}]
            via 1 $ax $rc 0.26 0.26
        }
        gate_bar $geo $xc $yc -1 $left
        if {$pfingers > 1} {
            gate_bar $geo $xc $yc 1 $left
        } else {
            rect m1 [expr {$xc - 0.2}] [expr {$yc + $hw + 0.205}] [expr {$xc + 0.2}] [expr {$yc + $hw + 0.435}]
        }
        if {$name eq "nb"} {
            set ndnb [list [expr {$xc + 0.64}] [expr {$yc + ($dlo + $dhi) / 2.0}]]
        }
        incr k
    }

    # nand: mid node and the second pull-up drain hop over the a spine on metal3
    lassign $midnb x1 y1
    lassign $midna x2 y2
    via 2 $x1 $y1 0.28 0.28
    via 2 $x2 $y2 0.28 0.28
    rect m3 [expr {$x1 - 0.17}] [lindex $ymid 0] [expr {$x2 + 0.17}] [lindex $ymid 1]
    lassign $ndnb x1 y1
    set x2 [lindex $spine 2]
    via 2 $x1 $y1 0.28 0.28
    via 2 $x2 $y1 0.28 0.28
    rect m3 [expr {$x1 - 0.17}] [expr {$y1 - 0.2}] [expr {$x2 + 0.17}] [expr {$y1 + 0.2}]

    # spines: inputs run down to the phase buses, the output up to the quads
    set k 0
    foreach x $spine {
        set y1 0.3
        set y2 [expr {$top - 0.32}]
        if {$k < 2} { set y1 -12.6 }
        if {$k == 5} { set y2 [expr {$top + 2.0}] }
        rect m2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
        incr k
    }

    # rails and one well over the pull-ups
    rect m1 0 -0.5 $width 0.2
    rect m1 0 [expr {$top - 0.2}] $width [expr {$top + 0.5}]
    rect nwell [expr {[lindex $spine 0] + $gap / 2.0 - 0.18}] [expr {$pbottom - 0.18}] \
        [expr {[lindex $spine end] - $gap / 2.0 + 0.18}] [expr {$top + 0.18}]
}

# top cell

chain_cell koumix_core_gate {3.75 4 4.5 8}

load koumix_core
set sx 1

# floor plan, q frame
set xq 28.16
set pitch 3.06
set dcon 11.6
set ych -22.32
set chaintop [dict get $chain top]
set spines [dict get $chain spine]
set xlo [lindex $spines end]
set xedge 62.4
set tracks {bn {-2.45 -1.5} rfn {-1.2 -0.25} rfp {0.25 1.2} bp {1.5 2.45}}
set lobus {top_inner {3.8 4.4} top_outer {4.9 5.5} bottom_inner {-4.4 -3.8} bottom_outer {-5.5 -4.9}}
set bpbus {6.5 8.0}
set bnbus {9.0 10.5}
set capx {b 14.08 a 42.24}
set capy0 23.35
set capdy 25.0
set phbus {ph0 {-25.2 -24.8} ph90 {-28.4 -28.0} ph180 {-31.6 -31.2} ph270 {-34.8 -34.4}}
set phshield {-23.6 -23.2 -26.8 -26.4 -30.0 -29.6 -33.2 -32.8 -36.4 -36.0}
set vsstop {111.2 112.8}

# nets of one half: q frame names first, then the i half as its mirror
set halves {
    1 {lo_a lo90 lo_b lo270 bp bqp bn bqn chain_a {ph90 ph0} chain_b {ph270 ph180}}
    -1 {lo_a lo0 lo_b lo180 bp bip bn bin chain_a {ph0 ph270} chain_b {ph180 ph90}}
}

set switch [device nfet_01v8_lvt w 5 nf 4 viagb 100]
set unitcap [device cap_mim_m3_1 w 22.3 l 22.3]
set switchgeo [mosgeo nfet_01v8_lvt 5 4]

foreach {sign nets} $halves {
    set sx $sign
    set lo_a [dict get $nets lo_a]
    set lo_b [dict get $nets lo_b]

    # switch quad: common-centroid a b c d d c b a, two 4-finger halves per switch
    # a: rfp/bp on lo_a, b: rfn/bp on lo_b, c: rfn/bn on lo_a, d: rfp/bn on lo_b
    set order {a b c d d c b a}
    set kinds {a {rfp bp lo_a} b {rfn bp lo_b} c {rfn bn lo_a} d {rfp bn lo_b}}
    for {set i 0} {$i < 8} {incr i} {
        set xu [expr {$xq + ($i - 3.5) * $pitch}]
        lassign [dict get $kinds [lindex $order $i]] rf bb lo
        place $switch $xu 0
        lassign [dict get $tracks $bb] lo1 hi1
        strip_vias $xu 0 [pick [dict get $switchgeo strips] 0] $lo1 $hi1
        lassign [dict get $tracks $rf] lo1 hi1
        strip_vias $xu 0 [pick [dict get $switchgeo strips] 1] $lo1 $hi1

        # gate bars to m2 stubs; lo_a takes the inner bus on top and the outer one below
        if {$lo eq "lo_a"} {
            set up top_inner
            set down bottom_outer
        } else {
            set up top_outer
            set down bottom_inner
        }
        set xt [expr {$xu + 0.24}]
        gate_bar $switchgeo $xu 0 1 $xt
        lassign [dict get $lobus $up] b1 b2
        rect m2 [expr {$xt - 0.2}] 2.66 [expr {$xt + 0.2}] $b2
        via 2 $xt [expr {($b1 + $b2) / 2.0}] 0.28 0.28
        set xb [expr {$xu - 0.24}]
        gate_bar $switchgeo $xu 0 -1 $xb
        lassign [dict get $lobus $down] b1 b2
        rect m2 [expr {$xb - 0.2}] $b1 [expr {$xb + 0.2}] -2.66
        via 2 $xb [expr {($b1 + $b2) / 2.0}] 0.28 0.28
    }

    # tracks over the quad: rf runs through the centre to the other half, baseband to the outer end
    set first [expr {$xq - 3.5 * $pitch - 0.96 - 0.16}]
    set last [expr {$xq + 3.5 * $pitch + 0.96 + 0.16}]
    lassign [dict get $tracks rfp] lo1 hi1
    rect m2 0 $lo1 $last $hi1
    lassign [dict get $tracks rfn] lo1 hi1
    rect m2 0 $lo1 $last $hi1
    set xbn [expr {$xq + 13.6}]
    set xbp [expr {$xq + 15.2}]
    lassign [dict get $tracks bn] lo1 hi1
    rect m2 $first $lo1 [expr {$xbn + 0.4}] $hi1
    via 2 $xbn [expr {($lo1 + $hi1) / 2.0}] 0.28 0.6
    rect m3 [expr {$xbn - 0.4}] [expr {$lo1 + 0.1}] [expr {$xbn + 0.4}] [lindex $bnbus 1]
    via 3 $xbn [expr {[lindex $bnbus 0] + 0.75}] 0.32 0.6
    lassign [dict get $tracks bp] lo1 hi1
    rect m2 $first $lo1 [expr {$xbp + 0.4}] $hi1
    via 2 $xbp [expr {($lo1 + $hi1) / 2.0}] 0.28 0.6
    rect m3 [expr {$xbp - 0.4}] [expr {$lo1 + 0.1}] [expr {$xbp + 0.4}] [lindex $bpbus 1]
    via 3 $xbp [expr {[lindex $bpbus 0] + 0.75}] 0.32 0.6

    # lo buses, and one m4 riser per phase from its driver; both risers span the same height
    foreach {name span} $lobus {
        lassign $span b1 b2
        rect m3 [expr {$xq - $dcon - 0.4}] $b1 [expr {$xq + $dcon + 0.4}] $b2
    }
    foreach {which x} [list lo_a [expr {$xq + $dcon}] lo_b [expr {$xq - $dcon}]] {
        set ytop [expr {$ych + $chaintop + 2.0}]
        via 2 $x [expr {$ytop - 0.16}] 0.28 0.28
        rect m3 [expr {$x - 0.3}] [expr {$ytop - 0.35}] [expr {$x + 0.3}] [expr {$ytop + 0.8}]
        via 3 $x [expr {$ytop + 0.56}] 0.32 0.32
        rect m4 [expr {$x - 0.3}] [expr {$ytop + 0.35}] [expr {$x + 0.3}] [lindex $lobus 3 1]
        if {$which eq "lo_a"} {
            set joins {top_inner bottom_outer}
        } else {
            set joins {top_outer bottom_inner}
        }
        foreach bus $joins {
            lassign [dict get $lobus $bus] b1 b2
            via 3 $x [expr {($b1 + $b2) / 2.0}] 0.32 0.32
        }
        tag [dict get $nets $which] m4 [expr {$x - 0.3}] -0.3 [expr {$x + 0.3}] 0.3
    }

    # gating chains, mirrored so that each output spine lands under its riser
    foreach {which x} [list chain_a [expr {$xq + $dcon}] chain_b [expr {$xq - $dcon}]] {
        set origin [expr {$x + $xlo}]
        place koumix_core_gate $origin $ych 1
        lassign [dict get $nets $which] a b
        foreach {net local} [list $a [lindex $spines 1] $b [lindex $spines 0]] {
            lassign [dict get $phbus $net] b1 b2
            via 2 [expr {$origin - $local}] [expr {($b1 + $b2) / 2.0}] 0.28 0.28
        }
    }

    # baseband buses under the capacitor array
    lassign $bpbus b1 b2
    rect m4 5.9 $b1 [expr {$xbp + 0.5}] $b2
    tag [dict get $nets bp] m4 20.0 $b1 21.0 $b2
    lassign $bnbus b1 b2
    rect m4 14.9 $b1 47.4 $b2
    tag [dict get $nets bn] m4 22.0 $b1 23.0 $b2

    # shunt capacitors: common-centroid per group, top plates up to m5 trunks. an across unit is
    # cp (bp on top) or cn (bn on top), so that each node carries two of their bottom plates.
    # the units to vss take their bottom plates out to the m3 trunks at the centre and outside
    set units {
        a 0 cp b 0 cbp
        a 1 cbn b 1 cn
        a 2 cn b 2 cbn
        a 3 cbp b 3 cp
    }
    set trunk {bp {-8.0 -4.0} bn {1.0 5.0}}
    set trunktop [expr {$capy0 + 3 * $capdy + 12.9}]
    foreach {net span} $trunk {
        lassign $span t1 t2
        foreach {col cx} $capx {
            set ybottom [lindex [expr {$net eq "bp" ? $bpbus : $bnbus}] 0]
            rect m5 [expr {$cx + $t1}] $ybottom [expr {$cx + $t2}] $trunktop
            via 4 [expr {$cx + ($t1 + $t2) / 2.0}] [expr {$ybottom + 0.75}] 1.2 1.2
        }
    }
    foreach {col row kind} $units {
        set cx [dict get $capx $col]
        set cy [expr {$capy0 + $row * $capdy}]
        place $unitcap $cx $cy
        set top [expr {$kind in {cp cbp} ? "bp" : "bn"}]
        lassign [dict get $trunk $top] t1 t2
        set trunkx [expr {$cx + ($t1 + $t2) / 2.0}]
        rect m4 [expr {$trunkx - 0.7}] [expr {$cy + 10.8}] [expr {$trunkx + 0.7}] [expr {$cy + 12.555}]
        via 4 $trunkx [expr {$cy + 11.855}] 1.2 1.2
        if {$kind in {cp cn}} {
            # bottom plate up into the row gap and over to the other trunk. the pad keeps 0.4 um
            # from the top plate, which is wide metal4
            lassign [dict get $trunk [expr {$top eq "bp" ? "bn" : "bp"}]] t1 t2
            set x [expr {$cx + ($t1 + $t2) / 2.0}]
            rect m3 [expr {$x + 0.75}] [expr {$cy + 11.0}] [expr {$x + 1.35}] [expr {$cy + 12.3}]
            via 3 [expr {$x + 1.05}] [expr {$cy + 12.0}] 0.32 0.32
            rect m4 [expr {$x - 0.7}] [expr {$cy + 11.4}] [expr {$x + 1.35}] [expr {$cy + 12.8}]
            via 4 $x [expr {$cy + 12.1}] 1.2 1.2
        } elseif {$col eq "b"} {
            rect m3 [expr {$cx - 12.08 - 2.0 - 0.8}] [expr {$cy - 4.0}] [expr {$cx - 11.5}] [expr {$cy + 4.0}]
        } else {
            rect m3 [expr {$cx + 11.5}] [expr {$cy - 4.0}] [expr {$cx + 12.08 + 2.0 + 0.8}] [expr {$cy + 4.0}]
        }
    }
    rect m3 55.52 [expr {$capy0 - 4.0}] 57.12 [lindex $vsstop 1]
    rect m3 0 [lindex $vsstop 0] 57.12 [lindex $vsstop 1]

    # vss: centre trunk from the top bus down to the switch taps and the chain rail
    rect m3 0 [expr {$ych - 0.45}] 0.8 [lindex $vsstop 1]
    rect m1 0 -3.4 [expr {$xq + 3.5 * $pitch + 1.505}] -3.17
    rect m1 0 [expr {$ych - 0.5}] $xedge [expr {$ych + 0.2}]
    rect m1 0 [expr {$ych + $chaintop - 0.2}] $xedge [expr {$ych + $chaintop + 0.5}]
}

# centre stacks from the m1 tap rails to the vss trunk
set sx 1
foreach y [list -3.285 [expr {$ych - 0.15}]] {
    rect m1 -0.6 [expr {$y - 0.26}] 0.6 [expr {$y + 0.26}]
    rect m2 -0.55 [expr {$y - 0.22}] 0.55 [expr {$y + 0.22}]
    rect via1 -0.45 [expr {$y - 0.13}] -0.19 [expr {$y + 0.13}]
    rect via2 0.15 [expr {$y - 0.14}] 0.43 [expr {$y + 0.14}]
}

# phase buses under the chains, each between two vss shields. unshielded neighbours coupled
# 12 fF from phase to phase and moved the lo pulse widths by up to 70 ps; the narrow buses and
# wide gaps hold each phase near 23 fF, which slows the divider's edges less
foreach {net span} $phbus {
    lassign $span b1 b2
    rect m3 -61.0 $b1 61.0 $b2
    tag $net m3 -61.0 $b1 -60.0 $b2
}
foreach {b1 b2} $phshield {
    rect m3 [expr {-$xedge}] $b1 $xedge $b2
}
foreach x [list [expr {-$xedge + 0.4}] [expr {$xedge - 0.4}]] {
    set y [expr {$ych - 0.15}]
    rect m3 [expr {$x - 0.4}] [lindex $phshield end-1] [expr {$x + 0.4}] [expr {$y + 0.26}]
    rect m1 [expr {$x - 0.4}] [expr {$y - 0.26}] [expr {$x + 0.4}] [expr {$y + 0.26}]
    rect m2 [expr {$x - 0.4}] [expr {$y - 0.22}] [expr {$x + 0.4}] [expr {$y + 0.22}]
    rect via1 [expr {$x - 0.3}] [expr {$y - 0.13}] [expr {$x - 0.04}] [expr {$y + 0.13}]
    rect via2 [expr {$x + 0.02}] [expr {$y - 0.14}] [expr {$x + 0.3}] [expr {$y + 0.14}]
}

# ports on the tracks and rails
lassign [dict get $tracks rfp] b1 b2
tag rfp m2 -0.5 $b1 0.5 $b2
lassign [dict get $tracks rfn] b1 b2
tag rfn m2 -0.5 $b1 0.5 $b2
tag vss m1 -1.0 [expr {$ych - 0.5}] 1.0 [expr {$ych + 0.2}]
tag vdd m1 -1.0 [expr {$ych + $chaintop - 0.2}] 1.0 [expr {$ych + $chaintop + 0.5}]

# write; the empty cell that magic starts with has no name and can't be written
catch {cellname delete (UNNAMED)}
select top cell
writeall force
gds write koumix_core.gds
quit -noprompt
