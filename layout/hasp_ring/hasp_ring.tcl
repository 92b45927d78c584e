# hasp_ring layout

# drawing primitives, in um
proc um {value} {
    return [format "%.3fum" $value]
}

# placement of the part being drawn: offset and a mirror about the x axis
set ox 0.0
set oy 0.0
set sx 1
set sy 1

proc place {x y {flip 0} {flipx 0}} {
    global ox oy sx sy
    set ox $x
    set oy $y
    set sy [expr {$flip ? -1 : 1}]
    set sx [expr {$flipx ? -1 : 1}]
}

proc to_box {x1 y1 x2 y2} {
    global ox oy sx sy
    set xa [expr {$ox + $sx * $x1}]
    set xb [expr {$ox + $sx * $x2}]
    set ya [expr {$oy + $sy * $y1}]
    set yb [expr {$oy + $sy * $y2}]
    box [um [expr {min($xa, $xb)}]] [um [expr {min($ya, $yb)}]] [um [expr {max($xa, $xb)}]] [um [expr {max($ya, $yb)}]]
}

proc r {layer x1 y1 x2 y2} {
    to_box $x1 $y1 $x2 $y2
    paint $layer
}

proc label_at {name layer x1 y1 x2 y2} {
    to_box $x1 $y1 $x2 $y2
    label $name c $layer
}

# one MOS device with vertical gates: fingers along x, width along y, source column first
# kind: nfet nfetlvt pfet pfetlvt; bar: top or bottom (gate strap side)
# returns a dict: cols (x centres of the nf+1 contact columns), x1 x2 y1 y2 (diffusion),
# gate (x y of the gate contact centre on the bar, beyond the diffusion's right end)
set sd 0.29
proc mos {kind x0 y0 w l nf bar {contact_x ""} {spans {}}} {
    global sd
    switch $kind {
        nfet    {set diff ndiff; set cont ndc; set gate nfet}
        nfetlvt {set diff ndiff; set cont ndc; set gate nfetlvt}
        pfet    {set diff pdiff; set cont pdc; set gate pfet}
        pfetlvt {set diff pdiff; set cont pdc; set gate pfetlvt}
    }
    set width [expr {$nf * $l + ($nf + 1) * $sd}]
    set x1 $x0
    set x2 [expr {$x0 + $width}]
    set y1 $y0
    set y2 [expr {$y0 + $w}]
    r $diff $x1 $y1 $x2 $y2

    # gate bar 0.13 past the diffusion, 0.33 tall, running 0.62 past the right end for its contact
    if {$bar ne "bottom"} {
        set b1 [expr {$y2 + 0.13}]
        set b2 [expr {$b1 + 0.33}]
        set e1 [expr {$y1 - 0.13}]
        set e2 $y1
    } else {
        set b2 [expr {$y1 - 0.13}]
        set b1 [expr {$b2 - 0.33}]
        set e1 $y2
        set e2 [expr {$y2 + 0.13}]
    }
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x0 + $i * ($l + $sd)}]
        set c1 [expr {$y1 + 0.06}]
        set c2 [expr {$y2 - 0.06}]
        if {[dict exists $spans $i]} {
            lassign [dict get $spans $i] f1 f2
            set c1 [expr {max($c1, $y1 + $f1 * $w)}]
            set c2 [expr {min($c2, $y1 + $f2 * $w)}]
        }
        r $cont [expr {$cx + 0.06}] $c1 [expr {$cx + 0.23}] $c2
        r li [expr {$cx + 0.06}] [expr {$c1 - 0.08}] [expr {$cx + 0.23}] [expr {$c2 + 0.08}]
        lappend cols [expr {$cx + 0.145}]
        if {$i < $nf} {
            set gx [expr {$cx + $sd}]
            r $gate $gx $y1 [expr {$gx + $l}] $y2
            r poly $gx $e1 [expr {$gx + $l}] $e2
            if {$bar eq "top"} {
                r poly $gx $y2 [expr {$gx + $l}] $b1
            } elseif {$bar eq "bottom"} {
                r poly $gx $b2 [expr {$gx + $l}] $y1
            } else {
                r poly $gx $y2 [expr {$gx + $l}] [expr {$y2 + 0.13}]
            }
        }
    }
    if {$bar eq "none"} {
        return [dict create cols $cols x1 $x1 x2 $x2 y1 $y1 y2 $y2]
    }
    set first [expr {$x0 + $sd}]
    if {$contact_x ne ""} {
        r poly $first $b1 [expr {$x2 - $sd}] $b2
        set px $contact_x
        r poly [expr {$px - 0.165}] $b1 [expr {$px + 0.165}] $b2
    } else {
        r poly $first $b1 [expr {$x2 + 0.62}] $b2
        set px [expr {$x2 + 0.40}]
    }
    set py [expr {($b1 + $b2) / 2}]
    r pc [expr {$px - 0.085}] [expr {$py - 0.085}] [expr {$px + 0.085}] [expr {$py + 0.085}]
    r li [expr {$px - 0.165}] [expr {$py - 0.085}] [expr {$px + 0.165}] [expr {$py + 0.085}]
    return [dict create cols $cols x1 $x1 x2 $x2 y1 $y1 y2 $y2 gate [list $px $py] bar [list $b1 $b2]]
}

