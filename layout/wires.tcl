proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# VIAS
# Each cut is drawn 0.2 um square and its two metals 0.3 um along the wire.
proc via {n x y {dir v}} {
    set lower metal$n
    set upper metal[expr {$n + 1}]
    if {$dir eq "v"} {
        rect $lower [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        rect $upper [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    } else {
        rect $lower [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
        rect $upper [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    }
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Vertical wire 0.2 um wide on metal2 or metal4, horizontal wire 0.3 um tall on metal1 or metal3
proc vwire {layer x y0 y1 {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y0, $y1)}] [expr {$x + $h}] [expr {max($y0, $y1)}]
}
proc hwire {layer y x0 x1 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $h}] [expr {max($x0, $x1)}] [expr {$y + $h}]
}

# TAPS
# A strip of tap diffusion with its contact and metal1 along it
proc tap {kind x0 y0 x1 y1} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x0 $y0 $x1 $y1
    rect $cont [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    rect metal1 $x0 $y0 $x1 $y1
}

proc label_net {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

proc label_port {name layer x y index} {
    label_net $name $layer $x $y
    port make $index
}

# DEVICE ROWS
# A row is one generator cell whose diffusion bottom sits 1.1 um above the band's
# tap rail. Contacts and gates on the rail net drop to it, the others rise on
# metal2 to their bus on metal3. bus(NET) holds the bus heights of the band,
# span(NET) collects the x extent each bus must cover.
#
# Below a pitch of 0.8 um a gate stub cannot pass between two contact stubs, so
# such rows take strap = 1: the pads of each run of equal gates are joined on
# metal1 and rise at the run's rail contacts, or drop to the rail beyond the row
# ends when the gates are on the rail themselves.
proc mos {inst type w l contacts gates x0 yb rail {strap 0}} {
    global bus span
    set nf [llength $gates]
    set pitch [expr {$l + 0.38}]
    set yd [expr {$yb + 1.1 + $w / 2.0}]
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf guard 0 doports 0 \
        topc 1 botc 0 conn_gates 0 viasrc 0 viadrn 0 viagate 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [expr {$x0 + $nf * $pitch / 2.0}]um [expr {$yd + 0.095}]um
    identify $inst

    set j 0
    foreach net $contacts {
        set xc [expr {$x0 + $j * $pitch}]
        if {$net eq $rail} {
            rect metal1 [expr {$xc - 0.13}] [expr {$yb + 0.1}] [expr {$xc + 0.13}] [expr {$yd - $w / 2.0 + 0.1}]
        } elseif {$net ne "-"} {
            via 1 $xc $yd
            vwire metal2 $xc [expr {$yd - 0.15}] [expr {$bus($net) + 0.15}]
            via 2 $xc $bus($net)
            lappend span($net) $xc
        }
        incr j
    }

    set yg [expr {$yd + $w / 2.0 + 0.26}]
    if {$strap} {
        set first 0
        for {set k 1} {$k <= $nf} {incr k} {
            if {$k < $nf && [lindex $gates $k] eq [lindex $gates $first]} continue
            set net [lindex $gates $first]
            set xa [expr {$x0 + $first * $pitch + 0.19}]
            set xb [expr {$x0 + $k * $pitch - 0.19}]
            if {$net eq $rail} {
                if {$first == 0} {set xa [expr {$x0 - 0.8}]}
                if {$k == $nf} {set xb [expr {$x0 + $nf * $pitch + 0.8}]}
            }
            rect metal1 $xa [expr {$yg - 0.12}] $xb [expr {$yg + 0.12}]
            set drops {}
            if {$net eq $rail} {
                if {$first == 0} {lappend drops [expr {$x0 - 0.6}]}
                if {$k == $nf} {lappend drops [expr {$x0 + $nf * $pitch + 0.6}]}
            }
            foreach xg $drops {
                rect via1 [expr {$xg - 0.1}] [expr {$yg - 0.1}] [expr {$xg + 0.1}] [expr {$yg + 0.1}]
                vwire metal2 $xg [expr {$yg + 0.15}] [expr {$yb + 0.1}]
                via 1 $xg [expr {$yb + 0.25}]
            }
            if {$net ne $rail} {
                for {set j [expr {$first + 1}]} {$j < $k} {incr j} {
                    if {[lindex $contacts $j] ne $rail} continue
                    set xg [expr {$x0 + $j * $pitch}]
                    rect via1 [expr {$xg - 0.1}] [expr {$yg - 0.1}] [expr {$xg + 0.1}] [expr {$yg + 0.1}]
                    vwire metal2 $xg [expr {$yg - 0.15}] [expr {$bus($net) + 0.15}]
                    via 2 $xg $bus($net)
                    lappend span($net) $xg
                }
            }
            set first $k
        }
        return [expr {$x0 + $nf * $pitch}]
    }

    set k 0
    foreach net $gates {
        set xg [expr {$x0 + ($k + 0.5) * $pitch}]
        rect metal1 [expr {$xg - 0.22}] [expr {$yg - 0.12}] [expr {$xg + 0.22}] [expr {$yg + 0.12}]
        rect via1 [expr {$xg - 0.1}] [expr {$yg - 0.1}] [expr {$xg + 0.1}] [expr {$yg + 0.1}]
        if {$net eq $rail} {
            vwire metal2 $xg [expr {$yg + 0.15}] [expr {$yb + 0.1}]
            via 1 $xg [expr {$yb + 0.25}]
        } else {
            vwire metal2 $xg [expr {$yg - 0.15}] [expr {$bus($net) + 0.15}]
            via 2 $xg $bus($net)
            lappend span($net) $xg
        }
        incr k
    }
    return [expr {$x0 + $nf * $pitch}]
}

# Buses of a band: nets listed bottom up, the first 1.0 um above the tallest pad.
# Nets joined by a slash (vga/vgb) share a height, one on each side of the axis.
# Long buses of sensitive nets take a wider pitch to cut their coupling.
proc buses {nets ytop {pitch 0.6}} {
    global bus span
    array unset bus
    array unset span
    set y [expr {$ytop + 1.0}]
    foreach group $nets {
        foreach net [split $group /] {
            set bus($net) $y
            set span($net) {}
        }
        set y [expr {$y + $pitch}]
    }
    return [expr {$y + 0.5}]
}

# Draw the band's buses, each from its trunk (if any) to its last stub
proc draw_buses {} {
    global bus span trunk trunk_y
    foreach net [array names bus] {
        set xs $span($net)
        if {[llength $xs] == 0} continue
        if {[info exists trunk($net)]} {
            lappend xs $trunk($net)
            via 3 $trunk($net) $bus($net)
            lappend trunk_y($net) $bus($net)
        }
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        hwire metal3 $bus($net) [expr {$x0 - 0.15}] [expr {$x1 + 0.15}]
    }
}

# Via stack from a metal1 rail up to a trunk
proc rail_to_trunk {net yb} {
    global trunk trunk_y
    set x $trunk($net)
    set y [expr {$yb + 0.25}]
    foreach layer {metal2 metal3} {
        rect $layer [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    }
    via 1 $x $y h
    via 2 $x $y h
    via 3 $x $y
    lappend trunk_y($net) $y
}

# Trunks on metal4 from their lowest to their highest bus
proc draw_trunks {} {
    global trunk trunk_y
    foreach net [array names trunk_y] {
        set ys $trunk_y($net)
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
        set y1 [expr {max([tcl::mathfunc::max {*}$ys] + 0.15, $y0 + 1.0)}]
        vwire metal4 $trunk($net) $y0 $y1 0.3
    }
}

# Write the GDS, or exit non-zero if Magic's own rule check finds anything
proc finish {cell} {
    select top cell
    drc catchup
    set errors 0
    foreach {text boxes} [drc listall why] {
        puts "magic drc: [llength $boxes] x $text, first at [lrange [lindex $boxes 0] 0 3]"
        incr errors [llength $boxes]
    }
    if {$errors > 0} {
        puts "magic drc: $errors errors, no GDS written"
        exit 1
    }
    gds write build/layout/$cell.gds
    quit -noprompt
}

# Label on a bus, between its first two stubs
proc bus_label {net} {
    global bus span
    set xs [lsort -real -unique $span($net)]
    label_net $net metal3 [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}] $bus($net)
}

proc bus_port {net index} {
    bus_label $net
    port make $index
}
