# achrun_shaper layout: transistor rows with routing channels, resistor field, MIM caps
source [file join [file dirname [info script]] procs.tcl]

# A stale .mag would be loaded with its old contents, so start from an empty cell.
if {[file exists achrun_shaper.mag]} {file delete achrun_shaper.mag}
load achrun_shaper
drc off

# Helpers

set count 0
proc via {x y bottom top} {
    place v[incr ::count] via $x $y metalbot $bottom metaltop $top
}

# MOS with its active area starting at x and its poly bottom on y; returns the right edge
proc mos {name type x y w l {nf 1} {m 1}} {
    set pitch [expr {$l + 0.38}]
    set half [expr {$nf * $pitch / 2.0 + 0.15}]
    set cx [expr {$x + $half}]
    set cy [expr {$y + $m * ($w + 0.92) / 2.0 - 0.09}]
    place $name $type $cx $cy w $w l $l nf $nf m $m guard 0 viagate 0 conn_gates [expr {$nf > 1}]
    set ::dev($name) [list $cx $cy $w $l $nf $m]
    return [expr {$x + 2 * $half}]
}

proc col {name j} {
    lassign $::dev($name) cx cy w l nf
    expr {$cx + ($j - $nf / 2.0) * ($l + 0.38)}
}

proc gatex {name {j 0}} {
    lassign $::dev($name) cx cy w l nf
    expr {$cx + ($j + 0.5 - $nf / 2.0) * ($l + 0.38)}
}

# Centre of copy k in a stacked device
proc copy {name k} {
    lassign $::dev($name) cx cy w l nf m
    expr {$cy + ($k - ($m - 1) / 2.0) * ($w + 0.92)}
}

# Terminal up to its track in the channel above the row
proc up {name j net chan} {
    lassign $::dev($name) cx cy
    set x [col $name $j]
    set y $::track($chan,$net)
    rectangle m2 [expr {$x - 0.1}] $cy [expr {$x + 0.1}] [expr {$y + 0.145}]
    via $x $y metal2 metal3
    lappend ::reach($chan,$net) $x
}

proc gup {name net chan {j 0}} {
    lassign $::dev($name) cx cy w
    set x [gatex $name $j]
    set gy [expr {$cy + $w / 2.0 + 0.22}]
    set y $::track($chan,$net)
    via $x $gy metal1 metal2
    rectangle m2 [expr {$x - 0.1}] $gy [expr {$x + 0.1}] [expr {$y + 0.145}]
    via $x $y metal2 metal3
    lappend ::reach($chan,$net) $x
}

# Source down to the rail under the row
proc down {name j rail} {
    lassign $::dev($name) cx cy
    set x [col $name $j]
    rectangle m2 [expr {$x - 0.1}] [expr {$rail - 0.145}] [expr {$x + 0.1}] $cy
    via $x $rail metal1 metal2
}

# Dummy: gate, source and drain shorted in Metal1 and tied to the rail
proc dummy {name rail} {
    lassign $::dev($name) cx cy w l nf
    rectangle m1 [expr {[col $name 0] - 0.15}] $rail [expr {[col $name $nf] + 0.15}] \
        [expr {$cy - $w / 2.0 + 0.3}]
}

# Tap strip under Metal1; kind p ties the substrate, kind n a well
proc rail {kind x1 x2 y} {
    rectangle ${kind}sd $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
    rectangle ${kind}sc [expr {$x1 + 0.16}] [expr {$y - 0.08}] [expr {$x2 - 0.16}] [expr {$y + 0.08}]
    rectangle m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

proc tracks {chan y0 nets} {
    foreach net $nets {
        set ::track($chan,$net) $y0
        set y0 [expr {$y0 + 0.7}]
    }
}

# Metal4 riser through the channels of a net; ends gives extra y values reached by stacks
proc trunk {net x chans {ends {}}} {
    set ys $ends
    foreach chan $chans {
        set y $::track($chan,$net)
        via $x $y metal3 metal4
        lappend ::reach($chan,$net) $x
        lappend ys $y
    }
    set ys [lsort -real $ys]
    rectangle m4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.36}] \
        [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.36}]
}

