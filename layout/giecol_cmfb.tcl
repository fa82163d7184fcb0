source layout/wires.tcl

load giecol_cmfb -force
select top cell
units microns
snap internal

# SIZES
set wn 1.0     ;# NMOS load unit finger, l = 2
set wt 4.0     ;# tail finger, l = 0.5
set wd 5.0     ;# DDA finger, l = 0.5
set wp 8.0     ;# folding mirror and vcmfb diode finger, l = 0.5
set x0 16.0    ;# left edge of every row
set load_rows {11 10 10 10 11}  ;# units of two fingers a row, 52 in all
set single_row 2                ;# the row that also holds the odd XMNM and XMNMY fingers
set cap_w 36.5                  ;# XCFA, XCFB
set l_rd 65.5                   ;# XRD, w = 2

# The capacitors lie over the device bands in two columns, the resistor XRD and
# the vrd and vdd trunks in a column of their own on the right
set plate [expr {$cap_w / 2.0 + 0.6}]
set xa [expr {14.5 + $plate}]
set xb [expr {$xa + 2 * $plate + 2.0}]
set x_rd [expr {$xb + $plate + 2.0}]
set cell_w [expr {ceil($x_rd + 4.5)}]
set x_tap [expr {$x_rd - 1.8}]  ;# right end of the p-tap strips

# TRUNKS
set k 0
foreach net {vx vy vcmfb vw vz outp vcm outn vbp vbc sa1 sa2 sb1 sb2} {
    set trunk($net) [expr {2.0 + 0.8 * $k}]
    incr k
}
set trunk(vrd) $x_rd
set trunk(vdd) [expr {$x_rd + 2.0}]

# Units of two load fingers spread evenly along a row
proc spread {counts} {
    set total 0
    foreach {name n} $counts {incr total $n}
    set placed [dict create]
    set order {}
    for {set slot 0} {$slot < $total} {incr slot} {
        set best ""
        set lag -1e9
        foreach {name n} $counts {
            set have [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}]
            set want [expr {double($n) * ($slot + 1) / $total - $have}]
            if {$have < $n && $want > $lag} {set lag $want; set best $name}
        }
        dict incr placed $best
        lappend order $best
    }
    return $order
}

# Contact and gate lists of a load row: a dummy finger at each end, then units
# whose drains sit between their two fingers. A single finger at a row end has
# its drain outside and no dummy beyond it, because a dummy on its drain is a
# device that the schematic does not have.
proc load_row {order {left ""} {right ""}} {
    set drain {X vx Y vy M vcmfb W vw}
    set gate {X vx Y vy M vx W vy}
    if {$left eq ""} {
        set contacts {vss vss}
        set gates {vss}
    } else {
        set contacts [list [dict get $drain $left] vss]
        set gates [list [dict get $gate $left]]
    }
    foreach unit $order {
        lappend contacts [dict get $drain $unit] vss
        lappend gates [dict get $gate $unit] [dict get $gate $unit]
    }
    if {$right eq ""} {
        lappend contacts vss
        lappend gates vss
    } else {
        lappend contacts [dict get $drain $right]
        lappend gates [dict get $gate $right]
    }
    return [list $contacts $gates]
}

# FIRST BAND ABOVE THE RING
set yb 1.6

# NMOS LOADS
# One even spread of all units, cut into rows, every other row reversed
set order [spread {M 22 X 10 Y 10 W 10}]
set row 0
foreach n $load_rows {
    set units [lrange $order 0 [expr {$n - 1}]]
    set order [lrange $order $n end]
    if {$row % 2} {set units [lreverse $units]}
    if {$row == $single_row} {
        lassign [load_row $units M W] contacts gates
    } else {
        lassign [load_row $units] contacts gates
    }
    incr row
    set top [buses {vx vy vcmfb vw} [expr {$yb + 1.1 + $wn + 0.38}] 1.5]
    mos loads$row sg13_lv_nmos $wn 2 $contacts $gates $x0 $yb vss
    tap p 0.5 $yb $x_tap [expr {$yb + 0.5}]
    draw_buses
    set yb $top
}

# START-UP CLAMP
set top [buses {vx vz outp outn} [expr {$yb + 1.1 + 2.0 + 0.38}]]
set x [mos XMNS sg13_lv_nmos 2.0 2 {vss vz} {vx} $x0 $yb vss]
set x [mos XMKA sg13_lv_nmos 2.0 0.5 {vss outp} {vz} [expr {$x + 2.0}] $yb vss]
set x [mos XMKB sg13_lv_nmos 2.0 0.5 {vss outn} {vz} [expr {$x + 2.0}] $yb vss]
tap p 0.5 $yb $x_tap [expr {$yb + 0.5}]
draw_buses
set yb $top

