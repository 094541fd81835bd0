namespace eval elavi::command {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable usage {usage: elavi COMMAND ?options?
  characterise ?--corner NAME ...? ?--nx LIST? ?--out DIR? ?--workers N?
  table ?--out DIR? ?--nx N? ?--vce V?
  check ?--corner NAME? ?--nx N? ?--ic A? ?--vce V? ?--out DIR?
  model ?--corner NAME ...? ?--workers N?
  compare ?--corner NAME ...? ?--workers N?
  size ?--workers N? ?--objective sensitivity|current?
  prove ?--record PATH?}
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
    set cases [option $options corner [elavi::kit::cases $limits]]
    set nx_list [option $options nx {}]
    set folder [option $options out [output]]
    set workers 0
    if {[dict exists $options workers]} {
        set workers [positive_integer workers [dict get $options workers]]
    }

    set points [elavi::hbt::grid $nx_list]
    set used [expr {$workers > 0 ? $workers : [elavi::spice::cores]}]
    set used [expr {min($used, [llength $cases] * [llength [elavi::hbt::chunks $points]])}]
    set start [clock milliseconds]
    set files [elavi::hbt::characterise $limits $cases $folder $points $workers]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    foreach path $files {
        puts $path
    }
    puts [format "%d ngspice runs, %d points a case (%d in all), %.1f s wall time, %d at once" \
        $elavi::hbt::runs [llength $points] \
        [expr {[llength $cases] * [llength $points]}] $seconds $used]

    set stamp [file join $folder npn13G2 complete]
    file delete $stamp
    if {[whole $limits $cases $nx_list]} {
        set handle [open $stamp w]
        puts $handle [join $files \n]
        close $handle
    }
}

# True for a run of every corner and crossing over the whole grid, the only
# run that writes make's stamp
proc elavi::command::whole {limits cases nx_list} {
    expr {$cases eq [elavi::kit::cases $limits] && $nx_list eq {}}
}

# TABLE

