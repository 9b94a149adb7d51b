package ifneeded measure 1.0 [list apply {dir {
    source [file join $dir files.tcl]
    source [file join $dir stimulus.tcl]
    source [file join $dir rawfile.tcl]
    source [file join $dir settle.tcl]
    source [file join $dir offset.tcl]
    source [file join $dir reach.tcl]
    source [file join $dir model.tcl]
    source [file join $dir coupling.tcl]
    source [file join $dir loopbreak.tcl]
    package provide measure 1.0
}} $dir]
