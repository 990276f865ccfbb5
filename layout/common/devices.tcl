# SIZE RECORD
proc length_um {name key} {
    global sizes
    if {![info exists sizes($name,$key)]} {
        error "no size $name,$key in the sizes file"
    }
    set value $sizes($name,$key)
    if {![regexp {^([0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?)u$} $value -> number]} {
        error "size $name,$key = '$value' is not a length in um"
    }
    if {$number <= 0} {
        error "size $name,$key = '$value' is not positive"
    }
    return [expr {double($number)}]
}

proc count {name key} {
    global sizes
    if {![info exists sizes($name,$key)]} {
        error "no size $name,$key in the sizes file"
    }
    set value $sizes($name,$key)
    if {![string is integer -strict $value] || $value < 1} {
        error "size $name,$key = '$value' is not a whole number of at least 1"
    }
    return $value
}

# The generators snap to 5 nm; a finger width off the 10 nm grid loses its contacts.
proc on_grid {name key value step} {
    set steps [expr {$value / $step}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "size $name,$key = ${value}u is not on the ${step} um grid"
    }
}

# Devices by the keys that the sizes file gives them: ng for MOS, m for MIM, w and l alone for rppd.
proc device_kinds {} {
    global sizes
    set kinds [dict create]
    foreach entry [lsort [array names sizes]] {
        if {![regexp {^(\w+),(\w+)$} $entry -> name key]} {
            error "sizes($entry) is not NAME,KEY"
        }
        dict lappend keys $name $key
    }
    if {![info exists keys]} {
        error "the sizes file names no device"
    }
    dict for {name list} $keys {
        if {"ng" in $list} {
            dict set kinds $name mos
        } elseif {"m" in $list} {
            dict set kinds $name cap
        } elseif {[lsort $list] eq {l w}} {
            dict set kinds $name res
        } else {
            error "cannot tell the device kind of $name from its sizes: [lsort $list]"
        }
    }
    return $kinds
}

# DEVICE CELLS
# The generator's check procedure clamps illegal values and only prints a warning,
# so every requested parameter is compared with what it hands back. Returns the drawn
# width (um). A cell name other than the device's draws a trial that is never written.
proc draw_device {name generator requested {cell ""}} {
    set parameters [magic::gencell_defaults $generator sg13g2 $requested]
    set parameters [sg13g2::${generator}_check $parameters]
    dict for {key value} $requested {
        set kept [dict get $parameters $key]
        if {[string is double -strict $value] && [string is double -strict $kept]} {
            set same [expr {abs($value - $kept) < 1e-9}]
        } else {
            set same [expr {$value eq $kept}]
        }
        if {!$same} {
            error "$name: the $generator generator changed $key from $value to $kept"
        }
    }

    if {$cell eq ""} {set cell $name}
    load $cell -silent
    box values 0 0 0 0
    sg13g2::${generator}_draw $parameters
    property library sg13g2
    property gencell $generator
    property parameters $parameters
    select top cell
    puts "$cell: $generator [box values]"
    lassign [box values] left bottom right top
    return [expr {$right - $left}]
}

# Columns and rows of a MIM array: the most rows up to limit that divide count.
proc cap_grid {count limit} {
    set rows 1
    for {set candidate 1} {$candidate <= $limit} {incr candidate} {
        if {$count % $candidate == 0} {set rows $candidate}
    }
    return [list [expr {$count / $rows}] $rows]
}

proc draw_mos {name} {
    set finger_width [length_um $name wf]
    set length [length_um $name l]
    set fingers [count $name ng]
    on_grid $name wf $finger_width 0.01
    on_grid $name l $length 0.005
    # Under 0.75 um the half-length contact strips drawn below fall under the Metal1 area (M1.d).
    if {$finger_width < 0.75} {
        error "size $name,wf = ${finger_width}u: fingers under 0.75 um break M1.d in Magic's generator"
    }
    set total [length_um $name w]
    if {abs($total - $finger_width * $fingers) > 1e-6} {
        error "size $name,w = ${total}u is not ng x wf"
    }
    # One gate strap instead of a contact per finger (M1.b, M2.d).
    set gates [expr {$fingers > 1}]

    # Drain and source metal are kept apart to cut their coupling. The gate is contacted on the
    # source side only, on a Metal1 strap. Drain vias take the top 45 % of a finger and source
    # vias the bottom 45 %, and the contacts cover 80 % of it, for less series resistance than
    # 35 % and half gave. At full cover the contacts' Metal1 comes within 0.18 um of the widened
    # gate strap (M1.b).
    # Without a top contact Magic draws the ring 0.22 um from the gates, where pSD.j asks 0.30 um.
    set parameters [dict create w $finger_width l $length nf $fingers m 1 guard 1 conn_gates $gates \
        topc 0 botc 1 viagate 0 full_metal 0 set_y_to_guard 0.3 diffcov 80 viadrn -45 viasrc +45]

    # RING CONTACTS
    # The ring's long sides are contacted over the middle only, to keep its metal off the gate
    # strap, and no tap may reach further than 6 um from a contact (LU.d1). A trial draw gives
    # the ring's length; the gaps beside the middle row stay under 10 um. The row covers at least
    # 3 um of the side, which keeps a short ring's Metal1 over 0.09 um2 (M1.d).
    set span [draw_device $name sg13_lv_nmos [dict replace $parameters tbcov 100] ${name}_trial]
    set cover [expr {min(100, int(ceil(100.0 * max(1.0 - 20.0 / $span, 3.0 / $span))))}]
    draw_device $name sg13_lv_nmos [dict replace $parameters tbcov $cover]
}

# bar 0 keeps CntB.h1 clean; the substrate ties of the block serve as the resistors' bulk.
proc draw_res {name} {
    set width [length_um $name w]
    set length [length_um $name l]
    on_grid $name w $width 0.01
    on_grid $name l $length 0.01
    draw_device $name rppd [dict create w $width l $length m 1 nx 1 bar 0 guard 0]
}

# Units in a column share plates through the generator's own straps; place.py joins the columns.
# guard stays 0: with a ring the generator draws a cap_rfcmim.
proc draw_cap {name} {
    global cap_rows cap_halves
    set width [length_um $name w]
    set length [length_um $name l]
    set units [count $name m]
    # A cap named in cap_halves with an even count is drawn as one half; place.py places it twice.
    if {[info exists cap_halves($name)] && $units % 2 == 0} {
        set units [expr {$units / 2}]
    }
    on_grid $name w $width 0.01
    on_grid $name l $length 0.01
    set limit [expr {[info exists cap_rows($name)] ? $cap_rows($name) : 1}]
    lassign [cap_grid $units $limit] columns rows
    draw_device $name cap_cmim [dict create w $width l $length nx $columns ny $rows \
        upcontact 1 bconnect 1 tconnect 1 guard 0]
}

# BUILD
# Every device that the sizes file names, one GDS file each in device_dir.
proc build_devices {sizes_file device_dir} {
    # Another kit's rc file leaves these procedures undefined and draws nothing of this kit.
    foreach generator {sg13_lv_nmos rppd cap_cmim} {
        if {[info commands sg13g2::${generator}_draw] eq ""} {
            error "the ihp-sg13g2 generator $generator is not loaded; start Magic with the kit's ihp-sg13g2.magicrc"
        }
    }
    if {![file readable $sizes_file]} {
        error "cannot read $sizes_file"
    }
    uplevel #0 [list source $sizes_file]
    file mkdir $device_dir

    dict for {name kind} [device_kinds] {
        draw_$kind $name
        load $name -silent
        gds write [file join $device_dir $name.gds]
        if {![file exists [file join $device_dir $name.gds]]} {
            error "$name.gds was not written"
        }
    }
}
