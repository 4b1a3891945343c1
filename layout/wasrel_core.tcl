# DEVICE SIZES
set mirror_unit_w     0.5     ;# one mirror unit finger, base and cascode
set mirror_base_l     1.0
set mirror_casc_l     0.3
set mirror_switch_w   0.3     ;# MSEL and MOFF
set mirror_switch_l   0.13
set mirror_pd_w       0.15    ;# MPDO
set mirror_pd_l       0.13

set charge_w          6.0     ;# MCHA, MCHB
set charge_nf         6
set charge_l          0.13
set discharge_w       2.88    ;# MDSA, MDSB: drains on contacts 0 and 2, tied to the gate strap
set discharge_nf      3
set discharge_l       0.13
set dummy_w           3.0     ;# MDMA, MDMB, half the charge switch
set dummy_nf          3
set park_switch_w     1.0     ;# MSWA, MSWB
set park_switch_l     0.13
set reset_w           2.0     ;# MRSA, MRSB
set reset_nf          2
set reset_l           0.13
set ramp_cap_side     23.15   ;# XCRA, XCRB, square

set comp_tail_w       40.0    ;# MT
set comp_tail_nf      20
set comp_tail2_w      20.0    ;# MT2
set comp_tail2_nf     10
set comp_tail_l       1.0
set comp_pair_w       40.0    ;# M1, M2, drawn as two-finger units in a common centroid
set comp_pair_nf      20
set comp_pair_l       0.25
set comp_load_w       0.5     ;# R1, R2, each drawn as two bars in series
set comp_load_l       25.0
set comp_gain_w       4.0     ;# M3, M4
set comp_gain_nf      2
set comp_gain_l       0.13
set comp_diode_w      1.0     ;# MN3, MN4, M7 and each finger of M5
set comp_sink_w       3.0     ;# M5
set comp_sink_nf      3
set comp_mirror_w     2.0     ;# M8, M6
set comp_stage_l      0.13    ;# MN3, MN4, M5 to M8
set comp_clamp_w      0.3     ;# MC1, MC2
set comp_clamp_l      0.13
set comp_inv_pw       3.0     ;# MI1P
set comp_inv_pnf      2
set comp_inv_nw       0.5     ;# MI1N
set comp_inv_l        0.13

# FLOORPLAN
set axis 30.0
set core_width 60.0

