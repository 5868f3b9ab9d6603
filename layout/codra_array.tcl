drc off
crashbackups stop

# Magic's load reads a cell left by an earlier run and paints over it.
foreach cell {codra_switch codra_pullup codra_pulldown codra_unit codra_unit_dummy codra_array} {
    file delete $cell.mag
}

# FLOORPLAN (um)
# Every unit is drawn in the top row's orientation, with y = 0 at its spine
# edge. The bottom row is the same cell flipped about the spine centre line.
set pitch        4.90  ;# unit pitch, 0.5 um of diffusion between switches
set column0      0.30  ;# first switch contact column, keeps M2 off the unit edge
set pulldown_y   0.60  ;# NMOS diffusion bottom, room for the gate via pads
set pullup_y     2.30  ;# PMOS diffusion bottom, NWell 0.35 clear of the NMOS
set switch_y     3.60  ;# switch diffusion bottom, gate pads 0.25 clear of the NAND poly
set well_y       {1.95 6.90}     ;# one NWell for the pull-ups, the switches and the tie
set tap_y        {6.10 6.60}     ;# VIN well tie, clear of the switch pSD
set vout_y       {7.00 15.00}    ;# 8 um of Metal3 at 2 mA/um carries a row's 16 mA from one end
set vin_y        {15.60 23.60}   ;# same as VOUT, 0.6 um apart for the wide-metal rule
set spine_half   3.00            ;# unit origin above the spine centre
set vlo_y        {-1.20 -0.20}   ;# VLO strap, one per row, joined at the row ends
set enable_end   -2.00           ;# enable stubs end between the VLO and ON straps
set on_half      0.80            ;# shared ON strap, centred on the spine
set tap_half     0.25            ;# VSS substrate tie under the ON strap
set slots        18              ;# 16 units and a dummy at each end of a row
set via2_band    3.50            ;# unit stripes end this far into a strap, Via3 and Via4 fill the rest
set join_width   6.00            ;# VIN and VOUT end joins on Metal5, 12 mA each at 2 mA/um
set join_gap     1.00

