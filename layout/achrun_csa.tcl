# achrun_csa layout from the kit's device generators, input device along the top edge
source [file join [file dirname [info script]] procs.tcl]

# Local helpers

# Generated cells are reused by parameter set and placed with their own origin on x, y
proc put {instance device x y orient args} {
    global generated
    set key [list $device {*}$args]
    if {![info exists generated($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::$device $instance {*}$args
        set generated($key) [instance list celldef $instance]
        select cell $instance
        delete
    }
    box $x $y $x $y
    if {$orient eq "0"} {
        getcell $generated($key) child 0 0 parent $x $y
    } else {
        getcell $generated($key) $orient child 0 0 parent $x $y
    }
    identify $instance
    select clear
}

proc rect {layer x1 y1 x2 y2} {
    rectangle $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc cut {type x y} { pad $type $x $y 0.2 0.2 }

proc track {layer y x1 x2} { rect $layer $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}] }

# Substrate or well tap strip, horizontal or vertical, with Metal1 over it
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect m1 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
        rect $cont [expr {$x1 + 0.16}] [expr {$y - 0.08}] [expr {$x2 - 0.16}] [expr {$y + 0.08}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect m1 [expr {$x - 0.18}] $y1 [expr {$x + 0.18}] $y2
        rect $cont [expr {$x - 0.08}] [expr {$y1 + 0.16}] [expr {$x + 0.08}] [expr {$y2 - 0.16}]
    }
}

# Via stack from Metal1 up to Metal4 at one point, with its landing pads
proc stack_to_m4 {x y} {
    pad m1 $x $y 0.3 0.3
    pad m2 $x $y 0.4 0.4
    pad m3 $x $y 0.4 0.4
    cut via1 $x $y
    cut via2 $x $y
    cut via3 $x $y
}

# Tap ring of 0.48 um strips whose sides run from inner to outer beyond left and right
proc ring {kind left right inner outer bottom top} {
    tap $kind [expr {$left - $outer}] [expr {$bottom - 0.48}] [expr {$right + $outer}] $bottom
    tap $kind [expr {$left - $outer}] $top [expr {$right + $outer}] [expr {$top + 0.48}]
    tap $kind [expr {$left - $outer}] [expr {$bottom - 0.48}] [expr {$left - $inner}] [expr {$top + 0.48}]
    tap $kind [expr {$right + $inner}] [expr {$bottom - 0.48}] [expr {$right + $outer}] [expr {$top + 0.48}]
}

# MOS rows: every device has its gate contact on top (topc 1, botc 0), so each
# device is known by its diffusion top.  Gate buses stay on Metal1 (viagate 0)
# because the kit's Metal2 gate bus sits 0.15 um from the Metal2 drain straps.
proc mos {instance device x top w l nf args} {
    global dev
    set dev($instance) [list $x $top $w $l $nf]
    set options [list w $w l $l nf $nf topc 1 botc 0 viagate 0]
    if {$nf > 1} { lappend options conn_gates 1 }
    put $instance $device $x [expr {$top - $w / 2.0 + 0.095}] 0 {*}$options {*}$args
}

proc column {instance k} {
    global dev
    lassign $dev($instance) x top w l nf
    expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}
}

# Source or dummy column down to its tap rail
proc to_rail {instance k rail} {
    global dev
    lassign $dev($instance) x top w l nf
    set c [column $instance $k]
    rect m1 [expr {$c - 0.15}] $rail [expr {$c + 0.15}] [expr {$top - $w + 0.2}]
}

# Drain column up to the gate bus or pad on Metal1 (diodes and dummies)
proc tie {instance k} {
    global dev
    lassign $dev($instance) x top w l nf
    set c [column $instance $k]
    rect m1 [expr {$c - 0.15}] [expr {$top - 0.2}] [expr {$c + 0.15}] [expr {$top + 0.3}]
    if {$nf == 1} {
        set edge [expr {$l / 2.0 - 0.02}]
        if {$c < $x} {
            rect m1 [expr {$c - 0.15}] [expr {$top + 0.14}] [expr {$x - $edge + 0.1}] [expr {$top + 0.3}]
        } else {
            rect m1 [expr {$x + $edge - 0.1}] [expr {$top + 0.14}] [expr {$c + 0.15}] [expr {$top + 0.3}]
        }
    }
}

