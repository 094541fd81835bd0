namespace eval elavi::compare {
    # Agreement asked of the extended model: dB, fraction of the bandwidth,
    # fraction of the noise power. Group delay is printed with no target.
    variable targets {transimpedance 1.5 bandwidth 0.25 noise 0.20}

    # Figure of each bench, the specification's row it feeds, and its unit
    variable figures {
        transimpedance ac    zt_dbohm  dBOhm
        bandwidth      ac    bw_ghz    GHz
        group_delay    ac    gd_var_ps ps
        noise          noise in_avg_pa pA/sqrt(Hz)
        sensitivity    noise sens_uapp uApp
    }

    # Figures of the operating point, from the probe run of each corner:
    # the supply current, the largest VCE and the least sink margin with no input
    variable dc_figures {
        supply_current idd_ma        mA
        vce            vce_idle_v    V
        sink_margin    sink_idle_v   V
    }

    # Each device's VCE and each sink node against the probe runs with no
    # input and with the input peak, and the largest VCE with no input
    # against the vce bench's operating point, in V
    variable node_target 0.030
    variable retry_shunt 1e10           ;# Ohm from every node to ground in a peak probe's retry

    # Devices of the DC model by half, as the probe names them
    variable halves {
        {t1 t1 d1 d1 t3 t3 t5 t5 d5 d5}
        {t1 t2 d1 d2 t3 t4 t5 t6 d5 d6}
    }
    variable input_peak 400e-6
}

# BENCH DECKS

# A bench of benches/ as signoff puts it together: its title, the corner's
# model sections, temperature, supply and the netlist, then the bench's own
# lines. One line before .endc prints the figures to values.txt, because echo
# keeps six digits only.
proc elavi::compare::bench_deck {limits name netlist bench names} {
    set corner [elavi::kit::corner $limits $name]
    set lines [split [string trimright [elavi::spice::read_file $bench] \n] \n]
    set end [lsearch -exact [lmap line $lines {string tolower [string trim $line]}] .endc]
    if {$end < 0} {
        error "$bench has no .endc line"
    }
    set deck [list [lindex $lines 0] {*}[elavi::kit::model_lines $limits $name] \
        ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]" ".include $netlist"]
    lappend deck {*}[lrange $lines 1 $end-1] "print [join $names] > values.txt" {*}[lrange $lines $end end]
    return "[join $deck \n]\n"
}

# The elements of a bench between its title and .control, blank lines left out
proc elavi::compare::bench_elements {bench} {
    set elements {}
    foreach line [lrange [split [elavi::spice::read_file $bench] \n] 1 end] {
        if {[string match -nocase .control* [string trim $line]]} {
            break
        }
        if {[string trim $line] ne ""} {
            lappend elements $line
        }
    }
    if {[lsearch -regexp $elements {^Xdut\s.*\stia$}] < 0} {
        error "$bench places no Xdut of tia before .control"
    }
    return $elements
}

proc elavi::compare::bench_names {bench} {
    variable figures
    set names {}
    foreach {row name figure unit} $figures {
        if {$name eq $bench} {
            lappend names $figure
        }
    }
    return $names
}

# THE VCE BENCH

proc elavi::compare::vce_bench {benches} {
    if {![namespace exists ::vce]} {
        uplevel #0 [list source [file join $benches vce.tcl]]
    }
}

