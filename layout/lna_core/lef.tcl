# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/lna_core/lef.tcl

set directions {RFIN input S1 inout D1 inout S2 inout D2 inout RFOUT output VDD inout VSS inout}
set uses {VDD power VSS ground}
if {[catch {
    source [file join [file dirname [file normalize [info script]]] .. common lef.tcl]
    write_lef lna_core $directions $uses
} message]} {
    puts stderr "lef.tcl: $message"
    exit 1
}
quit -noprompt