# Gate bus up to a Metal3 track: Metal1 tab, Via1, Metal2 landing, Via2
proc gate_tap {instance x level} {
    global dev
    lassign $dev($instance) x0 top
    rect m1 [expr {$x - 0.15}] [expr {$top + 0.2}] [expr {$x + 0.15}] [expr {$level + 0.15}]
    pad m2 $x $level 0.4 0.4
    cut via1 $x $level
    cut via2 $x $level
}

# Drain strap (Metal2) extended up or down to a Metal3 track
proc strap {instance k level} {
    global dev
    lassign $dev($instance) x top w
    set c [column $instance $k]
    if {$level > $top} {
        rect m2 [expr {$c - 0.1}] [expr {$top - 0.2}] [expr {$c + 0.1}] [expr {$level + 0.15}]
    } else {
        rect m2 [expr {$c - 0.1}] [expr {$level - 0.15}] [expr {$c + 0.1}] [expr {$top - $w + 0.2}]
    }
    cut via2 $c $level
}

proc via2_at {instance k level} { cut via2 [column $instance $k] $level }

# Straight rppd segments in series, joined at alternate ends.  With an even count
# both ends of the chain are on one side, and the proc returns that side's x and
# the y of the first and last segment.  The heads' own Metal2 is below the
# minimum area, so every joint and end gets Metal2 too.
proc resistor {instance l count x y orient} {
    put $instance rppd $x $y $orient w 0.5 l $l nx $count bar 0 guard 0
    set head [expr {$l / 2.0 + 0.24}]
    if {$orient eq "90"} { set sign -1 } else { set sign 1 }
    set near [expr {$x + $sign * $head}]
    set far [expr {$x - $sign * $head}]
    for {set i 0} {$i < $count} {incr i} {
        lappend rows [expr {$y + $sign * ($i - ($count - 1) / 2.0) * 0.98}]
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set end [expr {$i % 2 == 0 ? $far : $near}]
        set first [lindex $rows $i]
        set second [lindex $rows [expr {$i + 1}]]
        set low [expr {min($first, $second) - 0.23}]
        set high [expr {max($first, $second) + 0.23}]
        rect m1 [expr {$end - 0.145}] $low [expr {$end + 0.145}] $high
        rect m2 [expr {$end - 0.185}] $low [expr {$end + 0.185}] $high
    }
    pad m2 $near [lindex $rows 0] 0.4 0.4
    pad m2 $near [lindex $rows end] 0.4 0.4
    list $near [lindex $rows 0] [lindex $rows end]
}

# An earlier run's achrun_csa.mag would be loaded and drawn over, so start empty
file delete -force achrun_csa.mag
load achrun_csa
drc off

# Floorplan (um)
set band 66.0
set input_top 75.9
set input_w 5.0
set cap_tops {-23.9 -12.1 -0.3 11.5 23.3 35.1}
set pcap_top -36.5
set left_edge 0.4
set right_edge 171.6

# Metal3 tracks: u0 to u3 above the band for gates, t1 to t3 over the band for
# drains, two below the band for vfr and vpr
set u0 66.65
set u1 67.1
set u2 67.55
set u3 68.0
set u4 68.45
set t1 [expr {$band - 0.19}]
set t2 [expr {$band - 0.77}]
set t3 [expr {$band - 1.01}]
set vfr_level 59.9
set vpr_level 59.4
set band_rail [expr {$band - 4.74}]
set vbn_x 2.2
set vbc_x 102.8
set vbp_x 158.455
set vbpf_x 160.2

# Input device, one row of 128 fingers with vdd on the even columns and fold on the odd ones
set x1 62.0
mos xm1 sg13_lv_pmos $x1 $input_top $input_w 0.5 128 viadrn 0
set fold_level [expr {$input_top - $input_w / 2.0}]
for {set k 0} {$k <= 128} {incr k 2} { to_rail xm1 $k [expr {$input_top - $input_w - 0.74}] }
for {set k 1} {$k < 128} {incr k 2} { via2_at xm1 $k $fold_level }
rect m3 [expr {[column xm1 1] - 0.15}] [expr {$fold_level - 0.25}] \
    [expr {[column xm1 127] + 0.15}] [expr {$fold_level + 0.25}]

