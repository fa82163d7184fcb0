source layout/wires.tcl

load giecol_ota -force
select top cell
units microns
snap internal

# SIZES
# Finger widths, lengths and counts follow ip/giecol_ota.sp. The counts are per
# instance for the pair, the mirror halves and the output sources, per side for the rest.
set w_pair 8.0;  set l_pair 0.25; set n_pair 32   ;# eight instances, ABBA over BAAB
set w_tail 4.0;  set l_tail 0.5;  set n_tail 168  ;# XMT
set w_mir 7.0;   set l_mir 1.2;   set n_mir 6     ;# XM1x1, XM1x2, XM2x1, XM2x2
set w_sh 5.0;    set l_sh 0.5;    set n_sh 400    ;# XM3x
set w_co 5.0;    set l_co 0.35;   set n_co 576    ;# XM5x
set w_cas 6.0;   set l_cas 2.0;   set n_cas 204   ;# XM4x
set w_ms3 8.0;   set w_ms5 9.0;   set l_bias 2.0; set n_ms3 2; set n_ms5 24
set w_out 8.0;   set l_out 0.5;   set n_src 5; set n_casc 40   ;# XMOx1 to XMOx4, XMCx
set w_res 2.0;   set l_res 7.2    ;# XRSx
set cap_w 51.6   ;# XCXx

# ROWS
set sh_row 100   ;# shifter fingers a row
set co_row 96    ;# companion fingers a row
set cas_row 37   ;# cascode fingers a row
set tail_row 84  ;# tail fingers a row
set gap 4.0      ;# between the two sides of a mirrored band

proc pitch {l} {expr {$l + 0.38}}

# Two-finger units and end dummies need even counts here
foreach n [list $n_pair $n_mir $n_tail $tail_row] {
    if {$n % 2} {error "finger count $n must be even"}
}
if {$n_casc % (2 * $n_src)} {error "cascode fingers $n_casc must fill units of two sources"}

# The widest half decides the axis
set n_unit [expr {$n_casc / (2 * $n_src)}]
set half [expr {max(
    (4 * $n_mir + 2) * [pitch $l_mir],
    $sh_row * [pitch $l_sh],
    $co_row * [pitch $l_co],
    $cas_row * [pitch $l_cas],
    (4 * $n_src + $n_casc) * [pitch $l_out] + 3.0 + $l_res + 1.0,
    $cap_w + 6.0) + $gap / 2.0}]
set half [expr {max($half,
    (min($n_tail, $tail_row) + 2) * [pitch $l_tail] / 2.0 + 4.0 + ($n_ms3 + $n_ms5) * [pitch $l_bias],
    (4 * $n_pair + 2) * [pitch $l_pair] / 2.0)}]
set axis [expr {ceil($half + 3.5)}]
set cell_w [expr {2 * $axis}]

# TRUNKS
# Shared nets near the axis, each side's own nets mirrored about it
set trunk(vsp) $axis
set trunk(vss) [expr {$axis - 0.8}]
set trunk(vdd) [expr {$axis + 0.8}]
set trunk(vbp) [expr {$axis - 6.4}]
set k 0
foreach a {vda vga vca vd2a outp cinp} b {vdb vgb vcb vd2b outn cinn} {
    set trunk($a) [expr {$axis - 1.6 - 0.8 * $k}]
    set trunk($b) [expr {$axis + 1.6 + 0.8 * $k}]
    incr k
}

# Side B takes side A's nets through this map and its mirror image
array set other {vda vdb vga vgb vca vcb vd2a vd2b outp outn vsa vsb vra vrb cinp cinn}
proc mirror_nets {nets} {
    global other
    set out {}
    foreach net [lreverse $nets] {
        lappend out [expr {[info exists other($net)] ? $other($net) : $net}]
    }
    return $out
}

# A device on side A, its inner end xin from the axis, and its image on side B
proc pair_of {name type w l contacts gates xin yb rail {strap 0}} {
    global axis
    set width [expr {[llength $gates] * [pitch $l]}]
    set railb [expr {[info exists ::other($rail)] ? $::other($rail) : $rail}]
    mos ${name}A $type $w $l $contacts $gates [expr {$axis - $xin - $width}] $yb $rail $strap
    mos ${name}B $type $w $l [mirror_nets $contacts] [mirror_nets $gates] [expr {$axis + $xin}] $yb $railb $strap
    return [expr {$xin + $width}]
}

proc pad_top {yb w} {expr {$yb + 1.1 + $w + 0.38}}
proc well {x0 y0 x1 y1} {rect nwell $x0 $y0 $x1 $y1}

