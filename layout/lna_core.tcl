# lna_core layout: RF rows, cascode gate caps and the bias, mode and one-shot column

drc off
crashbackups stop
random seed 1
snap internal
load lna_core

# Device sizes

# rfnmos PCells: finger width, length and fingers per PCell
set m1_w 10.0
set m1_l 0.13
set m1_nf 4
set m2_w 10.0
set m2_l 0.2
set m2_nf 4
set mb_w 2.3
set mb_l 0.13
set mb_nf 1

# cap_cmim sides
set cex_side 8.76
set cf_side 17.43
set cg_side 30.0
set cd_side 22.0

# Poly resistors: Rd is drawn as rd_segments equal bars joined in series
set riso_w 0.5
set riso_l 3.61
set rd_w 0.5
set rd_l 192.0
set rd_segments 8
# Damping resistors in series with the cascode gates' RF grounds: one 20 ohm rppd bar each
set rg_w 10.0
set rg_l 0.5

# Small MOS: name type total_width length fingers drain gate source
set oneshot_pmos {
    {Mi1p pmos 4.0 0.13 2 ENB EN VDD}
    {Mi2p pmos 2.0 0.13 1 END ENB VDD}
    {Mp1 pmos 4.0 0.13 2 NOR1 DLYB2 VDD}
    {Mp5 pmos 4.0 0.13 2 NOR2 BOOST NOR1}
    {Mp2 pmos 4.0 0.13 2 PRE DLY NOR2}
    {Mi3p pmos 2.0 0.13 1 PREB PRE VDD}
    {Mi4p pmos 3.0 0.13 1 DLYB2 DLY2 VDD}
    {Mp6 pmos 2.0 0.13 1 BOOSTB END VDD}
    {Mp7 pmos 2.0 0.13 1 BOOSTB DLYB2 VDD}
    {Mi5p pmos 4.0 0.13 2 BOOST BOOSTB VDD}
    {Mi6p pmos 2.0 0.13 1 BOOSTD BOOST VDD}
    {Mi7p pmos 4.0 0.13 2 BOOSTL BOOSTD VDD}
}
set oneshot_nmos {
    {Mi1n nmos 2.0 0.13 1 ENB EN VSS}
    {Mi2n nmos 1.0 0.13 1 END ENB VSS}
    {Mrst nmos 2.0 0.13 1 DLY ENB VSS}
    {Mn1 nmos 1.0 0.13 1 PRE DLYB2 VSS}
    {Mn2 nmos 1.0 0.13 1 PRE DLY VSS}
    {Mn5 nmos 1.0 0.13 1 PRE BOOST VSS}
    {Mi3n nmos 1.0 0.13 1 PREB PRE VSS}
    {Mrst2 nmos 2.0 0.13 1 DLY2 ENB VSS}
    {Mi4n nmos 1.0 0.13 1 DLYB2 DLY2 VSS}
    {Mn6 nmos 2.0 0.13 1 BOOSTB END N6}
    {Mn7 nmos 2.0 0.13 1 N6 DLYB2 VSS}
    {Mi5n nmos 2.0 0.13 1 BOOST BOOSTB VSS}
    {Mi6n nmos 1.0 0.13 1 BOOSTD BOOST VSS}
    {Mi7n nmos 2.0 0.13 1 BOOSTL BOOSTD VSS}
}
set bias_pmos {
    {Mbp pmos 4.0 0.13 2 G PREB VB}
}
set bias_nmos {
    {Mpdvb nmos 4.0 0.13 2 VB ENB VSS}
    {Mbn nmos 2.0 0.13 1 VB PRE G}
    {Mpdg nmos 4.0 0.13 2 G ENB VSS}
}
set boost_pmos {
    {Msw pmos 20.0 0.13 4 VB ENB IREF}
    {Mpu pmos 4.0 0.13 2 PD BOOST VDD}
    {Mc pmos 14.0 0.13 2 PD VSS PDQ}
    {Mpd pmos 24.0 0.13 4 VDD PD PDQ}
    {Mpo pmos 24.0 0.13 4 VDD PD G}
}
set boost_nmos {
    {Mbs nmos 8.0 0.35 2 PD VB SB}
    {Mbsw nmos 20.0 0.13 4 SB BOOST VSS}
    {Mlsw nmos 20.0 0.13 4 SL BOOSTL VSS}
}
set mode_pmos {
    {Mlgp pmos 2.0 0.13 1 LGB LG VDD}
    {Mpa pmos 20.0 0.13 8 CAPA ENB VDD}
    {Mpb1 pmos 20.0 0.13 8 NB ENB VDD}
    {Mpb2 pmos 20.0 0.13 8 CAPB LG NB}
    {Mpc1 pmos 20.0 0.13 8 NC ENB VDD}
    {Mpc2 pmos 20.0 0.13 8 CAPC LGB NC}
}
set lp_pmos {
    {Mlpp pmos 2.0 0.13 1 LPB LP VDD}
    {Mlep1 pmos 2.0 0.13 1 NL ENB VDD}
    {Mlep2 pmos 2.0 0.13 1 LPE LPB NL}
    {Mleip pmos 2.0 0.13 1 LPEB LPE VDD}
    {Mld1p pmos 2.0 0.13 1 LPD LPR VDD}
    {Mld2p pmos 2.0 0.13 1 LPDB LPD VDD}
    {Mxp1 pmos 2.0 0.13 1 NX1 LPEB VDD}
    {Mxp2 pmos 2.0 0.13 1 P LPD NX1}
    {Mxp3 pmos 2.0 0.13 1 NX2 LPE VDD}
    {Mxp4 pmos 2.0 0.13 1 P LPDB NX2}
}
set lp_nmos {
    {Mlpn nmos 1.0 0.13 1 LPB LP VSS}
    {Mlen1 nmos 1.0 0.13 1 LPE ENB VSS}
    {Mlen2 nmos 1.0 0.13 1 LPE LPB VSS}
    {Mlein nmos 1.0 0.13 1 LPEB LPE VSS}
    {Mld1n nmos 1.0 0.13 1 LPD LPR VSS}
    {Mld2n nmos 1.0 0.13 1 LPDB LPD VSS}
    {Mxn1 nmos 2.0 0.13 1 P LPE NY1}
    {Mxn2 nmos 2.0 0.13 1 NY1 LPD VSS}
    {Mxn3 nmos 2.0 0.13 1 P LPEB NY2}
    {Mxn4 nmos 2.0 0.13 1 NY2 LPDB VSS}
    {Mlp nmos 10.0 0.13 4 SLP LPE VSS}
}
set mode_nmos {
    {Mlgn nmos 1.0 0.13 1 LGB LG VSS}
    {Mna nmos 2.0 0.13 1 CAPA ENB VSS}
    {Mnb1 nmos 2.0 0.13 1 CAPB ENB VSS}
    {Mnb2 nmos 2.0 0.13 1 CAPB LG VSS}
    {Mnc1 nmos 2.0 0.13 1 CAPC ENB VSS}
    {Mnc2 nmos 2.0 0.13 1 CAPC LGB VSS}
    {Mrlp nmos 6.0 0.13 2 DLY P VSS}
    {Mrlp2 nmos 2.0 0.13 1 DLY2 P VSS}
}

# Drawing helpers

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]]um [snap [expr {min($y0, $y1)}]]um \
        [snap [expr {max($x0, $x1)}]]um [snap [expr {max($y0, $y1)}]]um
    paint $layer
}

