# achrun_feedback: Cf, Krummenacher reset and its 9x pole-zero replica
source [file join [file dirname [info script]] procs.tcl]

# A .mag left by an earlier run names generated cells that were never saved, so start clean.
file delete -force achrun_feedback.mag
load achrun_feedback
drc off

# Every transistor is one unit, placed by its channel centre. Its drain is at the left end
# (the right end when flipped), its source at the other end and its gate strip above.
proc unit {name device w l x y role {flip 0}} {
    set extra {}
    if {$role eq "dummy"} {lappend extra viagate 0}
    if {$role eq "diode"} {lappend extra viadrn 100}
    box 0 0 0 0
    magic::gencell sg13g2::$device $name w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 {*}$extra
    select cell $name
    if {$flip} {sideways}
    set bounds [box values]
    set below [expr {$w / 2.0 + ([string match *pmos $device] ? 0.31 : 0.18)}]
    move to [expr {$x - ([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}] [expr {$y - $below}]
    select clear

    set side [expr {$flip ? 1 : -1}]
    set drain [expr {$x + $side * $l / 2.0}]
    set source [expr {$x - $side * $l / 2.0}]
    set top [expr {$y + $w / 2.0}]
    if {$role eq "dummy"} {
        span m1 [expr {$drain + $side * 0.32}] $y [expr {$drain - $side * 0.4}] [expr {$top + 0.30}]
        span m1 [expr {$source - $side * 0.32}] $y [expr {$source + $side * 0.4}] [expr {$top + 0.30}]
    }
    if {$role eq "diode"} {
        span m2 [expr {$drain + $side * 0.29}] [expr {$y - 0.3}] [expr {$drain - $side * 0.4}] [expr {$top + 0.365}]
    }
}

proc span {layer x1 y1 x2 y2} {
    rectangle $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

proc hbar {layer y x1 x2} {
    span $layer $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Vertical bars are drawn last, over every point that stubs and vias noted on them.
proc note {level x y} {
    global reach
    set key $level:[format %.2f $x]
    if {[info exists reach($key)]} {
        lassign $reach($key) low high
        set reach($key) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        set reach($key) [list $y $y]
    }
}

proc bar {layer x args} {
    global reach
    set level [string index $layer end]
    foreach y $args {note $level $x $y}
    lassign $reach($level:[format %.2f $x]) low high
    span $layer [expr {$x - 0.15}] [expr {$low - 0.2}] [expr {$x + 0.15}] [expr {$high + 0.2}]
}

# Via stack between two metal levels, with 0.4 um pads
proc vias {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        rectangle m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rectangle via$level [expr {$x - 0.11}] [expr {$y - 0.11}] [expr {$x + 0.11}] [expr {$y + 0.11}]
    }
    note $from $x $y
    note $to $x $y
}

# Metal1 from a channel end out to a vertical bar, and down to it. Narrow units get a
# thinner stub to keep clear of their own gate contact.
proc stub {end y bar level {half 0.2}} {
    span m1 $end [expr {$y - $half}] [expr {$bar + ($bar < $end ? -0.2 : 0.2)}] [expr {$y + $half}]
    vias $bar $y 1 $level
}

# Via2 from a unit's gate strip up to a metal3 gate bar
proc gatevia {x y w} {
    set strip [expr {$y + $w / 2.0 + 0.22}]
    rectangle m2 [expr {$x - 0.25}] [expr {$strip - 0.145}] [expr {$x + 0.25}] [expr {$strip + 0.145}]
    rectangle via2 [expr {$x - 0.1}] [expr {$strip - 0.1}] [expr {$x + 0.1}] [expr {$strip + 0.1}]
    note 3 $x $strip
}

# Metal2 bar joining the gate strips of a column's active units
proc gatebar {x w y1 y2} {
    span m2 [expr {$x - 0.15}] [expr {$y1 + $w / 2.0 + 0.075}] [expr {$x + 0.15}] [expr {$y2 + $w / 2.0 + 0.365}]
}

proc tap {kind x1 y1 x2 y2} {
    span [expr {$kind eq "p" ? "psd" : "nsd"}] $x1 $y1 $x2 $y2
    span m1 $x1 $y1 $x2 $y2
    span [expr {$kind eq "p" ? "psc" : "nsc"}] [expr {min($x1, $x2) + 0.16}] [expr {min($y1, $y2) + 0.16}] \
        [expr {max($x1, $x2) - 0.16}] [expr {max($y1, $y2) - 0.16}]
}

# Source rail along the right end of a column, with its tap strip
proc rail {kind right y1 y2} {
    span m1 [expr {$right + 0.24}] $y1 [expr {$right + 1.2}] $y2
    tap $kind [expr {$right + 1.2}] $y1 [expr {$right + 1.68}] $y2
}

# A column of units at the block's x, one a row from y0 up. Roles map each kind to a name (a
# trailing # takes the row number), a role, the x of the track that the drain's stub reaches
# (none for a dummy) and optionally a width other than the column's. Kind P is a row of its own
# that holds a substrate tie across the column, joined to the rail on its right. Returns the last
# row's y.
proc column {block device w l y0 pitch level kinds roles} {
    upvar 1 $block column
    set row 0
    foreach kind $kinds {
        set y [expr {$y0 + $pitch * $row}]
        if {$kind eq "P"} {
            tap p [expr {$column(left) - 0.3}] [expr {$y - 0.24}] [expr {$column(right) + 1.2}] [expr {$y + 0.24}]
            incr row
            continue
        }
        lassign [dict get $roles $kind] name role target width
        if {$width eq ""} {set width $w}
        if {[string index $name end] eq "#"} {set name [string range $name 0 end-1]$row}
        unit $name $device $width $l $column(x) $y $role
        if {$role ne "dummy"} {stub [expr {$column(left) - 0.1}] $y $target $level}
        incr row
    }
    return $y
}

# Tail array: xmf4, xmt and xmtr, 1u/128u units, mirror symmetric about its centre. It grows
# downwards from its top row, so the rest of the block keeps its place. Two tie rows, one in each
# half, keep every part of the units within 20 um of a substrate tie (LU.b): the taps below and
# above the array reach nine rows each, and each tie row nine rows on either side.
set tail(x) 70.0
set tail(rw) 1.02
set tail(bottom) -26.4
set tail(left) [expr {$tail(x) - 64}]
set tail(right) [expr {$tail(x) + 64}]
set tail(ib3) [expr {$tail(left) - 1.0}]
set tail(tail) [expr {$tail(left) - 2.0}]
set tail(tailr) [expr {$tail(left) - 3.0}]
set inner {R R R R T}
set outer {R R R R R D R R R R T R R R R R D}
column tail sg13_lv_nmos 1 128 [expr {$tail(bottom) + 2.4}] 2.0 2 \
    [concat X [lreverse $outer] P [lreverse $inner] $inner P $outer X] [list \
    X {tail_dummy# dummy} D [list xmf4_# diode $tail(ib3)] \
    T [list xmt_# active $tail(tail)] R [list xmtr_# active $tail(tailr) $tail(rw)]]
gatebar [expr {$tail(left) + 1.0}] 1 [expr {$tail(bottom) + 4.4}] 68.0
rail p $tail(right) $tail(bottom) 73.98

# Pairs: xmk1 and xmk2 at the centre of the replica units, one column
set pair(x) 33.0
set pair(w) 0.3
set pair(l) 10
set pair(kw) 1
set pair(kl) 33
set pair(left) [expr {$pair(x) - $pair(l) / 2.0}]
set pair(right) [expr {$pair(x) + $pair(l) / 2.0}]
set pair(kleft) [expr {$pair(right) - $pair(kl)}]
set pair(tail) [expr {$pair(kleft) - 1.0}]
set pair(fr) [expr {$pair(left) - 8.0}]
set pair(dump) [expr {$pair(left) - 9.0}]
set pair(tailr) [expr {$pair(right) + 1.0}]
set pair(in) [expr {$pair(right) + 2.0}]
set pair(filt) [expr {$pair(right) + 3.0}]
set pair(vref) [expr {$pair(x) - 2.5}]
set pair(out) [expr {$pair(x) + 2.5}]
# The column starts low enough that the stubs of xmk1 and xmk2 pass below those of xmk4 and xmk3.
# Nine units a side cannot mirror, so the two halves differ and each side's centroid still falls
# on the main pair.
set below {1 2 2 1 2 2 2 1 1}
set above {1 2 1 2 1 1 1 2 2}
set y 75.5
set previous 1.5
foreach kind [concat X [lreverse $below] A B $above X] {
    set height [expr {$kind in {A B} ? 2.0 : 1.5}]
    set y [expr {$y + ($previous + $height) / 2.0}]
    set previous $height
    set narrow [expr {min(0.2, $pair(w) / 2.0 - 0.05)}]
    switch $kind {
        X {
            unit pair_dummy[incr dummies] sg13_lv_nmos $pair(w) $pair(l) $pair(x) $y dummy
            stub [expr {$pair(right) + 0.1}] $y $pair(tailr) 3 $narrow
        }
        1 - 2 {
            set drain [expr {$kind == 1 ? $pair(fr) : $pair(dump)}]
            unit xmr${kind}_[incr replicas] sg13_lv_nmos $pair(w) $pair(l) $pair(x) $y active
            stub [expr {$pair(left) - 0.1}] $y $drain 3 $narrow
            stub [expr {$pair(right) + 0.1}] $y $pair(tailr) 3 $narrow
            gatevia [expr {$kind == 1 ? $pair(vref) : $pair(out)}] $y $pair(w)
        }
        A - B {
            set name [expr {$kind eq "A" ? "xmk1" : "xmk2"}]
            unit $name sg13_lv_nmos $pair(kw) $pair(kl) [expr {$pair(right) - $pair(kl) / 2.0}] $y active 1
            stub [expr {$pair(right) + 0.1}] $y [expr {$kind eq "A" ? $pair(in) : $pair(filt)}] 3
            stub [expr {$pair(kleft) - 0.1}] $y $pair(tail) 3
            gatevia [expr {$kind eq "A" ? $pair(vref) : $pair(out)}] $y $pair(kw)
        }
    }
}
set pair(top) $y

# Routing channel above the pairs: metal4 tracks, one per net
set channel [expr {$pair(top) + 3.0}]
foreach net {ib3 dump fr pz ib4 ib2 vcg out in filt} {
    set track($net) $channel
    set channel [expr {$channel + 1.0}]
}

# Tail array to pairs
vias $tail(tail) 76.0 2 3
bar m2 $tail(tail)
vias $tail(tailr) 75.0 2 3
bar m2 $tail(tailr)
hbar m3 75.0 $tail(tailr) $pair(tailr)
bar m3 $pair(tailr) 75.0
bar m3 $pair(tail) 76.0
vias $tail(ib3) 72.0 2 4
bar m2 $tail(ib3)
span m4 [expr {$tail(ib3) - 0.15}] 72.0 [expr {$tail(ib3) + 0.15}] $track(ib3)

# Substrate taps around the tail array and the pairs
tap p 0.6 $tail(bottom) 135.68 [expr {$tail(bottom) + 0.48}]
tap p 0.6 $tail(bottom) 1.08 [expr {$pair(top) + 2.08}]
tap p 0.6 73.5 145.0 73.98
tap p 0.6 [expr {$pair(top) + 1.6}] [expr {$pair(filt) + 1.74}] [expr {$pair(top) + 2.08}]

# A tie on the pairs' right keeps their middle rows within 20 um of the substrate (LU.b).
# Its metal is cut where the drains of xmk4 and xmk3 pass over it.
set tie [expr {$pair(filt) + 1.5}]
span psd [expr {$tie - 0.24}] 73.98 [expr {$tie + 0.24}] [expr {$pair(top) + 1.6}]
tap p [expr {$tie - 0.24}] 73.5 [expr {$tie + 0.24}] 96.5
tap p [expr {$tie - 0.24}] 100.5 [expr {$tie + 0.24}] [expr {$pair(top) + 2.08}]

# Leakage sources: xmk4 and xmk3 within xmr4, 2u/8u
set leak(left) 50.0
set leak(right) 58.0
set leak(x) 54.0
set leak(pz) [expr {$leak(left) - 1.5}]
set leak(top) [column leak sg13_lv_pmos 2 8 79.0 3.0 3 {X R R R R R K4 K3 R R R R X} [list \
    X {leak_dummy# dummy} R [list xmr4_# active $leak(pz) 2.06] \
    K4 [list xmk4 active $pair(in)] K3 [list xmk3 diode $pair(filt)]]]
gatebar [expr {$leak(left) + 1.0}] 2 82.0 [expr {$leak(top) - 3.0}]
rail n $leak(right) 77.9 [expr {$leak(top) + 1.1}]
rectangle nwell [expr {$leak(left) - 1.0}] 77.4 [expr {$leak(right) + 2.0}] [expr {$leak(top) + 1.6}]
set vdd(x) [expr {$leak(right) + 1.44}]

# Fold sink: xmf6 within xmr6, 1u/64u
set sink(left) 64.0
set sink(right) 128.0
set sink(x) 96.0
set sink(ib4) [expr {$sink(left) - 1.0}]
set sink(pz) [expr {$sink(left) - 2.0}]
# A tie row above the column keeps its upper rows within 20 um of a substrate tie (LU.b).
column sink sg13_lv_nmos 1 64 79.0 2.0 2 {X R R R R R F R R R R R X P} [list \
    X {sink_dummy# dummy} R [list xmr6_# active $sink(pz)] F [list xmf6 diode $sink(ib4)]]
gatebar [expr {$sink(left) + 1.0}] 1 81.0 101.0
rail p $sink(right) 73.5 105.24
vias $sink(pz) 80.0 2 3
bar m2 $sink(pz)
hbar m3 80.0 $leak(pz) $sink(pz)
note 3 $leak(pz) 80.0

# Bias: xmf1 within xmf0, 1u/8u
set bias(left) 135.0
set bias(right) 143.0
set bias(x) 139.0
set bias(ib) [expr {$bias(left) - 1.0}]
set bias(ib2) [expr {$bias(left) - 2.0}]
set bias(vcg) [expr {$bias(left) - 3.0}]
set bias(top) [column bias sg13_lv_nmos 1 8 79.0 2.0 2 {X D D O C C D X} [list \
    X {bias_dummy# dummy} D [list xmf0_# diode $bias(ib)] O [list xmf1 active $bias(ib2)] \
    C [list xmc3_# active $bias(vcg)]]]
gatebar [expr {$bias(left) + 1.0}] 1 81.0 [expr {$bias(top) - 2.0}]
rail p $bias(right) 73.5 [expr {$bias(top) + 1.0}]
bar m2 $bias(ib)

# PMOS 1u/8u units on ib2: xmf3 and xmf5 at the centre of xmf2 and xmr8, and the common-gate
# bias diode xmc1 on its own gate past the top dummy
set fold(left) 47.0
set fold(right) 55.0
set fold(x) 51.0
set fold(ib2) [expr {$fold(left) - 1.0}]
set fold(ib3) [expr {$fold(left) - 2.0}]
set fold(frd) [expr {$fold(left) - 3.0}]
set fold(fr) [expr {$fold(left) - 4.0}]
set fold(vca) [expr {$fold(left) - 5.0}]
set fold(bottom) [expr {$channel + 1.0}]
set fold(top) [column fold sg13_lv_pmos 1 8 $fold(bottom) 2.0 2 {X R R F R R F R T F S R F R R F R R X A X} [list \
    X {fold_dummy# dummy} R [list xmr8_# active $fold(fr)] F [list xmf2_# diode $fold(ib2)] \
    T [list xmf3 active $fold(ib3)] S [list xmf5 active $fold(frd)] A [list xmc1 diode $fold(vca)]]]
gatebar [expr {$fold(left) + 1.0}] 1 [expr {$fold(bottom) + 2.0}] [expr {$fold(bottom) + 34.0}]
rail n $fold(right) [expr {$fold(bottom) - 0.5}] [expr {$fold(top) + 0.6}]
set vdd(y) [expr {$fold(top) + 2.0}]

# PMOS units 4 um long: xmr9, xmr9d and the half-width xmc2 side by side between the xmr7 diodes
set cascode(left) [expr {$pair(vref) - 2.0}]
set cascode(right) [expr {$pair(vref) + 2.0}]
set cascode(dump) [expr {$cascode(left) - 1.0}]
set cascode(pz) [expr {$cascode(left) - 2.0}]
set cascode(ib4) [expr {$cascode(left) - 3.0}]
set cascode(vcg) [expr {$pair(vref) + 1.0}]
set cascode(bottom) [expr {$fold(bottom) + 1.0}]
set row 0
foreach kind {X D D D D C E B D D D D D X} {
    set y [expr {$cascode(bottom) + 2.0 * $row}]
    set end [expr {$cascode(left) - 0.1}]
    set out [expr {$cascode(right) + 0.1}]
    switch $kind {
        X { unit cascode_dummy$row sg13_lv_pmos 1 4 $pair(vref) $y dummy }
        D { unit xmr7_$row sg13_lv_pmos 1 4 $pair(vref) $y diode; stub $end $y $cascode(dump) 2 }
        C {
            unit xmr9 sg13_lv_pmos 1 4 $pair(vref) $y active
            stub $end $y $cascode(pz) 2
            stub $out $y $fold(fr) 2
            gatevia $cascode(vcg) $y 1
        }
        E {
            unit xmr9d sg13_lv_pmos 1 4 $pair(vref) $y active
            stub $end $y $cascode(ib4) 2
            stub $out $y $fold(frd) 2
            gatevia $cascode(vcg) $y 1
        }
        B {
            unit xmc2 sg13_lv_pmos 0.5 4 $pair(vref) $y diode
            stub $out $y $fold(vca) 2
            gatevia $cascode(vcg) $y 0.5
        }
    }
    incr row
}

# The rail is cut where xmr9, xmr9d and xmc2 take their sources out to the right, and a
# metal2 jumper joins its two halves.
set low [expr {$cascode(bottom) + 8.6}]
set high [expr {$cascode(bottom) + 15.4}]
set cascode(top) [expr {$cascode(bottom) + 2.0 * ($row - 1)}]
rail n $cascode(right) [expr {$cascode(bottom) - 0.7}] $low
rail n $cascode(right) $high [expr {$cascode(top) + 0.7}]
span nsd [expr {$cascode(right) + 1.2}] $low [expr {$cascode(right) + 1.68}] $high
set jumper [expr {$cascode(right) + 0.72}]
vias $jumper [expr {$low - 0.4}] 1 2
vias $jumper [expr {$high + 0.4}] 1 2
bar m2 $jumper
rectangle nwell [expr {$cascode(left) - 0.8}] [expr {$fold(bottom) - 1.0}] \
    [expr {$fold(right) + 2.2}] [expr {$fold(top) + 1.0}]

# vdd: rails of the PMOS joined by a metal1 strip above them
span m1 [expr {$cascode(right) + 0.24}] [expr {$cascode(top) + 0.7}] [expr {$cascode(right) + 1.68}] $vdd(y)
span m1 [expr {$fold(right) + 0.24}] [expr {$fold(top) + 0.6}] [expr {$fold(right) + 1.68}] $vdd(y)
span m1 [expr {$leak(right) + 1.2}] [expr {$leak(top) + 1.1}] [expr {$leak(right) + 1.68}] [expr {$vdd(y) + 0.5}]
span m1 [expr {$cascode(right) + 0.24}] $vdd(y) [expr {$leak(right) + 1.68}] [expr {$vdd(y) + 0.5}]

# Channel tracks: net, then each end's block and the metal it rises from
foreach {net first first_level second second_level} {
    ib3 tail 4 fold 2
    dump pair 3 cascode 2
    fr pair 3 fold 2
    pz cascode 2 leak 3
    ib4 cascode 2 sink 2
    ib2 fold 2 bias 2
    vcg cascode 3 bias 2
} {
    upvar 0 $first one $second other
    vias $one($net) $track($net) $first_level 4
    vias $other($net) $track($net) $second_level 4
    hbar m4 $track($net) $one($net) $other($net)
}
vias $pair(out) $track(out) 3 4
vias $pair(in) $track(in) 3 4
vias $pair(filt) $track(filt) 3 4

# Cf, plate on out
set cf(x) 68.0
set cf(y) [expr {$channel + 11.0}]
set cf(out) 79.0
place xcf cap_cmim $cf(x) $cf(y) w 12.9 l 12.9
hbar m4 $track(out) $pair(out) $cf(out)
place out_via via $cf(out) $track(out) metalbot metal4 metaltop metal6
span m6 [expr {$cf(out) - 0.82}] [expr {$track(out) - 0.82}] [expr {$cf(out) + 0.82}] [expr {$cf(y) + 0.82}]
span m6 [expr {$cf(x) + 5.0}] [expr {$cf(y) - 0.82}] [expr {$cf(out) + 0.82}] [expr {$cf(y) + 0.82}]
hbar m4 $track(in) $pair(in) [expr {$cf(x) + 0.2}]
vias $cf(x) $track(in) 4 5
span m5 [expr {$cf(x) - 0.5}] $track(in) [expr {$cf(x) + 0.5}] [expr {$cf(y) - 6.5}]

# Filter cap: 2 x 2 units of 18 um on filt and vdd. The array leaves its two columns
# apart, so metal5 fills the gap between the bottom plates and a TopMetal1 bar joins
# the top plates' lower tabs, kept 1.64 um below the plates.
set cfilt(x) 104.0
set cfilt(y) [expr {$channel + 22.0}]
place xcfilt cap_cmim $cfilt(x) $cfilt(y) w 18 l 18 nx 2 ny 2
span m5 [expr {$cfilt(x) - 0.3}] [expr {$cfilt(y) - 9.0}] [expr {$cfilt(x) + 0.3}] [expr {$cfilt(y) + 9.0}]
set tab [expr {$cfilt(x) - 9.9}]
set bottom [expr {$track(filt) + 0.82}]
span m6 [expr {$tab - 0.82}] [expr {$bottom - 0.82}] [expr {$cfilt(x) + 10.72}] [expr {$bottom + 0.82}]
span m6 [expr {$tab - 0.82}] $bottom [expr {$tab + 0.82}] [expr {$cfilt(y) - 19.7}]
span m6 [expr {$cfilt(x) + 9.08}] $bottom [expr {$cfilt(x) + 10.72}] [expr {$cfilt(y) - 19.7}]
hbar m4 $track(filt) $pair(filt) [expr {$tab + 0.15}]
span m4 [expr {$tab - 0.15}] $track(filt) [expr {$tab + 0.15}] $bottom
place filt_via via $tab $bottom metalbot metal4 metaltop metal6
set strap [expr {$cfilt(y) + 15.0}]
span m5 [expr {$vdd(x) - 0.5}] [expr {$strap - 0.5}] [expr {$cfilt(x) - 19.2}] [expr {$strap + 0.5}]
place vdd_via via $vdd(x) $strap metalbot metal1 metaltop metal5 nxcuts 2 nycuts 2

# Filter capacitors on ib2 and ib4 over the tail array, 2 x 3 units of 28 um each. Metal5 fills
# the gap between an array's two columns of bottom plates, and a TopMetal1 bar above the array,
# 1.64 um clear of the plates, joins its top plates and runs on to a riser from the net's track.
proc filter {instance x y net riser track} {
    set half 44.7
    place $instance cap_cmim $x $y w 28 l 28 nx 2 ny 3
    span m5 [expr {$x - 0.3}] [expr {$y - $half}] [expr {$x + 0.3}] [expr {$y + $half}]
    set bar [expr {$y + $half + 2.6}]
    foreach column {-14.9 14.9} {
        span m6 [expr {$x + $column - 0.82}] [expr {$y + $half - 0.1}] [expr {$x + $column + 0.82}] $bar
    }
    span m6 [expr {min($x - 14.9, $riser) - 0.82}] [expr {$bar - 0.82}] \
        [expr {max($x + 14.9, $riser) + 0.82}] [expr {$bar + 0.82}]
    span m6 [expr {$riser - 0.82}] $bar [expr {$riser + 0.82}] $track
    place ${net}_via via $riser $track metalbot metal4 metaltop metal6
}
filter xcib2 31.0 21.1 ib2 50.0 $track(ib2)
filter xcib4 100.0 21.1 ib4 $sink(ib4) $track(ib4)

# Bottom plates: vdd from the leakage column's rail, vss from the tail array's rail
span m5 58.2 65.0 59.2 78.9
place vdd_plate_via via 58.7 78.5 metalbot metal1 metaltop metal5 nxcuts 2 nycuts 2
span m5 129.0 35.5 135.2 36.5
place vss_plate_via via 134.7 36.0 metalbot metal1 metaltop metal5 nxcuts 2 nycuts 2

# Vertical bars over every point noted on them, with the pins of vref and pz on theirs
note 3 $pair(vref) [expr {$pair(top) + 1.0}]
note 3 $leak(pz) [expr {$track(pz) - 2.0}]
foreach {layer x} [list \
        m3 $pair(tail) m3 $pair(fr) m3 $pair(dump) m3 $pair(in) m3 $pair(filt) \
        m3 $pair(vref) m3 $pair(out) m3 $leak(pz) m2 $tail(ib3) \
        m2 $sink(ib4) m2 $bias(ib2) m2 $bias(vcg) m2 $fold(fr) m2 $fold(frd) m2 $fold(ib3) m2 $fold(ib2) \
        m2 $fold(vca) m2 $cascode(dump) m2 $cascode(pz) m2 $cascode(ib4) m3 $cascode(vcg)] {
    bar $layer $x
}

# Ports and probed nets
pin vdd m1 [expr {$fold(x)}] [expr {$vdd(y) + 0.25}] 1
pin vss m1 60.0 [expr {$tail(bottom) + 0.24}] 2
pin in m4 [expr {$cf(x) - 4.0}] $track(in) 3
pin out m4 [expr {$cf(out) - 4.0}] $track(out) 4
pin vref m3 $pair(vref) [expr {$pair(top) + 1.0}] 5
pin ib m2 $bias(ib) 81.0 6
pin pz m3 $leak(pz) [expr {$track(pz) - 2.0}] 7
net_label filt m3 $pair(filt) [expr {$pair(top) - 4.0}]
net_label tail m3 $pair(tail) 90.0
net_label tailr m3 $pair(tailr) 90.0
net_label fr m3 $pair(fr) 90.0
net_label ib3 m2 $tail(ib3) 40.0

select top cell
drc on
drc check
drc catchup
puts "MAGIC_DRC [drc list count total] [drc listall why]"
save achrun_feedback
gds write achrun_feedback.gds
quit -noprompt