# DEGENERATION RESISTORS
# Drawn along x, 24 kohm each, one a band, heads on metal2 rising to their buses
foreach inst {XRA XRB} left {sa1 sb1} right {sa2 sb2} {
    set top [buses [list $left $right] [expr {$yb + 1.0}]]
    set yr [expr {$yb + 0.6}]
    set xc [expr {$x0 + 25.0}]
    set cell [magic::gencell_makecell sg13g2::rppd w 0.5 l 46 bar 0 guard 0 doports 0]
    box values 0 0 0 0
    getcell $cell 90 child 0 0 parent ${xc}um ${yr}um
    identify $inst
    foreach net [list $left $right] side {-1 1} {
        set xh [expr {$xc + $side * 23.28}]
        vwire metal2 $xh $yr [expr {$bus($net) + 0.15}]
        via 2 $xh $bus($net)
        lappend span($net) $xh
    }
    draw_buses
    set yb $top
}

# DDA PAIRS
# Each half of each device in its own well on its source, common centroid per pair
set pitch_island 6.0
foreach row {1 2} halves {{A1 A2 B1 B2} {A2 A1 B2 B1}} {
    set top [buses {outp vcm outn sa1 sa2 sb1 sb2 vx vy} [expr {$yb + 1.1 + $wd + 0.38}]]
    set x $x0
    foreach half $halves {
        switch $half {
            A1 {set d vx; set s sa1; set g outp; set name XMDA1}
            A2 {set d vy; set s sa2; set g vcm;  set name XMDA2}
            B1 {set d vx; set s sb1; set g outn; set name XMDB1}
            B2 {set d vy; set s sb2; set g vcm;  set name XMDB2}
        }
        set xe [mos ${name}_$row sg13_lv_pmos $wd 0.5 [list $d $s $d] [list $g $g] $x $yb $s]
        via 1 [expr {$x + 0.88}] [expr {$yb + 1.1 + $wd / 2.0}]
        vwire metal2 [expr {$x + 0.88}] [expr {$yb + 1.1 + $wd / 2.0 - 0.15}] [expr {$bus($s) + 0.15}]
        via 2 [expr {$x + 0.88}] $bus($s)
        lappend span($s) [expr {$x + 0.88}]
        tap n [expr {$x - 0.3}] $yb [expr {$xe + 0.3}] [expr {$yb + 0.5}]
        rect nwell [expr {$x - 0.9}] [expr {$yb - 0.4}] [expr {$xe + 0.9}] [expr {$yb + 1.1 + $wd + 0.8}]
        set x [expr {$x + $pitch_island}]
    }
    draw_buses
    set yb $top
}

# PMOS TAILS
set yb [expr {$yb + 0.6}]
set ywell [expr {$yb - 0.6}]
set top [buses {vbp sa1 sa2 sb1 sb2} [expr {$yb + 1.1 + $wt + 0.38}]]
set contacts {vdd vdd}
set gates {vdd}
foreach unit {sa1 sa2 sb1 sb2 sb2 sb1 sa2 sa1} {
    lappend contacts $unit vdd
    lappend gates vbp vbp
}
lappend contacts vdd
lappend gates vdd
set xtail [mos tails sg13_lv_pmos $wt 0.5 $contacts $gates $x0 $yb vdd]
tap n 14.8 $yb [expr {$xtail + 0.5}] [expr {$yb + 0.5}]
draw_buses
set yrail1 $yb
set yb $top

# FOLDING MIRROR, VCMFB DIODE AND PULL-UP
# The fold's tap strip runs on metal1 to the vdd trunk on the right
set top [buses {vw vcmfb vsd vrd vbc vbp vz} [expr {$yb + 1.1 + $wp + 0.38}]]
set x [mos fold sg13_lv_pmos $wp 0.5 {vw vdd vcmfb vdd vw vdd vcmfb vdd vw} [lrepeat 8 vw] $x0 $yb vdd]
set x [mos diode sg13_lv_pmos $wp 0.5 {vrd vsd vcmfb vsd vcmfb vsd vrd} \
    {vcmfb vbc vbc vbc vbc vcmfb} [expr {$x + 2.0}] $yb vdd]