set yb 2.0

# OUTPUT SOURCES AND CASCODES
# Units of a source, n_unit cascodes and a source share their vra and outp contacts.
# The source resistor lies beyond the outer end of the row, its vdd head on the tap strip.
if {$n_unit % 2} {error "cascode fingers a unit $n_unit must be even"}
set top [buses {vcmfb vbc vra/vrb vsa/vsb outp/outn} [pad_top $yb $w_out]]
set contacts {vra}
set gates {}
for {set u 0} {$u < 2 * $n_src} {incr u} {
    lappend contacts vsa
    lappend gates vcmfb
    for {set c 0} {$c < $n_unit} {incr c} {
        lappend contacts [expr {$c % 2 ? "vsa" : "outp"}]
        lappend gates vbc
    }
    lappend contacts vra
    lappend gates vcmfb
}
set xout [pair_of out sg13_lv_pmos $w_out $l_out $contacts $gates [expr {$gap / 2.0}] $yb vdd]
set yr [expr {$yb + 1.1 + $w_out / 2.0}]
set xhead [expr {$xout + 3.0 + $l_res + 0.56}]
foreach inst {XRSA XRSB} side {-1 1} net {vra vrb} {
    set xc [expr {$axis + $side * ($xout + 3.0 + $l_res / 2.0 + 0.28)}]
    set cell [magic::gencell_makecell sg13g2::rppd w $w_res l $l_res bar 0 guard 0 doports 0]
    box values 0 0 0 0
    getcell $cell 90 child 0 0 parent ${xc}um ${yr}um
    identify $inst
    set xin [expr {$axis + $side * ($xout + 3.0)}]
    vwire metal2 $xin $yr [expr {$bus($net) + 0.15}]
    via 2 $xin $bus($net)
    lappend span($net) $xin
    set xvdd [expr {$axis + $side * $xhead}]
    vwire metal2 $xvdd $yr [expr {$yb + 0.1}]
    via 1 $xvdd [expr {$yb + 0.25}]
}
tap n [expr {$axis - $xout - 0.3}] $yb [expr {$axis + $xout + 0.3}] [expr {$yb + 0.5}]
rect metal1 [expr {$axis - $xhead - 0.3}] $yb [expr {$axis + $xhead + 0.3}] [expr {$yb + 0.5}]
well [expr {$axis - $xout - 1.2}] [expr {$yb - 0.4}] [expr {$axis + $xout + 1.2}] [expr {[pad_top $yb $w_out] + 0.4}]
rail_to_trunk vdd $yb
draw_buses
bus_port vbc 8
bus_port vcmfb 9
foreach net {vsa vsb vra vrb} {bus_label $net}
set yb [expr {$top + 0.6}]

# CASCODES
set left $n_cas
set row 0
while {$left > 0} {
    set n [expr {min($left, $cas_row)}]
    set top [buses {vca/vcb vd2a/vd2b outp/outn} [pad_top $yb $w_cas]]
    set contacts {vd2a}
    set gates {}
    for {set f 0} {$f < $n} {incr f} {
        lappend gates vca
        lappend contacts [expr {$f % 2 ? "vd2a" : "outp"}]
    }
    pair_of cas$row sg13_lv_nmos $w_cas $l_cas $contacts $gates [expr {$gap / 2.0}] $yb vss
    tap p 0.5 $yb [expr {$cell_w - 0.5}] [expr {$yb + 0.5}]
    draw_buses
    set yb $top
    incr left -$n
    incr row
}

# MIRRORS
# M1 and M2 halves in two-finger units, centroids together, a dummy at each end
set top [buses {vga/vgb vda/vdb vd2a/vd2b} [pad_top $yb $w_mir]]
set contacts {vss vss}
set gates {vss}
foreach unit [lrepeat [expr {$n_mir / 2}] 1 2 2 1] {
    lappend contacts [expr {$unit == 1 ? "vda" : "vd2a"}] vss
    lappend gates vga vga
}
lappend contacts vss
lappend gates vss
pair_of mir sg13_lv_nmos $w_mir $l_mir $contacts $gates [expr {$gap / 2.0}] $yb vss
tap p 0.5 $yb [expr {$cell_w - 0.5}] [expr {$yb + 0.5}]
rail_to_trunk vss $yb
draw_buses
set yb [expr {$top + 0.6}]

