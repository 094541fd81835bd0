source [file join [file dirname [file normalize [info script]]] vce.tcl]

namespace eval startup {
    variable ramp_time 10e-6
    variable slow_ramp_time 1e-3
    variable window 20e-6           ;# simulated after each ramp or release
    variable release_edge 10e-9
    variable max_step 100e-9
    variable band 0.02              ;# of the supply current at the operating point
    variable floor_ratio 0.5        ;# of v(rs) at the operating point, below which the cell is dead
    variable live_rs 0.05           ;# v(rs) at the operating point below which it is the dead root
    variable leakage 30e-9          ;# into pg, 100 times MP1's drain junction at fast_125
    variable hold_conductance 1e-3
    variable failed 1000.0          ;# settle time printed when a run aborts, stays dead or starts unaided
}

# NETLIST CHECKS

# Instances placed directly in tia, as {name model nodes}, everything in lower case
proc startup::tia_instances {text} {
    set inside 0
    set found 0
    set instances {}
    foreach entry [vce::logical_lines $text] {
        lassign $entry number line
        regsub -all {\s*=\s*} [string tolower $line] "=" line
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$inside} {
                error "line $number: .subckt inside tia"
            }
            if {[lindex $words 1] eq "tia"} {
                set inside 1
                set found 1
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $first 0] ne "x"} {
            continue
        }
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[string first "=" $word] < 0} {
                lappend nodes $word
            }
        }
        lappend instances [list $first [lindex $nodes end] [lrange $nodes 0 end-1]]
    }
    if {!$found} {
        error "no .subckt tia in the netlist"
    }
    if {$inside} {
        error ".subckt tia has no .ends"
    }
    return $instances
}

# The bench forces su, injects into pg and reads rs, so each must be the net that reaches
# its device, not a label piece of a split net.
proc startup::check_nets {instances} {
    set wanted {
        su {sg13_hv_nmos {1} "the gate of an sg13_hv_nmos (MSU)"}
        pg {sg13_hv_pmos {0 2} "a drain or source of an sg13_hv_pmos (MP1)"}
        rs {rppd {0 1} "a terminal of an rppd (RR)"}
    }
    foreach {net rule} $wanted {
        lassign $rule model terminals description
        set reached 0
        foreach instance $instances {
            lassign $instance name kind nodes
            if {$kind ne $model} {
                continue
            }
            foreach terminal $terminals {
                if {[lindex $nodes $terminal] eq $net} {
                    set reached 1
                }
            }
        }
        if {!$reached} {
            error "net $net is not $description in tia"
        }
    }
}

# DECKS

proc startup::seconds {time} {
    return [format %.6g $time]
}

# Runs are {name ramp event hold}: hold is 1 when su is held low until the event and released there
proc startup::runs {} {
    variable ramp_time
    variable slow_ramp_time
    variable window
    return [list \
        ramp_10us $ramp_time $ramp_time 0 \
        release $ramp_time [expr {$ramp_time + $window}] 1 \
        ramp_1ms $slow_ramp_time $slow_ramp_time 0]
}

proc startup::deck {header netlist name ramp event hold} {
    variable window
    variable release_edge
    variable max_step
    variable leakage
    variable hold_conductance
    set stop [expr {$event + $window}]

    set lines [list "* startup: $name"]
    lappend lines ".include \"$header\"" ".include \"$netlist\"" ""
    lappend lines "Xdut in inr outp outn vcc 0 tia"
    lappend lines "Vcc vcc 0 dc {vdd} pwl(0 0 [seconds $ramp] {vdd})"
    lappend lines "Iin 0 in dc 0" "Cpd in 0 100f" "Cloadp outp 0 100f" "Cloadn outn 0 100f"
    lappend lines "Dleak xdut.pg vcc dleak"
    lappend lines ".model dleak d is=[format %g $leakage] n=1 xti=0 eg=1e-6"
    # 1 mS from su to ground holds MSU off against the few microamps of MPU
    if {$hold} {
        set off [expr {$event + $release_edge}]
        lappend lines "Vhold hold 0 pwl(0 1 [seconds $event] 1 [seconds $off] 0)"
        lappend lines "Bhold xdut.su 0 i = v(hold) * v(xdut.su) * [format %g $hold_conductance]"
    }
    lappend lines ".save i(vcc) v(xdut.rs)" ""

    # Backward Euler, reltol 1e-5 and a 100 ns step bound for the transients. With the trapezoidal
    # rule the release at full supply stops with "Timestep too small". At the default reltol, or with
    # a 200 ns bound, the slow ramp can stop at the fold where the start-up lets go near the cell's
    # own threshold. The operating point keeps the default reltol, which converged on a copy with a
    # weaker MSU at fast_125 where KLU at 1e-5 did not.
    lappend lines ".control" "set num_threads=1" "option klu"
    if {$name eq "ramp_10us"} {
        lappend lines "op" "let supply = -i(vcc)" "let rs = v(xdut.rs)" \
            "echo \"startup_reference \$&supply \$&rs\""
    }
    lappend lines "option method=gear" "option maxord=1" "option reltol=1e-5"
    lappend lines "tran [seconds $max_step] [seconds $stop] 0 [seconds $max_step]"
    lappend lines "let supply = -i(vcc)" "let rs = v(xdut.rs)" "set wr_singlescale" "set wr_vecnames" \
        "wrdata $name.txt supply rs" ".endc" ".end"
    return "[join $lines \n]\n"
}

