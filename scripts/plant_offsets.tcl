# Copies the blocks to build/offsets and plants 3-sigma input offsets in the copies of
# codra_cmp and codra_ea, each in the direction that deepens a load-step undershoot.
# Usage: tclsh scripts/plant_offsets.tcl COMPARATOR_MV AMPLIFIER_MV

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/plant_offsets.tcl COMPARATOR_MV AMPLIFIER_MV"
    exit 2
}
lassign $argv comparator_mv amplifier_mv
set out build/offsets
file delete -force $out
file mkdir $out/spice

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Replaces the first port of a subcircuit by an outside pin and a series source.
proc plant {text cell port line} {
    set pattern "\n.subckt $cell $port "
    set start [string first $pattern "\n$text"]
    if {$start < 0} {
        error "no subcircuit $cell with first port $port"
    }
    set end [string first "\n" $text $start]
    set header [string range $text $start [expr {$end - 1}]]
    set header [regsub "^.subckt $cell $port " $header ".subckt $cell ${port}_pin "]
    return "[string range $text 0 [expr {$start - 1}]]$header\n$line\n[string range $text [expr {$end + 1}] end]"
}

foreach path [glob spice/*.spice] {
    write_file $out/$path [read_file $path]
}

# The comparator sees its first input lower, so "below" (first input VREFF) fires later.
set text [read_file spice/codra_cmp.spice]
write_file $out/spice/codra_cmp.spice [plant $text codra_cmp inp "vplanted inp_pin inp ${comparator_mv}m"]

# The amplifier sees the divider tap lower, so it regulates VOUT higher and the step starts further
# from the lower edge of the window.
set text [read_file spice/codra_ea.spice]
write_file $out/spice/codra_ea.spice [plant $text codra_ea fbin "vplanted fbin fbin_pin -${amplifier_mv}m"]

# Configuration that simulates the copies
set config [read_file signoff/codra.toml]
set config [string map [list {schematic = "spice/{cell}.spice"} {schematic = "build/offsets/spice/{cell}.spice"}] $config]
write_file $out/offsets.toml $config
puts "planted $comparator_mv mV in codra_cmp and $amplifier_mv mV in codra_ea under $out"
