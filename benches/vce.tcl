namespace eval vce {
    variable top_nodes {in inr outp outn vcc 0}
    variable ramp_end 10e-6
    variable burst_start 14e-6
    variable bit_time 100e-12
    variable edge_time 20e-12
    variable tail_time 500e-12
    variable burst_step 5e-12
    variable settle_step 1e-9
}

# NETLIST PARSING

proc vce::logical_lines {text} {
    set lines {}
    set number 0
    foreach raw [split [string map {"\r" ""} $text] "\n"] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s\$.*$} $line "" line
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "line $number continues nothing"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

proc vce::words {line} {
    regsub -all {\s*=\s*} $line "=" line
    return [regexp -all -inline {\S+} $line]
}

# Returns {ports devices}, where each device is {name collector emitter}.
proc vce::tia_devices {text} {
    set ports {}
    set devices {}
    set depth 0
    set inside 0
    set found 0
    foreach entry [logical_lines $text] {
        lassign $entry number line
        set words [words $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside} {
                incr depth
            } elseif {[string tolower [lindex $words 1]] eq "tia"} {
                if {$found} {
                    error "line $number defines tia a second time"
                }
                set inside 1
                set found 1
                foreach word [lrange $words 2 end] {
                    if {[string first "=" $word] < 0 && [string tolower $word] ne "params:"} {
                        lappend ports $word
                    }
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            if {$depth > 0} {
                incr depth -1
            } elseif {$inside} {
                set inside 0
            }
            continue
        }
        if {!$inside || $depth > 0 || [string index $first 0] ne "x"} {
            continue
        }
        set positional {}
        foreach word $words {
            if {[string first "=" $word] < 0 && [string tolower $word] ne "params:"} {
                lappend positional $word
            }
        }
        if {[string tolower [lindex $positional end]] ne "npn13g2"} {
            continue
        }
        set nodes [lrange $positional 1 end-1]
        if {[llength $nodes] < 4} {
            error "line $number: npn13G2 instance [lindex $words 0] has [llength $nodes] nodes, not 4"
        }
        lappend devices [list [lindex $words 0] [lindex $nodes 0] [lindex $nodes 2]]
    }
    if {!$found} {
        error "no .subckt tia in the netlist"
    }
    if {$inside} {
        error ".subckt tia has no .ends"
    }
    if {[llength $ports] != 6} {
        error ".subckt tia has [llength $ports] ports, not 6"
    }
    if {[llength $devices] == 0} {
        error "no npn13G2 instance in .subckt tia"
    }
    return [list $ports $devices]
}

# A node of tia as the testbench sees it, or 0 for ground
proc vce::probe {node ports} {
    variable top_nodes
    set node [string tolower $node]
    if {$node in {0 gnd}} {
        return 0
    }
    set index [lsearch -exact [string tolower $ports] $node]
    if {$index >= 0} {
        return [lindex $top_nodes $index]
    }
    return "xdut.$node"
}

proc vce::difference {collector emitter ports} {
    set terms {}
    foreach node [list $collector $emitter] {
        set probed [probe $node $ports]
        lappend terms [expr {$probed eq "0" ? "0" : "v($probed)"}]
    }
    return "[lindex $terms 0] - [lindex $terms 1]"
}

# WORST PICK

proc vce::is_number {text} {
    regexp {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$} $text
}

# Takes {name value ...} and returns {name value} of the largest, its value as given
proc vce::worst {values} {
    set best {}
    foreach {name value} $values {
        if {![is_number $value]} {
            error "VCE of $name is not a number: $value"
        }
        if {[llength $best] == 0 || $value > [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    if {[llength $best] == 0} {
        error "no VCE to compare"
    }
    return $best
}

# Takes {name {dc peak} ...} and returns the lines printed for signoff
proc vce::report {results} {
    set lines {}
    set each {}
    foreach {name pair} $results {
        lassign $pair dc peak
        set largest [lindex [worst [list dc $dc peak $peak]] 1]
        lappend each $name $largest
        lappend lines "# $name vce $largest V (dc $dc V, burst $peak V)"
    }
    lassign [worst $each] name largest
    lappend lines "# worst $name" "vce_max_v = $largest"
    return $lines
}

# STIMULUS

proc vce::number {text} {
    set scales {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)\s*$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    set suffix [string tolower $suffix]
    foreach {prefix scale} $scales {
        if {[string match $prefix* $suffix]} {
            return [expr {double($mantissa) * $scale}]
        }
    }
    return [expr {double($mantissa)}]
}

# x^7 + x^6 + 1 from all ones
proc vce::prbs7 {} {
    set state 0x7f
    set bits {}
    for {set index 0} {$index < 127} {incr index} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

proc vce::seconds {time} {
    return "[expr {round($time * 1e12)}]p"
}

# PWL points of the input current: the mean, then the burst. The mean ramps up with the
# supply, because held from zero it pumps the unpowered input until the models fail at 125 C.
proc vce::input_points {ipp} {
    variable ramp_end
    variable burst_start
    variable bit_time
    variable edge_time
    set mean [expr {$ipp / 2.0}]
    set points [list 0 0 [seconds $ramp_end] $mean]
    set level $mean
    set time $burst_start
    foreach bit [prbs7] {
        set next [expr {$bit * $ipp}]
        if {$next != $level} {
            lappend points [seconds $time] $level [seconds [expr {$time + $edge_time}]] $next
            set level $next
        }
        set time [expr {$time + $bit_time}]
    }
    lappend points [seconds [stop_time]] $level
    return $points
}

proc vce::burst_end {} {
    variable burst_start
    variable bit_time
    return [expr {$burst_start + 127 * $bit_time}]
}

proc vce::stop_time {} {
    variable tail_time
    return [expr {[burst_end] + $tail_time}]
}

# Breakpoints every burst_step through the burst, on a source that drives nothing else
proc vce::grid_points {} {
    variable burst_start
    variable burst_step
    set points {}
    set count [expr {int(round(([stop_time] - $burst_start) / $burst_step))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend points [seconds [expr {$burst_start + $index * $burst_step}]] [expr {$index % 2}]
    }
    return $points
}

proc vce::pwl {points} {
    set lines {}
    foreach {time value} $points {
        lappend lines "+ $time [format %.6g $value]"
    }
    return [join $lines "\n"]
}

# DECK

proc vce::deck {header netlist ipp ports devices} {
    variable ramp_end
    variable burst_start
    variable settle_step
    set stop [stop_time]
    set saved {}
    foreach device $devices {
        lassign $device name collector emitter
        foreach node [list $collector $emitter] {
            set probed [probe $node $ports]
            if {$probed ne "0" && "v($probed)" ni $saved} {
                lappend saved "v($probed)"
            }
        }
    }

    set lines [list "* vce: collector-emitter voltage of every npn13G2 in tia"]
    lappend lines ".include \"$header\"" ".include \"$netlist\"" ""
    lappend lines "Xdut in inr outp outn vcc 0 tia"
    lappend lines "Vcc vcc 0 pwl(0 0 [seconds $ramp_end] {vdd})"
    lappend lines "Cpd in 0 100f" "Cloadp outp 0 100f" "Cloadn outn 0 100f"
    lappend lines "Iin 0 in pwl(" [pwl [input_points $ipp]] "+ )"
    lappend lines "Vgrid grid 0 pwl(" [pwl [grid_points]] "+ )" "Rgrid grid 0 1k" ""
    lappend lines ".save $saved" ""

    # Keep Gear and the 1 ns step through the start-up. With the trapezoidal rule or a 2 ns step,
    # the VBIC self-heating node went to NaN at 125 C and the run stopped.
    lappend lines ".control" "set num_threads=1" "set norefvalue" "option method=gear"
    lappend lines "tran [seconds $settle_step] [seconds $stop] 0 [seconds $settle_step] uic"
    set index 0
    foreach device $devices {
        lassign $device name collector emitter
        incr index
        lappend lines "let vce$index = [difference $collector $emitter $ports]"
        lappend lines "meas tran dc$index find vce$index at=[seconds $burst_start]"
        lappend lines "meas tran peak$index max vce$index from=[seconds $burst_start] to=[seconds $stop]"
        lappend lines "echo \"vce_device $index \$&dc$index \$&peak$index\""
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# RUN

proc vce::log_errors {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {\mError\M|\mERROR\M|\merror:|\mfailed\M|^\s*Fatal|simulation\(s\) aborted|Timestep too small} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Takes the log and the device count and returns {dc peak} per device, in order
proc vce::log_values {text count} {
    set values [dict create]
    foreach {-> index dc peak} [regexp -all -inline -line {^vce_device (\d+) (\S+) (\S+)\s*$} $text] {
        dict set values $index [list $dc $peak]
    }
    set result {}
    for {set index 1} {$index <= $count} {incr index} {
        if {![dict exists $values $index]} {
            error "no VCE for device $index in the ngspice log"
        }
        lassign [dict get $values $index] dc peak
        if {![is_number $dc] || ![is_number $peak]} {
            error "VCE of device $index is not a number: $dc $peak"
        }
        lappend result [list $dc $peak]
    }
    return $result
}

proc vce::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# signoff points SPICE_USERINIT_DIR at a start-up file that loads the OSDI models. Outside
# signoff, the kit's own .spiceinit is copied into the run folder to do the same.
proc vce::startup_file {folder} {
    if {[info exists ::env(SPICE_USERINIT_DIR)] && [file exists [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]} {
        return
    }
    set source [file join [setting PDK_ROOT] ihp-sg13g2 libs.tech ngspice .spiceinit]
    file copy -force $source [file join $folder .spiceinit]
    set ::env(PDK) ihp-sg13g2
}

proc vce::main {} {
    set header [file normalize [setting SIGNOFF_HEADER]]
    set netlist [file normalize [setting SIGNOFF_NETLIST]]
    set folder [file normalize [setting SIGNOFF_DIR]]
    set ipp [number [setting SIGNOFF_IPP]]

    set handle [open $netlist]
    set text [read $handle]
    close $handle
    lassign [tia_devices $text] ports devices

    file mkdir $folder
    set deck [file join $folder vce.sp]
    set log [file join $folder vce.log]
    set handle [open $deck w]
    puts -nonewline $handle [deck $header $netlist $ipp $ports $devices]
    close $handle
    startup_file $folder

    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {$status} {
        error "ngspice failed ($message), see $log"
    }
    set errors [log_errors $output]
    if {[llength $errors]} {
        error "ngspice reported: [lindex $errors 0], see $log"
    }

    set results {}
    foreach device $devices pair [log_values $output [llength $devices]] {
        lappend results [lindex $device 0] $pair
    }
    puts [join [report $results] "\n"]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch vce::main message]} {
        puts stderr "vce: $message"
        exit 1
    }
}