# Guard rings, the n+ well tie (vdd) inside and the p+ substrate ring (vss) outside
set left [expr {[column xm1 0] - 0.15}]
set right [expr {[column xm1 128] + 0.15}]
set bottom [expr {$input_top - $input_w}]
set n_in 0.5
set n_out 0.98
set p_in 1.78
set p_out 2.26
set n_bottom [expr {$bottom - 0.5}]
set n_top [expr {$input_top + 1.2}]

ring n $left $right $n_in $n_out $n_bottom $n_top
rect nwell [expr {$left - $n_out - 0.4}] [expr {$n_bottom - 0.88}] \
    [expr {$right + $n_out + 0.4}] [expr {$n_top + 0.88}]
set p_bottom [expr {$n_bottom - 1.28}]
set p_top [expr {$n_top + 1.28}]
ring p $left $right $p_in $p_out $p_bottom $p_top

# Input gate straight up to the top edge; nothing else crosses it
set top_edge [expr {$p_top + 0.9}]
set in_x [expr {[column xm1 64] + 0.44}]
set in_via [expr {$input_top + 0.55}]
rect m1 [expr {$in_x - 0.15}] [expr {$input_top + 0.2}] [expr {$in_x + 0.15}] [expr {$in_via + 0.15}]
cut via1 $in_x $in_via
rect m2 [expr {$in_x - 0.2}] [expr {$in_via - 0.15}] [expr {$in_x + 0.2}] $top_edge

# Fold sink mirror: dummy, xm2 half, xmb1, xm2 half, dummy
mos dl sg13_lv_nmos 7.03 $band 2.5 2 2 viasrc 0 viadrn 0
mos xm2a sg13_lv_nmos 19.83 $band 2.5 2 8 viadrn 0
mos xmb1 sg13_lv_nmos 31.44 $band 2.5 2 1 viasrc 0 viadrn 0
mos xm2b sg13_lv_nmos 43.05 $band 2.5 2 8 viadrn 0
mos dr sg13_lv_nmos 55.85 $band 2.5 2 2 viasrc 0 viadrn 0
foreach dummy {dl dr} {
    foreach k {0 1 2} { to_rail $dummy $k $band_rail }
    tie $dummy 0
}
foreach half {xm2a xm2b} {
    foreach k {0 2 4 6 8} { to_rail $half $k $band_rail }
    foreach k {1 3 5 7} { via2_at $half $k $t3 }
}
to_rail xmb1 0 $band_rail
tie xmb1 1

# Bias sinks from vbn
mos xmb2 sg13_lv_nmos 60.72 $band 1 2 1 viadrn 0
mos xmb6 sg13_lv_nmos 64.40 $band 0.5 2 1 viadrn 0
to_rail xmb2 0 $band_rail
to_rail xmb6 0 $band_rail
strap xmb2 1 $u2
strap xmb6 1 $u3

# A cascode of four fingers, its one-finger gate replica beside it and a dummy at each end, from
# x on; the drains rise to one track and the sources to another, the replica's source to level
proc cascode_with_replica {type first main replica last x w l drain source level} {
    global band band_rail
    mos $first $type $x $band $w $l 1 viasrc 0 viadrn 0
    mos $main $type [expr {$x + 4.35}] $band $w $l 4
    mos $replica $type [expr {$x + 8.70}] $band $w $l 1 viadrn 0
    mos $last $type [expr {$x + 10.98}] $band $w $l 1 viasrc 0 viadrn 0
    foreach dummy [list $first $last] {
        foreach k {0 1} { to_rail $dummy $k $band_rail }
        tie $dummy 0
    }
    foreach k {0 2 4} { via2_at $main $k $drain }
    foreach k {1 3} { via2_at $main $k $source }
    rect m1 [column $main 4] [expr {$band + 0.14}] [expr {[column $replica 0] + 0.15}] [expr {$band + 0.3}]
    tie $replica 0
    strap $replica 1 $level
}

# Cascode and its gate replica
cascode_with_replica sg13_lv_nmos dc1 xm3 xmb5 dc2 67.58 4 1 $t3 $t1 $vfr_level

# Band substrate rail
tap p 1.0 [expr {$band_rail - 0.24}] 80.0 [expr {$band_rail + 0.24}]

