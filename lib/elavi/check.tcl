namespace eval elavi::check {
    variable re_typical 7.13            ;# Ohm at Nx 4 and 27 C, the model card's re
    variable miller_loads {100 500}     ;# Ohm
    variable frequency 1e9
    variable tolerances {
        gm_textbook  0.05
        gm_operating 0.05
        ft           0.20
        cmu          0.15
        ccs          0.10
        ccs_follow   0.10
    }
}

# DECKS

proc elavi::check::header {title corner model_lines} {
    return [list "* $title" {*}$model_lines ".temp [dict get $corner temp]"]
}

# fT extrapolated at -20 dB per decade from the frequency where |h21| is 10
proc elavi::check::gain_deck {corner model_lines nx current vce} {
    set lines [header "npn13G2 current gain, collector shorted" $corner $model_lines]
    lappend lines {*}[elavi::hbt::bias_lines g $nx $current $vce 0 0 0 kg]
    lappend lines "Lbg kg 0 1" "Iing 0 bg dc 0 ac 1" \
        ".control" "op" \
        "let ic = -i(vcg)" \
        "print ic > values.txt" \
        "ac dec 50 1e9 1e12" \
        "let h21 = mag(i(vcg))" \
        "meas ac f10 when h21=10" \
        "let ft_gain = 10 * f10" \
        "print ft_gain >> values.txt" \
        ".endc" ".end"
    return "[join $lines \n]\n"
}

# Cin = Cpi + Cmu (1 + gain) at two collector loads
proc elavi::check::miller_deck {corner model_lines nx current vce} {
    variable miller_loads
    variable frequency
    set lines [header "npn13G2 common-emitter input capacitance at two loads" $corner $model_lines]
    set index 0
    foreach load $miller_loads {
        incr index
        lappend lines {*}[elavi::hbt::bias_lines m$index $nx $current $vce 1 0 $load]
    }
    lappend lines ".control" "op"
    set names {}
    for {set index 1} {$index <= [llength $miller_loads]} {incr index} {
        lappend lines "let vce$index = v(cm$index) - v(em$index)"
        lappend names vce$index
    }
    lappend lines "print [join $names] > values.txt" "ac lin 1 $frequency $frequency"
    set names {}
    for {set index 1} {$index <= [llength $miller_loads]} {incr index} {
        lappend lines \
            "let cin$index = imag(-i(vbm$index)) / (2 * pi * $frequency)" \
            "let gain$index = -real(v(cm$index))"
        lappend names cin$index gain$index
    }
    lappend lines "print [join $names] >> values.txt" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Ccs two ways, with base and emitter at AC ground and the collector driven:
# the AC current in the substrate lead of copy s, and the collector admittance
# of copy s less that of copy t, whose substrate follows the collector in AC
# through a VCVS and so draws nothing through the collector-substrate path
proc elavi::check::substrate_deck {corner model_lines nx current vce} {
    variable frequency
    set lines [header "npn13G2 substrate-lead current, collector driven" $corner $model_lines]
    lappend lines {*}[elavi::hbt::bias_lines s $nx $current $vce 0 1]
    foreach line [elavi::hbt::bias_lines t $nx $current $vce 0 1] {
        if {[string match "Vst *" $line]} {
            set line "Vst st ft dc [expr {-$vce - $elavi::hbt::emitter_height}]"
            lappend lines "Eft ft 0 ct 0 1"
        }
        lappend lines $line
    }
    lappend lines ".control" "op" "ac lin 1 $frequency $frequency" \
        "let ccs_lead = imag(i(vss)) / (2 * pi * $frequency)" \
        "let ccs_follow = imag(i(vct) - i(vcs)) / (2 * pi * $frequency)" \
        "print ccs_lead ccs_follow > values.txt" \
        ".endc" ".end"
    return "[join $lines \n]\n"
}

# HAND VALUES

proc elavi::check::thermal_voltage {temp} {
    expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}
}