# Resistor segments side by side, tops level with ytop; returns the x of every segment
proc resistor {name x ytop l nx} {
    set cx [expr {$x + ($nx - 1) * 0.49}]
    set cy [expr {$ytop - $l / 2.0 - 0.24}]
    place $name rppd $cx $cy w 0.5 l $l nx $nx bar 0 guard 0
    set xs {}
    for {set k 0} {$k < $nx} {incr k} {lappend xs [expr {$x + $k * 0.98}]}
    set bottom [expr {$ytop - $l - 0.48}]
    for {set k 0} {$k < $nx - 1} {incr k} {
        set y [expr {$k % 2 ? $ytop : $bottom}]
        rectangle m2 [expr {[lindex $xs $k] - 0.18}] [expr {$y - 0.185}] \
            [expr {[lindex $xs $k+1] + 0.18}] [expr {$y + 0.185}]
    }
    return $xs
}

# Vertical Metal2 line
proc line {x y1 y2} {
    rectangle m2 [expr {$x - 0.1}] [expr {$y1 - 0.145}] [expr {$x + 0.1}] [expr {$y2 + 0.145}]
}

# Resistor head up to a track
proc rup {x ytop net chan} {
    set y $::track($chan,$net)
    rectangle m2 [expr {$x - 0.1}] $ytop [expr {$x + 0.1}] [expr {$y + 0.145}]
    via $x $y metal2 metal3
    lappend ::reach($chan,$net) $x
}

# Rows and channels

set railD 0.5
set railC 23.4
set railB 37.4
set railA 51.4
tracks C 30.1 {vh hsrc d2 d1 out bd1 bd2 refb vbp ib}
tracks B 44.8 {vbhp hts vbh vbp ts out bts refb d2}
tracks T 58.8 {fb d1 d2 fbk pz vh hd1 bd1 bd2 hsrc hts vss vref refb hg holder_en}

# Holder load and holder bias stacks
mos xhl sg13_lv_nmos 8.0 1.35 0.3 60 1 4
mos xmb5 sg13_lv_nmos 72.5 1.35 0.5 40 1 15

# Stack wiring: drains and gates on the left, sources on the right. Copy k of
# xmb5 is a dummy at both ends and xmb6 in the middle; xhl holds dummy, xhl1, xhl2, dummy.
proc stack {name roles} {
    lassign $::dev($name) cx cy w l
    set left [col $name 0]
    set right [col $name 1]
    set gate [expr {$w / 2.0 + 0.22}]
    set xin [expr {$left - 0.9}]
    set xout [expr {$left - 1.7}]
    set vss [expr {$right + 0.9}]
    set k 0
    foreach role $roles {
        set y [copy $name $k]
        set pad [expr {$w < 0.4 ? 0.105 : 0.18}]
        rectangle m2 [expr {$right - 0.1}] [expr {$y - 0.1}] [expr {$vss + 0.1}] [expr {$y + 0.1}]
        if {$w < 0.4} {
            # The narrow pads are below the Metal1 minimum area.
            rectangle m1 [expr {$left - 0.45}] [expr {$y - $pad}] [expr {$left + 0.15}] [expr {$y + $pad}]
            rectangle m1 [expr {$right - 0.15}] [expr {$y - $pad}] [expr {$right + 0.45}] [expr {$y + $pad}]
        }
        if {$role ne "diode"} {
            rectangle m2 [expr {$left - 0.1}] [expr {$y - 0.36}] [expr {$left + 0.1}] [expr {$y + 0.36}]
        }
        switch $role {
            dummy {
                rectangle m1 [expr {$left - 0.15}] [expr {$y - $pad}] [expr {$left + 0.3}] [expr {$y + $gate + 0.08}]
                rectangle m1 [expr {$right - 0.3}] [expr {$y - $pad}] [expr {$right + 0.15}] [expr {$y + $gate + 0.08}]
            }
            diode - copy {
                set via_y [expr {$y + $gate + ($w < 0.4 ? 0.03 : 0)}]
                rectangle m1 [expr {$xin - 0.145}] [expr {$y + $gate - 0.08}] [expr {$left + 0.3}] [expr {$y + $gate + 0.08}]
                via $xin $via_y metal1 metal2
                if {$role eq "diode"} {
                    rectangle m2 [expr {$xin - 0.1}] [expr {$y - 0.1}] [expr {$left + 0.1}] [expr {$y + 0.1}]
                } else {
                    # The drain line runs 1.2 um beside the gate line and its via pad and comes
                    # within 0.22 um of the pad, so it is no wider than 0.3 um (M1.e).
                    set half [expr {min($pad, 0.15)}]
                    rectangle m1 [expr {$xout - 0.145}] [expr {$y - $half}] [expr {$left}] [expr {$y + $half}]
                    via $xout $y metal1 metal2
                }
            }
        }
        incr k
    }
    return [list $xin $xout $vss]
}