# LOG AND WAVEFORMS

# Returns "" for a clean log, the abort line for a transient that ngspice gave up, and fails on any other error
proc startup::log_abort {text} {
    set abort ""
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp -nocase {timestep too small} $line]} {
            if {$abort eq ""} {
                set abort $line
            }
            continue
        }
        if {[regexp {simulation\(s\) aborted|incomplete or empty netlist|no simulations run} $line]} {
            continue
        }
        if {[regexp {\mError\M|\mERROR\M|\merror:|^Fatal} $line]} {
            error "ngspice reported: $line"
        }
    }
    return $abort
}

# Supply current and v(rs) at the operating point
proc startup::log_reference {text} {
    variable live_rs
    set found [regexp -all -inline -line {^startup_reference (\S+) (\S+)\s*$} $text]
    if {[llength $found] != 3} {
        error "no operating point in the ngspice log"
    }
    lassign [lrange $found 1 2] supply rs
    if {![vce::is_number $supply] || ![vce::is_number $rs]} {
        error "operating point is not a number: $supply $rs"
    }
    if {$rs < $live_rs} {
        error "v(rs) [format %.4g [expr {$rs * 1e3}]] mV at the operating point,\
            below the [format %g [expr {$live_rs * 1e3}]] mV of a live cell: it found the dead state"
    }
    return [list $supply $rs]
}

# Reads wrdata output of time, supply and rs into a flat list {time supply rs ...}
proc startup::read_waveform {text} {
    set lines [split [string trim $text] "\n"]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {time supply rs}} {
        error "waveform has no header of time, supply and rs"
    }
    set samples {}
    set last ""
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 3} {
            error "waveform line $number has [llength $values] values, not 3"
        }
        foreach value $values {
            if {![vce::is_number $value]} {
                error "waveform line $number holds $value, not a number"
            }
        }
        set time [lindex $values 0]
        if {$last ne "" && $time < $last} {
            error "waveform line $number goes back in time"
        }
        set last $time
        lappend samples {*}$values
    }
    if {[llength $samples] < 6} {
        error "waveform has fewer than two samples"
    }
    return $samples
}

# JUDGEMENT

# Seconds from event until the supply stays within the band around reference, or -1 if it
# is still outside at the last sample. The entry into the band is interpolated.
proc startup::settle_time {samples reference event} {
    variable band
    set limit [expr {$band * abs($reference)}]
    set last_time ""
    set last_error ""
    set entry $event
    foreach {time supply rs} $samples {
        if {$time < $event} {
            continue
        }
        set error [expr {abs($supply - $reference)}]
        if {$error > $limit} {
            set entry ""
        } elseif {$entry eq ""} {
            set fraction [expr {($last_error - $limit) / ($last_error - $error)}]
            set entry [expr {$last_time + $fraction * ($time - $last_time)}]
        }
        set last_time $time
        set last_error $error
    }
    if {$last_time eq ""} {
        error "waveform ends before the event at [seconds $event] s"
    }
    if {$entry eq ""} {
        return -1
    }
    return [expr {$entry - $event}]
}

# Largest and last v(rs) before the event, and v(rs) at the last sample
proc startup::rs_levels {samples event} {
    set highest ""
    set held ""
    set final ""
    foreach {time supply rs} $samples {
        if {$time < $event} {
            if {$highest eq "" || $rs > $highest} {
                set highest $rs
            }
            set held $rs
        }
        set final $rs
    }
    return [list $highest $held $final]
}

