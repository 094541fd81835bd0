package ifneeded elavi 0.1 [list apply {{dir} {
    package require Tcl 8.6
    package require json
    foreach file {kit.tcl spice.tcl sizing.tcl crossings.tcl hbt.tcl check.tcl halfcircuit.tcl noise.tcl halves.tcl compare.tcl size.tcl front.tcl pool.tcl proof.tcl command.tcl} {
        source [file join $dir $file]
    }
    package provide elavi 0.1
}} $dir]