set roles [lrepeat 15 diode]
lset roles 0 dummy
lset roles 14 dummy
lset roles 7 copy
lassign [stack xmb5 $roles] xvbh xvbhp xvss2
lassign [stack xhl {dummy diode copy dummy}] xhd1 xvh xvss1

# Stack lines: the inner line joins the diode copies, the outer one the single copy
line $xvbh [copy xmb5 1] 22.9
line $xvbhp [copy xmb5 7] 22.3
line $xhd1 [copy xhl 1] 7.0
line $xvh [copy xhl 2] 7.6
via $xvbh 22.9 metal2 metal4
via $xvbhp 22.3 metal2 metal4
via $xhd1 7.0 metal2 metal4
via $xvh 7.6 metal2 metal4
line $xvss1 $railD [copy xhl 3]
via $xvss1 $railD metal1 metal2
line $xvss2 $railD $railC
via $xvss2 $railD metal1 metal2
via $xvss2 $railC metal1 metal2

# Row C: trim sink, mirror load ABBA, second stage, buffer load ABBA, buffer output, bias
set y 24.3
set x [mos xhs sg13_lv_nmos 9.0 $y 3 10]
foreach name {xml_d1 xml1a xml2a xml2b xml1b xml_d2} {
    set x [mos $name sg13_lv_nmos [expr {$x + 1.0}] $y 1.5 6]
}
set x [mos xm6 sg13_lv_nmos [expr {$x + 1.0}] $y 4.3 2]
foreach name {xbl_d1 xbl1a xbl2a xbl2b xbl1b xbl_d2} {
    set x [mos $name sg13_lv_nmos [expr {$x + 1.0}] $y 1 4]
}
set x [mos xb6 sg13_lv_nmos [expr {$x + 1.0}] $y 2 0.5]
set x [mos xmb2 sg13_lv_nmos [expr {$x + 1.0}] $y 2 2]
set x [mos xmb1 sg13_lv_nmos [expr {$x + 1.0}] $y 2 2]
rail p 7.0 120.0 $railC
rail p 7.0 115.0 $railD
rectangle m1 2.1 [expr {$railC - 0.2}] 7.0 [expr {$railC + 0.2}]
rectangle m1 2.1 [expr {$railD - 0.2}] 7.0 [expr {$railD + 0.2}]

up xhs 0 d2 C
gup xhs vh C
up xhs 1 hsrc C
foreach name {xml1a xml1b} {up $name 0 d1 C; gup $name d1 C; down $name 1 $railC}
foreach name {xml2a xml2b} {up $name 0 d2 C; gup $name d1 C; down $name 1 $railC}
foreach name {xbl1a xbl1b} {up $name 0 bd1 C; gup $name bd1 C; down $name 1 $railC}
foreach name {xbl2a xbl2b} {up $name 0 bd2 C; gup $name bd1 C; down $name 1 $railC}
foreach name {xml_d1 xml_d2 xbl_d1 xbl_d2} {dummy $name $railC}
up xm6 0 out C; gup xm6 d2 C; down xm6 1 $railC
up xb6 0 refb C; gup xb6 bd2 C; down xb6 1 $railC
# The short gate's pads are below the Metal1 minimum area, so both are widened.
lassign $dev(xb6) cx cy
foreach {y1 y2} [list [expr {$cy + 1.14}] [expr {$cy + 1.35}] [expr {$cy - 1.35}] [expr {$cy - 1.14}]] {
    rectangle m1 [expr {$cx - 0.25}] $y1 [expr {$cx + 0.25}] $y2
}
up xmb2 0 vbp C; gup xmb2 ib C; down xmb2 1 $railC
up xmb1 0 ib C; gup xmb1 ib C; down xmb1 1 $railC

