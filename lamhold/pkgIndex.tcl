package ifneeded lamhold 0.1 [list apply {{dir} {
    foreach file {equations topology sizes netlist spice supply gain levels tail fit main} {
        source [file join $dir $file.tcl]
    }
    package provide lamhold 0.1
}} $dir]