# The model card's re, scaled by the corner's vbic_re and by VBIC's
# temperature exponent xre (-0.42) at the corner's ambient temperature
proc elavi::check::emitter_resistance {limits name nx} {
    variable re_typical
    set corner [elavi::kit::corner $limits $name]
    set scale [elavi::kit::section_parameter $limits $name cornerHBT.lib vbic_re]
    set ratio [expr {([dict get $corner temp] + 273.15) / 300.15}]
    expr {$re_typical * 4.0 / $nx * $scale * pow($ratio, -0.42)}
}

# Collects the engine's row and the three hand runs at one point. The engine's
# run and the hand decks share one call of the runner.
proc elavi::check::measure {limits name nx current vce folder} {
    variable miller_loads
    set corner [elavi::kit::corner $limits $name]
    set models [elavi::kit::model_lines $limits $name]
    set osdi [elavi::kit::osdi $limits]
    set point [list $nx $current $vce]

    set jobs [list \
        [list [file join $folder engine] [elavi::hbt::deck $corner $models [list $point]] \
            -osdi $osdi -expect [elavi::hbt::expected 1]] \
        [list [file join $folder gain] [gain_deck $corner $models $nx $current $vce] \
            -osdi $osdi -expect {ic ft_gain}] \
        [list [file join $folder miller] [miller_deck $corner $models $nx $current $vce] \
            -osdi $osdi -expect {vce1 vce2 cin1 gain1 cin2 gain2}] \
        [list [file join $folder substrate] [substrate_deck $corner $models $nx $current $vce] \
            -osdi $osdi -expect {ccs_lead ccs_follow}]]
    lassign [elavi::spice::run_many $jobs] engine gain miller substrate

    set row [elavi::hbt::extract $engine 1 $corner $point]
    if {![elavi::hbt::agrees [dict get $gain ic] $current 0.01]} {
        error "$name: the current-gain run sits at [dict get $gain ic] A, not $current A"
    }
    foreach index {1 2} {
        set held [dict get $miller vce$index]
        if {abs($held - $vce) > 0.01} {
            error "$name: the common-emitter stage with [lindex $miller_loads $index-1] Ohm sits at VCE $held V, not $vce V"
        }
    }
    set cmu [expr {([dict get $miller cin2] - [dict get $miller cin1]) \
        / ([dict get $miller gain2] - [dict get $miller gain1])}]

    set ic [dict get $row ic_a]
    set re [emitter_resistance $limits $name $nx]
    return [dict create row $row \
        gm_textbook [expr {$ic / ([thermal_voltage [dict get $corner temp]] + $ic * $re)}] \
        gm_operating [expr {1.0 / (1.0 / [dict get $row gm_op_s] + $re)}] \
        ft [dict get $gain ft_gain] \
        cmu $cmu \
        cpi_miller [expr {[dict get $miller cin1] - $cmu * (1 + [dict get $miller gain1])}] \
        ccs [dict get $substrate ccs_lead] \
        ccs_follow [dict get $substrate ccs_follow]]
}

# The engine's figure that each hand value checks
proc elavi::check::engine_value {row check} {
    switch -- $check {
        gm_textbook - gm_operating { return [dict get $row gm_s] }
        ft { return [dict get $row ft_hz] }
        cmu { return [dict get $row cmu_f] }
        ccs - ccs_follow { return [dict get $row ccs_f] }
    }
    error "no check $check"
}

# One line per check: name, engine, hand, ratio, tolerance, verdict
proc elavi::check::report {measured {row {}}} {
    variable tolerances
    if {$row eq {}} {
        set row [dict get $measured row]
    }
    set lines {}
    foreach {check tolerance} $tolerances {
        set engine [engine_value $row $check]
        set hand [dict get $measured $check]
        set verdict [expr {[elavi::hbt::agrees $engine $hand $tolerance] ? "pass" : "MISS"}]
        lappend lines [list $check $engine $hand [expr {$engine / $hand}] $tolerance $verdict]
    }
    return $lines
}

proc elavi::check::verdict {measured check {row {}}} {
    foreach line [report $measured $row] {
        if {[lindex $line 0] eq $check} {
            return [lindex $line end]
        }
    }
    error "no check $check"
}
