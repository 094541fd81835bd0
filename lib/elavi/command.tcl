namespace eval elavi::command {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable usage {usage: elavi COMMAND ?options?
  characterise ?--corner NAME ...? ?--nx LIST? ?--out DIR? ?--workers N?
  table ?--out DIR? ?--nx N? ?--vce V?
  check ?--corner NAME? ?--nx N? ?--ic A? ?--vce V? ?--out DIR?}
}

proc elavi::command::limits {} {
    variable root
    return [file join $root signoff tia.limits.toml]
}

proc elavi::command::output {} {
    variable root
    return [file join $root build elavi]
}

# Options as a dict; --corner may repeat
proc elavi::command::options {arguments allowed} {
    set options [dict create]
    if {[llength $arguments] % 2} {
        error "an option lacks its value: $arguments"
    }
    foreach {name value} $arguments {
        set key [string range $name 2 end]
        if {[string range $name 0 1] ne "--" || $key ni $allowed} {
            error "unknown option $name"
        }
        if {$key eq "corner"} {
            dict lappend options corner $value
        } else {
            dict set options $key $value
        }
    }
    return $options
}

proc elavi::command::option {options key default} {
    expr {[dict exists $options $key] ? [dict get $options $key] : $default}
}

proc elavi::command::positive_integer {name value} {
    if {![string is integer -strict $value] || $value < 1} {
        error "--$name takes a positive whole number, not $value"
    }
    return $value
}

# CHARACTERISE

proc elavi::command::characterise {arguments} {
    set options [options $arguments {corner nx out workers}]
    set limits [limits]
    set corners [option $options corner [elavi::kit::corners $limits]]
    set nx_list [option $options nx {}]
    set folder [option $options out [output]]
    set workers 0
    if {[dict exists $options workers]} {
        set workers [positive_integer workers [dict get $options workers]]
    }

    set points [elavi::hbt::grid $nx_list]
    set used [expr {$workers > 0 ? $workers : [elavi::spice::cores]}]
    set used [expr {min($used, [llength $corners])}]
    set start [clock milliseconds]
    set files [elavi::hbt::characterise $limits $corners $folder $points $workers]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    foreach path $files {
        puts $path
    }
    puts [format "%d ngspice runs, %d points a corner (%d in all), %.1f s wall time, %d at once" \
        [llength $corners] [llength $points] [expr {[llength $corners] * [llength $points]}] \
        $seconds $used]

    # make's stamp, written only by a run of every corner and the whole grid
    set stamp [file join $folder npn13G2 complete]
    file delete $stamp
    if {$corners eq [elavi::kit::corners $limits] && $nx_list eq {}} {
        set handle [open $stamp w]
        puts $handle [join $files \n]
        close $handle
    }
}

# TABLE

proc elavi::command::table {arguments} {
    set options [options $arguments {out nx vce}]
    set folder [option $options out [output]]
    set nx [option $options nx 4]
    set vce [option $options vce [lindex $elavi::hbt::vce_values 0]]
    elavi::hbt::check_nx $nx

    puts "| Corner | IC (mA) | gm (mS) | r_pi (kOhm) | rb (Ohm) | Cpi (fF) | Cmu (fF) | Ccs (fF) | fT (GHz) |"
    puts "|---|---|---|---|---|---|---|---|---|"
    foreach name [elavi::kit::corners [limits]] {
        set rows [elavi::hbt::read_rows [file join $folder npn13G2 $name.tsv]]
        foreach current {1e-3 3e-3} {
            set row [elavi::hbt::row_at $rows $nx $current $vce]
            puts [format "| %s | %.3f | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f | %.0f |" $name \
                [expr {[dict get $row ic_a] * 1e3}] [expr {[dict get $row gm_s] * 1e3}] \
                [expr {[dict get $row rpi_ohm] / 1e3}] [dict get $row rb_ohm] \
                [expr {[dict get $row cpi_f] * 1e15}] [expr {[dict get $row cmu_f] * 1e15}] \
                [expr {[dict get $row ccs_f] * 1e15}] [expr {[dict get $row ft_hz] / 1e9}]]
        }
    }
}

# CHECK

proc elavi::command::check {arguments} {
    set options [options $arguments {corner nx ic vce out}]
    set name [lindex [option $options corner tt_27] end]
    set nx [option $options nx 4]
    set current [option $options ic 1e-3]
    set vce [option $options vce [lindex $elavi::hbt::vce_values 0]]
    set folder [option $options out [file join [output] check]]
    elavi::hbt::grid [list $nx] [list $current] [list $vce]

    set measured [elavi::check::measure [limits] $name $nx $current $vce $folder]
    set row [dict get $measured row]
    puts [format "npn13G2 Nx %d at %.4g mA, VCE %g V, %s" $nx [expr {[dict get $row ic_a] * 1e3}] $vce $name]
    puts ""
    puts [format "%-10s %10s %10s" figure terminal intrinsic]
    foreach {label terminal intrinsic scale note} {
        "gm (mS)"  gm_s   gm_op_s    1e3  ""
        "rb (Ohm)" rb_ohm rbi_op_ohm 1    "1/gx, without rbx"
        "Cpi (fF)" cpi_f  cpi_op_f   1e15 "cbe"
        "Cmu (fF)" cmu_f  cmu_op_f   1e15 "cbc + cbcx + cbep, without cbco"
        "Ccs (fF)" ccs_f  ccs_op_f   1e15 "cbcp"
    } {
        puts [format "%-10s %10.4g %10.4g   %s" $label [expr {[dict get $row $terminal] * $scale}] \
            [expr {[dict get $row $intrinsic] * $scale}] $note]
    }
    set intrinsic [expr {[dict get $row gm_op_s] / (2 * acos(-1) * ([dict get $row cpi_op_f] + [dict get $row cmu_op_f]))}]
    puts [format "%-10s %10.4g %10.4g   gm / (2 pi (Cpi + Cmu))" "fT (GHz)" \
        [expr {[dict get $row ft_hz] / 1e9}] [expr {$intrinsic / 1e9}]]
    puts [format "%-10s %10.4g %10s   10 times the frequency where |h21| is 10" "fT (GHz)" \
        [expr {[dict get $measured ft] / 1e9}] ""]
    puts ""
    puts [format "%-13s %12s %12s %8s %6s" check engine hand ratio within]
    set missed 0
    foreach line [elavi::check::report $measured] {
        lassign $line check engine hand ratio tolerance verdict
        puts [format "%-13s %12.5g %12.5g %8.4f %5.0f%% %s" $check $engine $hand $ratio [expr {$tolerance * 100}] $verdict]
        if {$verdict ne "pass"} {
            incr missed
        }
    }
    return $missed
}

# MAIN

proc elavi::command::main {arguments} {
    variable usage
    set command [lindex $arguments 0]
    set rest [lrange $arguments 1 end]
    switch -- $command {
        characterise { characterise $rest; return 0 }
        table { table $rest; return 0 }
        check { return [expr {[check $rest] > 0}] }
        default { error $usage }
    }
}
