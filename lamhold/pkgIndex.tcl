package ifneeded lamhold 0.1 [list apply {{dir} {
    foreach file {equations spec topology sizes netlist spice supply gain levels tail fit followers noise predict sizer schematic bench settling split feedthrough dft thd sndr rc_sampler main} {
        source [file join $dir $file.tcl]
    }
    package provide lamhold 0.1
}} $dir]
