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
    variable dead_ratio 0.05        ;# of v(rs) at the operating point, the most a held cell may reach
    variable leakage 30e-9          ;# saturation current of the diode from vcc into pg
    variable hold_conductance 1e-3
    variable kick 10e-6             ;# pulled from pg for the operating point that seeds the reference
    variable dc_tolerance 0.005     ;# reference against the dc bench's operating point
    variable seeded_nets {pg nb vb rs rpe hb h2 h1 q1c q2c su}
    variable failed 1000.0          ;# settle time printed when a run aborts, stays dead or starts unaided
}

# NETLIST CHECKS

# Instances placed directly in tia, as {name model nodes}, everything in lower case.
# Resistors and capacitors have the model r or c and their two nodes.
proc startup::tia_instances {text} {
    lassign [vce::tia_cell $text] cells ports
    set instances {}
    foreach {number line} [lindex [dict get $cells tia] 1] {
        set words [vce::positional [vce::words [string tolower $line]]]
        set first [lindex $words 0]
        set kind [string index $first 0]
        if {$kind in {r c}} {
            lappend instances [list $first $kind [lrange $words 1 2]]
        } elseif {$kind eq "x"} {
            lappend instances [list $first [lindex $words end] [lrange $words 1 end-1]]
        }
    }
    return $instances
}