# Row B: PMOS current sources on vbp and the holder bias, one vdd well
set y 38.3
set x [mos xmb7 sg13_lv_pmos 9.0 $y 1 8]
set x [mos xht sg13_lv_pmos [expr {$x + 1.0}] $y 1 8]
set x [mos xmb4 sg13_lv_pmos [expr {$x + 1.0}] $y 1 40]
set x [mos xmb3 sg13_lv_pmos [expr {$x + 1.0}] $y 4 2]
set x [mos xmt sg13_lv_pmos [expr {$x + 1.0}] $y 4 2 4]
set x [mos xm7 sg13_lv_pmos [expr {$x + 1.0}] $y 5 2 8]
set x [mos xbt sg13_lv_pmos [expr {$x + 1.0}] $y 4 2]
set x [mos xb7 sg13_lv_pmos [expr {$x + 1.0}] $y 4 2 2]
set x [mos xhp sg13_lv_pmos [expr {$x + 1.0}] $y 0.7 2]
rectangle nwell 8.4 36.8 118.0 44.04
rail n 8.7 117.7 $railB
rectangle m1 0.5 [expr {$railB - 0.2}] 8.7 [expr {$railB + 0.2}]

up xmb7 0 vbhp B; gup xmb7 vbhp B; down xmb7 1 $railB
up xht 0 hts B; gup xht vbhp B; down xht 1 $railB
up xmb4 0 vbh B; gup xmb4 vbp B; down xmb4 1 $railB
up xmb3 0 vbp B; gup xmb3 vbp B; down xmb3 1 $railB
foreach j {0 2 4} {up xmt $j ts B}
foreach j {1 3} {down xmt $j $railB}
gup xmt vbp B
foreach j {0 2 4 6 8} {up xm7 $j out B}
foreach j {1 3 5 7} {down xm7 $j $railB}
gup xm7 vbp B
up xbt 0 bts B; gup xbt vbp B; down xbt 1 $railB
foreach j {0 2} {up xb7 $j refb B}
down xb7 1 $railB
gup xb7 vbp B
up xhp 0 d2 B; gup xhp vbp B; down xhp 1 $railB

# Row A: holder pair ABBA (well on vdd), buffer pair ABBA (well on bts),
# input pair ABBA (well on ts), each with dummies at both ends
set y 52.3
set x 9.0
foreach name {xh_d1 xha_a xhb_a xhb_b xha_b xh_d2} {
    set x [expr {[mos $name sg13_lv_pmos $x $y 5 10] + 1.0}]
}
set x 81.0
foreach name {xb_d1 xba_a xbb_a xbb_b xba_b xb_d2} {
    set x [expr {[mos $name sg13_lv_pmos $x $y 5 1] + 1.0}]
}
set x [expr {[mos xp_d1 sg13_lv_pmos 99.0 $y 5 1] + 1.0}]
foreach name {xma1 xmb1p xmb2p xma2} {
    set x [expr {[mos $name sg13_lv_pmos $x $y 5 1 2] + 1.0}]
}
mos xp_d2 sg13_lv_pmos $x $y 5 1
rectangle nwell 8.4 50.8 78.5 58.04
rectangle nwell 80.6 50.8 96.5 58.04
rectangle nwell 98.6 50.8 120.0 58.04
rail n 8.7 78.2 $railA
rail n 80.9 96.2 $railA
rail n 98.9 119.7 $railA
rectangle m1 0.5 [expr {$railA - 0.2}] 8.7 [expr {$railA + 0.2}]

foreach name {xha_a xha_b} {up $name 0 hd1 T; up $name 1 hts T; gup $name vref T}
foreach name {xhb_a xhb_b} {up $name 0 vh T; up $name 1 hts T; gup $name hg T}
foreach name {xh_d1 xh_d2} {dummy $name $railA}
foreach name {xba_a xba_b} {up $name 0 bd1 T; gup $name refb T; down $name 1 $railA}
foreach name {xbb_a xbb_b} {up $name 0 bd2 T; gup $name vref T; down $name 1 $railA}
foreach name {xb_d1 xb_d2} {dummy $name $railA}
foreach name {xma1 xma2} {up $name 0 d1 T; up $name 2 d1 T; gup $name fbk T; down $name 1 $railA}
foreach name {xmb1p xmb2p} {up $name 0 d2 T; up $name 2 d2 T; gup $name pz T; down $name 1 $railA}
foreach name {xp_d1 xp_d2} {dummy $name $railA}

