# ---------------------------------------------------------------------------
# bias.tcl  Magic layout of the bias core
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Device sizes (um), from ref_core, ctat_gen and trim_bit
# ---------------------------------------------------------------------------

# single devices: name  type  w  l  drain  gate  source
set singles_p {
    M3       lvp  1.0   20   gp    gp    vdd
    M4       lvp  1.0   20   x4    gp    vdd
    MSENSE   lvp  1.0   20   xs    gp    vdd
    MB       lvp  0.3   20   xb    gp    vdd
    M3C      lvp  0.15  0.6  gpc   gpc   gp
    M4C      lvp  0.15  0.6  gnc   gpc   x4
    MSENSEC  lvp  0.15  0.6  c     gpc   xs
    MBC      lvp  0.15  0.6  n2    gpc   xb
    MDBP     lvp  0.75  10   vbp   vbp   vdd
}
set singles_hv {
    MSTART   hvp  0.3   10   gnc   c     vdd
}
set singles_n {
    M1C      lvn  0.15  4    gnc   gnc   gn
    M2C      lvn  0.15  4    gpc   gnc   x2
    MSPC     lvn  0.15  4    vglp  gnc   sp
    MBPC     lvn  0.15  4    vbp   gnc   bp
    MLEAK    lvn  0.15  20   c     vss   vss
    MC       lvn  0.15  10   vglc  n2    nf
    MF       lvn  8.0   10   nf    n1    nr
}

# series stacks: name  w  l  devices  per_row  gate  first  last
set stacks {
    MSP  0.15  20  32  8   gn  sp  vss
    MBP  0.15  20  20  10  gn  bp  vss
    MR   0.15  20  30  10  n2  nr  vss
    MD2  0.15  20  5   5   n2  n2  n1
    MD1  0.15  20  5   5   n1  n1  vss
}

# PTAT pair: w l devices, M1 stack once and M2 stack twice
set pair_w 0.5
set pair_l 20
set pair_n 10

# R_P: rppd w=0.5u l=490u b=99 as equal straight segments, whose total
# length equals the model's (b + 1) l plus the bend terms
set rp_w     0.5
set rp_segs  100
set rp_l     490.72
set rp_pitch 0.8

# mirror units (thick-oxide PMOS, two in series) and line diodes
set unit_w 1.0
set unit_l 20
set diode_p 38
set diode_c 100

# drain switch (thick-oxide NMOS) of each bit
set switch_l 0.45
proc switch_w {bit} { expr {max(1.0, (1 << $bit) * 0.03125)} }

# trim latch: w l of each kind, then devices drain gate source
set latch_size {lvp {0.15 0.5} lvn {0.15 0.13}}
set latch_p {
    MP1 loadb load    vdd
    MP2 p2    d       vdd
    MP3 m     loadb   p2
    MP4 m     reset_b vdd
    MP7 p7    q       vdd
    MP8 m     load    p7
    MP5 q     m       vdd
    MP6 q     set_b   vdd
    MP9 qb    q       vdd
}
set latch_n {
    MN1  loadb load    vss
    MN2  m     load    n2
    MN3  n2    d       n3
    MN4  n3    reset_b vss
    MN7  m     loadb   n7
    MN8  n7    q       n8
    MN9  n8    reset_b vss
    MN5  q     m       n5
    MN6  n5    set_b   vss
    MN10 qb    q       n10
    MN11 n10   q       vss
}

# ---------------------------------------------------------------------------
# Drawing primitives
# ---------------------------------------------------------------------------

set out [lindex $argv end]
drc off
snap internal
load bias
set dry 1

