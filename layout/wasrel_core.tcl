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
set ramp_cap_side     22.9    ;# XCRA, XCRB, square

set comp_tail_w       24.0
set comp_tail_nf      24
set comp_tail_l       0.5
set comp_pair_w       10.0    ;# M1, M2, drawn as 1 um fingers for the common centroid
set comp_pair_nf      10
set comp_pair_l       0.25
set comp_load_w       0.5     ;# R1, R2
set comp_load_l       9.0
set comp_gain_w       2.0     ;# M5, M7
set comp_gain_l       0.26
set comp_pullup_w     4.0     ;# M6, M8
set comp_pullup_nf    2
set comp_pullup_l     0.26
set comp_inv1p_w      1.0
set comp_inv1n_w      2.0
set comp_inv1n_nf     2
set comp_inv2p_w      4.0
set comp_inv2p_nf     2
set comp_inv2n_w      1.0
set comp_inv_l        0.13
set comp_clamp_w      0.3     ;# MC1, MC2
set comp_clamp_l      0.13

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

proc place {definition name x y} {
    getcell $definition child 0 0 parent [grid $x]um [grid $y]um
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
# The tail sits on top and the input pair in two rows under it, in its own well tied to the tail.
# Below them the gain stage, clamps and inverters face each other across a channel of metal3
# tracks, beside the two load resistors. Everything here lies under the ramp capacitor, whose
# metal5 plate is vss.
set channel_tracks {pd 4.8 x 5.32 d1 5.84 d2 6.36 y 6.88 out 7.40 m 7.92 pdb 8.44}

proc channel {net} {
    global channel_tracks
    return [dict get $channel_tracks $net]
}

# a gate brought out sideways to a via1 at u_stub, below (s) or above (n) its strap
proc gate_stub {u_gate u_stub ygate below} {
    if {$below} {
        lrect metal1 [expr {$u_gate - 0.08}] [expr {$ygate - 0.08}] [expr {$u_stub + 0.15}] [expr {$ygate + 0.16}]
        lrect metal1 [expr {$u_stub - 0.15}] $ygate [expr {$u_stub + 0.15}] [expr {$ygate + 0.48}]
        lvia via1 $u_stub [expr {$ygate + 0.33}]
        return [expr {$ygate + 0.33}]
    }
    lrect metal1 [expr {$u_gate - 0.08}] [expr {$ygate - 0.16}] [expr {$u_stub + 0.15}] [expr {$ygate + 0.08}]
    lrect metal1 [expr {$u_stub - 0.15}] [expr {$ygate - 0.48}] [expr {$u_stub + 0.15}] $ygate
    lvia via1 $u_stub [expr {$ygate - 0.33}]
    return [expr {$ygate - 0.33}]
}

# a metal2 pin from y up or down to its channel track
proc pin {u y net {partner ""}} {
    set ytrack [channel $net]
    lvwire metal2 $u $y $ytrack
    if {$partner eq ""} {
        lvia via2 $u $ytrack
    } else {
        lhwire metal2 $u $partner $ytrack
    }
}

proc comparator {out} {
    global comp_tail_w comp_tail_nf comp_tail_l comp_pair_w comp_pair_nf comp_pair_l
    global comp_load_w comp_load_l comp_gain_w comp_gain_l comp_pullup_w comp_pullup_nf comp_pullup_l
    global comp_inv1p_w comp_inv1n_w comp_inv1n_nf comp_inv2p_w comp_inv2p_nf comp_inv2n_w comp_inv_l
    global comp_clamp_w comp_clamp_l axis

    # TAIL
    set w [expr {$comp_tail_w / $comp_tail_nf}]
    set l $comp_tail_l
    set nf $comp_tail_nf
    set ut 14.5
    set yt 23.0
    set yvdd [expr {$yt + $w / 2.0 + 0.4}]
    set ytail [expr {$yvdd + 0.52}]
    lmos mt pmos $w $l $nf s $ut $yt
    for {set k 0} {$k <= $nf} {incr k} {
        set u [lsd $ut $w $l $nf $k]
        set ytrack [expr {$k % 2 ? $ytail : $yvdd}]
        lvwire metal1 $u $yt $ytrack 0.26
        lvia via1 $u $ytrack
    }
    lhwire metal2 3.15 26.15 $yvdd
    lhwire metal2 [expr {[lsd $ut $w $l $nf 1] - 0.15}] [expr {[lsd $ut $w $l $nf [expr {$nf - 1}]] + 0.15}] $ytail
    foreach u {3.3 25.7} {
        ltap n [expr {$u - 0.15}] [expr {$yt - 0.25}] [expr {$u + 0.15}] [expr {$yt + 0.25}]
        lvwire metal1 $u $yt $yvdd 0.26
        lvia via1 $u $yvdd
    }
    lrect nwell 2.8 [expr {$yt - $w / 2.0 - 0.4}] 26.2 [expr {$yt + $w / 2.0 + 0.35}]
    set ystrap [expr {[gate_y $yt $w s] - 0.08}]
    lvia via1 4.5 $ystrap
    lhwire metal2 0 4.65 $ystrap
    lvia via2 26.0 $yvdd
    lvia via2 23.5 $ytail

    # INPUT PAIR
    # Ten single fingers of each device in two rows (A is M1 on inp, B is M2 on inm), the second row the
    # complement of the first, a dummy at each end tied to the tail.
    set w [expr {$comp_pair_w / $comp_pair_nf}]
    set l $comp_pair_l
    set pitch [finger_pitch $w $l]
    set cell_pitch 1.43
    set up 14.5
    set y1 19.3
    set y2 [expr {$y1 - 3.66}]
    set last [expr {$up + 4.5 * $cell_pitch}]
    foreach y [list $y1 $y2] pattern {ABBAABBAAB BAABBAABBA} row {1 2} {
        for {set j 0} {$j < 12} {incr j} {
            set u [expr {$up + ($j - 5.5) * $cell_pitch}]
            set ud [expr {$u - $pitch / 2.0}]
            set us [expr {$u + $pitch / 2.0}]
            if {$j == 0 || $j == 11} {
                lmos pd${row}_$j pmos $w $l 1 n $u $y
                lrect metal1 [expr {$ud - 0.13}] [expr {$y - $w / 2.0 + 0.07}] [expr {$us + 0.13}] [expr {[gate_y $y $w n] + 0.08}]
                lvwire metal1 $u [expr {$y - 1.83}] $y 0.26
                lvia via1 $u [expr {$y - 1.83}]
                continue
            }
            if {[string index $pattern [expr {$j - 1}]] eq "A"} {
                lmos p${row}_$j pmos $w $l 1 n $u $y
                lvwire metal1 $ud [expr {$y - 1.31}] $y 0.26
                lvia via1 $ud [expr {$y - 1.31}]
                lvwire metal1 $us [expr {$y - 1.83}] $y 0.26
                lvia via1 $us [expr {$y - 1.83}]
                lvia via1 $u [expr {$y + 0.79}]
            } else {
                lmos p${row}_$j pmos $w $l 1 s $u $y
                lvwire metal1 $ud $y [expr {$y + 1.31}] 0.26
                lvia via1 $ud [expr {$y + 1.31}]
                lvwire metal1 $us $y [expr {$y + 1.83}] 0.26
                lvia via1 $us [expr {$y + 1.83}]
                lvia via1 $u [expr {$y - 0.79}]
            }
        }
        lhwire metal2 5.35 [expr {$last + 0.15}] [expr {$y + 0.79}]
        lhwire metal2 0 [expr {$last + 0.15}] [expr {$y - 0.79}]
        lhwire metal2 7.4 21.15 [expr {$y + 1.31}]
        lhwire metal2 7.4 21.75 [expr {$y - 1.31}]
        lhwire metal2 5.45 23.65 [expr {$y + 1.83}]
        lhwire metal2 5.45 23.65 [expr {$y - 1.83}]
        set ytie [expr {$row == 1 ? $y + 1.83 : $y - 1.83}]
        foreach u {5.6 23.4} {
            ltap n [expr {$u - 0.15}] [expr {$y - 0.25}] [expr {$u + 0.15}] [expr {$y + 0.25}]
            lvwire metal1 $u $y $ytie 0.26
            lvia via1 $u $ytie
        }
        lvia via2 5.5 [expr {$y + 0.79}]
        lvia via2 0 [expr {$y - 0.79}]
        lvia via2 21.0 [expr {$y + 1.31}]
        lvia via2 21.6 [expr {$y - 1.31}]
        lvia via2 23.5 [expr {$y + 1.83}]
        lvia via2 23.5 [expr {$y - 1.83}]
    }
    lrect nwell 5.1 [expr {$y2 - $w / 2.0 - 0.31}] 23.9 [expr {$y1 + $w / 2.0 + 0.31}]
    lvwire metal3 0 [expr {$y2 - 0.79}] [expr {$y1 - 0.79}]
    lvwire metal3 5.5 [expr {$y2 + 0.79}] 26.5
    lvwire metal3 21.0 [channel d2] [expr {$y1 + 1.31}]
    lvwire metal3 21.6 [channel d1] [expr {$y1 - 1.31}]
    lvwire metal3 23.5 [expr {$y2 - 1.83}] $ytail

    # LOADS
    set definition [generate "rhigh $comp_load_w $comp_load_l" sg13g2::rhigh [list w $comp_load_w l $comp_load_l bar 0]]
    set yr 6.8
    set end [expr {$comp_load_l / 2.0 + 0.24}]
    global side
    foreach u {15.5 18.0} net {d1 d2} name {r1 r2} {
        place $definition ${name}_[expr {$side < 0 ? "a" : "b"}] [X $u] $yr
        lvwire metal2 $u [channel $net] [expr {$yr + $end}]
        lvia via2 $u [channel $net]
        lrect metal2 [expr {$u - 0.18}] [expr {$yr - $end - 0.25}] [expr {$u + 0.18}] [expr {$yr - $end + 0.25}]
        lvwire metal1 $u 1.0 [expr {$yr - $end}] 0.26
    }

    # GAIN STAGE, CLAMPS AND INVERTERS
    set ntop 3.8
    set pbot 9.52
    set ngate [expr {$ntop + 0.22}]
    set pgate [expr {$pbot - 0.22}]
    set devices [list \
        mc1 nmos $comp_clamp_w $comp_clamp_l 1 2.5 pd x \
        m5 nmos $comp_gain_w $comp_gain_l 1 4.82 d1 x \
        m7 nmos $comp_gain_w $comp_gain_l 1 7.32 d2 m \
        mi1n nmos [expr {$comp_inv1n_w / $comp_inv1n_nf}] $comp_inv_l $comp_inv1n_nf 9.5 x y \
        mi2n nmos $comp_inv2n_w $comp_inv_l 1 12.0 y out \
        mc2 pmos $comp_clamp_w $comp_clamp_l 1 2.5 pdb m \
        m6 pmos [expr {$comp_pullup_w / $comp_pullup_nf}] $comp_pullup_l $comp_pullup_nf 4.5 m x \
        m8 pmos [expr {$comp_pullup_w / $comp_pullup_nf}] $comp_pullup_l $comp_pullup_nf 7.0 m m \
        mi1p pmos $comp_inv1p_w $comp_inv_l 1 9.5 x y \
        mi2p pmos [expr {$comp_inv2p_w / $comp_inv2p_nf}] $comp_inv_l $comp_inv2p_nf 12.0 y out]
    foreach {name kind w l nf u gate drain} $devices {
        set pitch [finger_pitch $w $l]
        if {$kind eq "nmos"} {
            set y [expr {$ntop - $w / 2.0}]
            lmos $name nmos $w $l $nf n $u $y
            set yrail 1.0
            set ydrain [expr {$w <= 0.3 ? $y - 0.1 : $y}]
            set stub_below 0
            set ygate $ngate
        } else {
            set y [expr {$pbot + $w / 2.0}]
            lmos $name pmos $w $l $nf s $u $y
            set yrail 12.4
            set ydrain [expr {$w <= 0.3 ? $y + 0.1 : $y}]
            set stub_below 1
            set ygate $pgate
        }
        if {$nf == 1} {
            set udrain [expr {$u - $pitch / 2.0}]
            set sources [list [expr {$u + $pitch / 2.0}]]
            set ustub [expr {$u + 0.5}]
            if {$name eq "mi1p"} {
                set ustub [expr {$u + 0.6}]
            } elseif {$name eq "mi2n"} {
                set ustub [expr {$u + 0.55}]
            }
        } else {
            set udrain $u
            set sources [list [expr {$u - $pitch}] [expr {$u + $pitch}]]
            set ustub [expr {$u + $pitch + 0.3}]
            if {$name eq "mi1n"} {
                set ustub [expr {$u + 0.6}]
            }
        }
        foreach us $sources {
            lvwire metal1 $us $yrail $y 0.26
        }
        # the PMOS drain and gate pins of the inverters overlap their NMOS partners, which carry the via2
        set partners [dict create mi1p {9.5 10.1} mi2p {11.745 12.55}]
        lassign [expr {[dict exists $partners $name] ? [dict get $partners $name] : {"" ""}}] drain_partner gate_partner
        lvia via1 $udrain $ydrain
        pin $udrain $ydrain $drain $drain_partner
        if {$name eq "m8"} {
            set gate m
        }
        set yg [gate_stub $u $ustub $ygate [expr {!$stub_below}]]
        pin $ustub $yg $gate $gate_partner
    }

    # channel tracks: pd and pdb reach the axis, d1 and d2 reach the resistors and the pair's columns
    lhwire metal3 0 3.15 [channel pd]
    lhwire metal3 0 3.15 [channel pdb]
    lhwire metal3 2.095 10.25 [channel x]
    lhwire metal3 2.095 8.1 [channel m]
    lhwire metal3 5.17 21.75 [channel d1]
    lhwire metal3 7.67 21.15 [channel d2]
    lhwire metal3 9.095 12.96 [channel y]
    lhwire metal3 11.595 12.15 [channel out]
    tag $out metal3 [X 11.9] [channel out]

    # rails: substrate ties under the NMOS row joined to the resistor guard rings, n-well ties over the PMOS row
    ltap p 1.5 0.75 14.0 1.25
    lrect metal1 0 0.82 14.0 1.18
    lrect metal1 13.5 0.82 19.5 1.39
    ltap n 1.5 12.15 13.6 12.65
    lrect metal1 0 12.22 13.6 12.58
    lrect nwell 0.9 9.0 14.05 12.95
    lvia via1 13.3 12.4
    lhwire metal2 13.15 26.15 12.4
    lvia via2 26.0 12.4
    foreach u {3.5 9.0} {
        lstack $u 1.0 5
    }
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
via via2 $axis 22.2
reach vbp 22.2
reach vdd_l 12.4
reach vdd_r 12.4
vwire metal4 $axis 4.8 [lindex $pd_a 2]
via via3 $axis 4.8
stack 12.5 $ytie 4
vwire metal4 12.5 24.5 $ytie
via via4 12.5 24.5

paint_tracks
paint_columns

# PORTS AND PROBED NETS
foreach column {vbpc t0 t1 t2 t3 t4} {
    tag $column metal3 [dict get $column_x $column] $ytop
}
tag vbp metal2 27.0 22.2
tag vref metal3 $axis 16.5
tag pd metal4 $axis 10.0
tag pdb metal3 $axis 8.44
tag vdd metal3 4.0 28.0
tag vss metal1 $axis 1.0
tag ia metal3 [dict get $column_x ia] 31.5
tag ib metal3 [dict get $column_x ib] 31.5

select top cell
puts "wasrel_core: [box values]"
gds write wasrel_core
quit -noprompt