# Resistor field: rz, R1, R3 beside R2, brz, rhs. R3 sits 1.34 um from R2 because
# each rppd cell gets its own EXTBlock, and two of them must stay 0.31 um apart.
set top 57.8
set rz [resistor xrz 123.25 $top 70.0 1]
set lr1 61.12
set r1 [resistor xr1 125.75 $top $lr1 11]
set r3 [resistor xr3 141.61 $top 75.13 1]
set r2 [resistor xr2 142.95 $top 74.64 22]
set brz [resistor xbrz 166.03 $top 20.0 1]
set rhs [resistor xrhs 168.53 $top 72.22 8]
rup [lindex $rz 0] $top d2 T
rup [lindex $r1 0] $top pz T
rectangle m2 [expr {[lindex $r3 0] - 0.18}] [expr {$top - 0.185}] [expr {[lindex $r2 0] + 0.18}] [expr {$top + 0.185}]
rup [lindex $r3 0] $top fbk T
rup [lindex $r2 end] $top fb T
rup [lindex $brz 0] $top bd2 T
rup [lindex $rhs 0] $top hsrc T
rup [lindex $rhs end] $top vss T

# Holder input filter right of the field: xrha and xrhb as one resistor of 26 segments, whose
# middle strap at the bottom (hf) takes xcha below
set rh [resistor xrh 179.0 $top 72.22 26]
rup [lindex $rh 0] $top fb T
set xhf [expr {([lindex $rh 12] + [lindex $rh 13]) / 2.0}]
set yhf [expr {$top - 72.22 - 0.48}]

# Switch level with the resistor's far end (hs). Its gate line leaves downwards and rises 3 um
# to the right, since 0.7 fF from holder_en to hg put 1 mV onto the gate at each edge.
mos xhsw sg13_lv_nmos 205.0 [expr {$top - 0.445}] 0.15 0.13
lassign $dev(xhsw) cx cy
rectangle m2 [expr {[lindex $rh end] - 0.18}] [expr {$cy - 0.1}] [col xhsw 0] [expr {$cy + 0.1}]
up xhsw 1 hg T
# The minimum device's pads are below the Metal1 minimum area, so each is widened: the
# source and drain outwards, the top gate pad upwards, the bottom one down to its via.
rectangle m1 [expr {$cx - 0.75}] [expr {$cy - 0.105}] [expr {$cx - 0.135}] [expr {$cy + 0.105}]
rectangle m1 [expr {$cx + 0.135}] [expr {$cy - 0.105}] [expr {$cx + 0.75}] [expr {$cy + 0.105}]
rectangle m1 [expr {$cx - 0.13}] [expr {$cy + 0.29}] [expr {$cx + 0.13}] [expr {$cy + 0.7}]
rectangle m1 [expr {$cx - 0.13}] [expr {$cy - 1.2}] [expr {$cx + 0.13}] [expr {$cy - 0.29}]
via $cx [expr {$cy - 0.95}] metal1 metal2
set xgate [expr {$cx + 3.0}]
rectangle m2 [expr {$cx - 0.1}] [expr {$cy - 1.6}] [expr {$cx + 0.1}] [expr {$cy - 0.95}]
rectangle m2 [expr {$cx - 0.1}] [expr {$cy - 1.6}] [expr {$xgate + 0.1}] [expr {$cy - 1.4}]
rup $xgate [expr {$cy - 1.6}] holder_en T
# The pin's track runs past the riser, to its minimum area
lappend reach(T,holder_en) [expr {$xgate + 1.0}]
set ytap [expr {$cy - 3.4}]
rail p 204.5 212.5 $ytap
via 212.0 $ytap metal1 metal4

# Capacitors

# Holder integrator: columns of the 4 x 4 array joined by a TopMetal1 bar (vh)
# and a Metal5 bar (vss). The Metal5 bar keeps 0.6 um from the wide plates (M5.f)
# and the TopMetal1 bar 1.9 um (TM1.b), so both tabs are lengthened.
set cy 133.0
place xch cap_cmim 65.1 $cy w 28.9 l 28.9 nx 4 ny 4
rectangle m5 2.0 [expr {$cy - 62.3}] 112.0 [expr {$cy - 61.7}]
rectangle m6 5.5 [expr {$cy - 64.0}] 112.5 [expr {$cy - 62.2}]
foreach dx {-46.05 -15.35 15.35 46.05} {
    set x [expr {65.1 + $dx}]
    rectangle m5 [expr {$x - 0.5}] [expr {$cy - 61.8}] [expr {$x + 0.5}] [expr {$cy - 61.35}]
    rectangle m6 [expr {$x - 0.82}] [expr {$cy - 62.3}] [expr {$x + 0.82}] [expr {$cy - 61.4}]
}
via 6.45 [expr {$cy - 63.1}] metal4 metal6
via 2.6 [expr {$cy - 62.0}] metal4 metal5

