# Reads build/gds/CELL.gds and writes build/lef/CELL.lef, from the project root.
# directions and uses are dicts by port name; a port missing from uses is a signal.
proc write_lef {cell directions uses} {
    set gds build/gds/$cell.gds

    # READ
    if {[catch {gds read $gds} message]} {
        error $message
    }
    if {[lsearch [cellname list allcells] $cell] < 0} {
        error "$gds holds no cell $cell"
    }
    load $cell
    select top cell

    # PORTS
    # The top cell carries one label per port, and nothing else, so every label becomes a port.
    port makeall
    if {[port last] != [dict size $directions]} {
        error "[port last] ports found, [dict size $directions] expected"
    }
    foreach {name direction} $directions {
        if {[catch {port $name class $direction} message]} {
            error "no port $name: $message"
        }
        if {[dict exists $uses $name]} {
            port $name use [dict get $uses $name]
        } else {
            port $name use signal
        }
    }

    # WRITE
    file mkdir build/lef
    lef write build/lef/$cell.lef -hide
}