# PMOS load mirror: the diode xmb3 on vbp, then xm5 and xmb4 on the filtered vbpf in
# columns B B C B B, two 1 um fingers per drain column, dummies at the ends
mos dp1 sg13_lv_pmos 82.94 $band 1 2 1 viasrc 0 viadrn 0
mos diode sg13_lv_pmos 89.79 $band 1 2 4 viadrn 0
mos mirror sg13_lv_pmos 107.35 $band 1 2 10 viadrn 0
mos dp2 sg13_lv_pmos 121.44 $band 1 2 1 viasrc 0 viadrn 0
foreach dummy {dp1 dp2} {
    foreach k {0 1} { to_rail $dummy $k $band_rail }
    tie $dummy 0
}
for {set k 0} {$k <= 4} {incr k 2} { to_rail diode $k $band_rail }
foreach k {1 3} { tie diode $k }
for {set k 0} {$k <= 10} {incr k 2} { to_rail mirror $k $band_rail }
foreach k {1 3 7 9} { via2_at mirror $k $t2 }
strap mirror 5 $u1

# PMOS cascode and its gate replica
cascode_with_replica sg13_lv_pmos dq1 xm4 xmb7 dq2 124.62 1 1 $t2 $t1 $vpr_level

# Well and its tie
tap n 81.2 [expr {$band_rail - 0.24}] 137.0 [expr {$band_rail + 0.24}]
rect nwell 80.6 [expr {$band_rail - 0.66}] 137.5 [expr {$band + 0.8}]

# Gate taps
set xmb6_tap 64.2
set ib_tap 31.44
set vbc_tap [expr {[column xm3 1] + 0.69}]
set vbp_tap [expr {[column diode 0] + 1.19}]
set vbpf_tap [expr {[column mirror 0] + 1.19}]
set vbpc_tap [expr {[column xm4 1] + 0.69}]
gate_tap xm2a [expr {[column xm2a 3] + 1.19}] $u0
gate_tap xm2b [expr {[column xm2b 3] + 1.19}] $u0
gate_tap xmb2 60.5 $u0
gate_tap xmb6 $xmb6_tap $u0
gate_tap xmb1 $ib_tap $u1
gate_tap xm3 $vbc_tap $u1
gate_tap diode $vbp_tap $u2

# The vbpf tap leaves Metal1 at the u2 level and rises in Metal2, because its Metal1 would come
# too close to the input device's ring
rect m1 [expr {$vbpf_tap - 0.15}] [expr {[lindex $dev(mirror) 1] + 0.2}] [expr {$vbpf_tap + 0.15}] [expr {$u2 + 0.15}]
pad m2 $vbpf_tap $u2 0.4 0.4
cut via1 $vbpf_tap $u2
rect m2 [expr {$vbpf_tap - 0.1}] $u2 [expr {$vbpf_tap + 0.1}] [expr {$u4 + 0.15}]
pad m2 $vbpf_tap $u4 0.4 0.4
cut via2 $vbpf_tap $u4
gate_tap xm4 $vbpc_tap $u3

# Band tracks
track m3 $t1 [expr {[column xm3 1] - 0.15}] $right_edge
track m3 $t2 [expr {[column mirror 1] - 0.15}] [expr {[column xm4 4] + 0.15}]
track m3 $t3 [expr {[column xm2a 1] - 0.15}] [expr {[column xm3 4] + 0.15}]
track m3 $u0 [expr {$vbn_x - 0.15}] [expr {$xmb6_tap + 0.25}]
track m3 $u1 $left_edge [expr {$ib_tap + 0.2}]
track m3 $u1 [expr {$vbc_tap - 0.2}] [expr {[column mirror 5] + 0.15}]
track m3 $u2 [expr {[column xmb2 1] - 0.15}] [expr {$vbp_x + 0.15}]
track m3 $u4 [expr {$vbpf_tap - 0.25}] [expr {$vbpf_x + 0.15}]
track m3 $u3 [expr {[column xmb6 1] - 0.15}] [expr {$vbpc_tap + 0.2}]

# Fold from the input device down to the band
set fold_x 40.0
rect m4 [expr {$fold_x - 0.15}] [expr {$t3 - 0.15}] [expr {$fold_x + 0.15}] [expr {$fold_level + 0.15}]
cut via3 $fold_x $t3
cut via3 $fold_x $fold_level