# C1: in on the TopMetal1 bar above, pz on the Metal5 bar below
set unit 16.52
set pitch [expr {$unit + 1.8}]
set cx [expr {128.8 + $pitch - 0.3}]
set rows 3
set extent [expr {$rows * $pitch / 2.0}]
set cy [expr {69.0 + $extent + 0.6}]
place xc1 cap_cmim $cx $cy w $unit l $unit nx 2 ny $rows
set dx [expr {$pitch / 2.0}]
rectangle m5 [expr {$cx - $dx - 0.5}] [expr {$cy - $extent - 0.6}] [expr {$cx + $dx + 0.5}] [expr {$cy - $extent}]
rectangle m6 [expr {$cx - $dx - 0.82}] [expr {$cy + $extent + 0.8}] [expr {$cx + $dx + 0.82}] [expr {$cy + $extent + 2.6}]
foreach x [list [expr {$cx - $dx}] [expr {$cx + $dx}]] {
    rectangle m6 [expr {$x - 0.82}] [expr {$cy + $extent - 0.1}] [expr {$x + 0.82}] [expr {$cy + $extent + 0.9}]
}
set xpz [expr {$cx - $dx}]
via $xpz [expr {$cy - $extent - 0.3}] metal4 metal5
trunk pz $xpz T [expr {$cy - $extent - 0.3}]
pin in m6 $cx [expr {$cy + $extent + 1.7}] 3

# C2: fbk from the Metal5 plate, fb from the TopMetal1 plate
set cx 179.84
set cy 85.82
place xc2 cap_cmim $cx $cy w 25.8 l 25.8
rectangle m5 [expr {$cx - 5.5}] [expr {$cy - 15.0}] [expr {$cx - 4.5}] [expr {$cy - 13.4}]
via [expr {$cx - 5}] [expr {$cy - 14.7}] metal4 metal5
trunk fbk [expr {$cx - 5}] T [expr {$cy - 14.7}]
rectangle m6 [expr {$cx + 4.18}] [expr {$cy - 16.0}] [expr {$cx + 5.82}] [expr {$cy - 12.6}]
via [expr {$cx + 5}] [expr {$cy - 16.0}] metal4 metal6
trunk fb [expr {$cx + 5}] T [expr {$cy - 16.0}]

# Holder filter's 1 pF under its resistor: hf from the Metal5 plate, vss from the TopMetal1 plate
set cx $xhf
set cy -33.5
place xcha cap_cmim $cx $cy w 25.8 l 25.8
rectangle m5 [expr {$cx - 0.5}] [expr {$cy + 13.4}] [expr {$cx + 0.5}] [expr {$cy + 15.0}]
via $cx [expr {$cy + 14.7}] metal4 metal5
rectangle m4 [expr {$cx - 0.15}] [expr {$cy + 14.7}] [expr {$cx + 0.15}] $yhf
via $cx $yhf metal2 metal4
rectangle m6 [expr {$cx + 4.18}] [expr {$cy - 16.0}] [expr {$cx + 5.82}] [expr {$cy - 12.6}]
via [expr {$cx + 5}] [expr {$cy - 16.0}] metal4 metal6
rectangle m4 [expr {$cx + 5}] [expr {$cy - 16.15}] 212.15 [expr {$cy - 15.85}]
set ycap [expr {$cy - 16.0}]

# Cc under the bias stacks: out from the TopMetal1 plate, cz from Metal5 to rz
set cx 108.0
set cy -12.0
place xcc cap_cmim $cx $cy w 18.3 l 18.3
rectangle m6 [expr {$cx + 8.8}] [expr {$cy + 4 - 0.82}] 120.82 [expr {$cy + 4 + 0.82}]
via 120.0 [expr {$cy + 4}] metal4 metal6
rectangle m4 119.9 [expr {$cy + 4 - 0.15}] 121.15 [expr {$cy + 4 + 0.15}]
rectangle m5 [expr {$cx + 9.6}] [expr {$cy - 4.5}] 119.81 [expr {$cy - 3.5}]
via 119.5 [expr {$cy - 4}] metal3 metal5
rectangle m3 119.3 [expr {$cy - 4.15}] 123.4 [expr {$cy - 3.85}]
rectangle m2 123.15 [expr {$cy - 4.145}] 123.35 [expr {$top - 70.0 - 0.48}]
via 123.25 [expr {$cy - 4}] metal2 metal3