# Judges one run and returns {settle seconds} or {failure reason}
proc startup::judge {name samples reference rs_reference event hold} {
    variable floor_ratio
    set floor [expr {$floor_ratio * $rs_reference}]
    lassign [rs_levels $samples $event] highest held final
    if {$hold && $highest >= $floor} {
        return [list failure "$name: the cell started with su held low\
            (v(rs) [format %.4g [expr {$highest * 1e3}]] mV against a floor of [format %.4g [expr {$floor * 1e3}]] mV)"]
    }
    if {$final < $floor} {
        return [list failure "$name: the cell stayed dead\
            (v(rs) [format %.4g [expr {$final * 1e3}]] mV at the end against a floor of [format %.4g [expr {$floor * 1e3}]] mV)"]
    }
    set settle [settle_time $samples $reference $event]
    if {$settle < 0} {
        return [list failure "$name: the supply current is still outside 2 % at the end of the run"]
    }
    return [list settle $settle]
}

# Takes {name result ...} and returns the lines printed for signoff
proc startup::report {results} {
    variable failed
    set lines {}
    set failures {}
    set worst {}
    foreach {name result} $results {
        lassign $result kind value
        if {$kind eq "failure"} {
            lappend failures $value
            lappend lines "# $name failed: $value"
            continue
        }
        if {$kind ne "settle" || ![vce::is_number $value]} {
            error "result of $name is not a settle time: $result"
        }
        lappend lines "# $name settle [format %.3f [expr {$value * 1e6}]] us"
        if {[llength $worst] == 0 || $value > [lindex $worst 1]} {
            set worst [list $name $value]
        }
    }
    if {[llength $results] == 0} {
        error "no run to judge"
    }
    if {[llength $failures]} {
        lappend lines "settle_us = [format %g $failed]"
    } else {
        lappend lines "# worst [lindex $worst 0]" "settle_us = [format %.3f [expr {[lindex $worst 1] * 1e6}]]"
    }
    return [list $lines $failures]
}

# RUN

proc startup::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Runs one deck and returns {abort log waveform}, with an empty waveform when the run aborted
proc startup::simulate {folder name deck} {
    set path [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set data [file join $folder $name.txt]
    file delete -force $data
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $path >& $log} message]
    cd $here
    set output [read_file $log]
    set abort [log_abort $output]
    if {$abort ne ""} {
        return [list $abort $output {}]
    }
    if {$status} {
        error "ngspice failed on $name ($message), see $log"
    }
    if {![file exists $data]} {
        error "ngspice wrote no waveform for $name, see $log"
    }
    return [list "" $output [read_waveform [read_file $data]]]
}

proc startup::main {} {
    set header [file normalize [vce::setting SIGNOFF_HEADER]]
    set netlist [file normalize [vce::setting SIGNOFF_NETLIST]]
    set folder [file normalize [vce::setting SIGNOFF_DIR]]

    check_nets [tia_instances [read_file $netlist]]
    file mkdir $folder
    vce::startup_file $folder
    set ::env(OMP_NUM_THREADS) 1

    set results {}
    set reference ""
    foreach {name ramp event hold} [runs] {
        lassign [simulate $folder $name [deck $header $netlist $name $ramp $event $hold]] abort output samples
        if {$reference eq ""} {
            lassign [log_reference $output] reference rs_reference
            puts "# reference [format %.4f [expr {$reference * 1e3}]] mA, v(rs) [format %.2f [expr {$rs_reference * 1e3}]] mV\
                at the operating point"
        }
        if {$abort ne ""} {
            lappend results $name [list failure "$name: the transient aborted ($abort)"]
            continue
        }
        lassign [rs_levels $samples $event] highest held final
        set line "# $name v(rs) [format %.2f [expr {$final * 1e3}]] mV at the end"
        if {$hold} {
            append line ", [format %.3f [expr {$held * 1e3}]] mV at the release\
                and at most [format %.3f [expr {$highest * 1e3}]] mV while held"
        }
        puts $line
        lappend results $name [judge $name $samples $reference $rs_reference $event $hold]
    }

    lassign [report $results] lines failures
    puts [join $lines "\n"]
    foreach failure $failures {
        puts stderr "startup: $failure"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch startup::main message]} {
        puts stderr "startup: $message"
        exit 1
    }
}