# Vias from metal lo up to metal hi over one rectangle, with the metals grown around it
proc stack {x0 y0 x1 y1 lo hi} {
    for {set level $lo} {$level <= $hi} {incr level} {
        set grow [expr {$level == 6 ? 0.4 : 0.06}]
        rect metal$level [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    }
    for {set level $lo} {$level < $hi} {incr level} {
        rect via$level $x0 $y0 $x1 $y1
    }
}

proc pin {name layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $name c $layer
    select area label
    port make
    select clear
}

# Places a PCell with the lower left corner of its abutment box at x y
proc place {name device params x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$device $name {*}$params
    select clear
    return [instance list abutment $name]
}

# Places a PCell turned by 90 degrees with the lower left corner of its abutment box at x y
proc place_turned {name device params x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$device $name {*}$params
    select clear
    select cell $name
    rotate 90
    lassign [instance list abutment $name] ax0 ay0
    lassign [box values] bx0 by0
    move to [snap [expr {$x - ($ax0 - $bx0)}]]um [snap [expr {$y - ($ay0 - $by0)}]]um
    select clear
    return [instance list abutment $name]
}

# Via1 along a resistor head of a turned bar (vertical) or an upright bar (horizontal), with
# Metal2 over it, so that the head's whole length carries current
proc head_vias {x0 y0 x1 y1} {
    rect metal1 [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    rect via1 $x0 $y0 $x1 $y1
    rect metal2 [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
}

# A damping bar (rg_w by rg_l rppd) with its abutment's lower left at x y, upright (heads
# across x) or turned (heads across y), with Via1 down both heads. Its heads sit rg_l / 2 +
# 0.28 either side of the abutment's centre. Returns the abutment box and the coordinate of
# the lower (upright) or left (turned) head, then the other.
proc damping_bar {name x y turned} {
    global rg_w rg_l
    set params [list w $rg_w l $rg_l bar 0 vias 0]
    if {$turned} {
        lassign [place_turned $name rppd $params $x $y] x0 y0 x1 y1
        set centre [expr {($x0 + $x1) / 2.0}]
    } else {
        lassign [place $name rppd $params $x $y] x0 y0 x1 y1
        set centre [expr {($y0 + $y1) / 2.0}]
    }
    set offset [expr {$rg_l / 2.0 + 0.28}]
    set heads [list [expr {$centre - $offset}] [expr {$centre + $offset}]]
    foreach head $heads {
        if {$turned} {
            head_vias [expr {$head - 0.1}] [expr {$y0 + 0.7}] [expr {$head + 0.1}] [expr {$y1 - 0.7}]
        } else {
            head_vias [expr {$x0 + 0.7}] [expr {$head - 0.1}] [expr {$x1 - 0.7}] [expr {$head + 0.1}]
        }
    }
    return [list $x0 $y0 $x1 $y1 {*}$heads]
}

proc rf_width {nf l} {
    return [expr {$nf * ($l + 0.38) + 1.54}]
}

proc rf_height {w} {
    return [expr {$w + 1.18}]
}

# rfnmos centred on cx cy
proc rf_place {name w l nf cx cy} {
    set width [rf_width $nf $l]
    set height [rf_height $w]
    place $name sg13_lv_rfnmos [list w $w l $l nf $nf] \
        [expr {$cx - $width / 2.0}] [expr {$cy - $height / 2.0}]
}

proc rf_strip {nf l cx k} {
    return [expr {$cx + ($k - $nf / 2.0) * ($l + 0.38)}]
}

# Via2 down each source or drain strip of an rfnmos, over one half of the finger
proc rf_taps {nf l w cx cy parity half} {
    set reach [expr {$w / 2.0 - 0.2}]
    if {$half eq "upper"} {
        set y0 [expr {$cy + 0.45}]
        set y1 [expr {$cy + $reach}]
    } else {
        set y0 [expr {$cy - $reach}]
        set y1 [expr {$cy - 0.45}]
    }
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [rf_strip $nf $l $cx $k]
        rect via2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
    }
}

# A delay resistor as equal rppd bars joined in series at alternate heads, with the
# lower left of its abutment at x y. Returns the abutment box, then the x and free-head
# y of the first bar and of the last.
proc serpentine {name w length segments x y} {
    set seg_l [expr {$length / $segments}]
    lassign [place $name rppd [list w $w l $seg_l nx $segments bar 0 vias 0] $x $y] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    set head [expr {$seg_l / 2.0 + 0.28}]
    for {set k 0} {$k < $segments} {incr k} {
        set seg($k) [expr {$cx + ($k - ($segments - 1) / 2.0) * 0.98}]
    }
    for {set k 0} {$k < $segments - 1} {incr k} {
        set yk [expr {$k % 2 == 0 ? $cy + $head : $cy - $head}]
        rect metal1 [expr {$seg($k) - 0.23}] [expr {$yk - 0.13}] [expr {$seg([expr {$k + 1}]) + 0.23}] [expr {$yk + 0.13}]
    }
    set last [expr {$segments - 1}]
    set y_last [expr {$last % 2 == 0 ? $cy + $head : $cy - $head}]
    return [list $x0 $y0 $x1 $y1 $seg(0) [expr {$cy - $head}] $seg($last) $y_last]
}

proc cap_cell {side} {
    return [expr {$side + 1.2}]
}

# Column routing
#
# Every net that leaves a MOS block or comes in from the RF side has a vertical Metal4
# spine in the bus at the right of the column. Blocks reach the spines on Metal2 tracks
# and Metal3 rails, and the RF side on Metal5, so nothing crosses on a shared layer.

set spine_nets {VDD VB VSS G SL PD BOOST BOOSTL DLYB2 DLY2 ENB PRE PREB DLY END SLP LPEB LPR P CAPC CAPB CAPA}
set spine_reach [dict create]

proc spine_x {net} {
    global bus_x0 spine_nets
    return [expr {$bus_x0 + 0.5 + 1.0 * [lsearch $spine_nets $net]}]
}

proc spine_touch {net y} {
    global spine_reach
    dict lappend spine_reach $net $y
}

# A horizontal line on metal `layer` between y0 and y1 that ends on the spine of net
proc spine_line {net layer x_end y0 y1} {
    set xs [spine_x $net]
    set yc [expr {($y0 + $y1) / 2.0}]
    rect metal$layer [expr {$x_end < $xs ? $xs + 0.3 : $xs - 0.3}] $y0 $x_end $y1
    if {$layer < 4} {
        stack [expr {$xs - 0.15}] [expr {$yc - 0.15}] [expr {$xs + 0.15}] [expr {$yc + 0.15}] $layer 4
    } else {
        rect via4 [expr {$xs - 0.1}] [expr {$yc - 0.1}] [expr {$xs + 0.1}] [expr {$yc + 0.1}]
    }
    spine_touch $net $yc
}

# Bottom-to-top track order of a channel. A pmos stub that meets an nmos stub of another
# net must end on a higher track.
proc track_order {pins prail} {
    set nets {}
    set above [dict create]
    foreach pin $pins {
        lassign $pin row x net
        if {($row eq "p" && $net eq $prail) || ($row eq "n" && $net eq "VSS")} continue
        if {[lsearch $nets $net] < 0} {
            lappend nets $net
            dict set above $net {}
        }
    }
    foreach ppin $pins {
        lassign $ppin prow px pnet
        if {$prow ne "p" || $pnet eq $prail} continue
        foreach npin $pins {
            lassign $npin nrow nx nnet
            if {$nrow ne "n" || $nnet eq "VSS" || $nnet eq $pnet} continue
            if {abs($px - $nx) < 0.5} {
                dict lappend above $pnet $nnet
            }
        }
    }
    set order {}
    while {[llength $order] < [llength $nets]} {
        set found 0
        foreach net $nets {
            if {[lsearch $order $net] >= 0} continue
            set ready 1
            foreach lower [dict get $above $net] {
                if {[lsearch $order $lower] < 0} { set ready 0 }
            }
            if {$ready} {
                lappend order $net
                set found 1
                break
            }
        }
        if {!$found} { error "no track order" }
    }
    return $order
}

# Small MOS rows. A block is a VSS-tied nmos row at the bottom, a routing channel and a pmos
# row under an ntap rail. Returns the top and right edge of the block.
proc mos_block {x0 y0 prail pdevices ndevices} {
    global port_tracks

    # x positions, strips and pins. An nmos moves right until the tracks can still be ordered.
    set pins {}
    set placed {}
    foreach row {p n} devices [list $pdevices $ndevices] {
        set xs [expr {$x0 + 1.0}]
        foreach device $devices {
            lassign $device name type wtot l nf drain gate source
            set pitch [expr {$l + 0.38}]
            set span [expr {$nf * $pitch}]
            while 1 {
                set trial $pins
                for {set k 0} {$k <= $nf} {incr k} {
                    set net [expr {$k % 2 == 0 ? $drain : $source}]
                    lappend trial [list $row [expr {$xs + $k * $pitch}] $net $name strip]
                }
                lappend trial [list $row [expr {$xs - 0.5}] $gate $name gate]
                if {![catch {track_order $trial $prail}]} break
                set xs [expr {$xs + 0.255}]
            }
            set pins $trial
            lappend placed [list $row $name $type [expr {$wtot / $nf}] $l $nf $xs]
            set xs [expr {$xs + $span + 1.3}]
        }
        set row_end($row) [expr {$xs - 1.3 + 0.5}]
    }
    set x1 [expr {max($row_end(n), $row_end(p))}]
    set order [track_order $pins $prail]

    # Heights
    set nheight 0
    set pheight 0
    foreach device $placed {
        lassign $device row name type w
        if {$row eq "n"} {
            set nheight [expr {max($nheight, $w + 0.55)}]
        } else {
            set pheight [expr {max($pheight, $w + 0.55)}]
        }
    }
    set ntop [expr {$y0 + 1.0 + 0.9 + $nheight}]
    set track_y [dict create]
    set index 0
    foreach net $order {
        dict set track_y $net [expr {$ntop + 0.75 + 0.65 * $index}]
        incr index
    }
    set pbottom [expr {$ntop + 0.75 + 0.65 * ([llength $order] - 1) + 0.75}]
    set rail_y [expr {$pbottom + $pheight + 0.8}]

    # Devices
    set centre [dict create]
    foreach device $placed {
        lassign $device row name type w l nf xs
        set span [expr {$nf * ($l + 0.38)}]
        set cx [expr {$xs + $span / 2.0}]
        set h [expr {$w / 2.0 + 0.275}]
        if {$row eq "n"} {
            set params [list w $w l $l nf $nf topc 1 botc 0 conn_gates 1]
            set box [place $name sg13_lv_nmos $params 0 0]
            set dx [expr {$cx - ([lindex $box 0] + [lindex $box 2]) / 2.0}]
            set dy [expr {$ntop - [lindex $box 3]}]
            set cy [expr {$ntop - $h}]
            set diff [expr {$cy - 0.095}]
            set bar [expr {$ntop - 0.15}]
        } else {
            set params [list w $w l $l nf $nf topc 0 botc 1 conn_gates 1]
            set box [place $name sg13_lv_pmos $params 0 0]
            set dx [expr {$cx - ([lindex $box 0] + [lindex $box 2]) / 2.0}]
            set dy [expr {$pbottom - [lindex $box 1]}]
            set cy [expr {$pbottom + $h}]
            set diff [expr {$cy + 0.095}]
            set bar [expr {$pbottom + 0.15}]
        }
        select cell $name
        move to [snap [expr {[lindex $box 0] + $dx}]]um [snap [expr {[lindex $box 1] + $dy}]]um
        select clear
        dict set centre $name [list $diff $bar $xs]
    }

    # Stubs on Metal3, tracks on Metal2
    set landing [dict create]
    foreach pin $pins {
        lassign $pin row x net name kind
        lassign [dict get $centre $name] diff bar xs
        if {$kind eq "gate"} {
            rect metal2 [expr {$xs - 0.85}] [expr {$bar - 0.1}] [expr {$xs + 0.05}] [expr {$bar + 0.1}]
            rect via2 [expr {$x - 0.1}] [expr {$bar - 0.1}] [expr {$x + 0.1}] [expr {$bar + 0.1}]
            set from $bar
        } else {
            rect via2 [expr {$x - 0.1}] [expr {$diff - 0.2}] [expr {$x + 0.1}] [expr {$diff + 0.2}]
            set from $diff
        }
        if {$row eq "p" && $net eq $prail} {
            rect metal3 [expr {$x - 0.14}] [expr {$from - 0.25}] [expr {$x + 0.14}] [expr {$rail_y + 0.5}]
        } elseif {$row eq "n" && $net eq "VSS"} {
            rect metal3 [expr {$x - 0.14}] [expr {$y0 + 0.5}] [expr {$x + 0.14}] [expr {$from + 0.25}]
        } else {
            set t [dict get $track_y $net]
            if {$row eq "p"} {
                rect metal3 [expr {$x - 0.14}] [expr {$t - 0.15}] [expr {$x + 0.14}] [expr {$from + 0.25}]
            } else {
                rect metal3 [expr {$x - 0.14}] [expr {$from - 0.25}] [expr {$x + 0.14}] [expr {$t + 0.15}]
            }
            dict lappend landing $net $x
        }
    }

    # One via per landing; stubs of one net closer than that are joined on Metal3
    dict for {net xs_list} $landing {
        set t [dict get $track_y $net]
        set last -1e9
        foreach x [lsort -real $xs_list] {
            if {$x - $last < 0.6} {
                rect metal3 [expr {$last - 0.14}] [expr {$t - 0.15}] [expr {$x + 0.14}] [expr {$t + 0.15}]
            } else {
                rect via2 [expr {$x - 0.1}] [expr {$t - 0.1}] [expr {$x + 0.1}] [expr {$t + 0.1}]
                set last $x
            }
        }
    }
    foreach net $order {
        set t [dict get $track_y $net]
        set xmin 1e9
        foreach pin $pins {
            lassign $pin row x pnet
            if {$pnet eq $net} { set xmin [expr {min($xmin, $x)}] }
        }
        set xmax -1e9
        foreach pin $pins {
            lassign $pin row x pnet
            if {$pnet eq $net} { set xmax [expr {max($xmax, $x)}] }
        }
        if {[dict exists $port_tracks $net]} {
            rect metal2 0 [expr {$t - 0.15}] [expr {$xmax + 0.3}] [expr {$t + 0.15}]
            pin [dict get $port_tracks $net] metal2 0 [expr {$t - 0.15}] 0.4 [expr {$t + 0.15}]
        }
        if {[lsearch $::spine_nets $net] >= 0} {
            spine_line $net 2 [expr {$xmin - 0.3}] [expr {$t - 0.15}] [expr {$t + 0.15}]
        } elseif {![dict exists $port_tracks $net]} {
            rect metal2 [expr {$xmin - 0.3}] [expr {$t - 0.15}] [expr {$xmax + 0.3}] [expr {$t + 0.15}]
        }
    }

    # Substrate tie rail (VSS) under the nmos row
    rect ptap $x0 $y0 $x1 [expr {$y0 + 1.0}]
    rect ptapc [expr {$x0 + 0.2}] [expr {$y0 + 0.3}] [expr {$x1 - 0.2}] [expr {$y0 + 0.7}]
    rect metal1 [expr {$x0 + 0.1}] [expr {$y0 + 0.2}] [expr {$x1 - 0.1}] [expr {$y0 + 0.8}]
    stack [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y0 + 0.7}] 1 3
    spine_line VSS 3 $x0 $y0 [expr {$y0 + 1.0}]

    # Well tie rail over the pmos row
    rect nwell [expr {$x0 - 0.3}] $pbottom [expr {$x1 + 0.3}] [expr {$rail_y + 1.4}]
    rect ntap $x0 $rail_y $x1 [expr {$rail_y + 1.0}]
    rect ntapc [expr {$x0 + 0.2}] [expr {$rail_y + 0.3}] [expr {$x1 - 0.2}] [expr {$rail_y + 0.7}]
    rect metal1 [expr {$x0 + 0.1}] [expr {$rail_y + 0.2}] [expr {$x1 - 0.1}] [expr {$rail_y + 0.8}]
    stack [expr {$x0 + 0.3}] [expr {$rail_y + 0.3}] [expr {$x1 - 0.3}] [expr {$rail_y + 0.7}] 1 3
    spine_line $prail 3 $x0 $rail_y [expr {$rail_y + 1.0}]

    return [list [expr {$rail_y + 1.4}] $x1]
}

# Floorplan

set port_tracks [dict create EN EN LG LG LP LP IREF IREF]
set bus_x0 31.0
set stack_x0 [expr {[spine_x CAPA] + 1.0}]
set stack_x1 [expr {$stack_x0 + 1.0}]
set column_x1 [expr {$stack_x1 + 0.5}]

set w1 [rf_width $m1_nf $m1_l]
set h1 [rf_height $m1_w]
set w2 [rf_width $m2_nf $m2_l]
set h2 [rf_height $m2_w]
set wb [rf_width $mb_nf $mb_l]
set cg_cell [cap_cell $cg_side]
set cex_cell [cap_cell $cex_side]
set cf_cell [cap_cell $cf_side]
set cd_cell [cap_cell $cd_side]

set cgc_x0 [expr {$column_x1 + 1.0}]
set a [expr {$cgc_x0 + $cg_cell + 6.5}]
set cy1 [expr {1.0 + max($cf_cell, $cex_cell) + 2.91 + $h1 / 2.0}]
set ring1_bottom [expr {$cy1 - $h1 / 2.0}]
set cy2 [expr {$cy1 + $h1 / 2.0 + 0.9 + $h2 / 2.0}]

# Cascode row: C, B and A groups from the left

set cascode_names {M2Ca M2Cb M2Cc M2Ba M2Bb M2Bc M2A}
for {set i 0} {$i < 7} {incr i} {
    set cx2($i) [expr {$a + ($i + 0.5) * $w2}]
    rf_place xcascode_[lindex $cascode_names $i] $m2_w $m2_l $m2_nf $cx2($i) $cy2
    rf_taps $m2_nf $m2_l $m2_w $cx2($i) $cy2 1 lower
    rf_taps $m2_nf $m2_l $m2_w $cx2($i) $cy2 0 upper
}
set row2_x1 [expr {$a + 7 * $w2}]
set bar2 [expr {$m2_nf * ($m2_l + 0.38) / 2.0}]
set top2 [expr {$cy2 + $m2_w / 2.0 + 0.12}]
set bottom2 [expr {$cy2 - $m2_w / 2.0 - 0.12}]
set ring2_top [expr {$cy2 + $h2 / 2.0}]
set ring2_bottom [expr {$cy2 - $h2 / 2.0}]

# Input row: dummy, MB2, MB, then M1a to M1d. The dummy sits in the gap before the
# cascode row's start, so MB and M1 keep their places.

set dummy_cx [expr {$a - $wb / 2.0}]
set mb2_cx [expr {$a + $wb / 2.0}]
set mb_cx [expr {$a + 1.5 * $wb}]
rf_place xbias_MB_dummy $mb_w $mb_l $mb_nf $dummy_cx $cy1
rf_place xbias_MB2 $mb_w $mb_l $mb_nf $mb2_cx $cy1
rf_place xbias_MB $mb_w $mb_l $mb_nf $mb_cx $cy1
set m1_x0 [expr {$a + 2 * $wb + 0.6}]
set m1_names {M1a M1b M1c M1d}
for {set i 0} {$i < 4} {incr i} {
    set cx1($i) [expr {$m1_x0 + ($i + 0.5) * $w1}]
    rf_place xcascode_[lindex $m1_names $i] $m1_w $m1_l $m1_nf $cx1($i) $cy1
    rf_taps $m1_nf $m1_l $m1_w $cx1($i) $cy1 1 lower
    rf_taps $m1_nf $m1_l $m1_w $cx1($i) $cy1 0 upper
}
set m1_x1 [expr {$m1_x0 + 4 * $w1}]
set bar1 [expr {$m1_nf * ($m1_l + 0.38) / 2.0}]
set ring1_top [expr {$cy1 + $h1 / 2.0}]

# S and X straps
rect metal3 [expr {$m1_x0 + 0.3}] [expr {$ring1_bottom - 2.11}] [expr {$m1_x1 - 0.3}] [expr {$cy1 - 0.35}]
rect metal3 [expr {$m1_x0 + 0.3}] [expr {$cy1 + 0.35}] [expr {$m1_x1 - 0.3}] [expr {$cy2 - 0.35}]
rect metal3 [expr {$a + 0.3}] [expr {$cy2 - $m2_w / 2.0 + 0.1}] [expr {$row2_x1 - 0.3}] [expr {$cy2 - 0.35}]

# X down the right side to Cf
set xdrop_x0 [expr {$m1_x1 + 0.45}]
set xdrop_x1 [expr {$xdrop_x0 + 3.0}]
rect metal3 $xdrop_x0 [expr {$ring1_bottom - 2.11}] $xdrop_x1 [expr {$cy2 - 0.35}]

# D over the A and B groups, VDD over the C group
set split_x [expr {$a + 3 * $w2}]
set d_x0 [expr {$split_x + 0.4}]
rect metal3 $d_x0 [expr {$cy2 + 0.35}] [expr {$row2_x1 - 0.3}] [expr {$cy2 + $m2_w / 2.0 - 0.1}]
rect metal3 [expr {$a + 0.3}] [expr {$cy2 + 0.35}] [expr {$split_x - 0.4}] [expr {$cy2 + $m2_w / 2.0 - 0.1}]

# Gate strap of M1 under the row, and the G line to the bias
rect metal2 [expr {$cx1(0) - $bar1}] [expr {$ring1_bottom - 2.11}] [expr {$cx1(3) + $bar1}] [expr {$cy1 - $m1_w / 2.0 - 0.12}]
rect metal2 [expr {$a + 0.6}] [expr {$ring1_bottom - 2.11}] [expr {$cx1(0)}] [expr {$ring1_bottom + 0.09}]
set g_line [list [expr {$ring1_bottom - 1.51}] [expr {$ring1_bottom - 0.91}]]
rect metal2 $stack_x0 [lindex $g_line 0] [expr {$a + 0.8}] [lindex $g_line 1]
set g_stack_x0 [expr {$a + 1.0}]
set g_stack_x1 [expr {$a + 4.0}]
stack $g_stack_x0 [expr {$ring1_bottom - 1.91}] $g_stack_x1 [expr {$ring1_bottom - 0.11}] 2 6

# Ties between the guard rings
# Short links only: a wide piece on a guard ring would sit 0.185 um from the gate ring (M1.e)
for {set i 0} {$i <= 4} {incr i} {
    set x [expr {$m1_x0 + $i * $w1}]
    rect metal1 [expr {$x - 0.15}] $ring1_top [expr {$x + 0.15}] $ring2_bottom
}
rect metal1 [expr {$a + 2 * $wb - 0.08}] [expr {$cy1 - 0.4}] [expr {$m1_x0 + 0.08}] [expr {$cy1 + 0.4}]

# MB: drain and gate to VB, source to the ring
set mb_drain [expr {$mb_cx - ($mb_l + 0.38) / 2.0}]
set mb_source [expr {$mb_cx + ($mb_l + 0.38) / 2.0}]
set mb_top [expr {$cy1 + $mb_w / 2.0 + 0.12}]
rect metal2 [expr {$mb_drain - 0.2}] [expr {$mb_top}] [expr {$mb_cx + 0.2}] [expr {$mb_top + 0.55}]
rect via2 [expr {$mb_drain - 0.1}] [expr {$cy1 + 0.1}] [expr {$mb_drain + 0.1}] [expr {$cy1 + $mb_w / 2.0 - 0.2}]
rect via2 [expr {$mb_drain - 0.1}] [expr {$mb_top + 0.25}] [expr {$mb_drain + 0.1}] [expr {$mb_top + 0.5}]
rect metal3 [expr {$mb_drain - 0.16}] [expr {$cy1 + 0.05}] [expr {$mb_drain + 0.16}] [expr {$mb_top + 0.55}]
rect metal3 [expr {$stack_x0}] [expr {$mb_top + 0.2}] [expr {$mb_drain + 0.16}] [expr {$mb_top + 0.8}]
set vb_line [list [expr {$mb_top + 0.2}] [expr {$mb_top + 0.8}]]
rect metal2 [expr {$mb_source - 0.1}] [expr {$cy1 - 0.3}] [expr {$m1_x0 - 0.1}] [expr {$cy1 + 0.3}]
rect via1 [expr {$m1_x0 - 0.5}] [expr {$cy1 - 0.2}] [expr {$m1_x0 - 0.2}] [expr {$cy1 + 0.2}]

# The single gate contact of MB is too small a Metal2 island by itself (M2.d)
rect metal2 [expr {$mb_cx - 0.3}] [expr {$cy1 - $mb_w / 2.0 - 0.55}] [expr {$mb_cx + 0.3}] [expr {$cy1 - $mb_w / 2.0 - 0.12}]

# MB2: drain and gate to VB as in MB, source down to the SLP line under the row
set mb2_drain [expr {$mb2_cx - ($mb_l + 0.38) / 2.0}]
set mb2_source [expr {$mb2_cx + ($mb_l + 0.38) / 2.0}]
rect metal2 [expr {$mb2_drain - 0.2}] [expr {$mb_top}] [expr {$mb2_cx + 0.2}] [expr {$mb_top + 0.55}]
rect via2 [expr {$mb2_drain - 0.1}] [expr {$cy1 + 0.1}] [expr {$mb2_drain + 0.1}] [expr {$cy1 + $mb_w / 2.0 - 0.2}]
rect via2 [expr {$mb2_drain - 0.1}] [expr {$mb_top + 0.25}] [expr {$mb2_drain + 0.1}] [expr {$mb_top + 0.5}]
rect metal3 [expr {$mb2_drain - 0.16}] [expr {$cy1 + 0.05}] [expr {$mb2_drain + 0.16}] [expr {$mb_top + 0.55}]
rect metal2 [expr {$mb2_cx - 0.3}] [expr {$cy1 - $mb_w / 2.0 - 0.55}] [expr {$mb2_cx + 0.3}] [expr {$cy1 - $mb_w / 2.0 - 0.12}]
set slp_line [list [expr {$ring1_bottom + 1.0}] [expr {$ring1_bottom + 1.6}]]
rect via2 [expr {$mb2_source - 0.1}] [expr {$cy1 - $mb_w / 2.0 + 0.2}] [expr {$mb2_source + 0.1}] [expr {$cy1 - 0.45}]
rect metal3 [expr {$mb2_source - 0.16}] [lindex $slp_line 0] [expr {$mb2_source + 0.16}] [expr {$cy1 - 0.39}]
rect metal3 $stack_x0 [lindex $slp_line 0] [expr {$mb2_source + 0.16}] [lindex $slp_line 1]

# Dummy: every terminal to VSS and on to the column
set mb_pitch [expr {$mb_l + 0.38}]
rect metal2 [expr {$dummy_cx - $mb_pitch / 2.0 - 0.1}] [expr {$cy1 - $mb_w / 2.0 - 0.32}] \
    [expr {$dummy_cx + $mb_pitch / 2.0 + 0.1}] [expr {$cy1 + $mb_w / 2.0 + 0.32}]
rect metal2 $stack_x0 [expr {$cy1 - 0.4}] [expr {$dummy_cx}] [expr {$cy1 + 0.4}]
set dummy_x0 [expr {$a - $wb}]
rect metal1 [expr {$dummy_x0 - 0.7}] [expr {$cy1 - 0.4}] [expr {$dummy_x0 + 0.08}] [expr {$cy1 + 0.4}]
rect via1 [expr {$dummy_x0 - 0.6}] [expr {$cy1 - 0.3}] [expr {$dummy_x0 - 0.2}] [expr {$cy1 + 0.3}]

# Cascode gate straps: C and A below the row, B above it
rect metal2 [expr {$cx2(0) - $bar2}] [expr {$cy2 - $h2 / 2.0 - 0.6}] [expr {$cx2(2) + $bar2}] $bottom2
rect metal2 [expr {$cx2(6) - $bar2}] [expr {$cy2 - $h2 / 2.0 - 0.6}] [expr {$a + 7 * $w2 + 2.7}] $bottom2
rect metal2 [expr {$cx2(3) - $bar2}] $top2 [expr {$cx2(5) + $bar2}] [expr {$ring2_top + 2.01}]
set cgc_line [list [expr {$cy2 - $h2 / 2.0 - 0.6}] [expr {$cy2 - $h2 / 2.0 - 0.0}]]
set cgb_line [list [expr {$ring2_top + 1.51}] [expr {$ring2_top + 2.01}]]

# Gate caps, each against its own group
set cgc_y1 [expr {$ring2_top + 0.15}]
place xmode_Cgc cap_cmim [list w $cg_side l $cg_side] $cgc_x0 [expr {$cgc_y1 - $cg_cell}]
# Rgc, turned, in the gap between Cgc and the rows: the left head to Cgc, the right head to
# the C strap. The driver line (CAPC) ends on the left head.
set cgc_x1 [expr {$cgc_x0 + $cg_cell}]
lassign [damping_bar xmode_Rgc [expr {$cgc_x1 + 2.6}] [expr {$cy2 - 9.21}] 1] rgc_x0 rgc_y0 rgc_x1 rgc_y1 rgc_cap rgc_gate
rect metal2 $stack_x0 [lindex $cgc_line 0] [expr {$rgc_cap + 0.16}] [lindex $cgc_line 1]
rect metal2 [expr {$rgc_gate - 0.16}] [expr {$cy2 - $h2 / 2.0 - 0.6}] [expr {$cx2(0)}] [expr {$cy2 - $h2 / 2.0 + 0.4}]
stack [expr {$cgc_x1 + 1.0}] [expr {$cy2 - 4.21}] [expr {$cgc_x1 + 1.9}] [expr {$cy2 - 0.71}] 2 6
rect metal2 [expr {$cgc_x1 + 0.94}] [expr {$cy2 - 4.27}] [expr {$rgc_cap + 0.16}] [expr {$cy2 - 0.65}]
rect metal6 [expr {$cgc_x1 - 3.0}] [expr {$cy2 - 4.61}] [expr {$cgc_x1 + 2.3}] [expr {$cy2 - 0.31}]
# ring to the rows' guard ring
rect metal1 [expr {$rgc_x1 - 0.08}] [expr {$cy2 - 2.91}] [expr {$a + 0.08}] [expr {$cy2 - 2.31}]

set cga_x0 [expr {$row2_x1 + 3.4}]
set cga_y0 [expr {$cy2 - 3.0}]
place xmode_Cga cap_cmim [list w $cg_side l $cg_side] $cga_x0 $cga_y0
# Rga, turned, right of the cascode row under the VSS pad: the left head on the A strap,
# the right head up to Cga, which the driver line (CAPA) reaches over the top
lassign [damping_bar xmode_Rga [expr {$row2_x1 + 1.5}] [expr {$cy2 - 14.71}] 1] rga_x0 rga_y0 rga_x1 rga_y1 rga_gate rga_cap
stack [expr {$row2_x1 + 4.6}] [expr {$cy2 - 13.21}] [expr {$row2_x1 + 5.5}] [expr {$cy2 - 10.21}] 2 6
rect metal2 [expr {$rga_cap - 0.16}] [expr {$cy2 - 13.27}] [expr {$row2_x1 + 4.54}] [expr {$cy2 - 10.15}]
rect metal6 [expr {$row2_x1 + 4.2}] [expr {$cy2 - 13.61}] [expr {$cga_x0 + 3.0}] [expr {$cga_y0 + 3.0}]
# ring to the VSS pad above
rect metal1 [expr {$rga_x0 - 0.08}] [expr {$rga_y1 - 0.1}] [expr {$row2_x1 + 2.6}] [expr {$cy2 - 2.3}]

set cgb_y0 [expr {$ring2_top + 5.81}]
set cgb_x1 [expr {$split_x + 3 * $w2 - 0.3}]
place xmode_Cgb cap_cmim [list w $cg_side l $cg_side] [expr {$cgb_x1 - $cg_cell}] $cgb_y0
# Rgb, upright, between the B strap and the raised Cgb: the lower head on the strap, the
# upper head up to Cgb and to the driver line (CAPB), which climbs on Metal3 before the strap
lassign [damping_bar xmode_Rgb [expr {$cx2(4) - 5.56}] [expr {$ring2_top + 2.6}] 0] rgb_x0 rgb_y0 rgb_x1 rgb_y1 rgb_gate rgb_cap
rect metal2 [expr {$cx2(4) - 3.0}] [expr {$ring2_top + 1.5}] [expr {$cx2(4) + 3.0}] [expr {$rgb_gate + 0.16}]
stack [expr {$cx2(4) - 4.0}] [expr {$rgb_cap}] [expr {$cx2(4) + 4.0}] [expr {$rgb_cap + 0.9}] 2 6
rect metal6 [expr {$cx2(4) - 4.4}] [expr {$rgb_cap - 0.4}] [expr {$cx2(4) + 4.4}] [expr {$cgb_y0 + 3.0}]
# ring to the bottom-plate link at cx2(2)
rect metal1 [expr {$rgb_x0 - 0.8}] [expr {$rgb_y0 + 0.2}] [expr {$rgb_x0 + 0.08}] [expr {$rgb_y0 + 1.1}]
stack [expr {$rgb_x0 - 0.7}] [expr {$rgb_y0 + 0.3}] [expr {$rgb_x0 - 0.25}] [expr {$rgb_y0 + 1.0}] 1 5
rect metal5 [expr {$cx2(2)}] [expr {$rgb_y0 + 0.24}] [expr {$rgb_x0 - 0.19}] [expr {$rgb_y0 + 1.06}]
# driver line: Metal2 stops short of the strap, Metal3 climbs to the upper head's stack
set cgb_jog [expr {$rgb_x0 - 1.6}]
rect metal2 $stack_x0 [lindex $cgb_line 0] [expr {$cgb_jog + 0.16}] [lindex $cgb_line 1]
rect via2 [expr {$cgb_jog - 0.1}] [expr {[lindex $cgb_line 0] + 0.15}] [expr {$cgb_jog + 0.1}] [expr {[lindex $cgb_line 1] - 0.15}]
rect metal3 [expr {$cgb_jog - 0.16}] [expr {[lindex $cgb_line 0] + 0.09}] [expr {$cgb_jog + 0.16}] [expr {$rgb_cap + 0.96}]
rect metal3 [expr {$cgb_jog - 0.16}] [expr {$rgb_cap + 0.3}] [expr {$cx2(4) - 3.9}] [expr {$rgb_cap + 0.96}]

# Cap bottom plates to the guard rings
foreach i {0 2} {
    rect metal1 [expr {$cx2($i) - 0.4}] $ring2_top [expr {$cx2($i) + 0.4}] [expr {$ring2_top + 0.51}]
    stack [expr {$cx2($i) - 0.8}] [expr {$ring2_top + 0.41}] [expr {$cx2($i) + 0.8}] [expr {$ring2_top + 1.01}] 1 5
    rect metal5 [expr {$cx2($i) - 0.86}] [expr {$ring2_top + 0.15}] [expr {$cx2($i) + 0.86}] [expr {$cgb_y0 + 1.0}]
}
set vss_pad [list [expr {$row2_x1 + 0.6}] [expr {$cy2 - 2.6}] [expr {$row2_x1 + 2.6}] [expr {$cy2 + 4.0}]]
rect metal1 [lindex $vss_pad 0] [lindex $vss_pad 1] [lindex $vss_pad 2] [lindex $vss_pad 3]
rect metal1 $row2_x1 [expr {$cy2 - 0.3}] [lindex $vss_pad 0] [expr {$cy2 + 0.3}]
rect ptap [lindex $vss_pad 0] [lindex $vss_pad 1] [lindex $vss_pad 2] [lindex $vss_pad 3]
rect ptapc [expr {[lindex $vss_pad 0] + 0.3}] [expr {[lindex $vss_pad 1] + 0.3}] \
    [expr {[lindex $vss_pad 2] - 0.3}] [expr {[lindex $vss_pad 3] - 0.3}]
stack [expr {[lindex $vss_pad 0] + 0.3}] [expr {[lindex $vss_pad 1] + 0.3}] \
    [expr {[lindex $vss_pad 2] - 0.3}] [expr {[lindex $vss_pad 3] - 0.3}] 1 5
rect metal5 [lindex $vss_pad 0] [lindex $vss_pad 1] [expr {$cga_x0 + 1.0}] [lindex $vss_pad 3]

# D leaves at the top between Cgb and Cga
set cgb_y1 [expr {$cgb_y0 + $cg_cell}]
set cga_line [list [expr {$cgb_y1 + 1.0}] [expr {$cgb_y1 + 2.8}]]
set top_y [expr {$cgb_y1 + 3.0}]
set d_channel_x0 [expr {$cx2(6) - $bar2 - 0.1}]
set d_channel_x1 [expr {$row2_x1 - 0.3}]
rect metal3 $d_channel_x0 [expr {$cy2 + 0.35}] $d_channel_x1 $top_y
rect metal4 $d_channel_x0 [expr {$cy2 + 0.35}] $d_channel_x1 $top_y
rect via3 [expr {$d_channel_x0 + 0.3}] [expr {$cy2 + 0.6}] [expr {$d_channel_x1 - 0.3}] [expr {$top_y - 0.3}]

# VDD from the C group to the column
rect metal3 $stack_x0 [expr {$cy2 + 0.35}] [expr {$split_x - 0.4}] [expr {$cy2 + $m2_w / 2.0 - 0.1}]
set vdd_line [list [expr {$cy2 + 0.35}] [expr {$cy2 + $m2_w / 2.0 - 0.1}]]

# Cex under M1, Cf under the X drop
set cex_x0 [expr {($m1_x0 + $m1_x1 - $cex_cell) / 2.0}]
set cex_y1 [expr {$ring1_bottom - 2.71}]
place xcascode_Cex cap_cmim [list w $cex_side l $cex_side] $cex_x0 [expr {$cex_y1 - $cex_cell}]
stack [expr {$cex_x0 + 0.8}] [expr {$ring1_bottom - 1.91}] [expr {$cex_x0 + $cex_cell - 0.8}] [expr {$ring1_bottom - 0.51}] 3 5
rect metal5 [expr {$cex_x0 + 0.8}] [expr {$cex_y1 - 1.0}] [expr {$cex_x0 + $cex_cell - 0.8}] [expr {$ring1_bottom - 0.41}]
rect metal3 $cex_x0 0 [expr {$cex_x0 + $cex_cell}] [expr {$ring1_bottom - 1.91}]
pin S metal3 $cex_x0 0 [expr {$cex_x0 + $cex_cell}] 0.5
rect metal6 [expr {$a + 0.6}] 0 [expr {$a + 4.4}] [expr {$ring1_bottom + 0.29}]
rect metal6 [expr {$a + 0.6}] [expr {$cex_y1 - $cex_cell / 2.0 - 1.0}] [expr {$cex_x0 + 3.0}] [expr {$cex_y1 - $cex_cell / 2.0 + 1.0}]
pin G metal6 [expr {$a + 0.6}] 0 [expr {$a + 4.4}] 0.5

set cf_x0 [expr {$cex_x0 + $cex_cell + 1.6}]
set cf_y1 [expr {$ring1_bottom - 2.91}]
place xcascode_Cf cap_cmim [list w $cf_side l $cf_side] $cf_x0 [expr {$cf_y1 - $cf_cell}]
stack [expr {$xdrop_x0 + 0.3}] [expr {$ring1_bottom - 1.91}] [expr {$xdrop_x1 - 0.3}] [expr {$ring1_bottom + 0.49}] 3 6
rect metal6 [expr {$xdrop_x0 - 0.1}] [expr {$cf_y1 - 3.0}] [expr {$xdrop_x1 + 0.1}] [expr {$ring1_bottom + 0.79}]
set nf_x [expr {$cf_x0 + $cf_cell - 4.0}]
rect metal5 $nf_x 0 [expr {$nf_x + 3.0}] [expr {$cf_y1 - $cf_cell + 1.0}]
pin NF metal5 $nf_x 0 [expr {$nf_x + 3.0}] 0.5

# One-shot delay and bias resistor above Cgc

set cd_x0 $cgc_x0
set cd_y0 [expr {$ring2_top + 4.41}]
place xoneshot_Cd cap_cmim [list w $cd_side l $cd_side] $cd_x0 $cd_y0
set end_line [list [expr {$ring2_top + 2.51}] [expr {$ring2_top + 2.91}]]
set dly_line [list [expr {$ring2_top + 3.31}] [expr {$ring2_top + 4.11}]]
rect metal3 $stack_x0 [lindex $dly_line 0] [expr {$cd_x0 + 4.0}] [lindex $dly_line 1]
stack [expr {$cd_x0 + 3.0}] [expr {$ring2_top + 3.37}] [expr {$cd_x0 + 4.0}] [expr {$ring2_top + 4.05}] 3 6
rect metal6 [expr {$cd_x0 + 2.6}] [expr {$ring2_top + 2.97}] [expr {$cd_x0 + 4.4}] [expr {$cd_y0 + 3.0}]
rect metal5 [expr {$cd_x0 + 8.0}] [expr {$cgc_y1 - 1.0}] [expr {$cd_x0 + 12.0}] [expr {$cd_y0 + 1.0}]

lassign [serpentine xoneshot_Rd $rd_w $rd_l $rd_segments [expr {$cd_x0 + $cd_cell + 1.0}] $cd_y0] \
    rd_x0 rd_y0 rd_x1 rd_y1 rd_first y_end rd_last y_dly
set rd_cy [expr {($rd_y0 + $rd_y1) / 2.0}]
stack [expr {$rd_first - 0.1}] [expr {$y_end - 0.1}] [expr {$rd_first + 0.1}] [expr {$y_end + 0.1}] 1 2
rect metal2 [expr {$rd_first - 0.16}] [lindex $end_line 0] [expr {$rd_first + 0.16}] [expr {$y_end + 0.16}]
rect metal2 $stack_x0 [lindex $end_line 0] [expr {$rd_first + 0.16}] [lindex $end_line 1]
stack [expr {$rd_last - 0.1}] [expr {$y_dly - 0.1}] [expr {$rd_last + 0.1}] [expr {$y_dly + 0.1}] 1 3
rect metal2 [expr {$rd_last - 0.2}] [expr {$y_dly - 0.2}] [expr {$rd_last + 0.2}] [expr {$y_dly + 0.2}]
rect metal3 [expr {$rd_last - 0.16}] [lindex $dly_line 0] [expr {$rd_last + 0.16}] [expr {$y_dly + 0.16}]
rect metal3 [expr {$cd_x0 + 4.0}] [lindex $dly_line 0] [expr {$rd_last + 0.16}] [lindex $dly_line 1]
rect metal1 [expr {$rd_x0 - 0.8}] [expr {$rd_cy - 1.5}] [expr {$rd_x0 + 0.08}] [expr {$rd_cy + 1.5}]
stack [expr {$rd_x0 - 0.7}] [expr {$rd_cy - 1.4}] [expr {$rd_x0 - 0.25}] [expr {$rd_cy + 1.4}] 1 5
rect metal5 [expr {$cd_x0 + $cd_cell - 1.0}] [expr {$rd_cy - 1.46}] [expr {$rd_x0 - 0.19}] [expr {$rd_cy + 1.46}]

set box [place xbias_Riso rhigh [list w $riso_w l $riso_l bar 0 vias 0] \
    [expr {$cd_x0 + 1.0}] [expr {$cd_y0 + $cd_cell + 1.0}]]
lassign $box ri_x0 ri_y0 ri_x1 ri_y1
set ri_cx [expr {($ri_x0 + $ri_x1) / 2.0}]
set ri_cy [expr {($ri_y0 + $ri_y1) / 2.0}]
set head [expr {$riso_l / 2.0 + 0.28}]
set riso_vb_line [list [expr {$ri_y1 + 0.6}] [expr {$ri_y1 + 1.1}]]
set riso_g_line [list [expr {$ri_y0 - 0.7}] [expr {$ri_y0 - 0.2}]]
stack [expr {$ri_cx - 0.1}] [expr {$ri_cy + $head - 0.1}] [expr {$ri_cx + 0.1}] [expr {$ri_cy + $head + 0.1}] 1 2
rect metal2 [expr {$ri_cx - 0.16}] [expr {$ri_cy + $head - 0.16}] [expr {$ri_cx + 0.16}] [lindex $riso_vb_line 1]
rect metal2 $stack_x0 [lindex $riso_vb_line 0] [expr {$ri_cx + 0.16}] [lindex $riso_vb_line 1]
stack [expr {$ri_cx - 0.1}] [expr {$ri_cy - $head - 0.1}] [expr {$ri_cx + 0.1}] [expr {$ri_cy - $head + 0.1}] 1 3
rect metal2 [expr {$ri_cx - 0.2}] [expr {$ri_cy - $head - 0.2}] [expr {$ri_cx + 0.2}] [expr {$ri_cy - $head + 0.2}]
rect metal3 [expr {$ri_cx - 0.16}] [lindex $riso_g_line 0] [expr {$ri_cx + 0.16}] [expr {$ri_cy - $head + 0.16}]
rect metal3 $stack_x0 [lindex $riso_g_line 0] [expr {$ri_cx + 0.16}] [lindex $riso_g_line 1]
rect metal1 [expr {$ri_x1 - 0.08}] [expr {$ri_cy - 1.2}] [expr {$ri_x1 + 0.8}] [expr {$ri_cy + 1.2}]
stack [expr {$ri_x1 + 0.25}] [expr {$ri_cy - 1.1}] [expr {$ri_x1 + 0.7}] [expr {$ri_cy + 1.1}] 1 5
rect metal5 [expr {$ri_x1 + 0.19}] [expr {$cd_y0 + $cd_cell - 1.0}] [expr {$ri_x1 + 0.76}] [expr {$ri_cy + 1.16}]

# Column of small MOS blocks

lassign [mos_block 1.0 1.0 VDD $mode_pmos $mode_nmos] top x1
if {$x1 > $bus_x0 - 0.5} { error "mode block reaches the bus" }
puts "mode block: top $top right $x1"
lassign [mos_block 1.0 [expr {$top + 1.0}] VDD $oneshot_pmos $oneshot_nmos] top x1
if {$x1 > $bus_x0 - 0.5} { error "one-shot block reaches the bus" }
puts "one-shot block: top $top right $x1"
lassign [mos_block 1.0 [expr {$top + 1.0}] VDD $boost_pmos $boost_nmos] top x1
if {$x1 > $bus_x0 - 0.5} { error "boost block reaches the bus" }
puts "boost block: top $top right $x1"
lassign [mos_block 1.0 [expr {$top + 1.0}] VB $bias_pmos $bias_nmos] top x1
if {$x1 > $bus_x0 - 0.5} { error "bias block reaches the bus" }
puts "bias block: top $top right $x1"

# Boost leg: an rfnmos with its gate strap below and the middle strip on G above, the
# outer strips to SL below, and the guard ring to VSS
set leg_w 4.0
set leg_l 0.35
set leg_nf 2
set leg_cx [expr {1.0 + [rf_width $leg_nf $leg_l] / 2.0 + 1.5}]
set leg_cy [expr {$top + 2.0 + [rf_height $leg_w] / 2.0}]
rf_place xbias_Mleg $leg_w $leg_l $leg_nf $leg_cx $leg_cy
rf_taps $leg_nf $leg_l $leg_w $leg_cx $leg_cy 1 upper
rf_taps $leg_nf $leg_l $leg_w $leg_cx $leg_cy 0 lower
set leg_bar [expr {$leg_nf * ($leg_l + 0.38) / 2.0}]
set leg_x0 [expr {$leg_cx - [rf_width $leg_nf $leg_l] / 2.0}]
set leg_x1 [expr {$leg_cx + [rf_width $leg_nf $leg_l] / 2.0}]
set leg_gate_y0 [expr {$leg_cy - $leg_w / 2.0 - 0.55}]
set leg_gate_y1 [expr {$leg_cy - $leg_w / 2.0 - 0.12}]
rect metal2 [expr {$leg_x0 - 1.0}] $leg_gate_y0 [expr {$leg_cx + $leg_bar}] $leg_gate_y1
rect via2 [expr {$leg_x0 - 0.9}] [expr {$leg_gate_y0 + 0.1}] [expr {$leg_x0 - 0.6}] [expr {$leg_gate_y1 - 0.1}]
rect metal3 [expr {$leg_x0 - 0.96}] [expr {$leg_gate_y0 + 0.04}] [expr {$leg_x0 - 0.54}] [expr {$leg_cy + 2.0}]
rect metal3 [expr {$leg_x0 - 0.96}] [expr {$leg_cy + 0.35}] [expr {$leg_cx + $leg_bar + 0.2}] [expr {$leg_cy + $leg_w / 2.0 - 0.1}]
rect metal3 [expr {$leg_cx - $leg_bar - 0.2}] [expr {$leg_cy - $leg_w / 2.0 + 0.1}] [expr {$leg_cx + $leg_bar + 0.2}] [expr {$leg_cy - 0.35}]
spine_line G 3 $leg_cx [expr {$leg_cy + 1.0}] [expr {$leg_cy + 1.6}]
spine_line SL 3 $leg_cx [expr {$leg_cy - 1.6}] [expr {$leg_cy - 1.0}]
rect metal1 [expr {$leg_x1 - 0.08}] [expr {$leg_cy - 0.4}] [expr {$leg_x1 + 0.6}] [expr {$leg_cy + 0.4}]
spine_line VSS 1 [expr {$leg_x1 + 0.5}] [expr {$leg_cy - 0.4}] [expr {$leg_cy + 0.4}]
set top [expr {$leg_cy + [rf_height $leg_w] / 2.0}]

# Short delay: Rd2 as eight bars in series beside Cd2
lassign [serpentine xoneshot_Rd2 0.5 96.0 8 2.0 [expr {$top + 2.5}]] \
    r2_x0 r2_y0 r2_x1 r2_y1 r2_first y_end r2_last y_dly
set r2_cy [expr {($r2_y0 + $r2_y1) / 2.0}]
stack [expr {$r2_first - 0.1}] [expr {$y_end - 0.1}] [expr {$r2_first + 0.1}] [expr {$y_end + 0.1}] 1 2
rect metal2 [expr {$r2_first - 0.16}] [expr {$r2_y0 - 1.0}] [expr {$r2_first + 0.16}] [expr {$y_end + 0.16}]
spine_line END 2 [expr {$r2_first - 0.16}] [expr {$r2_y0 - 1.0}] [expr {$r2_y0 - 0.5}]
stack [expr {$r2_last - 0.1}] [expr {$y_dly - 0.1}] [expr {$r2_last + 0.1}] [expr {$y_dly + 0.1}] 1 2
spine_line DLY2 2 $r2_last [expr {$y_dly - 0.16}] [expr {$y_dly + 0.16}]
rect metal1 [expr {$r2_x0 - 0.8}] [expr {$r2_cy - 1.5}] [expr {$r2_x0 + 0.08}] [expr {$r2_cy + 1.5}]
rect metal1 [expr {$r2_x0 - 0.8}] [expr {$r2_y0 - 2.0}] [expr {$r2_x0 + 0.08}] [expr {$r2_cy - 1.5}]
spine_line VSS 1 [expr {$r2_x0 - 0.7}] [expr {$r2_y0 - 2.0}] [expr {$r2_y0 - 1.4}]

set cd2_side 9.96
set cd2_x0 [expr {$r2_x1 + 2.0}]
set cd2_y0 [expr {$r2_cy - ([cap_cell $cd2_side] / 2.0)}]
place xoneshot_Cd2 cap_cmim [list w $cd2_side l $cd2_side] $cd2_x0 $cd2_y0
stack [expr {$cd2_x0 + 3.0}] [expr {$cd2_y0 - 1.04}] [expr {$cd2_x0 + 4.0}] [expr {$cd2_y0 - 0.36}] 3 6
rect metal6 [expr {$cd2_x0 + 2.6}] [expr {$cd2_y0 - 1.44}] [expr {$cd2_x0 + 4.4}] [expr {$cd2_y0 + 3.0}]
spine_line DLY2 3 [expr {$cd2_x0 + 3.5}] [expr {$cd2_y0 - 1.0}] [expr {$cd2_y0 - 0.4}]
rect metal5 [expr {$cd2_x0 + 6.0}] [expr {$cd2_y0 - 2.4}] [expr {$cd2_x0 + 9.0}] [expr {$cd2_y0 + 1.0}]
stack [expr {$cd2_x0 + 6.2}] [expr {$cd2_y0 - 2.2}] [expr {$cd2_x0 + 8.8}] [expr {$cd2_y0 - 1.6}] 3 5
spine_line VSS 3 [expr {$cd2_x0 + 7.0}] [expr {$cd2_y0 - 2.2}] [expr {$cd2_y0 - 1.6}]
set top [expr {max($r2_y1, $cd2_y0 + [cap_cell $cd2_side])}]

# LP gating, edge detector and switch. The pulse's reset devices sit in the mode block:
# here they lengthened BOOST by 0.7 ns through DLY2's longer spine beside ENB, and in the
# boost block DLY2's track picked up 3 fF from G's.
lassign [mos_block 1.0 [expr {$top + 1.0}] VDD $lp_pmos $lp_nmos] top x1
if {$x1 > $bus_x0 - 0.5} { error "LP block reaches the bus" }
puts "LP block: top $top right $x1"

# Edge delay: Rlp as four bars in series beside Clp
lassign [serpentine xoneshot_Rlp 0.5 40.0 4 2.0 [expr {$top + 2.5}]] \
    rl_x0 rl_y0 rl_x1 rl_y1 rl_first y_lpeb rl_last y_lpr
set rl_cy [expr {($rl_y0 + $rl_y1) / 2.0}]
stack [expr {$rl_first - 0.1}] [expr {$y_lpeb - 0.1}] [expr {$rl_first + 0.1}] [expr {$y_lpeb + 0.1}] 1 2
rect metal2 [expr {$rl_first - 0.16}] [expr {$rl_y0 - 1.0}] [expr {$rl_first + 0.16}] [expr {$y_lpeb + 0.16}]
spine_line LPEB 2 [expr {$rl_first - 0.16}] [expr {$rl_y0 - 1.0}] [expr {$rl_y0 - 0.5}]
stack [expr {$rl_last - 0.1}] [expr {$y_lpr - 0.1}] [expr {$rl_last + 0.1}] [expr {$y_lpr + 0.1}] 1 2
spine_line LPR 2 $rl_last [expr {$y_lpr - 0.16}] [expr {$y_lpr + 0.16}]
rect metal1 [expr {$rl_x0 - 0.8}] [expr {$rl_cy - 1.5}] [expr {$rl_x0 + 0.08}] [expr {$rl_cy + 1.5}]
rect metal1 [expr {$rl_x0 - 0.8}] [expr {$rl_y0 - 2.0}] [expr {$rl_x0 + 0.08}] [expr {$rl_cy - 1.5}]
spine_line VSS 1 [expr {$rl_x0 - 0.7}] [expr {$rl_y0 - 2.0}] [expr {$rl_y0 - 1.4}]

set clp_side 8.0
set clp_x0 [expr {$rl_x1 + 2.0}]
set clp_y0 [expr {$rl_cy - ([cap_cell $clp_side] / 2.0)}]
place xoneshot_Clp cap_cmim [list w $clp_side l $clp_side] $clp_x0 $clp_y0
stack [expr {$clp_x0 + 3.0}] [expr {$clp_y0 - 1.04}] [expr {$clp_x0 + 4.0}] [expr {$clp_y0 - 0.36}] 3 6
rect metal6 [expr {$clp_x0 + 2.6}] [expr {$clp_y0 - 1.44}] [expr {$clp_x0 + 4.4}] [expr {$clp_y0 + 3.0}]
spine_line LPR 3 [expr {$clp_x0 + 3.5}] [expr {$clp_y0 - 1.0}] [expr {$clp_y0 - 0.4}]
rect metal5 [expr {$clp_x0 + 5.0}] [expr {$clp_y0 - 2.4}] [expr {$clp_x0 + 7.0}] [expr {$clp_y0 + 1.0}]
stack [expr {$clp_x0 + 5.2}] [expr {$clp_y0 - 2.2}] [expr {$clp_x0 + 6.8}] [expr {$clp_y0 - 1.6}] 3 5
spine_line VSS 3 [expr {$clp_x0 + 6.0}] [expr {$clp_y0 - 2.2}] [expr {$clp_y0 - 1.6}]
set top [expr {max($rl_y1, $clp_y0 + [cap_cell $clp_side])}]
puts "column top $top"

# Lines from the RF side onto the spines, over Metal5 across the bus

foreach {net layer range} [list \
        G 2 $g_line VSS 2 [list [expr {$cy1 - 0.4}] [expr {$cy1 + 0.4}]] VB 3 $vb_line \
        CAPC 2 $cgc_line VDD 3 $vdd_line CAPB 2 $cgb_line END 2 $end_line DLY 3 $dly_line \
        VB 2 $riso_vb_line G 3 $riso_g_line SLP 3 $slp_line] {
    lassign $range y0 y1
    stack [expr {$stack_x0 + 0.1}] [expr {$y0 + 0.06}] [expr {$stack_x1 - 0.1}] [expr {$y1 - 0.06}] $layer 5
    spine_line $net 5 $stack_x1 $y0 $y1
}
set vss_line [list [expr {$cy1 - 0.8}] [expr {$cy1 + 0.8}]]
rect metal5 0 {*}[lrange $vss_line 0 0] [expr {$cgc_x0 + 1.0}] [lindex $vss_line 1]
spine_line VSS 5 $stack_x1 {*}$vss_line
pin VSS metal5 0 [lindex $vss_line 0] 0.4 [lindex $vss_line 1]
rect metal5 0 [lindex $vdd_line 0] $stack_x1 [lindex $vdd_line 1]
pin VDD metal5 0 [lindex $vdd_line 0] 0.4 [lindex $vdd_line 1]

# CAPA over the top to Cga
set xs [spine_x CAPA]
set yc [expr {([lindex $cga_line 0] + [lindex $cga_line 1]) / 2.0}]
spine_touch CAPA $yc
stack [expr {$xs - 0.2}] [expr {$yc - 0.4}] [expr {$xs + 0.6}] [expr {$yc + 0.4}] 4 6
rect metal6 [expr {$xs - 0.6}] [lindex $cga_line 0] [expr {$cga_x0 + 3.0}] [lindex $cga_line 1]
rect metal6 [expr {$cga_x0 + 1.0}] [expr {$cga_y0 + $cg_cell - 3.0}] [expr {$cga_x0 + 3.0}] [lindex $cga_line 1]

# Spines
dict for {net ys} $spine_reach {
    set xs [spine_x $net]
    rect metal4 [expr {$xs - 0.25}] [expr {[tcl::mathfunc::min {*}$ys] - 0.4}] \
        [expr {$xs + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
}

# D carried up to the top edge, so that the abstract's pin can be reached from
# above; the channel over the RF rows is empty
select top cell
units microns
set top_edge [lindex [box values] 3]
set d_strip_x0 [expr {($d_channel_x0 + $d_channel_x1) / 2.0 - 0.5}]
rect metal3 $d_strip_x0 [expr {$top_y - 0.5}] [expr {$d_strip_x0 + 1.0}] $top_edge
pin D metal3 $d_strip_x0 [expr {$top_edge - 0.5}] [expr {$d_strip_x0 + 1.0}] $top_edge

# Write

select top cell
gds write lna_core
quit -noprompt
