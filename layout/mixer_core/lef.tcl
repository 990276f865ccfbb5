# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/mixer_core/lef.tcl

set directions {RF input LOP input LON input IFP output IFN output VDD inout VSS inout}
set uses {VDD power VSS ground}
if {[catch {
    source [file join [file dirname [file normalize [info script]]] .. common lef.tcl]
    write_lef mixer_core $directions $uses
} message]} {
    puts stderr "lef.tcl: $message"
    exit 1
}
quit -noprompt
