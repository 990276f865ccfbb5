# SETTINGS
# SIZES and DEVICE_DIR in the environment override these paths, which are relative to the project root.
set sizes_file design/mixer_core.sizes.tcl
set device_dir build/layout/mixer_core
if {[info exists env(SIZES)]} {set sizes_file $env(SIZES)}
if {[info exists env(DEVICE_DIR)]} {set device_dir $env(DEVICE_DIR)}

# Crf is drawn as one half and placed twice, mirrored about the axis, when its count is even;
# an odd count is drawn whole and centred on the axis. The rows are those of each drawn cell.
array set cap_halves {Crf 1}
array set cap_rows {Crf 3}

if {[catch {
    source [file join [file dirname [file normalize [info script]]] .. common devices.tcl]
    build_devices $sizes_file $device_dir
} message]} {
    puts stderr "devices.tcl: $message"
    exit 1
}
quit -noprompt