# DRAWING HELPERS
# Coordinates are in um on the 5 nm grid. Every via is one cut with 0.3 um pads on both metals.
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [grid [expr {min($x1, $x2)}]]
    set right [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top [grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc pad {layer x y {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

set via_metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}

proc via {cut x y} {
    global via_metals
    foreach metal [dict get $via_metals $cut] {
        pad $metal $x $y
    }
    pad $cut $x $y 0.1
}

# via from metal1 up to metal N (2 to 5); the metals in between get 0.5 um pads (minimum area) along h or v
proc stack {x y top {along h}} {
    for {set level 1} {$level < $top} {incr level} {
        via via$level $x $y
    }
    for {set level 2} {$level <= $top} {incr level} {
        if {$along eq "h"} {
            hwire metal$level [expr {$x - 0.25}] [expr {$x + 0.25}] $y
        } else {
            vwire metal$level $x [expr {$y - 0.25}] [expr {$y + 0.25}]
        }
    }
}

proc hwire {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc tag {name layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}

# n-well and substrate ties: the diffusion, its contacts and the metal1 over them
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        rect nsd $x1 $y1 $x2 $y2
    } else {
        rect psd $x1 $y1 $x2 $y2
    }
    # contacts are set on a global grid, so a long strip needs more than the minimum end margin
    set inset [expr {max($x2 - $x1, $y2 - $y1) > 1.0 ? 0.12 : 0.07}]
    rect [expr {$kind eq "n" ? "nsc" : "psc"}] [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect metal1 [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

# KIT DEVICES
# Each distinct device is generated once and placed by its own origin. A MOS is placed by the centre of
# its diffusion, with its gate contacts on one side (s below, n above) strapped in metal1.
set generated [dict create]

proc generate {key generator params} {
    global generated
    if {![dict exists $generated $key]} {
        set scratch generated[dict size $generated]
        box values 0 0 0 0
        magic::gencell $generator $scratch {*}$params
        select cell $scratch
        set definition [instance list celldef]
        delete
        # The generator names cells by a short hash that can repeat for other parameters, and would then
        # paint into the earlier cell. Each generated cell is renamed so that the next one starts afresh.
        set unique wasrel_core_device[dict size $generated]
        cellname rename $definition $unique
        dict set generated $key $unique
    }
    return [dict get $generated $key]
}

proc place {definition name x y {orientation ""}} {
    getcell $definition {*}$orientation child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

proc mos {name kind w l nf side x y} {
    if {$side eq "s"} {
        set contacts {topc 0 botc 1}
    } else {
        set contacts {topc 1 botc 0}
    }
    set definition [generate "$kind $w $l $nf $side" sg13g2::sg13_lv_$kind \
        [list w $w l $l nf $nf guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 {*}$contacts]]
    set offset [expr {$w < 0.3 ? 0.135 : 0.095}]
    if {$side eq "n"} {
        set offset [expr {-$offset}]
    }
    place $definition $name $x [expr {$y - $offset}]
}

proc finger_pitch {w l} {
    return [expr {$w < 0.3 ? $l + 0.44 : $l + 0.38}]
}

# x of source or drain contact k (0 to nf) of a MOS centred at x
proc sd_x {x w l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * [finger_pitch $w $l]}]
}

# x of the gate contact of finger k (0 to nf - 1)
proc gate_x {x w l nf k} {
    return [expr {$x + ($k + 0.5 - $nf / 2.0) * [finger_pitch $w $l]}]
}

# y of the gate contact row
proc gate_y {y w side} {
    set reach [expr {$w < 0.3 ? 0.37 : $w / 2.0 + 0.22}]
    return [expr {$side eq "s" ? $y - $reach : $y + $reach}]
}

# TRACKS
# A track is a metal2 row at a given y. Segments are gathered per track and net and painted once, so
# that two nets sharing a track are checked for spacing before anything is written.
set segments [dict create]
set track_y [dict create]

proc on_track {track net x} {
    global segments
    dict lappend segments [list $track $net] $x
}

proc paint_tracks {} {
    global segments track_y
    set spans [dict create]
    dict for {key xs} $segments {
        lassign $key track net
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        if {$right - $left < 0.5} {
            set middle [expr {($left + $right) / 2.0}]
            set left [expr {$middle - 0.25}]
            set right [expr {$middle + 0.25}]
        }
        dict lappend spans $track [list $left $right $net]
        hwire metal2 $left $right [dict get $track_y $track]
    }
    dict for {track list} $spans {
        set sorted [lsort -real -index 0 $list]
        for {set i 1} {$i < [llength $sorted]} {incr i} {
            lassign [lindex $sorted [expr {$i - 1}]] l1 r1 n1
            lassign [lindex $sorted $i] l2 r2 n2
            if {$l2 < $r1 + 0.21} {
                error "track $track: $n1 and $n2 are closer than 0.21 um"
            }
        }
    }
}

# VERTICAL METAL3
# Each net that leaves a bank has one metal3 column; a landing puts a via2 on the net's track there.
set column_x [dict create]
set column_y [dict create]

proc reach {net y} {
    global column_y
    dict lappend column_y $net $y
}

# a column may carry a net under another name (two vdd columns)
proc land {column track {net ""}} {
    global column_x track_y
    if {$net eq ""} {
        set net $column
    }
    set x [dict get $column_x $column]
    set y [dict get $track_y $track]
    on_track $track $net $x
    via via2 $x $y
    reach $column $y
}

proc paint_columns {} {
    global column_x column_y
    dict for {net ys} $column_y {
        set x [dict get $column_x $net]
        vwire metal3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    }
}

# MIRROR ARRAY
# Five banks, each a row of base pairs (gate contacts below, sharing their vdd sources) under a row of
# cascode pairs (gate contacts above). Every column is one pair of unit fingers of one net, branch a
# and b alternate, and each row ends in dummies tied to vdd. Between the two rows run the metal2
# tracks: vdd, the two mid nets, ia and ib; the cascode gate tracks of the legs run above.
set base_pitch [finger_pitch $mirror_unit_w $mirror_base_l]
set casc_pitch [finger_pitch $mirror_unit_w $mirror_casc_l]
set column_pitch [expr {2 * $base_pitch}]
set bank_pitch 4.3
set track_offsets {vdd 0.0 mid_a 0.52 out_a 1.04 mid_b 1.56 out_b 2.08 gate_a 2.63 gate_b 3.15}
set casc_offset 2.08
set leg0_gap 0.51    ;# contact to contact across the diffusion break beside the leg-0 pair

proc alternate {group count first} {
    set sides [expr {$first eq "a" ? {a b} : {b a}}]
    set columns {}
    for {set i 0} {$i < $count} {incr i} {
        lappend columns [list $group [lindex $sides [expr {$i % 2}]]]
    }
    return $columns
}

set banks [list \
    [alternate base 18 a] \
    [alternate base 18 b] \
    [alternate base 18 a] \
    [concat [alternate leg4 16 b] [alternate base 2 b]] \
    [concat [alternate leg3 8 a] [alternate leg1 2 a] [alternate leg2 4 a] [alternate base 4 a]]]

proc mid_net {group side} {
    return "n${group}_$side"
}

proc gate_net {group side} {
    return [expr {$group eq "base" ? "vbpc" : "c${group}_$side"}]
}

proc out_net {side} {
    return [expr {$side eq "a" ? "ia" : "ib"}]
}

# column centres; the last bank leaves room at the axis for the two single leg-0 fingers
proc column_centres {bank} {
    global axis column_pitch base_pitch leg0_gap
    set xs {}
    for {set k 0} {$k < 18} {incr k} {
        if {$bank < 4} {
            lappend xs [expr {$axis + ($k - 8.5) * $column_pitch}]
        } elseif {$k < 9} {
            lappend xs [expr {$axis - 2 * $base_pitch - $leg0_gap - (8 - $k) * $column_pitch}]
        } else {
            lappend xs [expr {$axis + 2 * $base_pitch + $leg0_gap + ($k - 9) * $column_pitch}]
        }
    }
    return $xs
}

proc mirror_bank {bank yb} {
    global banks mirror_unit_w mirror_base_l mirror_casc_l base_pitch casc_pitch column_pitch
    global track_offsets track_y casc_offset axis
    set w $mirror_unit_w
    set yc [expr {$yb + $casc_offset}]
    foreach {name offset} $track_offsets {
        dict set track_y b$bank.$name [expr {$yb + $offset}]
    }
    set xs [column_centres $bank]
    set columns [lindex $banks $bank]
    set base_gate_y [gate_y $yb $w s]
    set casc_gate_y [gate_y $yc $w n]

    # unit columns
    set ties {}
    foreach x $xs column $columns k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17} {
        lassign $column group side
        mos mb${bank}_$k pmos $w $mirror_base_l 2 s $x $yb
        mos mc${bank}_$k pmos $w $mirror_casc_l 2 n $x $yc
        set mid [mid_net $group $side]
        set mid_y [dict get $track_y b$bank.mid_$side]
        vwire metal1 $x [expr {$yb - 0.18}] $mid_y 0.26
        via via1 $x $mid_y
        on_track b$bank.mid_$side $mid $x
        foreach dx [list [expr {-$casc_pitch}] $casc_pitch] {
            vwire metal1 [expr {$x + $dx}] $mid_y [expr {$yc + 0.18}] 0.26
            via via1 [expr {$x + $dx}] $mid_y
            on_track b$bank.mid_$side $mid [expr {$x + $dx}]
        }
        set out_y [dict get $track_y b$bank.out_$side]
        vwire metal1 $x $out_y [expr {$yc + 0.18}] 0.26
        via via1 $x $out_y
        on_track b$bank.out_$side [out_net $side] $x
        foreach dx [list [expr {-$base_pitch}] $base_pitch] {
            via via1 [expr {$x + $dx}] $yb
            on_track b$bank.vdd vdd [expr {$x + $dx}]
        }
        set gate_track b$bank.gate_$side
        set gate_track_y [dict get $track_y $gate_track]
        if {$side eq "b"} {
            vwire metal1 $x [expr {$casc_gate_y - 0.08}] $gate_track_y 0.26
        }
        via via1 $x $gate_track_y
        on_track $gate_track [gate_net $group $side] $x
        if {$bank < 4 || $k != 9} {
            lappend ties [expr {$x - $base_pitch}]
        }
        if {$k == 17} {
            lappend ties [expr {$x + $base_pitch}]
        }
    }

    # the two single leg-0 fingers at the axis: base pair with its vdd source in the middle, two cascodes
    if {$bank == 4} {
        mos mb${bank}_leg0 pmos $w $mirror_base_l 2 s $axis $yb
        hwire metal1 [lindex $xs 8] [lindex $xs 9] $base_gate_y 0.16
        via via1 $axis $yb
        on_track b$bank.vdd vdd $axis
        lappend ties $axis
        foreach side {b a} sign {-1 1} {
            set xd [expr {$axis + $sign * $base_pitch}]
            set xcasc [expr {$xd - $sign * $casc_pitch / 2.0}]
            set xout [expr {$xd - $sign * $casc_pitch}]
            mos mc${bank}_leg0$side pmos $w $mirror_casc_l 1 n $xcasc $yc
            vwire metal1 $xd [expr {$yb - 0.18}] [expr {$yc + 0.18}] 0.26
            set out_y [dict get $track_y b$bank.out_$side]
            vwire metal1 $xout $out_y [expr {$yc + 0.18}] 0.26
            via via1 $xout $out_y
            on_track b$bank.out_$side [out_net $side] $xout
        }
    }

    # n-well ties between the cascodes, fed by a metal1 stripe from the vdd sources below
    foreach x $ties {
        vwire metal1 $x [expr {$yb - 0.18}] [expr {$yc + 0.1}] 0.26
        tap n [expr {$x - 0.15}] [expr {$yc - 0.25}] [expr {$x + 0.15}] [expr {$yc + 0.25}]
    }

    # dummies at both ends, every terminal on vdd; the base dummy stands off by a diffusion break because
    # the generator straps even a single gate from contact to contact, which would meet the vbp strap
    foreach sign {-1 1} edge [list [lindex $xs 0] [lindex $xs end]] {
        set xtie [expr {$edge + $sign * $base_pitch}]
        set xinner [expr {$xtie + $sign * 0.51}]
        set xdummy [expr {$xinner + $sign * $base_pitch / 2.0}]
        set xouter [expr {$xinner + $sign * $base_pitch}]
        mos mbd${bank}_[expr {$sign + 1}] pmos $w $mirror_base_l 1 s $xdummy $yb
        vwire metal1 $xouter [expr {$base_gate_y - 0.08}] [expr {$yb + 0.18}] 0.26
        foreach x [list $xinner $xouter] {
            via via1 $x $yb
            on_track b$bank.vdd vdd $x
        }
        set xcasc [expr {$edge + $sign * $column_pitch}]
        mos mcd${bank}_[expr {$sign + 1}] pmos $w $mirror_casc_l 2 n $xcasc $yc
        rect metal1 [expr {$xcasc - $casc_pitch - 0.13}] [expr {$yc - 0.18}] [expr {$xcasc + $casc_pitch + 0.13}] [expr {$casc_gate_y + 0.08}]
        hwire metal1 $xcasc $xtie $yc 0.2
    }
}

# LEG SWITCHES
# Above the array: per leg, a PMOS pair (MOFF) in the mirror's well under an NMOS pair (MSEL), each
# pair sharing its source, with the branch a and b drains on the outer contacts. The cascode gate
# nets come down in metal3 to their tracks; the leg-0 gates come straight up in metal1 from the two
# single cascodes at the axis. MPDO of each branch sits in the NMOS row under its output column.
proc leg_switch {leg x ysp ysn left} {
    global mirror_switch_w mirror_switch_l track_y column_x
    set w $mirror_switch_w
    set l $mirror_switch_l
    mos moff$leg pmos $w $l 2 n $x $ysp
    mos msel$leg nmos $w $l 2 s $x $ysn
    set pitch [finger_pitch $w $l]
    set yvdd [dict get $track_y sw.vdd]
    set yvbpc [dict get $track_y sw.vbpc]
    vwire metal1 $x $yvdd $ysp 0.26
    via via1 $x $yvdd
    on_track sw.vdd vdd $x
    vwire metal1 $x $ysn $yvbpc 0.26
    via via1 $x $yvbpc
    on_track sw.vbpc vbpc $x
    set ygate [expr {($ysp + $ysn) / 2.0 + 0.1}]
    rect metal1 [expr {$x - $pitch}] [expr {[gate_y $ysp $w n] - 0.08}] [expr {$x + $pitch}] [expr {[gate_y $ysn $w s] + 0.08}]
    stack $x $ygate 3 v
    dict set column_x t$leg $x
    reach t$leg $ygate
    set right [expr {$left eq "a" ? "b" : "a"}]
    foreach side [list $left $right] sign {-1 1} {
        set xd [expr {$x + $sign * $pitch}]
        via via1 $xd [expr {$ysp - 0.1}]
        via via1 $xd [expr {$ysn + 0.1}]
        vwire metal2 $xd [expr {$ysp - 0.1}] [expr {$ysn + 0.1}]
        if {$leg != 0} {
            set net cleg${leg}_$side
            dict set column_x $net $xd
            via via2 $xd [expr {$ysp + 0.4}]
            reach $net [expr {$ysp + 0.4}]
        }
    }
}

# MPDO, drain on the side given by sign, pd taken up to metal4 on the other
proc pulldown {name x ysn ytie sign} {
    global mirror_pd_w mirror_pd_l
    set pitch [finger_pitch $mirror_pd_w $mirror_pd_l]
    mos $name nmos $mirror_pd_w $mirror_pd_l 1 s $x $ysn
    set xdrain [expr {$x + $sign * $pitch / 2.0}]
    set ydrain [expr {$ysn + 0.1}]
    via via1 $xdrain $ydrain
    via via2 $xdrain $ydrain
    vwire metal2 $xdrain [expr {$ydrain - 0.25}] [expr {$ydrain + 0.25}]
    set xsource [expr {$x - $sign * $pitch / 2.0}]
    vwire metal1 $xsource $ysn $ytie 0.26
    set ygate [gate_y $ysn $mirror_pd_w s]
    set xpd [expr {$x - $sign * 0.9}]
    set ypd [expr {$ygate - 0.25}]
    hwire metal1 [expr {$x + $sign * 0.13}] $xpd $ygate 0.16
    vwire metal1 $xpd $ypd $ygate
    stack $xpd $ypd 4
    return [list $xdrain $xpd $ypd]
}

# HALF-CORE HELPERS
# Timing stage and comparator are drawn once for each ramp, mirrored about the axis. Local u is the
# distance from the axis (positive outward), so x = axis + side * u.
set side -1

proc X {u} {
    global axis side
    return [expr {$axis + $side * $u}]
}

proc lrect {layer u1 y1 u2 y2} {
    rect $layer [X $u1] $y1 [X $u2] $y2
}

proc lhwire {layer u1 u2 y {width 0.3}} {
    hwire $layer [X $u1] [X $u2] $y $width
}

proc lvwire {layer u y1 y2 {width 0.3}} {
    vwire $layer [X $u] $y1 $y2 $width
}

proc lvia {cut u y} {
    via $cut [X $u] $y
}

proc lstack {u y top {along h}} {
    stack [X $u] $y $top $along
}

proc lmos {name kind w l nf gate u y} {
    global side
    mos ${name}_[expr {$side < 0 ? "a" : "b"}] $kind $w $l $nf $gate [X $u] $y
}

proc ltap {kind u1 y1 u2 y2} {
    set x1 [X $u1]
    set x2 [X $u2]
    tap $kind [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

# u of contact k of a MOS centred at u
proc lsd {u w l nf k} {
    return [expr {$u + ($k - $nf / 2.0) * [finger_pitch $w $l]}]
}

# COMPARATOR
# From the top: the tails MT and MT2 in two rows, in the n-well that also holds the output stage's PMOS
# at the outer end; the input pair in two rows in a well of its own; the load resistors across the
# bottom. The second pair, in its own well, and the NMOS row stand beside the pair at the outer edge.
# Everything lies under the ramp capacitor, whose metal5 plate is vss. The plate's bottom and outer
# edges move with its side, so the vss stacks that land on it stay near its top and inner edges.
set comp_holdb_y 8.44
set comp_vdd_y 23.45
set comp_vbp_y 22.2

# via1 and via2 stacked, with a metal2 pad long enough for its minimum area
proc ldrop {u y} {
    lvia via1 $u $y
    lvia via2 $u $y
    lvwire metal2 $u [expr {$y - 0.25}] [expr {$y + 0.25}]
}

# ABBA repeated over 2n units
proc centroid_row {n} {
    return [string range [string repeat ABBA $n] 0 [expr {2 * $n - 1}]]
}

# a metal3 track over the given u
proc ltrack {y us} {
    lhwire metal3 [expr {[tcl::mathfunc::min {*}$us] - 0.15}] [expr {[tcl::mathfunc::max {*}$us] + 0.15}] $y
}

proc comparator {out} {
    global comp_tail_w comp_tail_nf comp_tail2_w comp_tail2_nf comp_tail_l comp_pair_w comp_pair_nf comp_pair_l
    global comp_load_w comp_load_l comp_gain_w comp_gain_nf comp_gain_l comp_diode_w comp_sink_w comp_sink_nf
    global comp_mirror_w comp_stage_l comp_clamp_w comp_clamp_l comp_inv_pw comp_inv_pnf comp_inv_nw comp_inv_l
    global comp_holdb_y comp_vdd_y comp_vbp_y comp_vref_y side

    # MT2 shares the rows of MT and MN4 the diffusion of M5, so their fingers must be as wide; the pair
    # is drawn in units of two fingers, two units of each device a row.
    set w [expr {$comp_tail_w / $comp_tail_nf}]
    if {abs($comp_tail2_w / $comp_tail2_nf - $w) > 1e-6 || abs($comp_sink_w / $comp_sink_nf - $comp_diode_w) > 1e-6
            || $comp_pair_nf % 4 != 0 || $comp_tail_nf % 2 != 0 || $comp_tail2_nf % 2 != 0} {
        error "comparator: device sizes that this drawing cannot take"
    }

    # TAILS
    # Each row holds half of MT on the axis side and half of MT2 beyond it, the two sharing a vdd
    # contact. The rows face each other with every contact joined across, gate straps outside.
    set l $comp_tail_l
    set pitch [finger_pitch $w $l]
    set nt [expr {$comp_tail_nf / 2}]
    set nt2 [expr {$comp_tail2_nf / 2}]
    set u0 1.2
    set yt1 23.0
    set yt2 [expr {$yt1 - $w - 0.6}]
    set ytail [expr {$yt2 + 0.45}]
    foreach y [list $yt1 $yt2] gate {n s} row {1 2} {
        lmos mt$row pmos $w $l $nt $gate [expr {$u0 + $nt * $pitch / 2.0}] $y
        lmos mt2$row pmos $w $l $nt2 $gate [expr {$u0 + ($nt + $nt2 / 2.0) * $pitch}] $y
        lhwire metal1 0.5 $u0 [gate_y $y $w $gate] 0.16
    }
    set tail_us {}
    set tail2_us {}
    for {set k 0} {$k <= $nt + $nt2} {incr k} {
        set u [expr {$u0 + $k * $pitch}]
        lvwire metal1 $u $yt2 $yt1 0.26
        if {$k % 2 == 0} {
            lvia via1 $u $comp_vdd_y
        } else {
            lvia via1 $u $ytail
            if {$k < $nt} {
                lappend tail_us $u
            } else {
                lappend tail2_us $u
            }
        }
    }
    set uend [expr {$u0 + ($nt + $nt2) * $pitch}]
    foreach us [list $tail_us $tail2_us] {
        lhwire metal2 [expr {[lindex $us 0] - 0.15}] [expr {[lindex $us end] + 0.15}] $ytail
    }

    # vbp: both gate straps joined at the axis end, fed from the axis
    lvwire metal1 0.5 [expr {[gate_y $yt2 $w s] - 0.08}] [expr {[gate_y $yt1 $w n] + 0.08}] 0.26
    lvia via1 0.5 $comp_vbp_y
    lhwire metal2 0 0.5 $comp_vbp_y

    # well ties at both ends of the rows; the one on the axis is shared with the other half
    set utap [expr {$uend + 0.85}]
    ltap n [expr {$utap - 0.25}] [expr {$comp_vdd_y - 0.25}] [expr {$utap + 0.25}] [expr {$comp_vdd_y + 0.25}]
    ltap n -0.21 [expr {$comp_vdd_y - 0.25}] 0.21 [expr {$comp_vdd_y + 0.25}]
    foreach u [list 0 $utap] {
        lvia via1 $u $comp_vdd_y
    }

    # OUTPUT STAGE PMOS
    # M8 and M6 share their vdd contact; MC2 and MC1 sit under them on the same three contacts (m, vdd, x).
    set um 24.6
    set wm $comp_mirror_w
    set ymc [expr {$yt1 - $wm / 2.0 - 0.8}]
    lmos m86 pmos $wm $comp_stage_l 2 n $um $yt1
    lmos mc pmos $comp_clamp_w $comp_clamp_l 2 s $um $ymc
    foreach k {0 1 2} {
        lvwire metal1 [lsd $um $wm $comp_stage_l 2 $k] $ymc $yt1 0.26
    }
    set um_m [lsd $um $wm $comp_stage_l 2 0]
    set um_x [lsd $um $wm $comp_stage_l 2 2]
    lvwire metal1 $um_m $yt1 [expr {[gate_y $yt1 $wm n] + 0.08}] 0.26
    lvia via1 $um $comp_vdd_y
    set ypins [expr {$ymc + 0.4}]
    lvia via1 $um_m $ypins
    lvia via1 $um_x $ypins
    set yhold [expr {[gate_y $ymc $comp_clamp_w s] - 0.1}]
    lstack $um $yhold 4 v
    lvwire metal4 $um $comp_holdb_y $yhold
    lvia via3 $um $comp_holdb_y
    lhwire metal3 0 [expr {$um + 0.15}] $comp_holdb_y

    # output inverter PMOS, its out contact over MI1N's drain at the end of the NMOS row
    set n0 22.9
    set pn [finger_pitch $comp_diode_w $comp_stage_l]
    set n3 [expr {$n0 + 2 * $pn + 1.0}]
    set ui [expr {$n3 + ($comp_sink_nf + 1) * $pn + 1.01}]
    set wi [expr {$comp_inv_pw / $comp_inv_pnf}]
    set yi [expr {$yt1 + 0.2}]
    lmos mi1p pmos $wi $comp_inv_l $comp_inv_pnf s $ui $yi
    set ui_x [lsd $ui $wi $comp_inv_l $comp_inv_pnf 0]
    foreach k {0 2} {
        lvia via1 [lsd $ui $wi $comp_inv_l $comp_inv_pnf $k] $comp_vdd_y
    }
    lvia via1 $ui [expr {$yi - 0.4}]
    set yi_gate [expr {[gate_y $yi $wi s] - 0.1}]
    lvia via1 $ui_x $yi_gate

    lhwire metal2 0 [expr {[lsd $ui $wi $comp_inv_l $comp_inv_pnf 2] + 0.15}] $comp_vdd_y
    lvia via2 26.0 $comp_vdd_y
    lrect nwell 0 [expr {$yt2 - $w / 2.0 - 0.31}] 28.95 24.4

    # INPUT PAIR
    # Units of two fingers around one drain, sharing their sources with the next unit, A for M1 on inp
    # and B for M2 on inm. The lower row is the complement of the upper one, so that the two devices
    # share a centroid, and a dummy ends each row. A straps their gates above and B below, so that
    # neighbouring straps of different nets never meet. Each row reaches its metal3 tracks by stacked
    # vias straight above or below its contacts, the channel between the rows holding five of them.
    set w [expr {$comp_pair_w / $comp_pair_nf}]
    set l $comp_pair_l
    set pitch [finger_pitch $w $l]
    set n [expr {$comp_pair_nf / 4}]
    set fingers [expr {4 * $n + 2}]
    set up 8.4
    set y1 [expr {$yt2 - $comp_tail_w / $comp_tail_nf / 2.0 - 0.31 - 1.85 - $w / 2.0 - 0.4}]
    set y2 [expr {$y1 - $w - 2.2}]
    set strip [expr {$w / 2.0 - 0.22}]
    set reach [expr {$w / 2.0 + 0.32}]
    set tracks [dict create \
        inp_top [expr {$y1 + $reach}] d2_top [expr {$y1 + $strip}] \
        d1 [expr {$y1 - $strip}] inm [expr {$y1 - $reach}] tail [expr {$y1 - $reach - 0.52}] \
        d2 [expr {$y1 - $reach - 1.04}] inp [expr {$y2 + $reach}] \
        d1_bottom [expr {$y2 - $strip}] inm_bottom [expr {$y2 - $reach}]]
    set on [dict create]
    set pattern [centroid_row $n]
    set complement [string map {A B B A} $pattern]
    foreach y [list $y1 $y2] units [list $pattern $complement] row {1 2} {
        set sign [expr {$row == 1 ? -1 : 1}]
        for {set j 0} {$j < 2 * $n} {incr j} {
            set unit [string index $units $j]
            set u [expr {$up + (2 * $j + 2 - $fingers / 2.0) * $pitch}]
            lmos p${row}_$j pmos $w $l 2 [expr {$unit eq "A" ? "n" : "s"}] $u $y
            if {$unit eq "A"} {
                set gate [expr {$row == 1 ? "inp_top" : "inp"}]
                set drain [expr {$row == 1 ? "d1" : "d1_bottom"}]
                ldrop $u [dict get $tracks $gate]
                ldrop $u [dict get $tracks $drain]
            } else {
                set gate [expr {$row == 1 ? "inm" : "inm_bottom"}]
                ldrop $u [dict get $tracks $gate]
                if {$row == 1} {
                    set drain d2_top
                    ldrop $u [dict get $tracks d2_top]
                } else {
                    set drain d2
                    lvia via1 $u [expr {$y + $strip}]
                    lvwire metal2 $u [expr {$y + $strip}] [dict get $tracks d2]
                    lvia via2 $u [dict get $tracks d2]
                }
            }
            dict lappend on $gate $u
            dict lappend on $drain $u
        }

        # sources down (upper row) or up (lower row) to the tail track
        for {set k 1} {$k < $fingers} {incr k 2} {
            set u [expr {$up + ($k - $fingers / 2.0) * $pitch}]
            lvia via1 $u [expr {$y + $sign * $strip}]
            lvwire metal2 $u [expr {$y + $sign * $strip}] [dict get $tracks tail]
            lvia via2 $u [dict get $tracks tail]
            dict lappend on tail $u
        }

        # dummies: every terminal on the tail through a metal1 block, the strap away from its neighbour's
        foreach k [list 0.5 [expr {$fingers - 0.5}]] neighbour [list [string index $units 0] [string index $units end]] {
            set u [expr {$up + ($k - $fingers / 2.0) * $pitch}]
            set gate [expr {$neighbour eq "A" ? "s" : "n"}]
            lmos pdummy${row}_[expr {round($k)}] pmos $w $l 1 $gate $u $y
            set ystrap [gate_y $y $w $gate]
            if {$gate eq "s"} {
                lrect metal1 [expr {$u - $pitch / 2.0 - 0.13}] [expr {$ystrap - 0.08}] [expr {$u + $pitch / 2.0 + 0.13}] [expr {$y + $w / 2.0 - 0.07}]
            } else {
                lrect metal1 [expr {$u - $pitch / 2.0 - 0.13}] [expr {$y - $w / 2.0 + 0.07}] [expr {$u + $pitch / 2.0 + 0.13}] [expr {$ystrap + 0.08}]
            }
        }

        # well tie at the outer end, bridged to the dummy
        set uedge [expr {$up + $fingers / 2.0 * $pitch}]
        set utie [expr {$uedge + 0.72}]
        ltap n [expr {$utie - 0.15}] [expr {$y - 0.25}] [expr {$utie + 0.15}] [expr {$y + 0.25}]
        lhwire metal1 $uedge $utie $y
    }
    lrect nwell [expr {$up - $fingers / 2.0 * $pitch - 0.46}] [expr {$y2 - $w / 2.0 - 0.4}] [expr {$utie + 0.39}] [expr {$y1 + $w / 2.0 + 0.4}]

    # tracks; inm meets vref at the axis, inp and the tail come down in metal4
    set ud2 16.55
    set ud1 17.1
    dict lappend on inm 0
    dict lappend on inm_bottom 0
    foreach net {d2 d2_top} {
        dict lappend on $net $ud2
    }
    foreach net {d1 d1_bottom} {
        dict lappend on $net $ud1
    }
    dict for {net us} $on {
        ltrack [dict get $tracks $net] $us
    }
    lvwire metal3 0 [dict get $tracks inm_bottom] [dict get $tracks inm]
    set comp_vref_y [expr {([dict get $tracks inm_bottom] + [dict get $tracks inm]) / 2.0}]
    set uinp 8.0
    foreach net {inp inp_top} {
        lvia via3 $uinp [dict get $tracks $net]
    }
    lvwire metal4 $uinp [dict get $tracks inp] 26.5
    lvia via3 $uinp 26.5
    set utail 5.0
    lvia via3 $utail [dict get $tracks tail]
    lvia via2 $utail $ytail
    lvia via3 $utail $ytail
    lhwire metal3 [expr {$utail - 0.25}] [expr {$utail + 0.25}] $ytail
    lvwire metal4 $utail [dict get $tracks tail] $ytail

    # LOADS
    # R1 and R2 as two bars each, in series, in one guard ring turned across the bottom. From the top:
    # R2 on d2, R2, R1, R1 on d1; the bars of each pair join at the axis end, the middle two meet the
    # ring (vss) at the outer end.
    set definition [generate "rppd $comp_load_w $comp_load_l" sg13g2::rppd \
        [list w $comp_load_w l [expr {$comp_load_l / 2.0}] bar 0 nx 4]]
    set ur 8.7
    set yr 5.0
    set bar [expr {$comp_load_w + 0.48}]
    set head [expr {$comp_load_l / 4.0 + 0.28}]
    place $definition r_[expr {$side < 0 ? "a" : "b"}] [X $ur] $yr 90
    # the heads' metal2 pads are too small alone, so each join is drawn on metal2 as well
    foreach layer {metal1 metal2} {
        foreach sign {1 -1} {
            lrect $layer [expr {$ur - $head - 0.145}] [expr {$yr + $sign * ($bar / 2.0 - 0.23)}] \
                [expr {$ur - $head + 0.145}] [expr {$yr + $sign * (1.5 * $bar + 0.23)}]
        }
        lrect $layer [expr {$ur + $head - 0.145}] [expr {$yr - $bar / 2.0 - 0.23}] \
            [expr {$ur + $head + 0.145}] [expr {$yr + $bar / 2.0 + 0.23}]
    }
    lrect metal1 [expr {$ur + $head}] [expr {$yr - $bar / 2.0 - 0.23}] [expr {$ur + $head + 0.79}] [expr {$yr + $bar / 2.0 + 0.23}]
    lhwire metal2 [expr {$ur + $head - 0.185}] $ud2 [expr {$yr + 1.5 * $bar}]
    lvwire metal2 $ud2 [expr {$yr + 1.5 * $bar}] [dict get $tracks d2_top]
    lhwire metal2 [expr {$ur + $head - 0.185}] $ud1 [expr {$yr - 1.5 * $bar}]
    lvwire metal2 $ud1 [expr {$yr - 1.5 * $bar}] [dict get $tracks d1]
    foreach net {d2 d2_top} {
        lvia via2 $ud2 [dict get $tracks $net]
    }
    foreach net {d1 d1_bottom} {
        lvia via2 $ud1 [dict get $tracks $net]
    }

    # vss: the ring to the bottom rail and up to the plate
    set yring [expr {$yr - 1.5 * $bar - 0.81}]
    lvwire metal1 $ur 1.0 $yring 0.26
    lstack 4.0 $yring 5
    ltap p 1.5 0.75 14.0 1.25
    lrect metal1 0 0.82 14.0 1.18

    # SECOND PAIR
    # M3 (A, gate d2, drain e1) and M4 (B, gate d1, drain e2) as ABBA single fingers on shared
    # contacts: e1, tail2, e2, tail2, e1. A straps above, B below.
    set w [expr {$comp_gain_w / $comp_gain_nf}]
    set l $comp_gain_l
    set pitch [finger_pitch $w $l]
    set strip [expr {$w / 2.0 - 0.22}]
    set reach [expr {$w / 2.0 + 0.32}]
    set yq [expr {[dict get $tracks d2_top] - $reach}]
    set yd1 [expr {$yq - $reach}]
    set ye1 15.0
    set ye2 15.6
    set q0 18.86
    foreach name {m3_0 m4 m3_1} k {0.5 2 3.5} gate {n s n} nf {1 2 1} {
        lmos $name pmos $w $l $nf $gate [expr {$q0 + $k * $pitch}] $yq
    }
    set q [list $q0 [expr {$q0 + $pitch}] [expr {$q0 + 2 * $pitch}] [expr {$q0 + 3 * $pitch}] [expr {$q0 + 4 * $pitch}]]
    foreach k {0 4} {
        ldrop [lindex $q $k] $ye1
        ldrop [lindex $q $k] [dict get $tracks d2_top]
    }
    ldrop [lindex $q 2] $ye2
    ldrop [lindex $q 2] $yd1
    set ytie2 [expr {$yd1 - 0.55}]
    foreach k {1 3} {
        set ybottom [expr {$k == 1 ? $ytie2 : $yq + $strip}]
        lvia via1 [lindex $q $k] [expr {$yq + $strip}]
        lvwire metal2 [lindex $q $k] $ybottom $ytail
    }
    ltap n [expr {[lindex $q 1] - 0.25}] [expr {$ytie2 - 0.25}] [expr {[lindex $q 1] + 0.25}] [expr {$ytie2 + 0.25}]
    lvia via1 [lindex $q 1] $ytie2
    lrect nwell [expr {$q0 - 0.46}] [expr {$ytie2 - 0.49}] [expr {[lindex $q 4] + 0.46}] [expr {$yq + $w / 2.0 + 0.31}]
    lhwire metal3 [expr {$ud1 - 0.15}] [expr {[lindex $q 2] + 0.15}] $yd1
    lvia via2 $ud1 $yd1
    ltrack [dict get $tracks d2_top] [list $ud2 [lindex $q 4]]

    # NMOS ROW
    # M7 and MN3 on e1, MN4 and M5 on e2, the diodes mirrored about the break, then MI1N.
    set w $comp_diode_w
    set l $comp_stage_l
    set yn 15.45
    set c [list $n0 [expr {$n0 + $pn}] [expr {$n0 + 2 * $pn}]]
    for {set k 0} {$k <= $comp_sink_nf + 1} {incr k} {
        lappend c [expr {$n3 + $k * $pn}]
    }
    lmos m7 nmos $w $l 2 n [lindex $c 1] $yn
    lmos m5 nmos $w $l [expr {$comp_sink_nf + 1}] n [expr {$n3 + ($comp_sink_nf + 1) * $pn / 2.0}] $yn
    set ygate [gate_y $yn $w n]
    foreach k {2 3} {
        lvwire metal1 [lindex $c $k] $yn [expr {$ygate + 0.08}] 0.26
    }
    ldrop [lindex $c 2] $ye1
    ldrop [lindex $c 3] $ye2
    ltrack $ye1 [list [lindex $q 0] [lindex $c 2]]
    ltrack $ye2 [list [lindex $q 2] [lindex $c 3]]

    set winv $comp_inv_nw
    set pinv [finger_pitch $winv $comp_inv_l]
    set c8 $ui
    set c9 [expr {$c8 + $pinv}]
    lmos mi1n nmos $winv $comp_inv_l 1 n [expr {$c8 + $pinv / 2.0}] $yn
    set ytap 14.2
    ltap p 22.6 [expr {$ytap - 0.25}] 28.8 [expr {$ytap + 0.25}]
    set sources [list [lindex $c 1] $c9]
    for {set k 4} {$k < [llength $c]} {incr k 2} {
        lappend sources [lindex $c $k]
    }
    foreach u $sources {
        lvwire metal1 $u $ytap $yn 0.26
    }
    lstack 23.2 $ytap 5

    # m and x up to the PMOS, out up to MI1P
    set ym 18.0
    set yx 18.6
    lvia via1 $n0 $yn
    lvwire metal2 $n0 $yn $ym
    ltrack $ym [list $n0 $um_m]
    foreach u [list $n0 $um_m] {
        lvia via2 $u $ym
    }
    lvwire metal2 $um_m $ym $ypins
    set xs {}
    for {set k 5} {$k < [llength $c]} {incr k 2} {
        lappend xs [lindex $c $k]
        lvia via1 [lindex $c $k] $yn
        lvwire metal2 [lindex $c $k] $yn $yx
    }
    set yinv_gate [expr {[gate_y $yn $winv n] + 0.1}]
    lvia via1 $c9 $yinv_gate
    lvwire metal2 $c9 $yinv_gate $yx
    lvwire metal2 $um_x $yx $ypins
    lvwire metal2 $ui_x $yx $yi_gate
    lappend xs $um_x $ui_x $c9
    foreach u $xs {
        lvia via2 $u $yx
    }
    ltrack $yx $xs
    lhwire metal2 [lindex $c end] $ui_x $yx
    lvia via1 $c8 $yn
    lvwire metal2 $c8 $yn [expr {$yi - 0.4}]
    tag $out metal2 [X $c8] 17.3
}

# TIMING STAGE
# Discharge NMOS and its switch share their middle diffusion; the charge PMOS has its own well on ia.
proc timing {gate reset dummy} {
    global charge_w charge_nf charge_l discharge_w discharge_nf discharge_l park_switch_w park_switch_l
    global reset_w reset_nf reset_l side dummy_w dummy_nf

    set ntop 27.3
    set ygate [expr {$ntop + 0.22}]
    set ytie 25.47
    set wd [expr {$discharge_w / $discharge_nf}]
    set pitch [finger_pitch $wd $discharge_l]
    set ud [expr {7.51 - $discharge_nf * $pitch / 2.0}]
    set yd [expr {$ntop - $wd / 2.0}]
    lmos mds nmos $wd $discharge_l $discharge_nf n $ud $yd
    set udis [lsd $ud $wd $discharge_l $discharge_nf $discharge_nf]
    set ws $park_switch_w
    set usw 8.52
    set ysw [expr {$ntop - $ws / 2.0}]
    lmos msw nmos $ws $park_switch_l 1 n $usw $ysw
    set swpitch [finger_pitch $ws $park_switch_l]
    lrect metal1 $udis [expr {$ysw - 0.2}] [expr {$usw - $swpitch / 2.0}] [expr {$ysw + 0.2}]

    # the discharge sources (contacts 1 and 3) meet under the device
    set ybar [expr {$yd - $wd / 2.0 - 0.3}]
    set usrc [lsd $ud $wd $discharge_l $discharge_nf 1]
    foreach u [list $usrc $udis] {
        lvwire metal1 $u $ybar $yd 0.2
    }
    lhwire metal1 [expr {$usrc - 0.1}] [expr {$udis + 0.1}] $ybar 0.2
    set wr [expr {$reset_w / $reset_nf}]
    set ur 10.0
    set yr [expr {$ntop - $wr / 2.0}]
    lmos mrs nmos $wr $reset_l $reset_nf n $ur $yr
    set rpitch [finger_pitch $wr $reset_l]

    ltap p 6.0 [expr {$ytie - 0.25}] 14.0 [expr {$ytie + 0.25}]
    lvwire metal1 [expr {$usw + $swpitch / 2.0}] $ytie $ysw 0.26
    foreach k {0 2} {
        lvwire metal1 [lsd $ur $wr $reset_l $reset_nf $k] $ytie $yr 0.26
    }

    # charge PMOS: ia on the odd contacts and its well, ramp on the even ones
    set wc [expr {$charge_w / $charge_nf}]
    set uc 8.0
    set yc 29.3
    set yia 30.3
    set yramp 30.82
    lmos mch pmos $wc $charge_l $charge_nf s $uc $yc
    for {set k 0} {$k <= $charge_nf} {incr k} {
        set u [lsd $uc $wc $charge_l $charge_nf $k]
        set ytrack [expr {$k % 2 ? $yia : $yramp}]
        lvwire metal1 $u $yc $ytrack 0.26
        lvia via1 $u $ytrack
    }
    foreach u {5.7 10.3} {
        ltap n [expr {$u - 0.15}] [expr {$yc - 0.25}] [expr {$u + 0.15}] [expr {$yc + 0.25}]
        lvwire metal1 $u $yc $yia 0.26
        lvia via1 $u $yia
    }
    lrect nwell 5.15 [expr {$yc - $wc / 2.0 - 0.35}] 14.6 [expr {$yc + $wc / 2.0 + 0.35}]
    lhwire metal2 5.35 10.45 $yia
    lhwire metal2 [expr {[lsd $uc $wc $charge_l $charge_nf 0] - 0.15}] 11.65 $yramp

    # ia: the discharge drains, tied to their gate strap, up to the ia track
    set udrain [lsd $ud $wd $discharge_l $discharge_nf 2]
    lvwire metal1 [lsd $ud $wd $discharge_l $discharge_nf 0] $yd [expr {$ygate + 0.08}] 0.26
    lrect metal1 [expr {$udrain - 0.15}] $yd [expr {$udrain + 0.15}] [expr {$ygate + 0.48}]
    lvia via1 $udrain [expr {$ygate + 0.33}]
    lvwire metal2 $udrain [expr {$ygate + 0.33}] $yia

    # dummy PMOS beside the switch in the same well: every contact on ia, its gate on the inverted gate
    set wdm [expr {$dummy_w / $dummy_nf}]
    set udm 13.0
    lmos mdm pmos $wdm $charge_l $dummy_nf s $udm $yc
    for {set k 0} {$k <= $dummy_nf} {incr k} {
        set u [lsd $udm $wdm $charge_l $dummy_nf $k]
        lvwire metal1 $u $yc $yia 0.26
        lvia via1 $u $yia
    }
    set udmend [lsd $udm $wdm $charge_l $dummy_nf $dummy_nf]
    lhwire metal2 10.3 [expr {$udmend + 0.15}] $yia
    set ydmgate [gate_y $yc $wdm s]
    lrect metal1 [expr {$udm - 0.15}] [expr {$ydmgate - 0.75}] [expr {$udm + 0.15}] [expr {$ydmgate + 0.08}]
    lstack $udm [expr {$ydmgate - 0.55}] 3 v
    tag $dummy metal3 [X $udm] [expr {$ydmgate - 0.55}]

    # gate: park switch and charge PMOS, reset: reset NMOS
    set ystrap [expr {[gate_y $yc $wc s]}]
    lvwire metal1 $usw [expr {$ygate - 0.08}] [expr {$ystrap + 0.08}] 0.26
    lrect metal1 9.15 [expr {$ystrap - 0.43}] 9.45 [expr {$ystrap + 0.08}]
    lstack 9.3 [expr {$ystrap - 0.28}] 3 v
    tag $gate metal3 [X 9.3] [expr {$ystrap - 0.28}]
    lrect metal1 [expr {$ur - 0.15}] [expr {$ygate - 0.1}] [expr {$ur + 0.15}] [expr {$ygate + 0.53}]
    lstack $ur [expr {$ygate + 0.38}] 3 v
    tag $reset metal3 [X $ur] [expr {$ygate + 0.38}]

    # ramp: reset drain, charge track, comparator input and the capacitor's top plate
    lvia via1 $ur $yr
    lvia via2 $ur $yr
    lvwire metal2 $ur [expr {$yr - 0.25}] [expr {$yr + 0.25}]
    lrect metal3 5.35 26.15 11.65 26.9
    lvwire metal3 11.5 26.3 $yramp
    lvia via2 11.5 $yramp
    set yplate 26.3
    lrect metal5 11.05 [expr {$yplate - 0.45}] 11.95 [expr {$yplate + 0.45}]
    lvia via4 11.5 $yplate
    lvia via3 11.5 $yplate
    lhwire metal4 11.25 11.75 $yplate
    lrect via5 11.19 [expr {$yplate - 0.31}] 11.81 [expr {$yplate + 0.31}]
    lrect metal6 10.68 23.9 12.32 27.0
    tag ramp_[expr {$side < 0 ? "a" : "b"}] metal3 [X 8.0] 26.5

    # vss: the ties into the capacitor's bottom plate
    lstack 13.5 $ytie 4
    lrect metal5 13.05 24.8 13.95 [expr {$ytie + 0.25}]
    lvia via4 13.5 $ytie
}

# MAIN
drc off
snap internal
load wasrel_core

# MIRROR
set ymirror 33.0
for {set bank 0} {$bank < 5} {incr bank} {
    mirror_bank $bank [expr {$ymirror + $bank * $bank_pitch}]
}
set ytopbank [expr {$ymirror + 4 * $bank_pitch}]
dict set track_y sw.vdd [expr {$ytopbank + 3.75}]
set ysp [expr {$ytopbank + 4.5}]
set ysn [expr {$ysp + 1.7}]
dict set track_y sw.vbpc [expr {$ysn + 0.75}]
set ytie [expr {$ysn + 1.35}]
set ytop [expr {$ysn + 2.1}]
rect nwell 0.75 [expr {$ymirror - 0.9}] 59.25 [expr {$ysp + 0.55}]

leg_switch 0 $axis $ysp $ysn b
leg_switch 1 [expr {$axis + $column_pitch}] $ysp $ysn a
leg_switch 2 40.17 $ysp $ysn a
leg_switch 3 14.0 $ysp $ysn a
leg_switch 4 20.0 $ysp $ysn a
foreach leg {1 2 3} {
    land cleg${leg}_a b4.gate_a
    land cleg${leg}_b b4.gate_b
}
land cleg4_a b3.gate_a
land cleg4_b b3.gate_b

# leg-0 cascode gates straight up to their switch drains
set leg0_gate_y [gate_y [expr {$ytopbank + $casc_offset}] $mirror_unit_w n]
set switch_pitch [finger_pitch $mirror_switch_w $mirror_switch_l]
foreach sign {-1 1} {
    set xgate [expr {$axis + $sign * ($base_pitch - $casc_pitch / 2.0)}]
    vwire metal1 $xgate [expr {$leg0_gate_y - 0.08}] [expr {$ysp + 0.08}] 0.26
    hwire metal1 $xgate [expr {$axis + $sign * $switch_pitch}] $ysp 0.16
}

tap p 12.0 [expr {$ytie - 0.25}] 48.0 [expr {$ytie + 0.25}]
set pd_a [pulldown mpdo_a 24.785 $ysn $ytie -1]
set pd_b [pulldown mpdo_b 35.215 $ysn $ytie 1]
hwire metal4 [lindex $pd_a 1] [lindex $pd_b 1] [lindex $pd_a 2]

# metal3 columns of the array
dict set column_x vdd_l 4.0
dict set column_x vdd_r 56.0
dict set column_x vbpc 52.0
dict set column_x nbase_a 53.0
dict set column_x nbase_b 50.7
dict set column_x ia [lindex $pd_a 0]
dict set column_x ib [lindex $pd_b 0]
dict set column_x vbp $axis
for {set bank 0} {$bank < 5} {incr bank} {
    foreach column {vdd_l vdd_r} {
        land $column b$bank.vdd vdd
    }
    land ia b$bank.out_a
    land ib b$bank.out_b
    land nbase_a b$bank.mid_a
    land nbase_b b$bank.mid_b
    land vbpc b$bank.gate_a
    land vbpc b$bank.gate_b
    set ystrap [expr {[gate_y [expr {$ymirror + $bank * $bank_pitch}] $mirror_unit_w s] - 0.13}]
    stack $axis $ystrap 3 h
    reach vbp $ystrap
}
foreach column {vdd_l vdd_r} {
    land $column sw.vdd vdd
}
land vbpc sw.vbpc
reach ia [expr {$ysn + 0.1}]
reach ib [expr {$ysn + 0.1}]
foreach column {vbpc t0 t1 t2 t3 t4} {
    reach $column $ytop
}

# COMPARATORS, TIMING STAGES AND RAMP CAPACITORS
set cap_u [expr {$ramp_cap_side / 2.0 + 0.9}]
# the top edge stays where the timing stage's wiring meets the plates, whatever the side
set cap_top 25.1
set cap_y [expr {$cap_top - $ramp_cap_side / 2.0 - 0.6}]
set cap [generate "cap_cmim $ramp_cap_side" sg13g2::cap_cmim [list w $ramp_cap_side l $ramp_cap_side]]
foreach side {-1 1} out {r s} gate {g_a g_b} reset {r_a r_b} dummy {gab gbb} name {cra crb} {
    comparator $out
    timing $gate $reset $dummy
    place $cap $name [X $cap_u] $cap_y
}
rect metal5 [expr {$axis - 0.35}] 0.5 [expr {$axis + 0.35}] $cap_top

# WIRING BETWEEN THE ARRAY AND THE HALVES
reach ia 30.3
reach ib 30.3
via via2 [dict get $column_x ia] 30.3
via via2 [dict get $column_x ib] 30.3
via via2 $axis $comp_vbp_y
reach vbp $comp_vbp_y
reach vdd_l $comp_vdd_y
reach vdd_r $comp_vdd_y
vwire metal4 $axis 9.75 [lindex $pd_a 2]
stack 12.5 $ytie 4
vwire metal4 12.5 24.5 $ytie
via via4 12.5 24.5

paint_tracks
paint_columns

# PORTS AND PROBED NETS
foreach column {vbpc t0 t1 t2 t3 t4} {
    tag $column metal3 [dict get $column_x $column] $ytop
}
tag vbp metal2 [expr {$axis - 0.3}] $comp_vbp_y
tag vref metal3 $axis $comp_vref_y
tag pd metal4 $axis 10.0
tag holdb metal3 $axis $comp_holdb_y
tag vdd metal3 4.0 28.0
tag vss metal1 $axis 1.0
tag ia metal3 [dict get $column_x ia] 31.5
tag ib metal3 [dict get $column_x ib] 31.5

select top cell
puts "wasrel_core: [box values]"
gds write wasrel_core
quit -noprompt