proc elavi::command::table {arguments} {
    set options [options $arguments {out nx vce}]
    set folder [option $options out [output]]
    set nx [option $options nx 4]
    set vce [option $options vce $elavi::hbt::reference_vce]
    elavi::hbt::check_nx $nx

    puts "| Corner | IC (mA) | gm (mS) | r_pi (kOhm) | rb (Ohm) | Cpi (fF) | Cmu (fF) | Ccs (fF) | fT (GHz) |"
    puts "|---|---|---|---|---|---|---|---|---|"
    foreach name [elavi::kit::cases [limits]] {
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
    set vce [option $options vce $elavi::hbt::reference_vce]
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

# MODEL AND COMPARE

proc elavi::command::project {args} {
    variable root
    file join $root {*}$args
}

proc elavi::command::workers {options} {
    if {[dict exists $options workers]} {
        return [positive_integer workers [dict get $options workers]]
    }
    return 0
}

# Characterisation tables of the corners, which make's engine target builds
proc elavi::command::tables {corners} {
    set tables [dict create]
    foreach name $corners {
        dict set tables $name [elavi::hbt::read_rows [file join [output] npn13G2 $name.tsv]]
    }
    return $tables
}

proc elavi::command::simulated {corners workers folder benches {peak 0} {vce {}} {nodesets {}}} {
    set netlist [project build netlist tia.spice]
    if {![file readable $netlist]} {
        error "no schematic netlist at $netlist (make netlist)"
    }
    set record [elavi::sizing::read [elavi::sizing::path]]
    set runs [elavi::compare::simulate [limits] $corners $netlist $record [project benches] $folder $workers $benches \
        $peak $vce $nodesets]
    list $record $runs
}

proc elavi::command::model {arguments} {
    set options [options $arguments {corner workers}]
    set corners [option $options corner [elavi::kit::corners [limits]]]
    set tables [tables $corners]
    lassign [simulated $corners [workers $options] [file join [output] model] {}] record runs
    set giga [expr {2 * acos(-1) * 1e9}]

    puts "Paper's model, Eq. 3 to 10, at T1's point"
    puts ""
    puts [join {"| Corner | IC(T1) mA | gm mS | Ao | Reff Ohm | Ct fF | tau_c ps | R'f Ohm"
        "poles GHz | damping | fn GHz | f-3dB GHz | Eq. 10 GHz | Eq. 10 with RF GHz | replica fF |"} " | "]
    puts "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach name $corners {
        set point [dict get $runs $name point]
        set model [elavi::halfcircuit::paper $point [dict get $tables $name] $record]
        set poles [lmap pole [dict get $model poles] {
            format "%.2f%+.2fj" [expr {[lindex $pole 0] / $giga}] [expr {[lindex $pole 1] / $giga}]
        }]
        set exact [dict get $model f3db_hz]
        set printed [dict get $model eq10_hz]
        set with_rf [dict get $model eq10_rf_hz]
        set cells [list $name \
            [format %.3f [expr {[dict get $point ic_t1] * 1e3}]] \
            [format %.2f [expr {[dict get $model gm] * 1e3}]] \
            [format %.2f [dict get $model ao]] \
            [format %.1f [dict get $model reff]] \
            [format %.1f [expr {[dict get $model ct] * 1e15}]] \
            [format %.2f [expr {[dict get $model tau] * 1e12}]] \
            [format %.0f [dict get $model rfp]] \
            [join $poles ", "] \
            [format %.3f [dict get $model zeta]] \
            [format %.2f [expr {[dict get $model natural_hz] / 1e9}]] \
            [format %.2f [expr {$exact / 1e9}]] \
            [format "%.1f (%+.0f %%)" [expr {$printed / 1e9}] [expr {($printed / $exact - 1) * 100}]] \
            [format "%.2f (%+.0f %%)" [expr {$with_rf / 1e9}] [expr {($with_rf / $exact - 1) * 100}]] \
            [format %.1f [expr {[dict get $point cap_cr] * 1e15}]]]
        puts "| [join $cells { | }] |"
    }

    puts ""
    puts "Figures of the ac and noise benches from each model"
    puts ""
    puts "| Corner | Model | zt dBOhm | bw GHz | gd var ps | noise pA/sqrt(Hz) | sensitivity uApp |"
    puts "|---|---|---|---|---|---|---|"
    foreach name $corners {
        set point [dict get $runs $name point]
        set rows [dict get $tables $name]
        set bare [elavi::compare::predict [limits] $name $point $rows $record 0]
        set budget [elavi::compare::predict [limits] $name $point $rows $record 1]
        foreach {label figures} [list paper [dict get $bare paper] extended [dict get $bare extended] \
                "extended with budget" [dict get $budget extended]] {
            set cells [list $name $label]
            foreach figure {zt_dbohm bw_ghz gd_var_ps in_avg_pa sens_uapp} {
                lappend cells [format %.2f [dict get $figures $figure]]
            }
            puts "| [join $cells { | }] |"
        }
    }
    return 0
}

proc elavi::command::compare {arguments} {
    set options [options $arguments {corner workers}]
    set corners [option $options corner [elavi::kit::corners [limits]]]
    set tables [tables $corners]
    set start [clock milliseconds]
    set record [elavi::sizing::read [elavi::sizing::path]]
    lassign [simulated $corners [workers $options] [file join [output] compare] {ac noise} $elavi::compare::input_peak \
        {{vce_idle 0 op}} [list elavi::compare::peak_nodeset [limits] $tables $record]] record runs
    set simulated_ms [expr {[clock milliseconds] - $start}]

    set values [project build signoff tia spec values.csv]
    set extracted {}
    if {[file exists $values]} {
        set extracted [elavi::compare::extracted $values [elavi::compare::rows] $corners]
    }
    set report [elavi::compare::report [limits] $corners $tables $record $runs $extracted $values]
    set text [dict get $report text]
    set path [file join [output] compare.md]
    file mkdir [output]
    elavi::spice::write_file [file join [output] compare.tsv.tmp] [elavi::compare::table_text [dict get $report table]]
    file rename -force [file join [output] compare.tsv.tmp] [file join [output] compare.tsv]
    set handle [open $path.tmp w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.tmp $path
    puts -nonewline $text

    set listed [elavi::compare::listed [project signoff pending]]
    set messages [elavi::compare::judge [dict get $report misses] $listed [dict get $report compared]]
    foreach message $messages {
        puts $message
    }
    set status [expr {[llength $messages] > 0}]
    set keys [lmap miss [dict get $report misses] {lindex $miss 0}]
    puts [format "%d corners, %d ngspice runs in %.1f s, %.1f s in all; %d misses, all listed: %s" \
        [llength $corners] [expr {5 * [llength $corners]}] [expr {$simulated_ms / 1000.0}] \
        [expr {([clock milliseconds] - $start) / 1000.0}] [llength $keys] [expr {$status ? "no" : "yes"}]]
    return $status
}

# SIZE

# The sizing's probe run of the drawn block at every case
proc elavi::command::probed {cases tables reference folder workers} {
    set netlist [project build netlist tia.spice]
    if {![file readable $netlist]} {
        error "no schematic netlist at $netlist (make netlist)"
    }
    elavi::size::setup [limits] $cases $tables $netlist $reference \
        [elavi::compare::bench_elements [project benches dc.sp]] [elavi::spice::read_file $netlist] $folder $workers
}

proc elavi::command::size {arguments} {
    set options [options $arguments {workers objective}]
    set objective [option $options objective sensitivity]
    if {$objective ni {sensitivity current}} {
        error "unknown objective $objective: current or sensitivity"
    }
    set start [clock milliseconds]
    set written [file join [output] sizing.tcl]
    file delete $written [file join [output] size.md] [file join [output] size front least.tcl] [file join [output] size front best.tcl]

    set limits [limits]
    set cases [elavi::kit::cases $limits]
    set tables [tables $cases]
    set reference_path [elavi::sizing::path]
    set reference [elavi::sizing::read $reference_path]
    set margins [elavi::size::margins [file join [output] compare.tsv]]
    set setup [probed $cases $tables $reference [file join [output] size probe] [workers $options]]
    set probe_end [clock milliseconds]
    set base [elavi::spice::read_file [project design tia tia_start.spice]]
    set confirm [list elavi::size::confirm $limits $cases $tables $reference $base [project benches] \
        [file join [output] size confirm] [workers $options]]
    set count [workers $options]
    if {$count == 0} {
        set count [elavi::spice::cores]
    }
    set pool [elavi::pool::start $count {info patchlevel}]
    set simulate [list elavi::front::noise_bench $limits $reference $base [project benches] \
        [file join [output] size window] [workers $options]]
    set status [catch {elavi::size::run $setup $reference $base $margins $confirm [dict create objective $objective \
        pool $pool simulate $simulate folder [file join [output] size front]]} result run_options]
    elavi::pool::stop $pool
    if {$status} {
        return -options $run_options $result
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set text [elavi::size::record_text [dict get $result record] [elavi::spice::read_file $reference_path] \
        "bin/elavi size (make size) from design/tia/sizing.tcl"]
    set report [elavi::size::report $result $cases $seconds [expr {($probe_end - $start) / 1000.0}]]
    elavi::spice::write_file [file join [output] size.md] $report

    # The front's least current and best sensitivity as records of their own, for bin/elavi prove --record
    set best [lindex [lsort -real -index 0 [lmap point [dict get $result front] {list [dict get $point sens] $point}]] 0 1]
    foreach {name point} [list least [dict get $result current] best $best] {
        set record [dict get $point record]
        dict set record replica [dict create w [dict get $point side] l [dict get $point side]]
        elavi::spice::write_file [file join [output] size front $name.tcl] [elavi::size::record_text $record \
            [elavi::spice::read_file $reference_path] "bin/elavi size (make size), the front's $name point"]
    }
    elavi::spice::write_file $written.tmp $text
    file rename -force $written.tmp $written
    puts -nonewline $report
    return 0
}

# PROOF

proc elavi::command::prove {arguments} {
    set options [options $arguments {record}]
    set path [option $options record [project build elavi sizing.tcl]]
    set record [elavi::sizing::read $path]
    set reference [elavi::sizing::read [elavi::sizing::path]]
    set base [elavi::spice::read_file [project design tia tia_start.spice]]

    set report [project build elavi proof.md]
    file delete $report

    # The sizing's model without the parasitic budget, as on the schematic.
    # Its tables are read first, so that a missing one stops the proof at once.
    set cases [elavi::kit::cases [limits]]
    set tables [tables $cases]
    set setup [probed $cases $tables $reference [project build elavi proof probe] 0]
    set predicted [elavi::proof::predicted [elavi::size::predict $setup $record {} 0]]

    # signoff takes the configuration's paths from the project's root
    set folder {build elavi proof}
    set netlist [file join {*}$folder tia.spice]
    set config [file join {*}$folder proof.toml]
    set limits signoff/tia.limits.toml
    set crossings [dict values [elavi::kit::crossing_table [limits]]]
    set benches $elavi::proof::benches
    file mkdir [project {*}$folder]
    elavi::spice::write_file [project $netlist] [elavi::proof::netlist $record $reference $base]
    elavi::spice::write_file [project $config] [elavi::proof::config $limits $netlist $crossings $benches]

    set simulated [elavi::proof::run $config $benches]
    set specs [elavi::proof::gathered [project $config] spec]

    set names [lmap crossing $crossings {dict get $crossing name}]
    set lines [list "# Proof of a sizing record" "" \
        "The record $path is written into $netlist and simulated on the schematic by signoff sim with $config, at the corners of $limits and the crossings [join $names { and }]. The margin is the distance to the limit, positive where the limit is met. The prediction is the sizing's model without the parasitic budget. VCE at ipp=0 is predicted from the operating point with no input and at ipp=400u from a steady 400 uA." \
        "" "| Bench | Wall time (s) |" "|---|---|"]
    dict for {bench seconds} [dict get $simulated seconds] {
        lappend lines [format "| %s | %.1f |" $bench $seconds]
    }
    lappend lines "" [string trimright [elavi::proof::table $simulated $predicted $specs] \n]

    # A binding row missed at a case fails the proof unless signoff/pending lists it
    set listed [elavi::proof::listed [project signoff pending]]
    set status 0
    set misses [elavi::proof::misses $simulated $specs]
    lappend lines ""
    if {![llength $misses]} {
        lappend lines "Every binding row, and the sink headroom that the goal of signoff/tia.toml holds, holds at every case."
    }
    foreach miss $misses {
        lassign $miss key row case value
        set state [expr {$key in $listed ? "listed" : "not listed"}]
        if {$key ni $listed} {
            set status 1
        }
        lappend lines "Miss of $row at $case: $value, $state as $key."
    }
    foreach key $listed {
        if {$key ni [lmap miss $misses {lindex $miss 0}]} {
            set status 1
            lappend lines "Listed $key holds now: take it off signoff/pending."
        }
    }
    set text "[join $lines \n]\n"
    elavi::spice::write_file $report.tmp $text
    file rename -force $report.tmp $report
    puts -nonewline $text
    return $status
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
        model { return [model $rest] }
        compare { return [compare $rest] }
        size { return [size $rest] }
        prove { return [prove $rest] }
        default { error $usage }
    }
}