# Buffer Cc under the field: refb from the TopMetal1 plate, bcz from Metal5 to brz
set cx 150.0
set cy -32.05
set yref -21.0
place xbc cap_cmim $cx $cy w 18.3 l 18.3
rectangle m6 142.18 [expr {$cy + 8.8}] 143.82 $yref
via 143.0 $yref metal3 metal6
rectangle m3 121.8 [expr {$yref - 0.15}] 143.2 [expr {$yref + 0.15}]
foreach {x ybot} [list [lindex $r1 end] [expr {$top - $lr1 - 0.48}] [lindex $r3 0] [expr {$top - 75.13 - 0.48}]] {
    rectangle m2 [expr {$x - 0.1}] [expr {$yref - 0.145}] [expr {$x + 0.1}] $ybot
    via $x $yref metal2 metal3
}
rectangle m5 156.5 [expr {$cy + 9.6}] 157.5 [expr {$yref + 0.31}]
via 157.0 $yref metal4 metal5
set xb [lindex $brz 0]
rectangle m2 [expr {$xb - 0.18}] [expr {$top - 20.8}] [expr {$xb + 0.18}] [expr {$top - 20.3}]
via $xb [expr {$top - 20.48}] metal2 metal4
rectangle m4 156.9 [expr {$yref - 0.15}] [expr {$xb + 0.15}] [expr {$yref + 0.15}]
rectangle m4 [expr {$xb - 0.15}] [expr {$yref - 0.15}] [expr {$xb + 0.15}] [expr {$top - 20.48}]

# Risers between channels
rectangle m4 0.5 [expr {$railB - 0.5}] 1.5 [expr {$railA + 0.5}]
via 1.0 $railB metal1 metal4
via 1.0 $railA metal1 metal4
rectangle m4 2.1 [expr {$railD - 0.5}] 3.1 71.4
via 2.6 $railD metal1 metal4
via 2.6 $railC metal1 metal4
trunk vss 2.6 T
trunk vss 212.0 T [list $ycap $ytap]
trunk vh $xvh {C T} {7.6 69.9}
trunk hd1 $xhd1 T 7.0
trunk vbh $xvbh B 22.9
trunk vbhp $xvbhp B 22.3
trunk hts 20.0 {B T}
trunk hsrc 21.0 {C T}
trunk bd1 88.0 {C T}
trunk bd2 89.0 {C T}
trunk vbp 95.0 {C B}
trunk d1 97.0 {C T}
trunk d2 118.5 {C B T}
trunk out 121.0 {C B} [list -8.0]
trunk refb 122.0 {C B T} [list $yref]
via 122.0 $yref metal3 metal4
via 81.5 $railA metal1 metal4
trunk bts 81.5 B $railA
via 99.5 $railA metal1 metal4
trunk ts 99.5 B $railA

# Tracks
foreach key [array names reach] {
    lassign [split $key ,] chan net
    set xs [lsort -real $reach($key)]
    set y $track($chan,$net)
    rectangle m3 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
}

# Ports and probed nets
pin vdd m1 0.8 $railB 1
pin vss m1 2.4 $railD 2
pin out m3 100.0 $track(C,out) 4
pin fb m3 170.0 $track(T,fb) 5
pin vref m3 60.0 $track(T,vref) 6
pin ib m3 [col xmb1 0] $track(C,ib) 7
pin pz m3 110.0 $track(T,pz) 8
pin holder_en m3 $xgate $track(T,holder_en) 9
net_label vh m3 40.0 $track(T,vh)
net_label ts m1 110.0 $railA
net_label vbp m3 60.0 $track(B,vbp)
net_label refb m3 90.0 $track(T,refb)
net_label d2 m3 110.0 $track(T,d2)

select top cell
drc on
drc check
drc catchup
puts "MAGIC_DRC [drc list count total] [drc listall why]"
save achrun_shaper
gds write achrun_shaper.gds
quit -noprompt
