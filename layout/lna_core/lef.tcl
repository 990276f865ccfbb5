# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/lna_core/lef.tcl

# READ
if {[catch {gds read build/gds/lna_core.gds} message]} {
    puts stderr "lef.tcl: $message"
    exit 1
}
if {[lsearch [cellname list allcells] lna_core] < 0} {
    puts stderr "lef.tcl: build/gds/lna_core.gds holds no cell lna_core"
    exit 1
}
load lna_core
select top cell

# PORTS
# The top cell carries one label per port, and nothing else, so every label becomes a port.
port makeall
set directions {RFIN input S1 inout D1 inout S2 inout D2 inout RFOUT output VDD inout VSS inout}
set uses {VDD power VSS ground}
if {[port last] != [expr {[dict size $directions]}]} {
    puts stderr "lef.tcl: [port last] ports found, [dict size $directions] expected"
    exit 1
}
foreach {name direction} $directions {
    if {[catch {port $name class $direction} message]} {
        puts stderr "lef.tcl: no port $name: $message"
        exit 1
    }
    if {[dict exists $uses $name]} {
        port $name use [dict get $uses $name]
    } else {
        port $name use signal
    }
}

# WRITE
file mkdir build/lef
lef write build/lef/lna_core.lef -hide
quit -noprompt