# SHIFTERS AND COMPANIONS
# Wells on VD, gates on VD through the rail, so every gate drops to it. The
# companions take the last rows of their side's well.
proc shifter_row {name w l n drain yb strap {xin 2.0}} {
    global axis trunk
    set contacts {vss}
    set gates {}
    for {set f 0} {$f < $n} {incr f} {
        lappend gates vda
        lappend contacts [expr {$f % 2 ? "vss" : $drain}]
    }
    set xin [pair_of $name sg13_lv_pmos $w $l $contacts $gates $xin $yb vda $strap]
    tap n [expr {$axis - $xin - 1.0}] $yb [expr {$trunk(vda) + 0.3}] [expr {$yb + 0.5}]
    tap n [expr {$trunk(vdb) - 0.3}] $yb [expr {$axis + $xin + 1.0}] [expr {$yb + 0.5}]
    rail_to_trunk vda $yb
    rail_to_trunk vdb $yb
    draw_buses
    return $xin
}

set ysh $yb
set xsh 0.0
set left $n_sh
set row 0
while {$left > 0} {
    set n [expr {min($left, $sh_row)}]
    set top [buses {vss vga/vgb} [pad_top $yb $w_sh]]
    set xsh [expr {max($xsh, [shifter_row sh$row $w_sh $l_sh $n vga $yb 0 [expr {$gap / 2.0}]])}]
    set yb $top
    incr left -$n
    incr row
}
# The companions start 1.5 um further out, so their strap's inner drop lands on
# the tap strip clear of the trunk vias.
set left $n_co
set row 0
while {$left > 0} {
    set n [expr {min($left, $co_row)}]
    set top [buses {vss vca/vcb} [pad_top $yb $w_co]]
    set xsh [expr {max($xsh, [shifter_row co$row $w_co $l_co $n vca $yb 1 [expr {$gap / 2.0 + 1.5}]])}]
    set yb $top
    incr left -$n
    incr row
}
well [expr {$axis - $xsh - 1.6}] [expr {$ysh - 0.4}] [expr {$trunk(vda) + 0.7}] [expr {$yb - 1.8}]
well [expr {$trunk(vdb) - 0.7}] [expr {$ysh - 0.4}] [expr {$axis + $xsh + 1.6}] [expr {$yb - 1.8}]
set ycap [expr {($ysh + $yb) / 2.0}]
set yb [expr {$yb + 0.6}]

# TAIL AND BIAS SOURCES
# Contacts of n fingers that alternate between a and b, starting and ending on a
proc alternate {a b n} {
    set contacts {}
    for {set f 0} {$f <= $n} {incr f} {lappend contacts [expr {$f % 2 ? $b : $a}]}
    return $contacts
}

# The tail in rows of tail_row fingers with a dummy at each end, the bias sources beside the first
set ytail $yb
set left $n_tail
set xwell 0.0
while {$left > 0} {
    set n [expr {min($left, $tail_row)}]
    if {$left == $n_tail} {
        set top [buses {vbp vsp vga/vgb vca/vcb} [pad_top $yb [expr {max($w_tail, $w_ms3, $w_ms5)}]]]
    } else {
        set top [buses {vbp vsp} [pad_top $yb $w_tail]]
    }
    set contacts {vdd vdd}
    set gates {vdd}
    for {set f 0} {$f < $n} {incr f} {
        lappend gates vbp
        lappend contacts [expr {$f % 2 ? "vdd" : "vsp"}]
    }
    lappend contacts vdd
    lappend gates vdd
    set width [expr {($n + 2) * [pitch $l_tail]}]
    mos tail$left sg13_lv_pmos $w_tail $l_tail $contacts $gates [expr {$axis - $width / 2.0}] $yb vdd
    set xin [expr {$width / 2.0}]
    if {$left == $n_tail} {
        set xin [pair_of ms3 sg13_lv_pmos $w_ms3 $l_bias [alternate vdd vga $n_ms3] \
            [lrepeat $n_ms3 vbp] [expr {$xin + 2.0}] $yb vdd]
        set xin [pair_of ms5 sg13_lv_pmos $w_ms5 $l_bias [alternate vdd vca $n_ms5] \
            [lrepeat $n_ms5 vbp] [expr {$xin + 2.0}] $yb vdd]
    }
    set xwell [expr {max($xwell, $xin)}]
    tap n [expr {$axis - $xin - 0.3}] $yb [expr {$axis + $xin + 0.3}] [expr {$yb + 0.5}]
    rail_to_trunk vdd $yb
    draw_buses
    if {$left == $n_tail} {bus_port vbp 7}
    set ylast $yb
    set yb $top
    incr left -$n
}
well [expr {$axis - $xwell - 1.2}] [expr {$ytail - 0.4}] [expr {$axis + $xwell + 1.2}] [expr {[pad_top $ylast $w_tail] + 0.4}]
set yb [expr {$yb + 0.6}]