# Resistors
set rb1 [resistor xrb1 96.43 20 52.825 46.75 90]
set rf [resistor xrf 52.41 10 130.815 41.84 90]
set rp [resistor xrp 62.41 6 135.815 52.52 270]

# ib to its resistor end
lassign $rb1 rb1_x rb1_ib rb1_vbn
set ib_x $rb1_x
rect m4 [expr {$ib_x - 0.15}] [expr {$rb1_ib - 0.15}] [expr {$ib_x + 0.15}] [expr {$u1 + 0.15}]
cut via3 $ib_x $u1
pad m3 $ib_x $rb1_ib 0.4 0.4
cut via3 $ib_x $rb1_ib
cut via2 $ib_x $rb1_ib

# vbn to its resistor end and both xcb1 rows
rect m4 [expr {$vbn_x - 0.15}] [expr {[lindex $cap_tops 0] + 0.07}] \
    [expr {$vbn_x + 0.15}] [expr {$u0 + 0.15}]
cut via3 $vbn_x $u0
track m3 $rb1_vbn [expr {$vbn_x - 0.15}] [expr {$rb1_x + 0.15}]
cut via3 $vbn_x $rb1_vbn
cut via2 $rb1_x $rb1_vbn

# vfr and vpr
lassign $rf rf_x rf_vfr rf_vss
track m3 $vfr_level [expr {[column xmb5 1] - 0.15}] [expr {$rf_x + 0.1}]
rect m3 [expr {$rf_x - 0.1}] [expr {$rf_vfr - 0.15}] [expr {$rf_x + 0.1}] [expr {$vfr_level + 0.1}]
cut via2 $rf_x $rf_vfr
lassign $rp rp_x rp_vdd rp_vpr
track m3 $vpr_level [expr {[column xmb7 1] - 0.15}] [expr {$rp_x + 0.1}]
rect m3 [expr {$rp_x - 0.1}] [expr {$rp_vpr - 0.15}] [expr {$rp_x + 0.1}] [expr {$vpr_level + 0.1}]
cut via2 $rp_x $rp_vpr

# MOS capacitors, gate bus on top and every diffusion column down to the rail below
set x_cap 86.0
set row 0
foreach top $cap_tops {
    set name [lindex {xcb1a xcb1b xcb1c xcb1d xcb2a xcb2b} $row]
    mos $name sg13_lv_nmos $x_cap $top 10 10 16 viasrc 0 viadrn 0
    set rail [expr {$top - 10.74}]
    tap p 1.6 [expr {$rail - 0.24}] 170.4 [expr {$rail + 0.24}]
    rect m1 $left_edge [expr {$rail - 0.18}] 1.6 [expr {$rail + 0.18}]
    for {set k 0} {$k <= 16} {incr k} { to_rail $name $k $rail }
    incr row
}
set resistor_tap 36.2
tap p 1.6 [expr {$resistor_tap - 0.24}] 170.4 [expr {$resistor_tap + 0.24}]
foreach top [lrange $cap_tops 0 3] {
    set bus [expr {$top + 0.22}]
    rect m1 [expr {$vbn_x - 0.15}] [expr {$top + 0.14}] [expr {$x_cap - 80.0}] [expr {$top + 0.3}]
    stack_to_m4 $vbn_x $bus
}

# vbc: band track down to both xcb2 rows
set bus [expr {[lindex $cap_tops 4] + 0.22}]
rect m4 [expr {$vbc_x - 0.15}] [expr {$bus - 0.15}] [expr {$vbc_x + 0.15}] [expr {$u1 + 0.15}]
cut via3 $vbc_x $u1
foreach top [lrange $cap_tops 4 5] { stack_to_m4 $vbc_x [expr {$top + 0.22}] }