# The vce bench's deck as signoff runs it at a corner, with its transient
# (tran) or at its operating point alone (op), and lines before .endc that
# print each device's VCE at the operating point, its peak and its least.
# The header that signoff would write goes into folder. Returns {deck
# expect devices}.
proc elavi::compare::vce_deck {limits name netlist benches folder ipp analysis} {
    vce_bench $benches
    set corner [elavi::kit::corner $limits $name]
    file mkdir $folder
    set header [file join $folder header.spice]
    elavi::spice::write_file $header [join [list {*}[elavi::kit::model_lines $limits $name] \
        ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]" ""] \n]
    lassign [vce::tia_devices [elavi::spice::read_file $netlist]] ports devices
    set lines [split [string trimright [vce::deck $header $netlist $ipp $ports $devices $analysis] \n] \n]
    set names {}
    set least {}
    for {set index 1} {$index <= [llength $devices]} {incr index} {
        lappend names dc$index peak$index low$index
        lappend least "let low$index = vecmin(vce$index)"
    }
    set end [lsearch -exact $lines .endc]
    set lines [linsert $lines $end {*}$least "print [join $names] > values.txt"]
    list "[join $lines \n]\n" $names [lmap device $devices {string tolower [lindex $device 0]}]
}

# Values of a vce deck by device: instance -> {dc peak least}
proc elavi::compare::vce_values {values devices} {
    set result [dict create]
    set index 0
    foreach device $devices {
        incr index
        dict set result $device [list [dict get $values dc$index] [dict get $values peak$index] [dict get $values low$index]]
    }
    return $result
}

# SIMULATION

# One probe run of the netlist a corner (its operating point and the
# sinks' and passives' probes of the sizing), one with the input peak when
# peak is given, a run of each bench named and of the vce bench for each
# {label ipp analysis} of vce, all at once. Returns corner -> {point peak
# BENCH ... LABEL ...}, a vce label holding instance -> {dc peak least}.
#
# At 125 C ngspice finds no operating point with the input peak for some
# blocks from its own start, and for others from the DC model's nodes. A
# peak probe that fails is run once more with the .nodeset line that
# nodesets (a command prefix, called with the corner and its probe with no
# input) gives.
proc elavi::compare::simulate {limits corners netlist record benches folder {workers 0} {decks {ac noise}} {peak 0}
        {vce {}} {nodesets {}}} {
    set jobs {}
    set labels {}
    set vce_devices [dict create]
    set osdi [elavi::kit::osdi $limits]
    set elements [bench_elements [file join $benches dc.sp]]
    set base [elavi::spice::read_file $netlist]
    if {$peak > 0} {
        set found [lsearch -regexp $elements {^Iin\s+0\s+in\s+dc\s+0$}]
        if {$found < 0} {
            error "the dc bench has no line Iin 0 in dc 0 to take the input peak"
        }
        set peak_elements [lreplace $elements $found $found "Iin 0 in dc $peak"]
    }
    foreach name $corners {
        set corner [elavi::kit::corner $limits $name]
        set models [elavi::kit::model_lines $limits $name]
        lassign [elavi::size::probe_deck $corner $models $netlist $record $elements $base] deck expect
        lappend jobs [list [file join $folder $name op] $deck -osdi $osdi -expect $expect]
        lappend labels $name point
        if {$peak > 0} {
            lassign [elavi::size::probe_deck $corner $models $netlist $record $peak_elements $base] deck expect
            lappend jobs [list [file join $folder $name peak] $deck -osdi $osdi -expect $expect]
            lappend labels $name peak
        }
        foreach bench $decks {
            set names [bench_names $bench]
            lappend jobs [list [file join $folder $name $bench] \
                [bench_deck $limits $name $netlist [file join $benches $bench.sp] $names] \
                -osdi $osdi -expect $names]
            lappend labels $name $bench
        }
        foreach run $vce {
            lassign $run label ipp analysis
            set where [file join $folder $name $label]
            lassign [vce_deck $limits $name $netlist $benches $where $ipp $analysis] deck names devices
            dict set vce_devices $name $label $devices
            lappend jobs [list $where $deck -osdi $osdi -expect $names]
            lappend labels $name $label
        }
    }
    set options {}
    if {$workers > 0} {
        lappend options -workers $workers
    }

    set runs [dict create]
    set failed {}
    foreach {name label} $labels outcome [elavi::spice::run_each $jobs {*}$options] {
        lassign $outcome status values
        if {$status} {
            lappend failed $name $label $values
            continue
        }
        if {$label eq "point"} {
            dict set values temp [dict get [elavi::kit::corner $limits $name] temp]
            dict set values case $name
            dict set values vbic_rbx [elavi::kit::section_parameter $limits $name cornerHBT.lib vbic_rbx]
        } elseif {[dict exists $vce_devices $name $label]} {
            set values [vce_values $values [dict get $vce_devices $name $label]]
        }
        dict set runs $name $label $values
    }

    # PEAK PROBES AGAIN
    set again {}
    set failures {}
    foreach {name label message} $failed {
        if {$label ne "peak" || $nodesets eq "" || ![dict exists $runs $name point]} {
            lappend failures $message
            continue
        }
        set corner [elavi::kit::corner $limits $name]
        set nodeset [retry_lines [{*}$nodesets $name [dict get $runs $name point]]]
        lassign [elavi::size::probe_deck $corner [elavi::kit::model_lines $limits $name] $netlist $record \
            $peak_elements $base $nodeset] deck expect
        lappend again [list [file join $folder $name peak_nodeset] $deck -osdi $osdi -expect $expect] $name
    }
    if {[llength $again]} {
        set items [lmap {job name} $again {set job}]
        foreach {job name} $again outcome [elavi::spice::run_each $items {*}$options] {
            lassign $outcome status values
            if {$status} {
                lappend failures $values
            } else {
                dict set runs $name peak $values
            }
        }
    }
    if {[llength $failures]} {
        error "[llength $failures] of [llength $jobs] ngspice runs failed:\n[join $failures \n]"
    }
    return $runs
}

# The lines that a peak probe's retry adds: its .nodeset line and a shunt on
# every node. The nodesets alone failed on the emitter_cut copy at tt_27,
# tt_m40 and slow_m40, where T1's self-heating ran away, and 10 GOhm to
# ground (0.3 nA at 3 V) let every such probe converge.
proc elavi::compare::retry_lines {nodeset} {
    variable retry_shunt
    if {![string match ".nodeset *" $nodeset]} {
        error "a peak probe's retry needs a .nodeset line, not '$nodeset'"
    }
    return "$nodeset\n.options rshunt=[format %g $retry_shunt]"
}

# The .nodeset line of the DC model's nodes with the input peak at a corner,
# from the probe run with no input
proc elavi::compare::peak_nodeset {limits tables record name point} {
    set data [elavi::size::digest [elavi::kit::corner $limits $name] $point [dict get $tables $name] $record]
    elavi::size::nodeset [dict get [elavi::halves::dc $data $record 1] halves_peak]
}

# PREDICTION

# The paper's two-pole model at the simulated point of T1, and the sizing's
# model of both halves from its own DC solution, each with the figures of
# the ac and noise benches. The sizing's model also gives the operating
# point's figures.
proc elavi::compare::predict {limits name point rows record {with_budget 0} {peak 0}} {
    set paper [elavi::halfcircuit::paper $point $rows $record]
    set values [dict create]
    foreach {role class} {t1 input t3 feedback_follower t5 output_follower} {
        set nx [dict get $record nx $class]
        dict set values $role [elavi::halfcircuit::lookup $rows $nx [dict get $point ic_$role] \
            [dict get $point vce_$role] [elavi::halfcircuit::device_name $role $nx $name]]
    }
    set figures [dict remove [elavi::halfcircuit::ac_figures [list elavi::halfcircuit::paper_zt $paper]] delays]
    set paper_figures [dict merge $figures [elavi::noise::figures [list elavi::noise::paper $values $point]]]

    set data [elavi::size::digest [elavi::kit::corner $limits $name] $point $rows $record]
    set dc [elavi::halves::dc $data $record $peak]
    lassign [elavi::size::ac $data $record $dc [list [dict get $point cap_cr]] $with_budget] by_replica noise
    set extended [dict merge [lindex $by_replica 0] $noise \
        [dict filter $dc key idd_ma vce_idle_v sink_idle_v vce_peak_v sink_peak_v halves_idle halves_peak]]
    dict create paper $paper_figures extended $extended model $paper
}

# The DC model's VCE of every device of both halves and its sink nodes
# against a probe run, as {row predicted simulated ...}: each row named by
# the probe's device or node, with suffix (_peak for the input peak)
proc elavi::compare::operating_rows {model probe suffix} {
    variable halves
    set rows {}
    foreach side $model roles $halves {
        foreach {role probed} $roles {
            lappend rows vce_$probed$suffix [dict get $side vce_$role] [dict get $probe vce_$probed]
        }
    }
    foreach {net one two} $elavi::size::sink_nodes {
        if {$one ne ""} {
            set value [dict get [lindex $model 0] $one]
        } else {
            set value [dict get [lindex $model 1] $two]
        }
        lappend rows node_$net$suffix $value [dict get $probe node_$net]
    }
    return $rows
}

# The operating point's figures that the probe run measured. The sinks of
# half 2 share the gate and density of half 1's, so their floor is the same.
proc elavi::compare::measured_dc {point record} {
    set largest 0.0
    foreach role {t1 d1 t3 t5 d5 t2 d2 t4 t6 d6 q1 q2 dh qh ds1 ds2} {
        set largest [expr {max($largest, [dict get $point vce_$role])}]
    }
    set least Inf
    foreach {class node} {tail tail feedback f1 feedback f2 output outn output outp} {
        set floor [expr {[dict get $point vs_$class] + [dict get $point vdss_$class]}]
        set least [expr {min($least, [dict get $point node_$node] - $floor)}]
    }
    dict create idd_ma [expr {[dict get $point idd] * 1e3}] vce_idle_v $largest sink_idle_v $least
}

# ERRORS

# Error of a prediction against ngspice in the unit of its target
proc elavi::compare::error_of {row predicted simulated} {
    foreach value [list $predicted $simulated] {
        if {![elavi::spice::is_number $value]} {
            error "$row: $value is not a number"
        }
    }
    switch -- $row {
        transimpedance { return [expr {$predicted - $simulated}] }
        group_delay { return [expr {$predicted - $simulated}] }
        bandwidth {
            if {$simulated <= 0} {
                error "bandwidth: ngspice gives $simulated GHz"
            }
            return [expr {$predicted / $simulated - 1}]
        }
        noise - sensitivity {
            if {$simulated <= 0} {
                error "$row: ngspice gives $simulated"
            }
            return [expr {($predicted / $simulated) ** 2 - 1}]
        }
        supply_current - vce - sink_margin { return [expr {$predicted - $simulated}] }
        default {
            if {[voltage_row $row]} {
                return [expr {$predicted - $simulated}]
            }
            error "no error rule for $row"
        }
    }
}

# The largest VCE, a device's VCE or a sink node, held to the node target
proc elavi::compare::voltage_row {row} {
    regexp {^(vce$|vce_|node_)} $row
}

# The row's target in the unit of its error, or nothing
proc elavi::compare::target_of {row} {
    variable targets
    variable node_target
    if {[dict exists $targets $row]} {
        return [dict get $targets $row]
    }
    expr {[voltage_row $row] ? $node_target : ""}
}

# True when the error lies outside the row's target; false for a row with none
proc elavi::compare::missed {row error} {
    set target [target_of $row]
    if {$target eq ""} {
        return 0
    }
    expr {abs($error) > $target}
}

proc elavi::compare::error_text {row error} {
    switch -- $row {
        transimpedance { format "%+.2f dB" $error }
        group_delay { format "%+.2f ps" $error }
        supply_current { format "%+.3f mA" $error }
        sink_margin { format "%+.3f V" $error }
        default {
            if {[voltage_row $row]} {
                return [format "%+.1f mV" [expr {$error * 1e3}]]
            }
            format "%+.1f %%" [expr {$error * 100}]
        }
    }
}

proc elavi::compare::target_text {row} {
    set target [target_of $row]
    if {$target eq ""} {
        return none
    }
    if {[voltage_row $row]} {
        return [format "%.0f mV" [expr {$target * 1e3}]]
    }
    expr {$row eq "transimpedance" ? [format "%.1f dB" $target] : [format "%.0f %%" [expr {$target * 100}]]}
}

# EXTRACTED FIGURES

# The lines of signoff's values.csv after its header, each as
# {number row where value unit netlist}
proc elavi::compare::values_lines {path} {
    set lines [split [string trimright [elavi::spice::read_file $path] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: the header is not row,where,value,unit,netlist"
    }
    set items {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv_fields $line} fields]} {
            error "$path:$number: $fields"
        }
        if {[llength $fields] != 5} {
            error "$path:$number: [llength $fields] fields, not 5"
        }
        lappend items [list $number {*}$fields]
    }
    return $items
}