# contact stacks centred at x y
proc mcon_at {x y} {
    r mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}
proc via1_at {x y} {
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    r m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    r m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc via3_at {x y} {
    r via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    r m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    r m4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}
proc via2_at {x y} {
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    r m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    r m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# bias block procedures
# keep track heights, spans and drops
array set track {}
array set span {}
set verticals {}

proc m1v {x ya yb} {
    r m1 [expr {$x - 0.085}] [expr {min($ya, $yb)}] [expr {$x + 0.085}] [expr {max($ya, $yb)}]
}
proc li_v {x ya yb} {
    r li [expr {$x - 0.085}] [expr {min($ya, $yb)}] [expr {$x + 0.085}] [expr {max($ya, $yb)}]
}
proc li_h {xa xb y} {
    r li [expr {min($xa, $xb) - 0.085}] [expr {$y - 0.085}] [expr {max($xa, $xb) + 0.085}] [expr {$y + 0.085}]
}

proc note_span {net x} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) lo hi
        set span($net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        set span($net) [list $x $x]
    }
}

# drop met1 from y to the net's track and add its via
proc to_track {net x y} {
    global track verticals
    set yt $track($net)
    m1v $x $y $yt
    via1_at $x $yt
    note_span $net $x
    lappend verticals [list $net $x $y $yt]
}

# connect a source/drain column to its track
proc col_net {dev i net y} {
    set x [lindex [dict get $dev cols] $i]
    mcon_at $x $y
    to_track $net $x $y
}

# connect a gate contact to its track
proc gate_net {dev net} {
    lassign [dict get $dev gate] x y
    mcon_at $x $y
    to_track $net $x $y
}

# strap a column to a tap strip in li
proc col_tap {dev i ytap} {
    set x [lindex [dict get $dev cols] $i]
    li_v $x [dict get $dev y1] $ytap
}

# draw a tap strip 0.41 tall with one long contact and li, and mcons to the rail when asked
proc tap_strip {kind x1 x2 y rail} {
    if {$kind eq "ptap"} {
        set tap psd
        set cont psc
    } else {
        set tap nsd
        set cont nsc
    }
    r $tap $x1 $y $x2 [expr {$y + 0.41}]
    r $cont [expr {$x1 + 0.15}] [expr {$y + 0.12}] [expr {$x2 - 0.15}] [expr {$y + 0.29}]
    r li $x1 $y $x2 [expr {$y + 0.41}]
    if {$rail} {
        r mcon [expr {$x1 + 0.15}] [expr {$y + 0.12}] [expr {$x2 - 0.15}] [expr {$y + 0.29}]
    }
}

# fold a precision poly resistor into n vertical segments (n even) joined head to head in li
# returns x y of the two free heads, both at the bottom
proc res_fold {layer x0 ybot n body} {
    set head 2.16
    set pitch 0.56
    set ytop [expr {$ybot + 2 * $head + $body}]
    for {set k 0} {$k < $n} {incr k} {
        set xa [expr {$x0 + $k * $pitch}]
        set xb [expr {$xa + 0.35}]
        r xpc $xa $ybot $xb [expr {$ybot + $head}]
        r $layer $xa [expr {$ybot + $head}] $xb [expr {$ybot + $head + $body}]
        r xpc $xa [expr {$ybot + $head + $body}] $xb $ytop
        if {$k < $n - 1} {
            set xn [expr {$xb + $pitch}]
            if {$k % 2 == 0} {
                r li $xa [expr {$ytop - 0.5}] $xn $ytop
            } else {
                r li $xa $ybot $xn [expr {$ybot + 0.5}]
            }
        }
    }
    set ye [expr {$ybot + 0.3}]
    return [list [expr {$x0 + 0.175}] $ye [expr {$x0 + ($n - 1) * $pitch + 0.175}] $ye]
}

# four legs of 1, 2, 4 and 8 fingers switched into isum by band0..band3; returns next x and last gate x
proc weighted_legs {x ny w} {
    foreach nf {1 2 4 8} band {band0 band1 band2 band3} {
        set cell [leg_cell $x $ny $w $nf isum $band]
        mcon_at {*}[dict get $cell src gate]
        set x [dict get $cell next]
    }
    return [list $x [lindex [dict get $cell src gate] 0]]
}

# one-finger PMOS, top at pt, source on the vdda tap, drain to the net's track
proc pmos_one {kind x pt ytap w l drain gate} {
    set dev [mos $kind $x [expr {$pt - $w}] $w $l 1 bottom]
    col_tap $dev 0 $ytap
    col_net $dev 1 $drain [expr {$pt - $w + 0.2}]
    gate_net $dev $gate
    return $dev
}

# V-to-I tail: nf fingers 4/1 from pbias, tops at pt, drains to the net's track
proc vtoi_tail {x pt ytap net nf} {
    set dev [mos pfetlvt $x [expr {$pt - 4}] 4 1 $nf bottom]
    for {set c 0} {$c <= $nf} {incr c} {
        if {$c % 2} {
            col_net $dev $c $net [expr {$pt - 3.8}]
        } else {
            col_tap $dev $c $ytap
        }
    }
    gate_net $dev pbias
    return $dev
}

