# SETTINGS
# SIZES and DEVICE_DIR in the environment override these paths, which are relative to the project root.
set sizes_file design/lna_core.sizes.tcl
set device_dir build/layout/lna_core
if {[info exists env(SIZES)]} {set sizes_file $env(SIZES)}
if {[info exists env(DEVICE_DIR)]} {set device_dir $env(DEVICE_DIR)}

# most rows of units in each MIM array, to suit its place in the floorplan (default 1)
array set cap_rows {Cin 3 Cc 2 Cb2 4 Cdec 4}

if {[catch {
    source [file join [file dirname [file normalize [info script]]] .. common devices.tcl]
    build_devices $sizes_file $device_dir
} message]} {
    puts stderr "devices.tcl: $message"
    exit 1
}
quit -noprompt