# The corner rows of signoff's values.csv: corner -> row -> value, layout only
proc elavi::compare::extracted {path rows corners} {
    set table [dict create]
    foreach item [values_lines $path] {
        lassign $item number row where value unit netlist
        if {$row ni $rows || $where ni $corners} {
            continue
        }
        if {$netlist ne "layout"} {
            error "$path:$number: $row at $where is from the $netlist netlist, not the extracted one"
        }
        if {![elavi::spice::is_number $value]} {
            error "$path:$number: $row at $where is not a number: $value"
        }
        if {[dict exists $table $where $row]} {
            error "$path:$number: $row at $where a second time"
        }
        dict set table $where $row $value
    }
    foreach corner $corners {
        foreach row $rows {
            if {![dict exists $table $corner $row]} {
                error "$path: no $row at $corner"
            }
        }
    }
    return $table
}

# Fields of one CSV line, a quoted field holding commas or doubled quotes.
# tcllib's csv::split is not used, because it drops a stray quote without a
# word and would read 9.0"2 as 9.02.
proc elavi::compare::csv_fields {line} {
    set fields {}
    set rest $line
    while 1 {
        if {[string index $rest 0] eq "\""} {
            if {![regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $rest -> field comma rest]} {
                error "unbalanced quotes in $line"
            }
            lappend fields [string map {\"\" \"} $field]
        } else {
            regexp {^([^,]*)(,|$)(.*)$} $rest -> field comma rest
            if {[string first \" $field] >= 0} {
                error "a quote inside an unquoted field in $line"
            }
            lappend fields $field
        }
        if {$comma eq ""} {
            return $fields
        }
    }
}

proc elavi::compare::rows {} {
    variable figures
    set rows {}
    foreach {row bench figure unit} $figures {
        lappend rows $row
    }
    return $rows
}

# PENDING LIST

# A message for every miss that signoff/pending does not list, and for every
# listed row that this run compared and found met. compared holds every key
# that the run could have missed.
proc elavi::compare::judge {misses listed compared} {
    set messages {}
    set keys {}
    foreach miss $misses {
        lassign $miss key row corner text
        lappend keys $key
        if {$key ni $listed} {
            lappend messages "unlisted miss of $row at $corner: $key, $text"
        }
    }
    foreach key $listed {
        if {$key in $compared && $key ni $keys} {
            lappend messages "listed $key is met now: take its row off signoff/pending"
        }
    }
    return $messages
}

# Keys of signoff/pending that start with engine:
proc elavi::compare::listed {path} {
    set keys {}
    foreach line [split [elavi::spice::read_file $path] \n] {
        if {[regexp {^(engine:\S+)} $line -> key]} {
            lappend keys $key
        }
    }
    return $keys
}

# REPORT

# The table of every corner and figure, the misses as {key row corner text}
# and the keys compared. extracted is empty when no signoff run exists.
proc elavi::compare::report {limits corners tables record runs extracted values_path} {
    variable figures
    variable dc_figures
    variable targets
    variable input_peak
    set operating [dict create]
    set lines [list "# Prediction against ngspice" "" \
        "The paper's model takes T1's operating point from one .op of the schematic a corner. The extended model is the sizing's: both halves joined through the tail, with the replica at its corner value, on its own DC solution from the characterisation and the probes of the same run (sink density, rppd and cap_cmim). It is the one the sizing uses, and its targets are [target_text transimpedance] of transimpedance, [target_text bandwidth] of bandwidth and [target_text noise] of noise power. Group delay and sensitivity have no target. Errors are the prediction less ngspice, as a ratio for bandwidth and for the power of noise and sensitivity." \
        "" "## Without the parasitic budget, against the schematic" "" \
        "| Corner | Figure | ngspice | Paper | Error | Extended | Error | Target | Verdict |" \
        "|---|---|---|---|---|---|---|---|---|"]
    set misses {}
    set compared {}
    set table {}
    set budgeted [dict create]
    foreach name $corners {
        set run [dict get $runs $name]
        set rows [dict get $tables $name]
        set peak [dict exists $run peak]
        set bare [predict $limits $name [dict get $run point] $rows $record 0 $peak]
        dict set operating $name $bare
        if {[dict size $extracted]} {
            dict set budgeted $name [dict get [predict $limits $name [dict get $run point] $rows $record 1] extended]
        }
        set measured [measured_dc [dict get $run point] $record]
        foreach {row figure unit} $dc_figures {
            set simulated [dict get $measured $figure]
            set extended [dict get $bare extended $figure]
            set error [error_of $row $extended $simulated]
            set verdict [verdict $row $error]
            lappend lines [format "| %s | %s | %.4g %s | | | %.4g | %s | %s | %s |" $name $row \
                $simulated $unit $extended [error_text $row $error] [target_text $row] $verdict]
            lappend table [list $name $row $extended $simulated $error]
            if {$verdict ne "no target"} {
                lappend compared engine:$name:$row
            }
            if {$verdict eq "miss"} {
                lappend misses [list engine:$name:$row $row $name [format "model %.4g against %.4g %s from the probe run, %s against %s" \
                    $extended $simulated $unit [error_text $row $error] [target_text $row]]]
            }
        }
        if {$peak} {
            set measured [measured_dc [dict get $run peak] $record]
            foreach {row figure model} {vce vce_idle_v vce_peak_v sink_margin sink_idle_v sink_peak_v} {
                set simulated [dict get $measured $figure]
                set extended [dict get $bare extended $model]
                lappend table [list $name $row $extended $simulated [error_of $row $extended $simulated]]
            }
        }
        foreach {row bench figure unit} $figures {
            set simulated [dict get $run $bench $figure]
            set paper [dict get $bare paper $figure]
            set extended [dict get $bare extended $figure]
            set error [error_of $row $extended $simulated]
            set verdict [verdict $row $error]
            lappend lines [format "| %s | %s | %.3g %s | %.3g | %s | %.3g | %s | %s | %s |" $name $row \
                $simulated $unit $paper [error_text $row [error_of $row $paper $simulated]] \
                $extended [error_text $row $error] [target_text $row] $verdict]
            lappend compared engine:$name:$row
            lappend table [list $name $row $extended $simulated $error]
            if {$verdict eq "miss"} {
                lappend misses [list engine:$name:$row $row $name \
                    [format "extended %.3g against %.3g %s on the schematic, %s against %s" \
                        $extended $simulated $unit [error_text $row $error] [target_text $row]]]
            }
        }
    }

    # OPERATING POINT
    lappend lines "" "## Operating point against the probe runs" "" \
        "The DC model's VCE of each npn13G2 of both halves and its sink nodes against the probe runs with no input\
        and with [format %g [expr {$input_peak * 1e6}]] uA steady into in, and its largest VCE with no input against\
        the operating point of the vce bench, which finds every npn13G2 of the netlist itself. Each is held to\
        [target_text node_tail]. Errors are the model less ngspice." "" \
        "| Corner | Figure | Input | ngspice V | Model V | Error | Verdict |" "|---|---|---|---|---|---|---|"
    foreach name $corners {
        set run [dict get $runs $name]
        set extended [dict get $operating $name extended]
        set items {}
        if {[dict exists $run peak]} {
            foreach {label probe suffix} [list idle [dict get $run point] "" peak [dict get $run peak] _peak] {
                foreach {row predicted simulated} [operating_rows [dict get $extended halves_$label] $probe $suffix] {
                    lappend items $row $label $predicted $simulated
                }
            }
        }
        if {[dict exists $run vce_idle]} {
            set largest [tcl::mathfunc::max {*}[lmap {device pair} [dict get $run vce_idle] {lindex $pair 0}]]
            lappend items vce_bench idle [dict get $extended vce_idle_v] $largest
        }
        foreach {row label predicted simulated} $items {
            set error [error_of $row $predicted $simulated]
            set verdict [verdict $row $error]
            lappend lines [format "| %s | %s | %s | %.4f | %.4f | %s | %s |" $name $row \
                [expr {$label eq "peak" ? "[format %g [expr {$input_peak * 1e6}]] uA" : "none"}] \
                $simulated $predicted [error_text $row $error] $verdict]
            lappend compared engine:$name:$row
            lappend table [list $name $row $predicted $simulated $error]
            if {$verdict eq "miss"} {
                lappend misses [list engine:$name:$row $row $name [format "model %.4f V against %.4f V from ngspice, %s against %s" \
                    $predicted $simulated [error_text $row $error] [target_text $row]]]
            }
        }
    }

    lappend lines "" "## With the parasitic budget, against the extracted netlist" ""
    if {![dict size $extracted]} {
        lappend lines "Not made: there is no signoff run at $values_path."
    } else {
        lappend lines "Extracted figures from $values_path, written [clock format [file mtime $values_path] -format {%Y-%m-%d %H:%M} -gmt 1] UTC." "" \
            "| Corner | Figure | Extracted | Extended with budget | Error | Target | Verdict |" \
            "|---|---|---|---|---|---|---|"
        foreach name $corners {
            foreach {row bench figure unit} $figures {
                set simulated [dict get $extracted $name $row]
                set predicted [dict get $budgeted $name $figure]
                set error [error_of $row $predicted $simulated]
                set verdict [verdict $row $error]
                lappend lines [format "| %s | %s | %.3g %s | %.3g | %s | %s | %s |" $name $row \
                    $simulated $unit $predicted [error_text $row $error] [target_text $row] $verdict]
                lappend compared engine:$name:${row}_extracted
                if {$verdict eq "miss"} {
                    lappend misses [list engine:$name:${row}_extracted $row $name \
                        [format "extended with budget %.3g against %.3g %s extracted, %s against %s" \
                            $predicted $simulated $unit [error_text $row $error] [target_text $row]]]
                }
            }
        }
    }
    dict create text "[join $lines \n]\n" misses $misses compared $compared table $table
}

# The schematic section as tab-separated lines: corner, row, extended
# model, ngspice, error in the unit of the row's target
proc elavi::compare::table_text {table} {
    set lines {}
    foreach item $table {
        lappend lines [join $item \t]
    }
    return "[join $lines \n]\n"
}

proc elavi::compare::verdict {row error} {
    if {[target_of $row] eq ""} {
        return "no target"
    }
    expr {[missed $row $error] ? "miss" : "within"}
}
