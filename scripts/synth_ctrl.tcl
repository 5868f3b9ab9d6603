# PATHS
set kit       $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty   $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set kit_spice $kit/spice/sg13g2_stdcell.spice
set out_dir   build/rtl
file mkdir $out_dir

# KIT CELL PORT ORDER
set spice_pins [dict create]
set handle [open $kit_spice r]
foreach line [split [read $handle] "\n"] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        dict set spice_pins $cell [regexp -all -inline {\S+} $pins]
    }
}
close $handle

# Cells that the Liberty offers but the SPICE file lacks are kept out of the
# mapping, so that every instance can be simulated as transistors.
set dont_use {}
set handle [open $liberty r]
foreach {-> cell} [regexp -all -inline {\n\s*cell\s*\(\s*"?(\w+)"?\s*\)} [read $handle]] {
    if {![dict exists $spice_pins $cell]} {
        lappend dont_use -dont_use $cell
    }
}
close $handle

# SYNTHESIS
yosys read_liberty -lib $liberty
yosys read_slang rtl/codra_ctrl.sv --top codra_ctrl
yosys hierarchy -check -top codra_ctrl
yosys synth -top codra_ctrl -flatten
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys opt_merge
yosys abc -D 5000 -liberty $liberty {*}$dont_use
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys splitnets
yosys opt_clean -purge
yosys rename -hide w:* i:* o:* %u %d
yosys opt_clean
yosys check -assert
yosys tee -o $out_dir/codra_ctrl_cells.stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr $out_dir/codra_ctrl_cells.v

# SPICE NETLIST
# Nets are read back from the Verilog netlist; vector bits become en0 to
# en31, and assigns merge their two sides into one net.
proc net_name {text} {
    set text [string trim $text]
    if {[regexp {^\\?(\w+)\[(\d+)\]$} $text -> base bit]} {
        return "$base$bit"
    }
    if {![regexp {^\w+$} $text]} {
        error "unexpected net '$text' in the cell netlist"
    }
    return $text
}

set handle [open $out_dir/codra_ctrl_cells.v r]
set verilog [regsub -all {//[^\n]*} [read $handle] {}]
close $handle

set alias [dict create]
proc resolve {name} {
    upvar alias alias
    while {[dict exists $alias $name]} {
        set name [dict get $alias $name]
    }
    return $name
}

set ports {clk pd below above at_floor at_ceiling}
for {set bit 0} {$bit < 32} {incr bit} {
    lappend ports en$bit
}
lappend ports on aen parked

foreach {-> left right} [regexp -all -inline {assign\s+([^=]+?)\s*=\s*([^;]+?)\s*;} $verilog] {
    set left  [resolve [net_name $left]]
    set right [resolve [net_name $right]]
    if {$left eq $right} {
        continue
    }
    if {[lsearch -exact $ports $right] >= 0 && [lsearch -exact $ports $left] >= 0} {
        error "ports $left and $right are shorted in the cell netlist"
    }
    if {[lsearch -exact $ports $right] >= 0} {
        dict set alias $left $right
    } else {
        dict set alias $right $left
    }
}

set lines {}
set count 0
foreach {-> cell instance body} [regexp -all -inline {\n\s*(sg13g2_\w+)\s+(\S+)\s*\(([^;]*)\);} $verilog] {
    if {![dict exists $spice_pins $cell]} {
        error "cell $cell has no SPICE subcircuit"
    }
    set pins [dict create VDD vin VSS vss]
    foreach {-> pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $body] {
        if {[string trim $net] eq ""} {
            continue
        }
        dict set pins $pin [resolve [net_name $net]]
    }
    set nodes {}
    foreach pin [dict get $spice_pins $cell] {
        if {[dict exists $pins $pin]} {
            lappend nodes [dict get $pins $pin]
        } else {
            lappend nodes "nc_[string trimleft $instance _\\]_$pin"
        }
    }
    incr count
    lappend lines "x[string map {\\ {} _ {}} $instance]_$count [join $nodes] $cell"
}

set handle [open $out_dir/codra_ctrl_cells.spice w]
puts $handle ".subckt codra_ctrl [join $ports] vin vss"
foreach line $lines {
    puts $handle $line
}
puts $handle ".ends codra_ctrl"
close $handle

puts "cells = $count"