proc g {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

proc r {layer x1 y1 x2 y2} {
    global dry
    if {$dry} return
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# square cut of 0.16 um with its Metal1 pad
proc cut {type x y} {
    r $type [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    r m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# via between metal n and n+1, with pads that meet the area rules
proc via {n x y} {
    r via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    foreach m [list $n [expr {$n + 1}]] {
        r m$m [expr {$x - 0.16}] [expr {$y - 0.24}] [expr {$x + 0.16}] [expr {$y + 0.24}]
    }
}

# pins: net x y metal, collected per level and routed in a channel
proc pin {net x y metal} {
    global pins
    lappend pins [list $net [g $x] [g $y] $metal]
}

set diff {lvn ndiff lvp pdiff hvn hvndiff hvp hvpdiff}
set fet  {lvn nfet  lvp pfet  hvn hvnfet  hvp hvpfet}
set dcut {lvn ndc   lvp pdc   hvn hvndc   hvp hvpdc}

# ---------------------------------------------------------------------------
# Single transistor, vertical, source at the bottom
# ---------------------------------------------------------------------------

# Pins: source jogged left, drain above the column, gate pad right.
proc mos {type cx y0 w l d gate s} {
    global diff fet dcut
    set dt [dict get $diff $type]
    set head [expr {max($w, 0.3)}]
    set yg [expr {$y0 + 0.37}]
    set yt [expr {$yg + $l + 0.37}]
    r $dt [expr {$cx - $head / 2}] $y0 [expr {$cx + $head / 2}] [expr {$y0 + 0.3}]
    r $dt [expr {$cx - $head / 2}] [expr {$yt - 0.3}] [expr {$cx + $head / 2}] $yt
    r $dt [expr {$cx - $w / 2}] $y0 [expr {$cx + $w / 2}] $yt
    r [dict get $fet $type] [expr {$cx - $w / 2}] $yg [expr {$cx + $w / 2}] [expr {$yg + $l}]
    set reach [expr {$head / 2 - 0.07}]
    r [dict get $dcut $type] [expr {$cx - $reach}] [expr {$y0 + 0.07}] [expr {$cx + $reach}] [expr {$y0 + 0.23}]
    r [dict get $dcut $type] [expr {$cx - $reach}] [expr {$yt - 0.23}] [expr {$cx + $reach}] [expr {$yt - 0.07}]
    set xs [expr {$cx - $head / 2 - 0.6}]
    r m1 [expr {$xs - 0.15}] [expr {$y0 + 0.02}] [expr {$cx + $reach}] [expr {$y0 + 0.28}]
    r m1 [expr {$cx - max($reach, 0.13)}] [expr {$yt - 0.28}] [expr {$cx + max($reach, 0.13)}] [expr {$yt + 0.05}]
    set px [expr {$cx + $head / 2 + 0.45}]
    set pyc [expr {$yg + $l / 2}]
    r poly [expr {$cx - $w / 2 - 0.18}] $yg [expr {$px + 0.15}] [expr {$yg + $l}]
    r poly [expr {$px - 0.15}] [expr {$pyc - 0.15}] [expr {$px + 0.15}] [expr {$pyc + 0.15}]
    cut pc $px $pyc
    pin $s $xs [expr {$y0 + 0.15}] 1
    pin $d $cx [expr {$yt - 0.12}] 1
    pin $gate $px $pyc 1
    return [expr {$px + 0.15}]
}

# A row of single devices from x0; returns the right end.
proc mos_row {list x0 y0} {
    set x $x0
    foreach {name type w l d gate s} $list {
        set head [expr {max($w, 0.3)}]
        set cx [expr {$x + 0.75 + $head / 2}]
        set x [expr {[mos $type $cx $y0 $w $l $d $gate $s] + 0.45}]
    }
    return $x
}

# Tie strip with cuts every 2 um and its Metal1 rail.
proc tie {type x1 y x2 net} {
    set cutname [dict get {psd psc nsd nsc hvnsd hvnsc hvpsd hvpsc} $type]
    r $type $x1 $y $x2 [expr {$y + 0.36}]
    r m1 [expr {$x1 + 0.02}] [expr {$y + 0.05}] [expr {$x2 - 0.02}] [expr {$y + 0.31}]
    for {set x [expr {$x1 + 0.2}]} {$x < $x2 - 0.2} {set x [expr {$x + 2.0}]} {
        r $cutname $x [expr {$y + 0.1}] [expr {$x + 0.16}] [expr {$y + 0.26}]
    }
    pin $net [expr {$x1 + 0.4}] [expr {$y + 0.18}] 1
}

# ---------------------------------------------------------------------------
# Channel: horizontal tracks, vertical stubs from each pin
# ---------------------------------------------------------------------------

# Tracks run on metal t, stubs on metal t+1, and pins on lower metals get a
# via stack. Two stubs of different nets that would touch stop the script.
proc channel {pinlist y0 t {extra {}} {labels {}}} {
    global dry stubs
    set s [expr {$t + 1}]
    set spans {}
    foreach p [concat $pinlist $extra] {
        lassign $p net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] lo hi
            dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    # nets whose spans do not overlap share a track row, left edge first
    set order [lsort -real -index 1 [lmap {net span} $spans {list $net {*}$span}]]
    set ends {}
    set tracks {}
    foreach entry $order {
        lassign $entry net x1 x2
        set row 0
        while {$row < [llength $ends] && [lindex $ends $row] > $x1 - 1.0} { incr row }
        if {$row == [llength $ends]} { lappend ends $x2 } else { lset ends $row $x2 }
        set y [expr {$y0 + 0.6 * $row}]
        dict set tracks $net $y
        r m$t [expr {$x1 - 0.16}] [expr {$y - 0.15}] [expr {$x2 + 0.16}] [expr {$y + 0.15}]
        if {$net in $labels && !$dry} {
            box values [g [expr {$x1 - 0.16}]]um [g [expr {$y - 0.15}]]um [g [expr {$x1 + 0.16}]]um [g [expr {$y + 0.15}]]um
            label $net c m$t
        }
    }
    set ::rows [llength $ends]
    foreach p $pinlist {
        lassign $p net x py metal
        set ty [dict get $tracks $net]
        for {set m $metal} {$m < $s} {incr m} { via $m $x $py }
        via $t $x $ty
        r m$s [expr {$x - 0.15}] [expr {min($py, $ty)}] [expr {$x + 0.15}] [expr {max($py, $ty)}]
        if {$dry} continue
        set lo [expr {min($py, $ty) - 0.24}]
        set hi [expr {max($py, $ty) + 0.24}]
        foreach other [dict get $stubs $s] {
            lassign $other onet ox olo ohi
            if {$onet ne $net && abs($ox - $x) < 0.599 && $lo < $ohi + 0.22 && $olo < $hi + 0.22} {
                error "metal$s stubs of $net and $onet meet at ($x, $py)"
            }
        }
        dict lappend stubs $s [list $net $x $lo $hi]
    }
    return $tracks
}

# ---------------------------------------------------------------------------
# Trim latch: one row of devices under a local channel
# ---------------------------------------------------------------------------

# The local channel takes Metal2 tracks and Metal3 stubs, so Metal4 stays
# free for the core's stubs. Outer pins sit on the local tracks at the right.
proc latch {x0 y0 map} {
    global pins latch_p latch_n latch_size
    set saved $pins
    set pins {}
    set p {}
    foreach {name d gate s} $latch_p { lappend p $name lvp {*}[dict get $latch_size lvp] $d $gate $s }
    set n {}
    foreach {name d gate s} $latch_n { lappend n $name lvn {*}[dict get $latch_size lvn] $d $gate $s }
    set well [mos_row $p $x0 [expr {$y0 + 1.0}]]
    tie nsd [expr {$x0 - 1.0}] $y0 $well vdd
    r nwell [expr {$x0 - 1.4}] [expr {$y0 - 0.4}] [expr {$well + 0.4}] [expr {$y0 + 2.6}]
    set nx [expr {$well + 1.2}]
    set right [mos_row $n $nx [expr {$y0 + 1.0}]]
    tie psd [expr {$nx - 0.4}] $y0 $right vss
    set extra {}
    set x [expr {$right + 0.4}]
    foreach net {d load set_b reset_b q vdd vss} {
        lappend extra [list $net $x]
        set x [expr {$x + 0.7}]
    }
    set tracks [channel $pins [expr {$y0 + 3.2}] 2 $extra]
    set pins $saved
    foreach e $extra {
        lassign $e net x
        pin [dict get $map $net] $x [dict get $tracks $net] 2
    }
    return $x
}

# ---------------------------------------------------------------------------
# Mirror array: unit columns in common-centroid order, bit switches at the right
# ---------------------------------------------------------------------------

# Pairs of units spread from the centre outward: each pair goes to the group
# that lags most behind its share. The one odd group (bit 0) takes the centre.
proc centroid {groups} {
    set total 0
    foreach {name count} $groups {
        incr total $count
        dict set want $name [expr {$count / 2}]
        dict set got $name 0
        if {$count % 2} { set centre $name }
    }
    set half [expr {($total - 1) / 2}]
    set side {}
    for {set d 1} {$d <= $half} {incr d} {
        set lag -1e9
        foreach {name count} $groups {
            set w [dict get $want $name]
            if {$w == 0} continue
            set l [expr {double($w) * $d / $half - [dict get $got $name]}]
            if {$l > $lag + 1e-9} { set lag $l; set best $name }
        }
        dict incr got $best
        lappend side $best
    }
    concat [lreverse $side] [list $centre] $side
}

# Columns from the bottom: drain, lower unit, mid node, upper unit, source
# at vdd. Mid nodes of a column are joined over the middle well tie, and
# the mid and drain nodes of a group are joined on Metal2 tracks. A dummy
# column at each end has all its nodes on the gate line, so LVS drops it.
proc array {x0 y0 diode vgl prefix} {
    global unit_w unit_l switch_l
    set l $unit_l
    set groups {}
    for {set k 0} {$k < 8} {incr k} { lappend groups b$k [expr {1 << $k}] }
    lappend groups dio $diode
    set cols [concat dummy [centroid $groups] dummy]
    set n [llength $cols]
    set pitch 1.25
    set xpl [expr {$x0 + 0.7}]
    set xc0 [expr {$xpl + 0.62}]
    set xlast [expr {$xc0 + ($n - 1) * $pitch}]
    set xpr [expr {$xlast + $unit_w + 0.62}]

    set yd [expr {$y0 + 0.96}]
    set yg2 [expr {$yd + 0.37}]
    set yb [expr {$yg2 + $l}]
    set ytie [expr {$yb + 0.97}]
    set ya [expr {$ytie + 0.96}]
    set yg1 [expr {$ya + 0.37}]
    set ys [expr {$yg1 + $l}]
    set ytop [expr {$ys + 0.97}]

    # switches, stacked beside the lower units
    set xs [expr {$xpr + 1.5}]
    set y [expr {$yg2 - 0.2}]
    for {set k 0} {$k < 8} {incr k} {
        set w [switch_w $k]
        dict set sw $k $y
        dict set track d$k [expr {$y + $w / 2}]
        set y [expr {$y + $w + 1.0}]
    }
    set ytopsw [expr {$y - 1.0}]
    dict set track vgl2 [expr {$yb - 0.45}]
    set y [expr {$yg1 + 0.6}]
    foreach {name count} $groups {
        dict set track m$name $y
        set y [expr {$y + 0.7}]
    }
    dict set track vgl1 $y

    # wells, ties and gate plates
    r nwell [expr {$xpl - 0.7}] [expr {$y0 - 0.7}] [expr {$xpr + 0.7}] [expr {$ytop + 1.06}]
    tie hvnsd $xpl $y0 $xpr vdd
    tie hvnsd $xpl $ytop $xpr vdd
    r hvnsd [expr {$xc0 + $pitch - 0.3}] $ytie [expr {$xlast - $pitch + $unit_w + 0.3}] [expr {$ytie + 0.36}]
    r m2 [expr {$xc0 + $pitch - 0.3}] [expr {$ytie + 0.03}] [expr {$xlast - $pitch + $unit_w + 0.3}] [expr {$ytie + 0.33}]
    for {set i 1} {$i < $n - 2} {incr i 2} {
        set gx [expr {$xc0 + $i * $pitch + ($pitch + $unit_w) / 2}]
        cut hvnsc $gx [expr {$ytie + 0.18}]
        via 1 $gx [expr {$ytie + 0.18}]
    }
    foreach yg [list $yg2 $yg1] {
        r poly $xpl $yg $xpr [expr {$yg + $l}]
        for {set y [expr {$yg + 0.4}]} {$y < $yg + $l - 0.3} {set y [expr {$y + 1.0}]} {
            cut pc [expr {$xpl + 0.15}] $y
            cut pc [expr {$xpr - 0.15}] $y
        }
    }
    r m1 [expr {$xpl + 0.02}] [expr {$yd + 0.02}] [expr {$xc0 + $unit_w / 2 + 0.15}] [expr {$ys + 0.35}]
    r m1 [expr {$xlast + $unit_w / 2 - 0.15}] [expr {$yd + 0.02}] [expr {$xpr - 0.02}] [expr {$ys + 0.35}]

    # columns
    set spans {}
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$xc0 + $i * $pitch}]
        set cx [expr {$x + $unit_w / 2}]
        set group [lindex $cols $i]
        foreach {lo hi} [list $yd [expr {$yb + 0.37}] $ya [expr {$ys + 0.37}]] {
            r hvpdiff $x $lo [expr {$x + $unit_w}] $hi
        }
        foreach yg [list $yg2 $yg1] { r hvpfet $x $yg [expr {$x + $unit_w}] [expr {$yg + $l}] }
        foreach yy [list [expr {$yd + 0.15}] [expr {$yb + 0.22}] [expr {$ya + 0.15}] [expr {$ys + 0.22}]] {
            cut hvpdc $cx $yy
        }
        if {$group eq "dummy"} continue
        r m1 [expr {$cx - 0.15}] [expr {$ys + 0.04}] [expr {$cx + 0.15}] [expr {$ytop + 0.31}]
        set ym [dict get $track m$group]
        r m1 [expr {$cx - 0.15}] [expr {$yb + 0.04}] [expr {$cx + 0.15}] [expr {$ym + 0.24}]
        via 1 $cx $ym
        set drain [expr {$group eq "dio" ? "vgl2" : "d[string index $group 1]"}]
        set yy [dict get $track $drain]
        r m1 [expr {$cx - 0.15}] [expr {$yd - 0.03}] [expr {$cx + 0.15}] [expr {$yy + 0.24}]
        via 1 $cx $yy
        foreach name [list m$group $drain] {
            set old [expr {[dict exists $spans $name] ? [dict get $spans $name] : [list $cx $cx]}]
            dict set spans $name [list [expr {min([lindex $old 0], $cx)}] [expr {max([lindex $old 1], $cx)}]]
        }
    }
    foreach {name span} $spans {
        lassign $span lo hi
        if {[string match d* $name]} { set hi [expr {$xs + 0.15}] }
        set y [dict get $track $name]
        r m2 [expr {$lo - 0.16}] [expr {$y - 0.15}] [expr {$hi + 0.16}] [expr {$y + 0.15}]
    }
    foreach name {vgl1 vgl2} {
        set y [dict get $track $name]
        r m2 [expr {$xpl + 0.14}] [expr {$y - 0.15}] [expr {$xpr - 0.14}] [expr {$y + 0.15}]
        via 1 [expr {$xpl + 0.3}] $y
        via 1 [expr {$xpr - 0.3}] $y
    }

    # drain switches, source strip on cn and substrate ties
    for {set k 0} {$k < 8} {incr k} {
        set w [switch_w $k]
        set y [dict get $sw $k]
        r hvndiff $xs $y [expr {$xs + 1.19}] [expr {$y + $w}]
        r hvnfet [expr {$xs + 0.37}] $y [expr {$xs + 0.37 + $switch_l}] [expr {$y + $w}]
        r poly [expr {$xs + 0.37}] [expr {$y - 0.18}] [expr {$xs + 0.37 + $switch_l}] [expr {$y + $w + 0.52}]
        r hvndc [expr {$xs + 0.07}] [expr {$y + 0.07}] [expr {$xs + 0.23}] [expr {$y + $w - 0.07}]
        r hvndc [expr {$xs + 0.96}] [expr {$y + 0.07}] [expr {$xs + 1.12}] [expr {$y + $w - 0.07}]
        r m1 [expr {$xs + 0.02}] [expr {$y + 0.02}] [expr {$xs + 0.28}] [expr {$y + $w - 0.02}]
        via 1 [expr {$xs + 0.15}] [dict get $track d$k]
        set yp [expr {$y + $w + 0.35}]
        cut pc [expr {$xs + 0.595}] $yp
        via 1 [expr {$xs + 0.595}] $yp
        set xp [expr {$xs + 2.6 + 0.7 * $k}]
        r m2 [expr {$xs + 0.45}] [expr {$yp - 0.15}] $xp [expr {$yp + 0.15}]
        pin ${prefix}$k $xp $yp 2
    }
    set y0sw [dict get $sw 0]
    r m1 [expr {$xs + 0.94}] $y0sw [expr {$xs + 1.14}] $ytopsw
    pin cn [expr {$xs + 1.04}] [expr {$y0sw + 0.3}] 1
    r hvpsd [expr {$xs + 1.6}] $y0sw [expr {$xs + 1.96}] $ytopsw
    r m1 [expr {$xs + 1.65}] $y0sw [expr {$xs + 1.91}] $ytopsw
    for {set y [expr {$y0sw + 0.2}]} {$y < $ytopsw - 0.2} {set y [expr {$y + 2.0}]} {
        r hvpsc [expr {$xs + 1.7}] $y [expr {$xs + 1.86}] [expr {$y + 0.16}]
    }
    pin vss [expr {$xs + 1.78}] [expr {$y0sw + 0.3}] 1

    # outer pins
    set xv [expr {$xc0 + $pitch + ($pitch + $unit_w) / 2}]
    pin vdd $xv [expr {$y0 + 0.18}] 1
    pin vdd $xv [expr {$ytie + 0.18}] 2
    pin vdd $xv [expr {$ytop + 0.18}] 1
    pin $vgl [expr {$xc0 + 0.5}] [dict get $track vgl1] 2
    return [list [expr {$xs + 3.0 + 0.7 * 8}] [expr {$ytop + 1.06}]]
}

# ---------------------------------------------------------------------------
# Series stacks of long NMOS, folded into rows
# ---------------------------------------------------------------------------

# Rows run alternately left and right and share one poly bar a gate column.
proc stack {x0 y0 w l count per gate first last} {
    set rows [expr {$count / $per}]
    set xe [expr {$x0 + 0.74 + $per * $l + ($per - 1) * 0.25}]
    set ytop [expr {$y0 + ($rows - 1) * 0.9}]
    set ysp [expr {$ytop + 0.4}]
    for {set j 0} {$j < $per} {incr j} {
        set xg [expr {$x0 + 0.37 + $j * ($l + 0.25)}]
        r poly $xg [expr {$y0 - $w / 2 - 0.18}] [expr {$xg + $l}] [expr {$ysp + 0.3}]
        for {set i 0} {$i < $rows} {incr i} {
            set yc [expr {$y0 + $i * 0.9}]
            r nfet $xg [expr {$yc - $w / 2}] [expr {$xg + $l}] [expr {$yc + $w / 2}]
        }
    }
    r poly [expr {$x0 + 0.37}] $ysp [expr {$xe - 0.37}] [expr {$ysp + 0.3}]
    cut pc [expr {$x0 + 0.87}] [expr {$ysp + 0.15}]
    pin $gate [expr {$x0 + 0.87}] [expr {$ysp + 0.15}] 1
    for {set i 0} {$i < $rows} {incr i} {
        set yc [expr {$y0 + $i * 0.9}]
        r ndiff $x0 [expr {$yc - $w / 2}] $xe [expr {$yc + $w / 2}]
        r ndiff $x0 [expr {$yc - 0.15}] [expr {$x0 + 0.3}] [expr {$yc + 0.15}]
        r ndiff [expr {$xe - 0.3}] [expr {$yc - 0.15}] $xe [expr {$yc + 0.15}]
        cut ndc [expr {$x0 + 0.15}] $yc
        cut ndc [expr {$xe - 0.15}] $yc
        if {$i < $rows - 1} {
            set xj [expr {$i % 2 ? $x0 + 0.02 : $xe - 0.28}]
            r m1 $xj [expr {$yc - 0.18}] [expr {$xj + 0.26}] [expr {$yc + 0.9 + 0.18}]
        }
    }
    pin $first [expr {$x0 + 0.15}] $y0 1
    if {($rows - 1) % 2} {
        r m1 [expr {$x0 - 0.75}] [expr {$ytop - 0.18}] [expr {$x0 + 0.28}] [expr {$ytop + 0.18}]
        pin $last [expr {$x0 - 0.6}] $ytop 1
    } else {
        pin $last [expr {$xe - 0.15}] $ytop 1
    }
    tie psd [expr {$x0 - 1.7}] [expr {$y0 - $w / 2 - 1.0}] $xe vss
    return [list $xe [expr {$ysp + 0.3}]]
}

# ---------------------------------------------------------------------------
# PTAT pair: dummy, M2, M1, M2, dummy rows under shared gate bars
# ---------------------------------------------------------------------------

# Every node of the rows is contacted, so the rows match. The two M2 rows
# are joined node by node on Metal2, as m=2 joins them in the schematic.
proc pair {x0 y0} {
    global pair_w pair_l pair_n
    set w $pair_w
    set l $pair_l
    set xe [expr {$x0 + 0.74 + $pair_n * $l + ($pair_n - 1) * 0.38}]
    set yc4 [expr {$y0 + 4.0}]
    set ysp [expr {$yc4 + $w / 2 + 0.3}]
    set taps [list [expr {$x0 + 0.15}] [expr {$xe - 0.15}]]
    for {set j 0} {$j < $pair_n} {incr j} {
        set xg [expr {$x0 + 0.37 + $j * ($l + 0.38)}]
        r poly $xg [expr {$y0 - $w / 2 - 0.18}] [expr {$xg + $l}] [expr {$ysp + 0.3}]
        for {set i 0} {$i < 5} {incr i} {
            set yc [expr {$y0 + $i}]
            r nfet $xg [expr {$yc - $w / 2}] [expr {$xg + $l}] [expr {$yc + $w / 2}]
        }
        if {$j < $pair_n - 1} { lappend taps [expr {$xg + $l + 0.19}] }
    }
    r poly [expr {$x0 + 0.37}] $ysp [expr {$xe - 0.37}] [expr {$ysp + 0.3}]
    set xpc [expr {$x0 + 0.67}]
    cut pc $xpc [expr {$ysp + 0.15}]
    for {set i 0} {$i < 5} {incr i} {
        set yc [expr {$y0 + $i}]
        r ndiff $x0 [expr {$yc - $w / 2}] $xe [expr {$yc + $w / 2}]
        foreach x $taps {
            cut ndc $x $yc
            if {$i == 1 || $i == 3} { via 1 $x $yc }
        }
        if {$i == 0 || $i == 4} {
            r m1 [expr {$x0 - 0.6}] [expr {$yc - 0.18}] [expr {$xe - 0.02}] [expr {$yc + 0.18}]
        }
    }
    foreach x $taps {
        r m2 [expr {$x - 0.15}] [expr {$y0 + 1 - 0.24}] [expr {$x + 0.15}] [expr {$y0 + 3 + 0.24}]
    }
    r m1 [expr {$x0 - 0.6}] [expr {$y0 - 0.18}] [expr {$x0 - 0.34}] [expr {$ysp + 0.33}]
    r m1 [expr {$x0 - 0.6}] [expr {$ysp - 0.03}] [expr {$xpc + 0.13}] [expr {$ysp + 0.33}]
    r m1 [expr {$x0 - 0.6}] [expr {$y0 + 2 - 0.18}] [expr {$x0 + 0.28}] [expr {$y0 + 2 + 0.18}]
    r m1 [expr {$xe - 0.28}] [expr {$y0 + 2 - 0.18}] [expr {$xe + 0.75}] [expr {$y0 + 2 + 0.18}]
    pin gn [expr {$x0 - 0.47}] [expr {$y0 + 2}] 1
    pin vss [expr {$xe + 0.6}] [expr {$y0 + 2}] 1
    pin x2 [expr {$x0 + 0.15}] [expr {$y0 + 1}] 2
    pin vr [expr {$xe - 0.15}] [expr {$y0 + 3}] 2
    tie psd [expr {$x0 - 1.5}] [expr {$y0 - 1.3}] $xe vss
    tie psd [expr {$x0 - 1.5}] [expr {$ysp + 0.8}] $xe vss
    return [list $xe [expr {$ysp + 1.2}]]
}

# ---------------------------------------------------------------------------
# R_P: straight rppd segments joined at alternate ends
# ---------------------------------------------------------------------------

# One dummy segment below and one above, both ends on vss, so LVS drops them.
proc resistor {x0 y0} {
    global rp_w rp_segs rp_l rp_pitch
    set xe [expr {$x0 + $rp_l}]
    for {set i -1} {$i <= $rp_segs} {incr i} {
        set y [expr {$y0 + $i * $rp_pitch}]
        r pres $x0 [expr {$y - $rp_w / 2}] $xe [expr {$y + $rp_w / 2}]
        r poly [expr {$x0 - 0.43}] [expr {$y - $rp_w / 2}] $x0 [expr {$y + $rp_w / 2}]
        r poly $xe [expr {$y - $rp_w / 2}] [expr {$xe + 0.43}] [expr {$y + $rp_w / 2}]
        cut pc [expr {$x0 - 0.28}] $y
        cut pc [expr {$xe + 0.28}] $y
        if {$i >= 0 && $i < $rp_segs - 1} {
            set xj [expr {$i % 2 ? $x0 - 0.41 : $xe + 0.15}]
            r m1 $xj [expr {$y - 0.18}] [expr {$xj + 0.26}] [expr {$y + $rp_pitch + 0.18}]
        }
    }
    set ylast [expr {$y0 + ($rp_segs - 1) * $rp_pitch}]
    set ylo [expr {$y0 - $rp_pitch}]
    set yhi [expr {$ylast + $rp_pitch}]
    foreach y [list $ylo $ylast $yhi] {
        r m1 [expr {$x0 - 1.45}] [expr {$y - 0.18}] [expr {$x0 - 0.15}] [expr {$y + 0.18}]
    }
    foreach y [list $ylo $yhi] {
        r m1 [expr {$xe + 0.15}] [expr {$y - 0.18}] [expr {$xe + 1.06}] [expr {$y + 0.18}]
    }
    r m1 [expr {$x0 - 1.45}] [expr {$ylo - 0.18}] [expr {$x0 - 1.19}] [expr {$yhi + 0.18}]
    r m1 [expr {$xe + 0.8}] [expr {$ylo - 0.18}] [expr {$xe + 1.06}] [expr {$yhi + 0.18}]
    pin vr [expr {$x0 - 0.28}] $y0 1
    pin vss [expr {$x0 - 1.32}] $ylast 1
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# Below the channel: latches, single devices, stacks and the pair. Above it:
# the PTAT array, the CTAT array and R_P. Every block reaches the channel
# through Metal4 stubs, which cross the blocks in between.
proc singles {x0 y0} {
    global singles_p singles_hv singles_n
    set x [mos_row $singles_p $x0 [expr {$y0 + 1.0}]]
    tie nsd [expr {$x0 - 1.0}] $y0 $x vdd
    tie nsd [expr {$x0 - 1.0}] [expr {$y0 + 22.3}] $x vdd
    r nwell [expr {$x0 - 1.4}] [expr {$y0 - 0.4}] [expr {$x + 0.4}] [expr {$y0 + 23.06}]
    set xh [expr {$x + 2.6}]
    set x [mos_row $singles_hv $xh [expr {$y0 + 1.0}]]
    tie hvnsd [expr {$xh - 0.4}] $y0 $x vdd
    r nwell [expr {$xh - 1.1}] [expr {$y0 - 0.7}] [expr {$x + 0.7}] [expr {$y0 + 12.5}]
    set xn [expr {$x + 2.0}]
    set x [mos_row $singles_n $xn [expr {$y0 + 1.0}]]
    tie psd [expr {$xn - 1.0}] $y0 $x vss
    tie psd [expr {$xn - 1.0}] [expr {$y0 + 22.3}] $x vss
    return $x
}

proc build {hc} {
    global pins stubs stacks
    set pins {}
    set stubs {3 {} 4 {}}

    # latches, PTAT row then CTAT row
    for {set row 0} {$row < 2} {incr row} {
        set x [expr {$row * 24.0}]
        set y [expr {-18.0 - 18.0 * $row}]
        set code [lindex {ptat ctat} $row]
        set en [lindex {enp enc} $row]
        for {set k 0} {$k < 8} {incr k} {
            set map [list d $code$k load load q $en$k vdd vdd vss vss]
            if {$k == 7} {
                lappend map set_b por_b reset_b vdd
            } else {
                lappend map set_b vdd reset_b por_b
            }
            set x [expr {[latch $x $y $map] + 2.0}]
        }
    }

    singles 476.0 -27.0

    # stacks and pair, two abreast, placed clear of the latch pins
    pair 2.0 -46.0
    set place {MSP {212.0 -45.0} MBP {5.0 -50.0} MR {226.5 -50.0} MD2 {14.0 -53.5} MD1 {123.7 -53.5}}
    foreach {name w l count per gate first last} $stacks {
        lassign [dict get $place $name] x y
        stack $x $y $w $l $count $per $gate $first $last
    }

    # arrays and R_P above the channel
    set y [expr {$hc + 3.0}]
    lassign [array 25.6 $y $::diode_p vglp enp] xr top
    lassign [array 16.0 [expr {$top + 3.0}] $::diode_c vglc enc] xr top
    resistor 26.0 [expr {$top + 4.0}]
}

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

# A first pass only collects the pins, which size the channel.
set ports {vdd vss load por_b cn vbp}
for {set k 0} {$k < 8} {incr k} { lappend ports ptat$k ctat$k }
build 0
channel $pins 0.5 3
set hc [expr {$rows * 0.6 + 1.0}]
set dry 0
build $hc
channel $pins 0.5 3 {} $ports
select top cell
gds write $out
quit -noprompt