# V-to-I input: nf fingers w/0.5 in an n-well of its own tied to its source
proc vtoi_input {x pt ytap w nf source drain gate} {
    set dev [mos pfetlvt $x [expr {$pt - $w}] $w 0.5 $nf bottom]
    col_net $dev 0 $source [expr {$pt - $w + 0.2}]
    for {set c 0} {$c <= $nf} {incr c} {
        if {$c % 2} {
            col_net $dev $c $drain [expr {$pt - $w + 0.2}]
        } else {
            col_tap $dev $c $ytap
        }
    }
    gate_net $dev $gate
    r nwell [expr {[dict get $dev x1] - 0.18}] [expr {$pt - $w - 0.18}] [expr {[dict get $dev x2] + 0.18}] [expr {$pt + 0.99}]
    tap_strip ntap [dict get $dev x1] [dict get $dev x2] [expr {$pt + 0.4}] 0
    return $dev
}

# connect a resistor head to its track
proc head_net {x y net} {
    mcon_at $x $y
    to_track $net $x $y
}

# band-switched leg: nf source fingers on a bottom gate bus, the switch sharing the drain column
# The switch sits 0.3 above the source bottom so its endcap clears the source gate bar,
# and 0.1 right of the source edge so its gate keeps poly-to-diffusion spacing.
proc leg_cell {x0 y0 wsrc nf swnet sel} {
    global nytap
    set src [mos nfet $x0 $y0 $wsrc 1 $nf bottom]
    set x2 [dict get $src x2]
    set sw [mos nfet [expr {$x2 - 0.19}] [expr {$y0 + 0.3}] 1 0.15 1 top]
    set cols [dict get $src cols]
    set ytop [expr {$y0 + $wsrc}]
    set first -1
    for {set i 0} {$i <= $nf} {incr i} {
        if {($nf - $i) % 2} {
            col_tap $src $i $nytap
        } elseif {$nf > 1} {
            li_v [lindex $cols $i] $ytop [expr {$ytop + 0.42}]
            if {$first < 0} {set first [lindex $cols $i]}
        }
    }
    if {$nf > 1} {
        li_h $first [lindex $cols end] [expr {$ytop + 0.335}]
    }
    col_net $sw 1 $swnet [expr {[dict get $sw y2] - 0.2}]
    gate_net $sw $sel
    return [dict create src $src sw $sw next [expr {[dict get $sw x2] + 0.75}]]
}