# DRAWING HELPERS
proc paint_box {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Metal is painted 0.04 um beside a via and 0.05 um beyond its ends, so that
# a via on a 0.2 um column keeps its stripe at 0.28 um, under the wide-line
# spacing rule.
proc via {type x1 y1 x2 y2} {
    array set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach layer $metals($type) {
        paint_box $layer [expr {$x1 - 0.04}] [expr {$y1 - 0.05}] [expr {$x2 + 0.04}] [expr {$y2 + 0.05}]
    }
    paint_box $type $x1 $y1 $x2 $y2
}

proc label_port {name layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Rectangles of one layer in a saved cell, in um.
proc shapes {cell layer} {
    set handle [open $cell.mag r]
    set scale 0.01
    set inside 0
    set found {}
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {$inside && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend found [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]
        }
    }
    close $handle
    return $found
}

# DEVICE CELLS
# The generator draws each device around the box. Its contact columns and
# diffusion edge are read back from the saved cell, so that the unit can
# place the device by its first column and diffusion bottom.
proc device {cell generator kind parameters} {
    load $cell
    box values 0 0 0 0
    set defaults [sg13g2::${generator}_defaults]
    sg13g2::${generator}_draw [dict merge $defaults $parameters]
    save $cell
    set columns [lsort -real -unique [lmap rect [shapes $cell ${kind}diffc] {
        expr {([lindex $rect 0] + [lindex $rect 2]) / 2.0}
    }]]
    set bottom [tcl::mathfunc::min {*}[lmap rect [shapes $cell ${kind}diff] {lindex $rect 1}]]
    return [dict create cell $cell columns $columns bottom $bottom]
}

proc place {device x y} {
    set origin_x [lindex [dict get $device columns] 0]
    set origin_y [dict get $device bottom]
    getcell [dict get $device cell] child ${origin_x}um ${origin_y}um parent ${x}um ${y}um
}

# The kit's own via stacks fail the Metal2 area and Metal1 spacing rules, so
# every via is left off and drawn by hand.
set bare {l 0.13 viasrc 0 viadrn 0 viagate 0 doports 0 guard 0}
set switch [device codra_switch sg13_lv_pmos p [dict merge $bare {w 2 nf 8 conn_gates 1 topc 0 botc 1}]]
set pullup [device codra_pullup sg13_lv_pmos p [dict merge $bare {l 0.64 w 0.5 nf 2 conn_gates 0 topc 0 botc 0}]]
set pulldown [device codra_pulldown sg13_lv_nmos n [dict merge $bare {w 1 nf 2 conn_gates 0 topc 0 botc 1}]]

set step [expr {[lindex [dict get $switch columns] 1] - [lindex [dict get $switch columns] 0]}]
proc column {j} {
    global column0 step
    return [expr {$column0 + $j * $step}]
}

# UNIT CELL
# Columns are counted on the switch. The NAND's first column sits on switch
# column 1. The pull-up's 0.64 um gates put its contacts two switch columns
# apart, so its VIN contacts line up with switch sources 1 and 5 and its
# output sits on column 3. The pull-down has ON at column 1.5 and EN at 2.5,
# the pull-up ON at 2 and EN at 4.
proc unit {cell dummy} {
    global switch pullup pulldown pulldown_y pullup_y switch_y
    global tap_y vout_y vin_y vlo_y enable_end spine_half on_half via2_band
    load $cell

    # devices
    place $switch [column 0] $switch_y
    place $pullup [column 1] $pullup_y
    place $pulldown [column 1] $pulldown_y

    set contact_bottom [expr {$switch_y + 0.07}]
    set contact_top [expr {$switch_y + 1.93}]
    set bar_bottom [expr {$switch_y - 0.30}]
    set bar_top [expr {$switch_y - 0.14}]
    set pullup_contact [list [expr {$pullup_y + 0.07}] [expr {$pullup_y + 0.43}]]
    set pulldown_contact [list [expr {$pulldown_y + 0.07}] [expr {$pulldown_y + 0.93}]]
    set pad_y [expr {$pulldown_y - 0.30}]

    # NAND gates: poly joins NMOS and PMOS fingers
    # ON rises straight into the long pull-up gate, which covers column 1.5.
    # EN jogs to column 4 below the nwell, 0.27 um under the ON gate's end.
    set x [column 1.5]
    paint_box poly [expr {$x - 0.065}] [expr {$pulldown_y + 1.10}] [expr {$x + 0.065}] [expr {$pullup_y - 0.10}]
    set x1 [column 2.5]
    set x2 [column 4]
    set jog_top [expr {$pulldown_y + 1.25}]
    paint_box poly [expr {$x1 - 0.065}] [expr {$pulldown_y + 1.10}] [expr {$x2 + 0.065}] $jog_top
    paint_box poly [expr {$x2 - 0.065}] $jog_top [expr {$x2 + 0.065}] [expr {$pullup_y - 0.10}]

    # NAND output to the switch gate bar
    set x1 [column 1]
    set x2 [column 3]
    paint_box metal1 [expr {$x1 - 0.13}] [expr {$pulldown_y + 0.90}] [expr {$x1 + 0.13}] [expr {$pulldown_y + 1.35}]
    paint_box metal1 [expr {$x1 - 0.13}] [expr {$pulldown_y + 1.15}] [expr {$x2 + 0.13}] [expr {$pulldown_y + 1.35}]
    paint_box metal1 [expr {$x2 - 0.13}] [expr {$pulldown_y + 1.15}] [expr {$x2 + 0.13}] $bar_top

    # switch sources and drains on Metal2
    for {set j 0} {$j <= 8} {incr j} {
        set x [column $j]
        via via1 [expr {$x - 0.10}] [expr {$contact_bottom + 0.05}] [expr {$x + 0.10}] [expr {$contact_top - 0.05}]
        set source [expr {$j % 2 == 1}]
        if {$dummy && $j in {1 2 3}} {
            set start [expr {$pulldown_y + 0.10}]
        } elseif {$j in {1 5}} {
            set start [expr {$pullup_y + 0.10}]
        } else {
            set start $contact_bottom
        }
        if {$source || $dummy} {
            set strap $vin_y
        } else {
            set strap $vout_y
        }
        set end [expr {[lindex $strap 0] + $via2_band}]
        paint_box metal2 [expr {$x - 0.14}] $start [expr {$x + 0.14}] $end
        via via2 [expr {$x - 0.10}] [expr {[lindex $strap 0] + 0.30}] [expr {$x + 0.10}] [expr {$end - 0.05}]
        if {$source} {
            via via1 [expr {$x - 0.10}] [expr {[lindex $tap_y 0] + 0.15}] [expr {$x + 0.10}] [expr {[lindex $tap_y 1] - 0.15}]
        }
    }

    # NAND pull-up sources to the VIN stripes
    foreach j {1 5} {
        set x [column $j]
        via via1 [expr {$x - 0.10}] [expr {[lindex $pullup_contact 0] + 0.08}] [expr {$x + 0.10}] [expr {[lindex $pullup_contact 1] - 0.08}]
    }

    if {$dummy} {
        # Every terminal of the dummy goes to VIN, so that LVS drops its
        # devices as shorted. The switch gate bar and the NAND output join
        # VIN through column 1, the NMOS contacts through columns 1 to 3,
        # and the NMOS gate pads through the output contact.
        set x [column 1]
        paint_box metal1 [expr {$x - 0.14}] [expr {$bar_bottom - 0.13}] [expr {$x + 0.14}] $bar_top
        via via1 [expr {$x - 0.10}] [expr {$bar_bottom - 0.08}] [expr {$x + 0.10}] [expr {$bar_bottom + 0.12}]
        foreach j {1 2 3} {
            set x [column $j]
            via via1 [expr {$x - 0.10}] [expr {[lindex $pulldown_contact 0] + 0.10}] [expr {$x + 0.10}] [expr {[lindex $pulldown_contact 1] - 0.10}]
        }
        paint_box metal1 [expr {[column 1] - 0.13}] [expr {$pad_y - 0.08}] [expr {[column 2.5] + 0.13}] [expr {$pad_y + 0.08}]
        paint_box metal1 [expr {[column 1] - 0.13}] [expr {$pad_y - 0.08}] [expr {[column 1] + 0.13}] [lindex $pulldown_contact 0]
        save $cell
        return
    }

    # ON and EN gate pads down into the spine
    foreach {j end} [list 1.5 [expr {-$spine_half}] 2.5 $enable_end] {
        set x [column $j]
        via via1 [expr {$x - 0.10}] [expr {$pad_y - 0.10}] [expr {$x + 0.10}] [expr {$pad_y + 0.10}]
        paint_box metal1 [expr {$x - 0.14}] [expr {$pad_y - 0.25}] [expr {$x + 0.14}] [expr {$pad_y + 0.15}]
        paint_box metal2 [expr {$x - 0.14}] $end [expr {$x + 0.14}] [expr {$pad_y + 0.15}]
    }
    set x [column 1.5]
    via via2 [expr {$x - 0.10}] [expr {-$spine_half + 0.10}] [expr {$x + 0.10}] [expr {-$spine_half + $on_half - 0.30}]

    # VLO from the NMOS source, out to the side and down to its strap
    set x [column 3]
    set vlo_x [expr {$x + 0.75}]
    paint_box metal1 [expr {$x - 0.13}] [expr {$pulldown_y + 0.30}] [expr {$vlo_x + 0.20}] [expr {$pulldown_y + 0.70}]
    paint_box metal1 [expr {$vlo_x - 0.20}] [expr {[lindex $vlo_y 0] + 0.60}] [expr {$vlo_x + 0.20}] [expr {$pulldown_y + 0.70}]
    via via1 [expr {$vlo_x - 0.10}] [expr {[lindex $vlo_y 0] + 0.65}] [expr {$vlo_x + 0.10}] [expr {[lindex $vlo_y 0] + 0.85}]
    via via2 [expr {$vlo_x - 0.10}] [expr {[lindex $vlo_y 0] + 0.35}] [expr {$vlo_x + 0.10}] [expr {[lindex $vlo_y 0] + 0.55}]
    save $cell
}

unit codra_unit 0
unit codra_unit_dummy 1

# ARRAY
load codra_array
set length [expr {$slots * $pitch}]

# units: even enables in the top row, odd ones in the bottom row
for {set slot 0} {$slot < $slots} {incr slot} {
    set x [expr {$slot * $pitch}]
    set cell [expr {$slot == 0 || $slot == $slots - 1 ? "codra_unit_dummy" : "codra_unit"}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${spine_half}um
    getcell $cell v child 0 0 parent ${x}um -${spine_half}um
}

# rows: NWell and its VIN tie
foreach side {1 -1} {
    set well [lmap y $well_y {expr {$side * ($y + $spine_half)}}]
    paint_box nwell -0.50 [lindex $well 0] [expr {$length + 0.50}] [lindex $well 1]
    set tap [lsort -real [lmap y $tap_y {expr {$side * ($y + $spine_half)}}]]
    paint_box nsd 0 [lindex $tap 0] $length [lindex $tap 1]
    paint_box metal1 0 [lindex $tap 0] $length [lindex $tap 1]
    paint_box nsc 0.07 [expr {[lindex $tap 0] + 0.07}] [expr {$length - 0.07}] [expr {[lindex $tap 1] - 0.07}]
}

# spine: VSS tie and ON strap
paint_box psd -0.50 -$tap_half [expr {$length + 0.50}] $tap_half
paint_box metal1 -0.50 -$tap_half [expr {$length + 0.50}] $tap_half
paint_box psc -0.43 [expr {-$tap_half + 0.07}] [expr {$length + 0.43}] [expr {$tap_half - 0.07}]
paint_box metal3 0 -$on_half $length $on_half

# straps: VIN and VOUT on Metal3 to Metal5 in parallel, which cuts their drop
# along the row to a third, tied by Via3 and Via4 beyond the units' Via2 band
proc strap {layers reach y1 y2} {
    global length
    foreach layer $layers {
        paint_box $layer [expr {-$reach}] $y1 [expr {$length + $reach}] $y2
    }
}

proc join_bar {layer x1 x2 y_top straps} {
    global length
    array set below {metal4 via3 metal5 via4}
    foreach {left right} [list [expr {-$x2}] [expr {-$x1}] [expr {$length + $x1}] [expr {$length + $x2}]] {
        paint_box $layer $left [expr {-$y_top}] $right $y_top
        foreach strap $straps {
            via $below($layer) [expr {$left + 0.20}] [expr {[lindex $strap 0] + 0.20}] [expr {$right - 0.20}] [expr {[lindex $strap 1] - 0.20}]
        }
    }
}

proc mirror {span} {
    global spine_half
    return [list [lmap y $span {expr {$y + $spine_half}}] [lmap y [lreverse $span] {expr {-($y + $spine_half)}}]]
}

lassign [mirror $vlo_y] vlo_top vlo_bottom
lassign [mirror $vout_y] vout_top vout_bottom
lassign [mirror $vin_y] vin_top vin_bottom

# end joins, from the inside out: VLO on Metal4, VOUT and VIN on Metal5
set vlo_join {1.00 1.60}
set vout_join [list [expr {[lindex $vlo_join 1] + $join_gap}] [expr {[lindex $vlo_join 1] + $join_gap + $join_width}]]
set vin_join [list [expr {[lindex $vout_join 1] + $join_gap}] [expr {[lindex $vout_join 1] + $join_gap + $join_width}]]

foreach strap [list $vlo_top $vlo_bottom] {
    strap metal3 [lindex $vlo_join 1] {*}$strap
}
foreach {span reach} [list $vout_y [lindex $vout_join 1] $vin_y [lindex $vin_join 1]] {
    set band [list [expr {[lindex $span 0] + $via2_band + 0.50}] [expr {[lindex $span 1] - 0.20}]]
    foreach strap [mirror $span] via_band [mirror $band] {
        strap {metal3 metal4 metal5} $reach {*}$strap
        foreach type {via3 via4} {
            via $type [expr {-$reach + 0.20}] [lindex $via_band 0] [expr {$length + $reach - 0.20}] [lindex $via_band 1]
        }
    }
}
join_bar metal4 {*}$vlo_join [lindex $vlo_top 1] [list $vlo_top $vlo_bottom]
join_bar metal5 {*}$vout_join [lindex $vout_top 1] [list $vout_top $vout_bottom]
join_bar metal5 {*}$vin_join [lindex $vin_top 1] [list $vin_top $vin_bottom]

# PORTS
label_port vin metal3 0 [lindex $vin_top 0] 1.00 [lindex $vin_top 1]
label_port vout metal3 0 [lindex $vout_top 0] 1.00 [lindex $vout_top 1]
label_port vlo metal3 0 [lindex $vlo_top 0] 1.00 [lindex $vlo_top 1]
label_port on metal3 0 -$on_half 1.00 $on_half
label_port vss metal1 0 -$tap_half 1.00 $tap_half
for {set i 0} {$i < 32} {incr i} {
    set slot [expr {$i / 2 + 1}]
    set side [expr {$i % 2 ? -1 : 1}]
    set x [expr {$slot * $pitch + [column 2.5]}]
    set y1 [expr {$side * ($spine_half + $enable_end)}]
    set y2 [expr {$side * ($spine_half + $enable_end + 0.50)}]
    label_port en$i metal2 [expr {$x - 0.14}] [expr {min($y1, $y2)}] [expr {$x + 0.14}] [expr {max($y1, $y2)}]
}

# OUTPUT
# The cells are saved as .mag files in the current folder beside the GDS.
save codra_array
gds write codra_array.gds
quit -noprompt