# PMOS capacitor on vbpf, in its own well with the vdd tie below
mos xcpf sg13_lv_pmos $x_cap $pcap_top 10 10 16 viasrc 0 viadrn 0
set pcap_rail [expr {$pcap_top - 10.74}]
tap n 1.6 [expr {$pcap_rail - 0.24}] 170.4 [expr {$pcap_rail + 0.24}]
for {set k 0} {$k <= 16} {incr k} { to_rail xcpf $k $pcap_rail }
rect nwell 0.9 [expr {$pcap_rail - 0.66}] 171.0 [expr {$pcap_top + 0.8}]
rect m1 170.4 [expr {$pcap_rail - 0.18}] $right_edge [expr {$pcap_rail + 0.18}]
cut via1 [expr {$right_edge - 0.25}] $pcap_rail

# Load gate filter below the capacitors: vbp from its top end, vbpf from its bottom end
set rpf [resistor xrpf 96.43 20 110.0 -60.0 270]
lassign $rpf rpf_x rpf_low rpf_high
rect m4 [expr {$vbp_x - 0.15}] [expr {$rpf_high - 0.15}] [expr {$vbp_x + 0.15}] [expr {$u2 + 0.15}]
pad m3 $vbp_x $rpf_high 0.4 0.4
cut via2 $vbp_x $rpf_high
cut via3 $vbp_x $rpf_high
cut via3 $vbp_x $u2
track m3 $rpf_low [expr {$rpf_x - 0.15}] [expr {$vbpf_x + 0.15}]
cut via2 $rpf_x $rpf_low
rect m4 [expr {$vbpf_x - 0.15}] [expr {$rpf_low - 0.15}] [expr {$vbpf_x + 0.15}] [expr {$u4 + 0.15}]
cut via3 $vbpf_x $rpf_low
cut via3 $vbpf_x $u4
stack_to_m4 $vbpf_x [expr {$pcap_top + 0.22}]

# vss spine on the left edge
set spine_top [expr {$fold_level + 0.25}]
rect m2 $left_edge [expr {[lindex $cap_tops 0] - 10.94}] [expr {$left_edge + 0.5}] $spine_top
foreach top $cap_tops {
    cut via1 [expr {$left_edge + 0.25}] [expr {$top - 10.74}]
}
rect m1 $left_edge [expr {$resistor_tap - 0.18}] 1.6 [expr {$resistor_tap + 0.18}]
cut via1 [expr {$left_edge + 0.25}] $resistor_tap
rect m1 $left_edge [expr {$band_rail - 0.18}] 1.0 [expr {$band_rail + 0.18}]
cut via1 [expr {$left_edge + 0.25}] $band_rail
rect m1 $left_edge [expr {$fold_level - 0.18}] [expr {$left - $p_in}] [expr {$fold_level + 0.18}]
cut via1 [expr {$left_edge + 0.25}] $fold_level
cut via1 $rf_x $resistor_tap
rect m2 [expr {$rf_x - 0.2}] [expr {$resistor_tap - 0.2}] [expr {$rf_x + 0.2}] $rf_vss

# vdd spine on the right edge
set n_right [expr {$right + ($n_in + $n_out) / 2.0}]
rect m2 [expr {$right_edge - 0.5}] [expr {$pcap_rail - 0.2}] $right_edge $spine_top
cut via1 $n_right $fold_level
rect m2 [expr {$n_right - 0.2}] [expr {$fold_level - 0.15}] $right_edge [expr {$fold_level + 0.15}]
rect m1 137.0 [expr {$band_rail - 0.18}] $right_edge [expr {$band_rail + 0.18}]
cut via1 [expr {$right_edge - 0.25}] $band_rail
rect m2 $rp_x [expr {$rp_vdd - 0.15}] $right_edge [expr {$rp_vdd + 0.15}]

# Ports and probed nets
pin vdd m2 [expr {$right_edge - 0.25}] 65.0 1
pin vss m2 [expr {$left_edge + 0.25}] 40.0 2
pin in m2 $in_x [expr {$top_edge - 0.1}] 3
pin out m3 [expr {$right_edge - 0.1}] $t1 4
pin ib m3 [expr {$left_edge + 0.1}] $u1 5
net_label fold m3 $fold_x $t3
net_label vbc m3 90.0 $u1
net_label vbn m3 10.0 $u0
net_label ld m3 110.0 $t2
net_label vbpf m3 [expr {$vbpf_x - 1.0}] $u4

select top cell
drc on
drc check
drc catchup
puts "MAGIC_DRC [drc list count total]"
save achrun_csa
gds write achrun_csa.gds
quit -noprompt