# label a track
proc track_label {net x1 x2} {
    global track
    set y $track($net)
    label_at $net m2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# bias block: band DAC, V-to-I, proportional legs, run switch and control mirrors
set bias_width 102.92
set nytap 0.5

proc draw_bias {} {
    global track span verticals nytap bias_width bias_x bias_y
    array unset span
    set verticals {}
    place [expr {$bias_x - $bias_width}] $bias_y 0

    set ny 1.7
    set nbus [expr {$ny - 0.295}]
    set pt 26.8
    set pytap [expr {$pt + 0.6}]

    # assign channel tracks, NMOS-only nets low, PMOS-only nets high
    set i 0
    foreach nets {band0 band1 band2 band3 ib_ring isum pbias vdump vtoi vtoi_p run runb pctl nctl {si1 sp1} {si2 sp2} vint vmid vprop vpref} {
        foreach net $nets {
            set track($net) [expr {6.5 + 0.5 * $i}]
        }
        incr i
    }

    # place the NMOS row

    # M11: 10 uA to the tail diode
    set m11 [mos nfet 0.6 $ny 2 1 2 bottom]
    col_tap $m11 0 $nytap
    col_tap $m11 2 $nytap
    col_net $m11 1 pbias [expr {$ny + 1.8}]
    mcon_at {*}[dict get $m11 gate]

    # M1: ib_ring diode, 20 uA at 2.5 uA/um, 2x L for flicker
    set m1 [mos nfet [expr {[dict get $m11 x2] + 0.75}] $ny 2 1 4 bottom]
    foreach c {0 2 4} {col_tap $m1 $c $nytap}
    foreach c {1 3} {col_net $m1 $c ib_ring [expr {$ny + 1.8}]}
    m1v [lindex [dict get $m1 cols] 1] $nbus [expr {$ny + 1.8}]
    mcon_at {*}[dict get $m1 gate]

    # M2: 4.4 uA base, keeps band 0 running with the pair switched off
    set m2 [mos nfet [expr {[dict get $m1 x2] + 0.75}] $ny 1.8 1 1 bottom]
    col_tap $m2 0 $nytap
    col_net $m2 1 isum [expr {$ny + 0.9}]
    mcon_at {*}[dict get $m2 gate]

    # M3..M10: band DAC, sources 2x L for flicker, switches short for small drop
    lassign [weighted_legs [expr {[dict get $m2 x2] + 0.75}] $ny 2.02] x gate_end

    # join the ib_ring gates
    r m1 [expr {[lindex [dict get $m11 gate] 0] - 0.115}] [expr {$nbus - 0.145}] [expr {$gate_end + 0.115}] [expr {$nbus + 0.145}]

    # M23: dump diode, matches the drain voltage of M21
    # M21: vmid-side diode, 2x L for flicker
    # M22: 1:1 into the sum
    foreach net {vdump vtoi isum} gnet {vdump vtoi vtoi} {
        set m [mos nfet $x $ny 2 1 2 top]
        col_tap $m 0 $nytap
        col_tap $m 2 $nytap
        col_net $m 1 $net [expr {$ny + 1.8}]
        gate_net $m $gnet
        set x [expr {[dict get $m x2] + 0.75}]
    }

    # M80: vpref-side diode, 16 units
    set m80 [mos nfet $x $ny 1 1 16 bottom]
    for {set c 0} {$c <= 16} {incr c} {
        if {$c % 2} {
            col_net $m80 $c vtoi_p [expr {$ny + 0.8}]
        } else {
            col_tap $m80 $c $nytap
        }
    }
    set link [lindex [dict get $m80 cols] 15]
    m1v $link $nbus [expr {$ny + 0.8}]
    mcon_at {*}[dict get $m80 gate]

    # M81..M88: legs weighted 1/16 to 8/16 by the band bits, switches short
    lassign [weighted_legs [expr {[dict get $m80 x2] + 0.75}] $ny 1] x gate_end

    # join the vtoi_p gates
    r m1 [expr {$link - 0.115}] [expr {$nbus - 0.145}] [expr {$gate_end + 0.115}] [expr {$nbus + 0.145}]

    # M24: run switch, wide for low drop
    set m24 [mos nfet $x $ny 4 0.15 1 top]
    col_net $m24 0 isum [expr {$ny + 3.8}]
    col_net $m24 1 pctl [expr {$ny + 3.8}]
    gate_net $m24 run

    # M26: minimum inverter
    set m26 [mos nfet [expr {[dict get $m24 x2] + 0.75}] $ny 0.42 0.15 1 top]
    col_tap $m26 0 $nytap
    col_net $m26 1 runb [expr {$ny + 0.21}]
    gate_net $m26 run

    # M28: holds nctl low in standby
    set m28 [mos nfet [expr {[dict get $m26 x2] + 0.75}] $ny 1 0.15 1 top]
    col_tap $m28 0 $nytap
    col_net $m28 1 nctl [expr {$ny + 0.8}]
    gate_net $m28 runb

    # M31: NMOS diode, 1:8 to the NMOS starvers
    set m31 [mos nfetlvt [expr {[dict get $m28 x2] + 0.75}] $ny 3 0.35 1 top]
    col_tap $m31 0 $nytap
    col_net $m31 1 nctl [expr {$ny + 2.8}]
    gate_net $m31 nctl
    set nend [expr {[dict get $m31 x2] + 0.62}]

    # place the PMOS row, tops aligned under the vdda taps

    # M12: tail diode, 2.5 uA a unit, lvt for headroom
    set m12 [mos pfetlvt 0.7 [expr {$pt - 4}] 4 1 4 bottom]
    foreach c {0 2 4} {col_tap $m12 $c $pytap}
    foreach c {1 3} {col_net $m12 $c pbias [expr {$pt - 3.8}]}
    gate_net $m12 pbias

    # M13: vint tail 5 uA, 2x L for flicker
    set m13 [vtoi_tail [expr {[dict get $m12 x2] + 0.75}] $pt $pytap si1 2]
    r nwell [expr {[dict get $m12 x1] - 0.18}] [expr {$pt - 4.18}] [expr {[dict get $m13 x2] + 0.18}] [expr {$pt + 0.99}]
    tap_strip ntap [dict get $m12 x1] [dict get $m13 x2] [expr {$pt + 0.4}] 1

    # M15: 3 x 10 um for low Vsg, vint up to 1.2 V, own well on si1
    set m15 [vtoi_input [expr {[dict get $m13 x2] + 1.63}] $pt $pytap 10 3 si1 vdump vint]

    # R1: 2 um of xhigh_po, light degeneration so the window's ends switch the pair fully
    # The body is one straight piece, so that it has no inner node, and is drawn 1.84 um long
    # because extraction adds 0.16 um at the heads. It sits just above the si1 track, and its
    # top head reaches the si2 track by li to a met1 drop 0.55 um to its right.
    set xr [expr {[dict get $m15 x2] + 1.40}]
    set rb [expr {$track(si1) + 0.14}]
    set rt [expr {$rb + 6.16}]
    r xpc $xr $rb [expr {$xr + 0.35}] [expr {$rb + 2.16}]
    r uhrpoly $xr [expr {$rb + 2.16}] [expr {$xr + 0.35}] [expr {$rt - 2.16}]
    r xpc $xr [expr {$rt - 2.16}] [expr {$xr + 0.35}] $rt
    head_net [expr {$xr + 0.175}] [expr {$rb + 0.3}] si1
    r m1 [expr {$xr + 0.015}] $track(si1) [expr {$xr + 0.335}] [expr {$rb + 0.445}]
    set xd [expr {$xr + 0.9}]
    r li $xr [expr {$rt - 0.5}] [expr {$xd + 0.085}] $rt
    head_net $xd [expr {$rt - 0.25}] si2
    set rend [expr {$xd + 0.4}]

    # M16: matched to M15, own well on si2
    set m16 [vtoi_input [expr {max($rend + 0.6, [dict get $m15 x2] + 1.63)}] $pt $pytap 10 3 si2 vtoi vmid]

    # M14: same as M13
    set m14 [vtoi_tail [expr {[dict get $m16 x2] + 1.63}] $pt $pytap si2 2]

    # M17: vprop tail 7.5 uA, keeps +-0.26 V of x32 linear
    set m17 [vtoi_tail [expr {[dict get $m14 x2] + 0.75}] $pt $pytap sp1 3]
    r nwell [expr {[dict get $m14 x1] - 0.18}] [expr {$pt - 4.18}] [expr {[dict get $m17 x2] + 0.18}] [expr {$pt + 0.99}]
    tap_strip ntap [dict get $m14 x1] [dict get $m17 x2] [expr {$pt + 0.4}] 1

    # M19: 3 x 5 um for low Vsg, own well on sp1
    set m19 [vtoi_input [expr {[dict get $m17 x2] + 1.63}] $pt $pytap 5 3 sp1 vdump vprop]

    # R2: 103 kohm high_po like the pump's filter resistor, sets the step, folded into twelve segments
    # Each body is drawn 0.16 um short, because extraction adds that much to every segment.
    set xr [expr {[dict get $m19 x2] + 1.10}]
    lassign [res_fold xhrpoly $xr [expr {$pt + 0.8 - 12.743}] 12 8.423] xa ya xb yb
    head_net $xa $ya sp1
    head_net $xb $yb sp2
    set rend [expr {$xr + 11 * 0.56 + 0.35}]

    # M20: matched to M19, own well on sp2
    set m20 [vtoi_input [expr {max($rend + 0.6, [dict get $m19 x2] + 1.63)}] $pt $pytap 5 3 sp2 vtoi_p vpref]

    # M18: same as M17, 0.6 um further out so its pbias drop clears the vtoi_p drop of the NMOS row
    set m18 [vtoi_tail [expr {[dict get $m20 x2] + 2.23}] $pt $pytap sp2 3]

    # M25: holds pctl high in standby
    set m25 [pmos_one pfet [expr {[dict get $m18 x2] + 0.75}] $pt $pytap 1 0.15 pctl run]

    # M27: minimum inverter
    set m27 [pmos_one pfet [expr {[dict get $m25 x2] + 0.75}] $pt $pytap 0.84 0.15 runb run]

    # M29: control diode, 1:8 to the PMOS starvers
    set m29 [pmos_one pfetlvt [expr {[dict get $m27 x2] + 0.75}] $pt $pytap 6 0.35 pctl pctl]

    # M30: copies the control current to nctl
    set m30 [pmos_one pfetlvt [expr {[dict get $m29 x2] + 0.75}] $pt $pytap 6 0.35 nctl pctl]
    r nwell [expr {[dict get $m18 x1] - 0.18}] [expr {$pt - 6.18}] [expr {[dict get $m30 x2] + 0.18}] [expr {$pt + 0.99}]
    tap_strip ntap [dict get $m18 x1] [dict get $m30 x2] [expr {$pt + 0.4}] 1
    set pend [expr {[dict get $m30 x2] + 0.62}]

    # draw the rails and substrate taps
    set width [expr {max($nend, $pend) + 0.3}]
    if {abs($width - $bias_width) > 0.001} {
        error "bias block is $width um wide but bias_width is $bias_width"
    }
    tap_strip ptap 0.3 [expr {$width - 0.3}] 0.3 1
    r m1 0 0 $width 1.0
    r m1 0 [expr {$pt + 0.3}] $width [expr {$pt + 1.3}]
    label_at vss m1 0 0 1.0 1.0
    label_at vdda m1 0 [expr {$pt + 0.3}] 1.0 [expr {$pt + 1.3}]

    # draw the channel tracks, ports out to the left edge, pctl and nctl to the right
    foreach net [array names span] {
        lassign $span($net) lo hi
        set lo [expr {$lo - 0.16}]
        set hi [expr {$hi + 0.16}]
        if {$net in {band0 band1 band2 band3 vint vmid vprop vpref run ib_ring}} {
            set lo 0
            set tag [list 0 0.4]
        } elseif {$net in {pctl nctl}} {
            set hi $width
            set tag [list [expr {$width - 0.4}] $width]
        } else {
            set tag [list $lo [expr {$lo + 0.4}]]
        }
        r m2 $lo [expr {$track($net) - 0.1}] $hi [expr {$track($net) + 0.1}]
        track_label $net {*}$tag
    }

    place 0 0 0
    return $width
}

# ring core: eight starved half-stages in two mirrored rows of four, phase channel between
set cell_w 5.6
set track_pitch 0.56
set track_w 0.28
set shield_gap 1.2
set channel_top -0.3
set channel_bottom [expr {$channel_top - 2 * ($track_w + $shield_gap) - 7 * $track_pitch - $track_w}]
set row_gap [expr {$channel_bottom - 0.3}]

# phase tracks, top to bottom; the phases with two risers from the top row take the upper tracks
set track_order {4 5 6 7 0 1 2 3}

# channel tracks from the top: a vss shield, ph4..ph3 in ring order, a vss shield
# Neighbouring tracks carry phases 45 degrees apart, which load each other less than a shield
# would; the two end shields sit further out to load the end tracks about as much.
proc track_y {index} {
    global channel_top track_pitch track_w shield_gap
    if {$index == 0} {
        set top $channel_top
    } elseif {$index == 9} {
        set top [expr {$channel_top - 2 * $track_w - 2 * $shield_gap - 7 * $track_pitch}]
    } else {
        set top [expr {$channel_top - $track_w - $shield_gap - ($index - 1) * $track_pitch}]
    }
    return [list [expr {$top - $track_w}] $top]
}
proc phase_track {phase} {
    global track_order
    return [expr {[lsearch $track_order $phase] + 1}]
}
proc track_centre {phase} {
    lassign [track_y [phase_track $phase]] y1 y2
    return [expr {($y1 + $y2) / 2}]
}

# local y of a global y under the current placement
proc local_y {y} {
    global oy sy
    return [expr {($y - $oy) * $sy}]
}

# one half-stage: vss rail at y = 0, vdda rail at the top, phases reach the channel below y = 0
# pads: extra riser length below each track, so every phase carries the same wire
proc half_stage {index out in_main in_cross pads} {
    global cell_w channel_top

    # vss rail and substrate taps
    r m1 0 0 $cell_w 0.5
    r psd 0.3 0.08 [expr {$cell_w - 0.3}] 0.42
    r psc 0.45 0.165 [expr {$cell_w - 0.45}] 0.335
    r li 0.3 0.08 [expr {$cell_w - 0.3}] 0.42
    r mcon 0.5 0.165 [expr {$cell_w - 0.5}] 0.335

    # n inverters: main 6 um, cross-coupled 1.2 um (one fifth, a weak latch) at the top of the row
    # Source and drain are contacted on opposite halves of the main devices, so the output's
    # li does not run beside the source's li, which would load it with vn and vp.
    set nm [mos nfetlvt 0.4 1.3 6 0.15 1 none "" {0 {0.0 0.45} 1 {0.55 1.0}}]
    set nc [mos nfetlvt 1.5 6.1 1.2 0.15 1 none]

    # n starver beside them: 24 um at 2x L, a light 1:8 copy of the control current
    set ns [mos nfetlvt 2.6 1.3 8 0.35 3 bottom 3.385]
    set cols [dict get $ns cols]
    foreach column {0 2} {
        set x [lindex $cols $column]
        r li [expr {$x - 0.085}] 0.3 [expr {$x + 0.085}] 1.3
    }

    # nctl line on met1 under a vss shield on met2
    lassign [dict get $ns gate] gx gy
    mcon_at $gx $gy
    r m1 0 0.86 $cell_w 1.15
    r m2 0 0.76 $cell_w 1.25
    r m2 0.09 0.09 0.41 0.76
    via1_at 0.25 0.25

    # vn: starver drains to inverter sources
    r m1 0.43 7.85 4.78 8.15
    foreach column {1 3} {
        mcon_at [lindex $cols $column] 8.0
    }
    set x [lindex [dict get $nm cols] 0]
    mcon_at $x 3.7
    r m1 [expr {$x - 0.115}] 3.6 [expr {$x + 0.115}] 8.15
    set x [lindex [dict get $nc cols] 1]
    mcon_at $x 7.1
    r m1 [expr {$x - 0.115}] 7.0 [expr {$x + 0.115}] 8.15
    label_at "vn$index" m1 2.5 7.85 2.7 8.15

    # p inverters: main 12 um, cross-coupled 2.4 um, twice the n widths for equal edges
    set pm [mos pfet 0.4 10.5 12 0.15 1 none "" {0 {0.55 1.0} 1 {0.0 0.45}}]
    set pc [mos pfet 1.5 10.5 2.4 0.15 1 none]

    # well tap beside the p inverters, tied to the vdda shield on met2 (latch-up rule LU.3)
    r nsd 2.7 10.6 5.3 11.0
    r nsc 2.85 10.715 5.15 10.885
    r li 2.7 10.6 5.3 11.0
    r mcon 4.95 10.715 5.15 10.885
    r m1 4.9 10.6 5.35 11.0
    via1_at 5.2 10.8
    r m2 5.05 10.64 5.35 31.84

    # shared gates through the gap
    r poly 0.69 7.3 0.84 10.5
    r poly 1.79 7.3 1.94 10.5

    # outputs: drains joined in li
    set xd [lindex [dict get $nm cols] 1]
    set xc [lindex [dict get $nc cols] 0]
    r li [expr {$xd - 0.085}] 7.3 [expr {$xd + 0.085}] 10.5
    r li [expr {$xd - 0.085}] 6.5 [expr {$xc + 0.085}] 6.8
    r li [expr {$xd - 0.085}] 11.5 [expr {$xc + 0.085}] 11.8

    # gate contacts in the gap, main to the left of its gate, cross to the right
    r poly 0.17 8.9 0.84 9.23
    r pc 0.25 8.98 0.42 9.15
    r li 0.17 8.98 0.50 9.15
    r poly 1.79 8.9 2.45 9.23
    r pc 2.02 8.98 2.19 9.15
    r li 1.94 8.98 2.27 9.15

    # phase risers on met4 from the gap into the channel, the highest layer the cell uses,
    # because the risers cross the rails, the shields and the other tracks
    # The risers of the two rows interleave at 0.93 um in the channel, so above it each
    # half-stage's three risers stand 1.87 um apart and couple little.
    mcon_at 0.335 9.065
    via1_at 0.335 9.065
    via2_at 0.47 9.065
    mcon_at $xd 9.6
    via1_at $xd 9.6
    r m2 0.825 9.415 4.385 9.785
    via2_at 4.2 9.6
    mcon_at 2.105 9.065
    via1_at 2.105 9.065
    r m2 1.945 8.9 2.515 9.23
    via2_at 2.33 9.065
    foreach {net x top pad} [list $in_main 0.47 9.23 [lindex $pads 0] $out 4.2 9.765 [lindex $pads 1] \
            $in_cross 2.33 9.23 [lindex $pads 2]] {
        set y [local_y [track_centre $net]]
        set bottom [expr {$y - 0.165 - $pad}]
        r m4 [expr {$x - 0.19}] [expr {$bottom - 0.025}] [expr {$x + 0.19}] [expr {$top + 0.025}]
        via2_at $x $y
        via3_at $x $y
        via3_at $x [expr {$top - 0.165}]
    }

    # vp: inverter sources to starver drains
    r m1 0.43 22.7 3.96 23.0
    set x [lindex [dict get $pm cols] 0]
    mcon_at $x 22.3
    r m1 [expr {$x - 0.115}] 22.15 [expr {$x + 0.115}] 23.0
    set x [lindex [dict get $pc cols] 1]
    mcon_at $x 12.7
    r m1 [expr {$x - 0.115}] 12.55 [expr {$x + 0.115}] 23.0
    label_at "vp$index" m1 3.0 22.7 3.2 23.0

    # p starver: 48 um at 2x L, twice the n starver for equal edges
    set ps [mos pfetlvt 0.5 23.3 8 0.35 6 top]
    set cols [dict get $ps cols]
    foreach column {1 3 5} {
        set x [lindex $cols $column]
        mcon_at $x 23.55
        r m1 [expr {$x - 0.115}] 22.7 [expr {$x + 0.115}] 23.7
    }
    foreach column {0 2 4 6} {
        set x [lindex $cols $column]
        r li [expr {$x - 0.085}] 31.3 [expr {$x + 0.085}] 32.4
    }

    # pctl line on met1 under a vdda shield on met2
    lassign [dict get $ps gate] gx gy
    mcon_at $gx $gy
    r m1 0 31.45 $cell_w 31.74
    r m2 0 31.35 $cell_w 31.84
    r m2 0.09 31.84 0.41 32.5
    via1_at 0.25 32.4

    # vdda rail and well taps
    r m1 0 32.1 $cell_w 32.7
    r nsd 0.3 32.2 [expr {$cell_w - 0.3}] 32.6
    r nsc 0.45 32.315 [expr {$cell_w - 0.45}] 32.485
    r li 0.3 32.2 [expr {$cell_w - 0.3}] 32.6
    r mcon 0.5 32.315 [expr {$cell_w - 0.5}] 32.485
    r nwell 0 10.3 $cell_w 32.9
}

# ring order: (out, main input, cross input) of each half-stage; top row ph1..ph4, bottom row ph5..ph0
set stages {
    {1 4 5} {2 5 6} {3 6 7} {4 7 0}
    {5 0 1} {6 1 2} {7 2 3} {0 3 4}
}

# riser length inside the channel for a phase from the top row (1) or the bottom row (0)
proc channel_run {phase top} {
    global channel_top channel_bottom
    set y [track_centre $phase]
    return [expr {$top ? $channel_top - $y : $y - $channel_bottom}]
}

# pads that bring every phase's risers inside the channel to the same total
proc riser_pads {} {
    global stages
    foreach phase {0 1 2 3 4 5 6 7} {
        set total($phase) 0.0
    }
    foreach stage $stages position {0 1 2 3 4 5 6 7} {
        set top [expr {$position < 4}]
        foreach net $stage {
            set total($net) [expr {$total($net) + [channel_run $net $top]}]
        }
    }
    set longest 0.0
    foreach phase {0 1 2 3 4 5 6 7} {
        set longest [expr {max($longest, $total($phase))}]
    }

    # the whole pad of a phase goes on its output riser
    set pads {}
    foreach stage $stages {
        set out [lindex $stage 0]
        lappend pads [list 0 [expr {$longest - $total($out)}] 0]
    }
    return $pads
}

proc draw_core {} {
    global cell_w stages row_gap
    set width [expr {4 * $cell_w}]
    set pads [riser_pads]
    foreach column {0 1 2 3} {
        lassign [lindex $stages $column] out in_main in_cross
        place [expr {$column * $cell_w}] 0 0 0
        half_stage $out $out $in_main $in_cross [lindex $pads $column]
        lassign [lindex $stages [expr {$column + 4}]] out in_main in_cross
        place [expr {($column + 1) * $cell_w}] $row_gap 1 1
        half_stage $out $out $in_main $in_cross [lindex $pads [expr {$column + 4}]]
    }
    place 0 0 0 0

    # channel: phase tracks run to the right edge as pins, shields tie to both vss rails there
    set right [expr {$width + 0.7}]
    for {set index 0} {$index < 10} {incr index} {
        lassign [track_y $index] y1 y2
        if {$index > 0 && $index < 9} {
            set phase [lindex $::track_order [expr {$index - 1}]]
            r m2 0.3 $y1 $right $y2
            label_at "ph$phase" m2 [expr {$right - 0.3}] $y1 $right $y2
        } else {
            r m2 0.3 $y1 [expr {$width + 0.5}] $y2
            via1_at [expr {$width + 0.34}] [expr {($y1 + $y2) / 2}]
        }
    }
    r m1 [expr {$width + 0.18}] [expr {$row_gap - 0.5}] [expr {$width + 0.5}] 0.5
    r m1 $width 0 [expr {$width + 0.5}] 0.5
    r m1 $width [expr {$row_gap - 0.5}] [expr {$width + 0.5}] $row_gap
}

# top level: bias block to the left, spine of rails and control lines, the ring core
set core_top 32.7
set bias_x -5.0
set bias_y [expr {($core_top + $row_gap - $core_top) / 2 - 14.05}]

proc stack_at {x y} {
    via1_at $x $y
    via2_at $x $y
}

proc draw_top {} {
    global row_gap core_top bias_y
    draw_core
    draw_bias

    # control lines: both rows' pctl and nctl lines join on met2 verticals left of the core
    set low [expr {$row_gap - 31.595}]
    r m1 -1.45 31.45 0 31.74
    r m1 -1.45 [expr {$row_gap - 31.74}] 0 [expr {$row_gap - 31.45}]
    via1_at -1.3 31.595
    via1_at -1.3 $low
    r m2 -1.45 $low -1.15 31.595
    r m1 -0.75 0.86 0 1.15
    r m1 -0.75 [expr {$row_gap - 1.15}] 0 [expr {$row_gap - 0.86}]
    via1_at -0.6 1.005
    via1_at -0.6 [expr {$row_gap - 1.005}]
    r m2 -0.75 [expr {$row_gap - 1.005}] -0.45 1.005

    # vss and vdda spines on met3, the rails of both rows and of the bias block tied to them
    r m3 -3.0 [expr {min($bias_y, $row_gap - 0.5)}] -2.0 0.5
    r m1 -3.0 0 0 0.5
    r m1 -3.0 [expr {$row_gap - 0.5}] 0 $row_gap
    stack_at -2.5 0.25
    stack_at -2.5 [expr {$row_gap - 0.25}]
    r m3 -4.5 [expr {$row_gap - $core_top}] -3.5 $core_top
    r m1 -4.5 [expr {$core_top - 0.6}] 0 $core_top
    r m1 -4.5 [expr {$row_gap - $core_top}] 0 [expr {$row_gap - $core_top + 0.6}]
    stack_at -4.0 [expr {$core_top - 0.3}]
    stack_at -4.0 [expr {$row_gap - $core_top + 0.3}]
    r m1 -5.0 $bias_y -2.0 [expr {$bias_y + 1.0}]
    stack_at -2.5 [expr {$bias_y + 0.5}]
    r m1 -5.0 [expr {$bias_y + 27.1}] -3.5 [expr {$bias_y + 28.1}]
    stack_at -4.0 [expr {$bias_y + 27.6}]

    # bias outputs: pctl straight on met2, nctl under the pctl vertical on met1
    set yp [expr {$bias_y + 12.5}]
    r m2 -5.0 [expr {$yp - 0.1}] -1.15 [expr {$yp + 0.1}]
    set yn [expr {$bias_y + 13.0}]
    r m2 -5.0 [expr {$yn - 0.1}] -4.55 [expr {$yn + 0.1}]
    via1_at -4.7 $yn
    r m1 -4.7 [expr {$yn - 0.15}] -0.6 [expr {$yn + 0.15}]
    via1_at -0.6 $yn
}

# ports in the schematic's order
proc make_ports {} {
    set index 1
    foreach name {vdda vss band0 band1 band2 band3 vint vmid vprop vpref run ib_ring
            ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7} {
        findlabel $name
        port make $index
        incr index
    }
}

# draw, label the ports and write the GDS
drc off
cellname rename (UNNAMED) hasp_ring
load hasp_ring
draw_top
make_ports
file mkdir build/layout
gds write build/layout/hasp_ring.gds
puts "hasp_ring: wrote build/layout/hasp_ring.gds"
quit -noprompt