# The bench injects into pg and reads rs, so each must be the net that reaches its device,
# not a label piece of a split net. su is not checked: a start-up that is missing or wired
# elsewhere leaves the cell dead, and that must print the failing figure, not stop the bench.
proc startup::check_nets {instances} {
    set wanted {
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

# Every node named in tia
proc startup::nets {instances} {
    set found [dict create]
    foreach instance $instances {
        foreach node [lindex $instance 2] {
            dict set found $node 1
        }
    }
    return [dict keys $found]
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

# Every run, or with ramp_only 1 the 10 us ramp alone. The mismatch rows at the project corner
# fast_slow_passives_m40 ask for the ramp alone, because the release and the slow ramp cost several
# times as much.
proc startup::chosen_runs {ramp_only} {
    switch -exact -- [string trim $ramp_only] {
        "" - 0 {
            return [runs]
        }
        1 {
            return [lrange [runs] 0 3]
        }
        default {
            error "SIGNOFF_RAMP_ONLY is '$ramp_only', not 0 or 1"
        }
    }
}

# The dc bench's circuit, with the supply as given, the leakage into pg when asked for, and more lines
proc startup::circuit {header netlist name supply leak extra} {
    variable leakage
    set lines [list "* startup: $name"]
    lappend lines ".include \"$header\"" ".include \"$netlist\"" ""
    lappend lines "Xdut in inr outp outn vcc 0 tia"
    lappend lines "Vcc vcc 0 $supply"
    lappend lines "Iin 0 in dc 0" "Cpd in 0 100f" "Cloadp outp 0 100f" "Cloadn outn 0 100f"
    if {$leak} {
        lappend lines "Dleak xdut.pg vcc dleak"
        lappend lines ".model dleak d is=[format %g $leakage] n=1 xti=0 eg=1e-6"
    }
    return [concat $lines $extra]
}

# Operating point at full supply. With kick, a current pulled from pg puts the cell on its
# live state and the bias nets are printed to seed the next operating point as nodesets.
proc startup::operating_deck {header netlist name kicked leak nodesets {seeded {}}} {
    variable kick
    set extra {}
    if {$kicked} {
        lappend extra "Ikick xdut.pg 0 dc [format %g $kick]"
    }
    if {[dict size $nodesets]} {
        set values {}
        dict for {net value} $nodesets {
            lappend values "v(xdut.$net)=[format %.6g $value]"
        }
        lappend extra ".nodeset [join $values]"
    }
    set lines [circuit $header $netlist $name "dc {vdd}" $leak $extra]
    lappend lines "" ".control" "set num_threads=1" "op" "let supply = -i(vcc)" "let rs = v(xdut.rs)" \
        "echo \"startup_op \$&supply \$&rs\""
    foreach net $seeded {
        lappend lines "let node = v(xdut.$net)" "echo \"startup_node $net \$&node\""
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

proc startup::deck {header netlist name ramp event hold} {
    variable window
    variable release_edge
    variable max_step
    variable hold_conductance
    set stop [expr {$event + $window}]

    set extra {}
    # 1 mS from su to ground holds MSU off against the few microamps of MPU
    if {$hold} {
        set off [expr {$event + $release_edge}]
        lappend extra "Vhold hold 0 pwl(0 1 [seconds $event] 1 [seconds $off] 0)"
        lappend extra "Bhold xdut.su 0 i = v(hold) * v(xdut.su) * [format %g $hold_conductance]"
    }
    lappend extra ".save i(vcc) v(xdut.rs)" ""
    set lines [circuit $header $netlist $name "dc {vdd} pwl(0 0 [seconds $ramp] {vdd})" 1 $extra]

    # Backward Euler, reltol 1e-5 and a 100 ns step bound. With the trapezoidal rule the release
    # at full supply stops with "Timestep too small". At the default reltol, or with a 200 ns
    # bound, the slow ramp stopped where the start-up let go near the cell's own threshold, with
    # MND at 1u/2u.
    lappend lines ".control" "set num_threads=1" "option klu"
    lappend lines "option method=gear" "option maxord=1" "option reltol=1e-5"
    lappend lines "tran [seconds $max_step] [seconds $stop] 0 [seconds $max_step]"
    lappend lines "let supply = -i(vcc)" "let rs = v(xdut.rs)" "set wr_singlescale" "set wr_vecnames" \
        "wrdata $name.txt supply rs" ".endc" ".end"
    return "[join $lines \n]\n"
}

# LOG AND WAVEFORMS

# Returns "" for a clean log, the first line of a run that ngspice gave up or cut short, and
# fails on any other error that vce::log_errors finds
proc startup::log_abort {text} {
    set abort ""
    set rest {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp -nocase {timestep too small|simulation\(s\) aborted|simulation interrupted|doAnalyses:.*iteration limit} $line]} {
            if {$abort eq ""} {
                set abort $line
            }
            continue
        }
        if {![regexp {incomplete or empty netlist|no simulations run} $line]} {
            lappend rest $line
        }
    }
    set errors [vce::log_errors [join $rest "\n"]]
    if {[llength $errors]} {
        error "ngspice reported: [lindex $errors 0]"
    }
    return $abort
}

# Supply current, v(rs) and the printed bias nets of an operating point, as {supply rs nodes}
proc startup::log_operating {text} {
    set found [regexp -all -inline -line {^startup_op (\S+) (\S+)\s*$} $text]
    if {[llength $found] != 3} {
        error "no operating point in the ngspice log"
    }
    lassign [lrange $found 1 2] supply rs
    if {![vce::is_number $supply] || ![vce::is_number $rs]} {
        error "operating point is not a number: $supply $rs"
    }
    set nodes [dict create]
    foreach {-> net value} [regexp -all -inline -line {^startup_node (\S+) (\S+)\s*$} $text] {
        if {![vce::is_number $value]} {
            error "net $net is not a number at the operating point: $value"
        }
        dict set nodes $net $value
    }
    return [list $supply $rs $nodes]
}

# The reference must sit on the live state and agree with the dc bench's operating point,
# which has no leakage. Returns "" or the reason it can't serve.
proc startup::judge_reference {kick_rs rs supply dc_supply} {
    variable live_rs
    variable kick
    variable dc_tolerance
    set live [format %g [expr {$live_rs * 1e3}]]
    if {$kick_rs < $live_rs} {
        return "the cell stays dead at full supply even with [format %g [expr {$kick * 1e6}]] uA pulled from pg\
            (v(rs) [format %.4g [expr {$kick_rs * 1e3}]] mV, below the $live mV of a live cell)"
    }
    if {$rs < $live_rs} {
        return "the operating point fell to the dead state from the live nodesets\
            (v(rs) [format %.4g [expr {$rs * 1e3}]] mV, below the $live mV of a live cell)"
    }
    if {abs($supply - $dc_supply) > $dc_tolerance * abs($dc_supply)} {
        return "the reference [format %.4f [expr {$supply * 1e3}]] mA differs from the dc bench's\
            [format %.4f [expr {$dc_supply * 1e3}]] mA by more than [format %g [expr {$dc_tolerance * 100}]] %"
    }
    return ""
}

# "" when the waveform reaches the stop time, or the reason it does not
proc startup::ends_early {samples stop} {
    set last [lindex $samples end-2]
    if {$last < $stop * (1.0 - 1e-6)} {
        return "the waveform ends at [format %.4g [expr {$last * 1e6}]] us, before the stop at [format %.4g [expr {$stop * 1e6}]] us"
    }
    return ""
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
    variable dead_ratio
    set floor [expr {$floor_ratio * $rs_reference}]
    set dead [expr {$dead_ratio * $rs_reference}]
    lassign [rs_levels $samples $event] highest held final
    if {$hold && $highest >= $dead} {
        return [list failure "$name: the cell started with su held low\
            (v(rs) [format %.4g [expr {$highest * 1e3}]] mV against a limit of [format %.4g [expr {$dead * 1e3}]] mV)"]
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

# Runs one deck and returns {abort log waveform}. The waveform is empty when the run aborted
# or when the deck writes none.
proc startup::simulate {folder name deck {waveform 1}} {
    set data [file join $folder $name.txt]
    file delete -force $data
    lassign [vce::run $folder $name $deck] status message log output errors
    set abort [log_abort "$errors\n$output"]
    if {$abort ne ""} {
        return [list $abort $output {}]
    }
    if {$status} {
        error "ngspice failed on $name ($message), see $log"
    }
    if {!$waveform} {
        return [list "" $output {}]
    }
    if {![file exists $data]} {
        error "ngspice wrote no waveform for $name, see $log"
    }
    return [list "" $output [read_waveform [vce::read_file $data]]]
}

# The settling reference: an operating point kicked onto the live state seeds the nodesets of
# the reference, with the leakage, and of the dc bench's operating point, without it.
# Returns {failure supply rs su}, where failure is "" when the reference can serve and su is
# v(su) at the dc bench's operating point, or "" when the netlist has no su.
proc startup::reference {folder header netlist seeded} {
    set points {}
    set nodes {}
    set su ""
    foreach {name kicked leak} {reference_kick 1 1 reference 0 1 reference_dc 0 0} {
        set printed [expr {$kicked ? $seeded : [lsearch -all -inline -exact $seeded su]}]
        set deck [operating_deck $header $netlist $name $kicked $leak $nodes $printed]
        lassign [simulate $folder $name $deck 0] abort output
        if {$abort ne ""} {
            return [list "$name: the operating point did not converge ($abort)" 0 0 ""]
        }
        lassign [log_operating $output] supply rs found
        if {$kicked} {
            set nodes $found
        } elseif {"su" in $printed} {
            if {![dict exists $found su]} {
                error "$name printed no v(su)"
            }
            set su [dict get $found su]
        }
        lappend points $supply $rs
    }
    lassign $points kick_supply kick_rs supply rs dc_supply dc_rs
    puts "# reference [format %.4f [expr {$supply * 1e3}]] mA, v(rs) [format %.2f [expr {$rs * 1e3}]] mV\
        at the operating point, [format %.4f [expr {$dc_supply * 1e3}]] mA without the leakage"
    set problem [judge_reference $kick_rs $rs $supply $dc_supply]
    if {$problem ne ""} {
        set problem "reference: $problem"
    }
    return [list $problem $supply $rs $su]
}

proc startup::main {} {
    variable seeded_nets
    variable window
    set header [file normalize [vce::setting SIGNOFF_HEADER]]
    set netlist [file normalize [vce::setting SIGNOFF_NETLIST]]
    set folder [file normalize [vce::setting SIGNOFF_DIR]]

    set instances [tia_instances [vce::read_file $netlist]]
    check_nets $instances
    set present [nets $instances]
    set seeded [lmap net $seeded_nets {expr {$net in $present ? $net : [continue]}}]
    set ramp_only ""
    if {[info exists ::env(SIGNOFF_RAMP_ONLY)]} {
        set ramp_only $::env(SIGNOFF_RAMP_ONLY)
    }
    set planned [chosen_runs $ramp_only]
    if {[llength $planned] < [llength [runs]]} {
        puts "# runs: [join [lmap {name ramp event hold} $planned {set name}] {, }] alone (SIGNOFF_RAMP_ONLY=$ramp_only)"
    }
    set results {}
    lassign [reference $folder $header $netlist $seeded] problem reference rs_reference su
    if {$problem ne ""} {
        lappend results reference [list failure $problem]
    } else {
        # The start-up must let go of pg once the cell runs, so su is printed at the live point
        if {$su ne ""} {
            puts "su_v = [format %.4f $su]"
        } else {
            puts stderr "startup: the netlist has no net su, so su_v is not printed"
        }
        foreach {name ramp event hold} $planned {
            lassign [simulate $folder $name [deck $header $netlist $name $ramp $event $hold]] abort output samples
            if {$abort eq ""} {
                set abort [ends_early $samples [expr {$event + $window}]]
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