set x [mos XMPZ sg13_lv_pmos 1.0 4 {vdd vz} {vbp} [expr {$x + 2.0}] $yb vdd]
tap n 14.8 $yb [expr {$x + 0.5}] [expr {$yb + 0.5}]
rect metal1 [expr {$x + 0.5}] $yb [expr {$trunk(vdd) + 0.3}] [expr {$yb + 0.5}]
rail_to_trunk vdd $yb
draw_buses
bus_label vsd
rect metal1 14.8 $yrail1 15.3 [expr {$yb + 0.5}]
rect nwell 14.2 $ywell [expr {max($x, $xtail) + 1.2}] [expr {$yb + 1.1 + $wp + 0.8}]
set yb $top

# XRD
# Along y in the right column, vrd head at the bottom, vdd head at the top
set yrd [expr {2.0 + $l_rd / 2.0 + 0.73}]
set cell [magic::gencell_makecell sg13g2::rppd w 2 l $l_rd bar 0 guard 0 doports 0]
box values 0 0 0 0
getcell $cell child 0 0 parent ${x_rd}um ${yrd}um
identify XRD
set ylow [expr {$yrd - $l_rd / 2.0 - 0.28}]
set yhigh [expr {$yrd + $l_rd / 2.0 + 0.28}]
via 2 $x_rd $ylow h
via 3 $x_rd $ylow
rect metal3 [expr {$x_rd - 0.2}] [expr {$ylow - 0.2}] [expr {$x_rd + 0.2}] [expr {$ylow + 0.2}]
lappend trunk_y(vrd) $ylow
via 2 $x_rd $yhigh h
hwire metal3 $yhigh [expr {$x_rd - 0.15}] [expr {$trunk(vdd) + 0.15}]
via 3 $trunk(vdd) $yhigh
lappend trunk_y(vdd) $yhigh
set yb [expr {max($yb, $yhigh + 0.5)}]

# CAPACITORS
# XCFA and XCFB side by side over the loads, bottom plates joined on metal5 to
# vcmfb, top plates on TopMetal1 to the output trunks
proc topvia {x y} {
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    via 4 $x $y
}
proc reach {net y} {
    global trunk trunk_y
    set ys [lsort -real $trunk_y($net)]
    vwire metal4 $trunk($net) [expr {min($y, [lindex $ys 0])}] [expr {max($y, [lindex $ys end])}] 0.3
}
proc capacitor {inst xc yc} {
    global cap_w
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $cap_w l $cap_w doports 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${xc}um ${yc}um
    identify $inst
}

set yc1 [expr {2.0 + $plate}]
capacitor XCFA $xa $yc1
capacitor XCFB $xb $yc1

set ybot [expr {$yc1 - $plate + 0.5}]
rect metal5 [expr {$trunk(vcmfb) - 0.5}] [expr {$ybot - 0.5}] [expr {$xb + $plate}] [expr {$ybot + 0.5}]
reach vcmfb $ybot
via 4 $trunk(vcmfb) $ybot

reach outp $yc1
topvia $trunk(outp) $yc1
rect metal6 [expr {$trunk(outp) - 1.0}] [expr {$yc1 - 1.0}] [expr {$xa + 1.0}] [expr {$yc1 + 1.0}]
set yn [expr {$yc1 + $plate + 3.0}]
reach outn $yn
topvia $trunk(outn) $yn
rect metal6 [expr {$trunk(outn) - 1.0}] [expr {$yn - 1.0}] [expr {$xb + 1.0}] [expr {$yn + 1.0}]
rect metal6 [expr {$xb - 1.0}] $yc1 [expr {$xb + 1.0}] [expr {$yn + 1.0}]
set yb [expr {max($yb, $yn + 2.0)}]

draw_trunks

# VSS RING
set cell_h [expr {$yb + 1.0}]
tap p 0 0 $cell_w 1.0
tap p 0 [expr {$cell_h - 1.0}] $cell_w $cell_h
tap p 0 0 1.0 $cell_h
tap p [expr {$cell_w - 1.0}] 0 $cell_w $cell_h

# PORTS
label_port vdd metal1 15.05 [expr {$yrail1 + 1.0}] 1
label_port vss metal1 0.05 [expr {$cell_h / 2.0}] 2
foreach net {outp outn vcm vbp vbc vcmfb} index {3 4 5 6 7 8} {
    label_port $net metal4 $trunk($net) [expr {[lindex $trunk_y($net) 0] + 0.3}] $index
}
foreach net {vx vy vw vz sa1 sa2 sb1 sb2} {
    label_net $net metal4 $trunk($net) [expr {[lindex $trunk_y($net) 0] + 0.3}]
}
label_net vrd metal4 $trunk(vrd) [expr {[lindex [lsort -real $trunk_y(vrd)] 0] + 0.3}]

finish giecol_cmfb