# INPUT PAIR
# Each instance in two-finger units on a shared vsp source, a dummy at each end of each row.
# The second row's buses take side B's nets where the first has side A's, so the couplings
# of each summing node to the other side's drain add up the same over the two rows.
set ypair $yb
foreach row {1 2} order {{A1 B1 B2 A2} {B3 A3 A4 B4}} nets {{cinp cinn vda vdb} {cinn cinp vdb vda}} {
    set top [buses $nets [pad_top $yb $w_pair]]
    set contacts {vsp vsp}
    set gates {vsp}
    foreach inst $order {
        set side [string index $inst 0]
        for {set u 0} {$u < $n_pair / 2} {incr u} {
            lappend contacts [expr {$side eq "A" ? "vda" : "vdb"}] vsp
            lappend gates {*}[lrepeat 2 [expr {$side eq "A" ? "cinp" : "cinn"}]]
        }
    }
    lappend contacts vsp
    lappend gates vsp
    set width [expr {[llength $gates] * [pitch $l_pair]}]
    mos pair$row sg13_lv_pmos $w_pair $l_pair $contacts $gates [expr {$axis - $width / 2.0}] $yb vsp 1
    tap n [expr {$axis - $width / 2.0 - 1.0}] $yb [expr {$axis + $width / 2.0 + 1.0}] [expr {$yb + 0.5}]
    rail_to_trunk vsp $yb
    draw_buses
    set yb $top
}
well [expr {$axis - $width / 2.0 - 1.6}] [expr {$ypair - 0.4}] [expr {$axis + $width / 2.0 + 1.6}] [expr {$yb - 1.8}]

draw_trunks

# MIRROR CAPACITORS
# Over the shifters, top plates brought to the VD trunks on TopMetal1, bottom plates
# joined on metal5 to the gate trunks
set plate [expr {$cap_w / 2.0 + 0.6}]
foreach inst {XCXA XCXB} side {-1 1} top {vda vdb} bottom {vga vgb} dy {0 4.0} {
    set xc [expr {$axis + $side * ($plate + 4.0)}]
    set ystrap [expr {$ycap + $dy}]
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $cap_w l $cap_w doports 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${xc}um ${ycap}um
    identify $inst
    vwire metal4 $trunk($top) [lindex [lsort -real $trunk_y($top)] end] $ystrap 0.3
    rect metal5 [expr {$trunk($top) - 0.5}] [expr {$ystrap - 0.5}] [expr {$trunk($top) + 0.5}] [expr {$ystrap + 0.5}]
    rect via5 [expr {$trunk($top) - 0.31}] [expr {$ystrap - 0.31}] [expr {$trunk($top) + 0.31}] [expr {$ystrap + 0.31}]
    via 4 $trunk($top) $ystrap
    rect metal6 [expr {min($trunk($top), $xc) - 1.0}] [expr {$ystrap - 1.0}] [expr {max($trunk($top), $xc) + 1.0}] [expr {$ystrap + 1.0}]
    set ybot [expr {$ycap - $plate + 0.5}]
    set ys [lsort -real $trunk_y($bottom)]
    vwire metal4 $trunk($bottom) [expr {min($ybot, [lindex $ys 0])}] [expr {max($ybot, [lindex $ys end])}] 0.3
    rect metal5 [expr {min($trunk($bottom), $xc) - 0.5}] [expr {$ybot - 0.5}] [expr {max($trunk($bottom), $xc) + 0.5}] [expr {$ybot + 0.5}]
    via 4 $trunk($bottom) $ybot
}

# VSS RING
set cell_h [expr {$yb + 1.0}]
tap p 0 0 $cell_w 1.0
tap p 0 [expr {$cell_h - 1.0}] $cell_w $cell_h
tap p 0 0 1.0 $cell_h
tap p [expr {$cell_w - 1.0}] 0 $cell_w $cell_h

# PORTS
label_port vdd metal4 $trunk(vdd) [expr {[lindex [lsort -real $trunk_y(vdd)] 0] + 0.3}] 1
label_port vss metal1 0.05 [expr {$cell_h / 2.0}] 2
foreach net {cinp cinn outp outn} index {3 4 5 6} {
    label_port $net metal4 $trunk($net) [expr {[lindex [lsort -real $trunk_y($net)] 0] + 0.3}] $index
}
foreach net {vsp vda vdb vga vgb vca vcb vd2a vd2b} {
    label_net $net metal4 $trunk($net) [expr {[lindex [lsort -real $trunk_y($net)] 0] + 0.3}]
}
finish giecol_ota
