namespace eval elavi::size {
    variable typical tt_27
    variable damping 0.8660254037844386    ;# sqrt(3)/2, Bessel
    variable vce_limit 1.5
    variable vce_floor 0.1                  ;# least VCE margin of the plan
    variable search_density 50              ;# ac points a decade while searching

    # Sink class: transistor, degeneration, source net, drain net, record keys
    variable sinks {
        tail     XMT XRT  st tail {tail}
        feedback XM3 XRS3 s3 f1   {feedback_sink_1 feedback_sink_2}
        output   XM5 XRS5 s5 outn {output_sink_1 output_sink_2}
    }

    # Bias cell HBTs, which the sizing leaves as they are: collector, emitter
    variable bias_devices {
        q1  XQ1  q1c vss
        q2  XQ2  q2c rpe
        dh  XDH  hb  q1c
        qh  XQH  h2  vb
        ds1 XDS1 h2  h1
        ds2 XDS2 h1  vss
    }
    # Half 2 as drawn, as the probe measures it: role, instance, collector, emitter
    variable other_half {
        t2 XT2 c2 tail
        d2 XD2 a2 c2
        t4 XT4 k4 f2
        t6 XT6 k6 outp
        d6 XD6 j6 k6
    }
    # Drain nodes of the sinks: the probe's name and the DC model's, by half
    variable sink_nodes {
        tail tail tail
        f1   f    {}
        f2   {}   f
        outn out  {}
        outp {}   out
    }
    variable probe_lengths {1e-6 8e-6}      ;# rppd, at each width of the record
    variable probe_sides {6e-6 12e-6}       ;# cap_cmim squares
}

# PROBE DECK

# The operating point of the block as drawn at one case, and beside it a
# probe copy of the sink of each class with its degeneration (drain and gate
# following the block's nets through unit VCVS, the drain swept by 1 V of
# AC), rppd at two lengths of every width and cap_cmim at two sizes. The
# sinks' saturation voltage and drain admittance a finger hold for any
# current at the same density.
proc elavi::size::probe_deck {corner model_lines netlist record elements base {nodeset {}}} {
    variable sinks
    variable bias_devices
    variable other_half
    variable sink_nodes
    variable probe_lengths
    variable probe_sides
    set lines [split [string trimright [elavi::halfcircuit::op_deck $corner $model_lines $netlist $record $elements] \n] \n]
    set control [lsearch -exact $lines .control]
    set extra {}
    set measures {}
    set names {}

    # SINK FINGERS
    foreach {class transistor degeneration source drain keys} $sinks {
        lassign [drawn $base $transistor {w l ng}] width length fingers
        set fingers [expr {int($fingers)}]
        set node [elavi::halfcircuit::probe_net $drain]
        lassign [drawn $base $degeneration {w l}] resistor_width resistor_length
        lappend extra "Ed_$class pd0_$class 0 $node 0 1" "Vd_$class pd_$class pd0_$class dc 0 ac 1" \
            "Eg_$class pg_$class 0 xdut.nb 0 1" \
            "Xf_$class pd_$class pg_$class ps_$class 0 sg13_hv_nmos w=[format %g $width] l=[format %g $length] ng=$fingers m=1" \
            "Xfr_$class ps_$class 0 0 rppd w=[format %g $resistor_width] l=[format %g $resistor_length] m=1 b=0"
        set device n.xdut.[string tolower $transistor].nsg13_hv_nmos
        lappend measures "let ids_$class = @$device\[ids\]" "let vdss_$class = @$device\[vdss\]" \
            "let vs_$class = v(xdut.$source)" "let ng_$class = $fingers" "let vd_$class = v($node)"
        lappend names ids_$class vdss_$class vs_$class ng_$class vd_$class
    }

    # RPPD AND CAP_CMIM
    set widths [lsort -real -unique [lmap {key size} [dict get $record resistors] {dict get $size w}]]
    set index 0
    foreach width $widths {
        foreach length $probe_lengths {
            incr index
            lappend extra "Xr_$index pr_$index 0 0 rppd w=$width l=$length m=1 b=0" "Vr_$index pr_$index 0 dc 1"
            lappend measures "let rw_$index = $width" "let rl_$index = $length" "let rr_$index = -1 / i(vr_$index)"
            lappend names rw_$index rl_$index rr_$index
        }
    }
    set index 0
    foreach side $probe_sides {
        incr index
        lappend extra "Xc_$index pc_$index 0 cap_cmim w=$side l=$side m=1" "Vc_$index pc_$index 0 dc 0 ac 1"
    }

    # BIAS CELL AND SUPPLY
    foreach {role instance collector emitter} $bias_devices {
        set voltage "v([elavi::halfcircuit::probe_net $collector])"
        if {$emitter ne "vss"} {
            append voltage " - v([elavi::halfcircuit::probe_net $emitter])"
        }
        lappend measures "let vce_$role = $voltage"
        lappend names vce_$role
    }
    lappend measures "let idd = -i(vcc)"
    lappend names idd

    # HALF 2 AND THE SINK NODES
    foreach {role instance collector emitter} $other_half {
        set device q.xdut.[string tolower $instance].qnpn13g2
        lappend measures "let ic_$role = @$device\[ic\]" \
            "let vce_$role = v([elavi::halfcircuit::probe_net $collector]) - v([elavi::halfcircuit::probe_net $emitter])"
        lappend names ic_$role vce_$role
    }
    foreach {net one two} $sink_nodes {
        lappend measures "let node_$net = v([elavi::halfcircuit::probe_net $net])"
        lappend names node_$net
    }

    set op [lsearch -glob $lines {print * > values.txt}]
    set end [lsearch -exact $lines .endc]
    set ac {}
    foreach {class transistor degeneration source drain keys} $sinks {
        lappend ac "let cd_$class = -imag(i(vd_$class)) / (2 * pi * 1e9)" "let gd_$class = -real(i(vd_$class))"
    }
    set index 0
    foreach side $probe_sides {
        incr index
        lappend ac "let cs_$index = $side" "let cc_$index = -imag(i(vc_$index)) / (2 * pi * 1e9)"
    }
    set ac_names [lmap line $ac {lindex $line 1}]
    if {$nodeset ne ""} {
        lappend extra $nodeset
    }
    set lines [list {*}[lrange $lines 0 $control-1] {*}$extra {*}[lrange $lines $control $op] {*}$measures \
        "print [join $names] >> values.txt" {*}[lrange $lines $op+1 $end-1] {*}$ac \
        "print [join $ac_names] >> values.txt" {*}[lrange $lines $end end]]
    list "[join $lines \n]\n" [list {*}[elavi::halfcircuit::op_expected $record] {*}$names {*}$ac_names]
}

# Nodes of both halves that the DC model sets, as a .nodeset line. At 125 C
# with the input peak, ngspice finds no operating point of some records from
# its own start.
proc elavi::size::nodeset {halves} {
    set words {}
    foreach side $halves names {{a xdut.a1 c xdut.c1 f xdut.f1 out outn in in tail xdut.tail}
            {a xdut.a2 c xdut.c2 f xdut.f2 out outp in inr}} {
        foreach {key node} $names {
            lappend words [format "v(%s)=%.4f" $node [dict get $side $key]]
        }
    }
    return ".nodeset [join $words]"
}

# Values of an instance of the netlist as drawn, as numbers
proc elavi::size::drawn {base instance keys} {
    set lines [split $base \n]
    set line [lindex $lines [dict get [elavi::proof::locate $lines [list $instance]] $instance]]
    lmap key $keys {elavi::proof::number [elavi::proof::parameter $line $key]}
}

# SETUP

# One probe run a case, all at once, and each case's characterisation.
# Returns case -> {corner rows point sinks rppd cmim bias_vce bias_a vbic_rbx}.
proc elavi::size::setup {limits cases tables netlist record elements base folder {workers 0}} {
    variable typical
    if {$typical ni $cases} {
        error "the sizing needs the typical case $typical"
    }
    set jobs {}
    set osdi [elavi::kit::osdi $limits]
    foreach name $cases {
        if {![dict exists $tables $name]} {
            error "no characterisation of npn13G2 at $name"
        }
        set corner [elavi::kit::corner $limits $name]
        lassign [probe_deck $corner [elavi::kit::model_lines $limits $name] $netlist $record $elements $base] deck expect
        lappend jobs [list [file join $folder $name] $deck -osdi $osdi -expect $expect]
    }
    set options {}
    if {$workers > 0} {
        lappend options -workers $workers
    }
    set results [elavi::spice::run_many $jobs {*}$options]

    set setup [dict create]
    foreach name $cases values $results {
        set corner [elavi::kit::corner $limits $name]
        dict set values temp [dict get $corner temp]
        dict set values vbic_rbx [elavi::kit::section_parameter $limits $name cornerHBT.lib vbic_rbx]
        dict set setup $name [digest $corner $values [dict get $tables $name] $record]
    }
    return $setup
}

# The probe run of a record at a case, digested. A sink's current at the
# case against the record's current for it is the scale that any current of
# the same density takes there.
proc elavi::size::digest {corner values rows record} {
    variable sinks
    variable bias_devices
    set data [dict create corner $corner rows $rows table [elavi::halves::index $rows] temp [dict get $values temp] \
        vbic_rbx [dict get $values vbic_rbx] vdd [dict get $corner vdd] point $values]

    set total 0.0
    foreach {class transistor degeneration source drain keys} $sinks {
        set fingers [dict get $values ng_$class]
        set ids [dict get $values ids_$class]
        if {$ids <= 0} {
            error "[dict get $corner name]: the $class sink carries no current ($ids A)"
        }
        dict set data sinks $class [dict create ids $ids finger [expr {$ids / $fingers}] \
            scale [expr {$ids / [dict get $record currents [lindex $keys 0]]}] \
            floor [expr {[dict get $values vs_$class] + [dict get $values vdss_$class]}] \
            c_finger [expr {[dict get $values cd_$class] / $fingers}] g_finger [expr {[dict get $values gd_$class] / $fingers}]]
        set total [expr {$total + $ids * [llength $keys]}]
    }
    dict set data bias_a [expr {[dict get $values idd] - $total}]
    dict set data bias_vce [tcl::mathfunc::max {*}[lmap {role instance collector emitter} $bias_devices {
        dict get $values vce_$role
    }]]

    # rppd: R = a + b l at each width
    set fits [dict create]
    for {set index 1} {[dict exists $values rw_$index]} {incr index 2} {
        set next [expr {$index + 1}]
        set width [dict get $values rw_$index]
        set slope [expr {([dict get $values rr_$next] - [dict get $values rr_$index]) \
            / ([dict get $values rl_$next] - [dict get $values rl_$index])}]
        dict set fits [format %g $width] [list [expr {[dict get $values rr_$index] - $slope * [dict get $values rl_$index]}] $slope]
    }
    dict set data rppd $fits

    # cap_cmim: C = area side^2 + perimeter 4 side
    lassign [list [dict get $values cs_1] [dict get $values cc_1] [dict get $values cs_2] [dict get $values cc_2]] s1 c1 s2 c2
    set perimeter [expr {($c1 / ($s1 * $s1) - $c2 / ($s2 * $s2)) / (4.0 / $s1 - 4.0 / $s2)}]
    set area [expr {($c1 - 4 * $perimeter * $s1) / ($s1 * $s1)}]
    dict set data cmim [list $area $perimeter]
    return $data
}

# AC MODEL

# The differential and common-mode halves of a record at a case, from the
# DC model's operating point, with the sinks' drain admittance scaled by
# their fingers and the source's capacitance on both inputs
proc elavi::size::systems {data record dc budget} {
    variable sinks
    set point [dict get $dc point]
    set fingers [dict create]
    foreach {class transistor degeneration source drain keys} $sinks {
        dict set fingers $class [expr {[dict get $dc currents $class] / [dict get $data sinks $class finger]}]
    }
    set drains [dict create f1 [expr {[dict get $fingers feedback] * [dict get $data sinks feedback c_finger]}] \
        outn [expr {[dict get $fingers output] * [dict get $data sinks output c_finger]}]]
    set tail [dict create g [expr {[dict get $fingers tail] * [dict get $data sinks tail g_finger]}] \
        c [expr {[dict get $fingers tail] * [dict get $data sinks tail c_finger]}]]
    set rows [dict get $data rows]
    set differential [elavi::halfcircuit::circuit $point $rows $record $budget \
        [dict create mode differential drains $drains]]
    set common [elavi::halfcircuit::circuit $point $rows $record $budget \
        [dict create mode common drains $drains tail $tail]]
    dict create circuit $differential differential [elavi::halfcircuit::matrices $differential] \
        common [elavi::halfcircuit::matrices $common]
}

# Spectra are kept by frequency, so that every replica value reuses them
proc elavi::size::transimpedance {key systems delta frequency} {
    variable spectra
    if {![info exists spectra($key,$frequency)]} {
        set spectra($key,$frequency) [elavi::halfcircuit::pair_spectrum \
            [dict get $systems differential] [dict get $systems common] $frequency]
    }
    elavi::halfcircuit::pair_zt $spectra($key,$frequency) $delta $frequency
}

# Figures of the ac bench for each replica capacitance at this case, and the
# noise bench's, which the replica does not enter
proc elavi::size::ac {data record dc replicas budget {density {}}} {
    variable spectra
    array unset spectra
    set systems [systems $data $record $dc $budget]
    set source $elavi::halfcircuit::source_capacitance
    set results {}
    foreach replica $replicas {
        lappend results [dict remove [elavi::halfcircuit::ac_figures \
            [list elavi::size::transimpedance case $systems [expr {$replica - $source}]] $density] delays]
    }
    array unset spectra
    set noise_density [expr {$density eq "" ? "" : max(10, $density / 5)}]
    set noise [elavi::noise::figures [list elavi::noise::extended [dict get $systems circuit] \
        [dict get $systems differential]] $noise_density]
    list $results $noise
}

# CANDIDATES

namespace eval elavi::size {
    # The lists: input Nx (even, for the common-centroid quad), RF at the
    # typical case up to the first step past the bound that the input peak
    # sets, fingers of each sink class at the record's density, and the
    # load diode's Nx
    variable choices {
        nx       {2 4 6 8 10}
        rf       {600 650 700 750 800 850 900 950 1000}
        tail     {2 4 6 8 10 12 14 16 18 20 22 24}
        feedback {2 3 4 5 6}
        output   {2 3 4 5 6 7 8}
        diode    {1 2 4 6 8 10}
    }
    variable replicas {92e-15 94e-15 96e-15 98e-15 100e-15 102e-15 104e-15 106e-15 108e-15}
}

# Sink fingers of the netlist as drawn, by class
proc elavi::size::fingers_drawn {base} {
    variable sinks
    set fingers [dict create]
    foreach {class transistor degeneration source drain keys} $sinks {
        dict set fingers $class [expr {int([lindex [drawn $base $transistor ng] 0])}]
    }
    return $fingers
}

# One candidate: its input Nx, RF, sink fingers by class and load-diode
# Nx, with each sink's current and the supply current at the typical case
proc elavi::size::candidate {nx rf fingers diode reference drawn typical_data} {
    variable sinks
    set currents [dict create]
    set total [dict get $typical_data bias_a]
    foreach {class transistor degeneration source drain keys} $sinks {
        foreach key $keys {
            set current [expr {[dict get $reference currents $key] * [dict get $fingers $class] \
                / double([dict get $drawn $class])}]
            dict set currents $key $current
            set total [expr {$total + $current}]
        }
    }
    dict create nx $nx rf $rf diode $diode fingers $fingers currents $currents supply_a $total
}

# Every candidate of the lists with its supply current at the typical
# case, least first. Equal currents keep the lists' order. Without a list
# of load-diode Nx the reference's is the one choice.
proc elavi::size::candidates {choices reference drawn typical_data} {
    foreach key {nx rf tail feedback output} {
        if {![dict exists $choices $key] || [llength [dict get $choices $key]] == 0} {
            error "the candidates give no $key"
        }
    }
    foreach nx [dict get $choices nx] {
        if {![string is integer -strict $nx] || $nx < 2 || $nx % 2} {
            error "input Nx $nx is not even and at least 2, which the common-centroid quad needs"
        }
    }
    set diodes [expr {[dict exists $choices diode] ? [dict get $choices diode] : [dict get $reference nx load_diode]}]
    foreach diode $diodes {
        if {![string is integer -strict $diode] || $diode < 1} {
            error "load-diode Nx $diode is not a whole number of at least 1"
        }
    }
    set list {}
    foreach nx [dict get $choices nx] {
        foreach rf [dict get $choices rf] {
            foreach tail [dict get $choices tail] {
                foreach diode $diodes {
                    foreach feedback [dict get $choices feedback] {
                        foreach output [dict get $choices output] {
                            set fingers [dict create tail $tail feedback $feedback output $output]
                            lappend list [candidate $nx $rf $fingers $diode $reference $drawn $typical_data]
                        }
                    }
                }
            }
        }
    }
    set pairs [lmap candidate $list {list [dict get $candidate supply_a] $candidate}]
    lmap pair [lsort -real -index 0 $pairs] {lindex $pair 1}
}

# RECORD OF A CANDIDATE

# The record of a candidate: RC the length it carries (the one solved for
# its set) or solved for the Bessel damping at the typical case, R3 and R5
# the least that hold the VCE row, and a replica capacitance at the typical
# case
proc elavi::size::record_of {setup reference candidate margins replica} {
    set record [base_record $setup $reference $candidate $replica]
    if {[dict exists $candidate rc]} {
        dict set record resistors rc l [dict get $candidate rc]
    } else {
        set record [solve_rc $setup $record]
    }
    solve_followers $setup $record $margins
}

# The record with a candidate's Nx, load diode, currents, RF and replica,
# before RC, R3 and R5 are solved
proc elavi::size::base_record {setup reference candidate replica} {
    variable typical
    set data [dict get $setup $typical]
    set record $reference
    dict set record nx input [dict get $candidate nx]
    if {[dict exists $candidate diode]} {
        dict set record nx load_diode [dict get $candidate diode]
    }
    dict set record currents [dict get $candidate currents]
    set width [dict get $reference resistors rf w]
    dict set record resistors rf l [elavi::halves::length_for $data $width [dict get $candidate rf]]
    dict set record replica [dict create w [elavi::halves::side_for $data $replica] l [elavi::halves::side_for $data $replica]]
    return $record
}

# Zeta of Eq. 3's polynomial at the typical case falls as RC raises Ao
proc elavi::size::damping_at {data record rc} {
    set dc [elavi::halves::dc $data $record 0]
    set point [dict get $dc point]
    dict set point ohm_rc $rc
    dict get [elavi::halfcircuit::paper $point [dict get $data rows] $record] zeta
}

proc elavi::size::solve_rc {setup record} {
    variable typical
    variable damping
    set data [dict get $setup $typical]
    set width [dict get $record resistors rc w]
    set low 20.0
    set high 2000.0
    if {[damping_at $data $record $low] < $damping || [damping_at $data $record $high] > $damping} {
        return -code error -errorcode {ELAVI RANGE} \
            [format "no RC from %g to %g Ohm gives a damping of %.4f at %s" $low $high $damping $typical]
    }
    for {set step 0} {$step < 30} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[damping_at $data $record $middle] > $damping} {
            set low $middle
        } else {
            set high $middle
        }
    }
    dict set record resistors rc l [elavi::halves::length_for $data $width [expr {($low + $high) / 2}]]
    return $record
}

# R3 and R5 take the least length that keeps VCE(T3) and VCE(T5) under the
# ceiling at every case, with the input peak
proc elavi::size::solve_followers {setup record margins} {
    variable typical
    variable vce_limit
    set minimum_length $elavi::halves::minimum_length
    set ceiling [dict create r3 [expr {$vce_limit - [error_of vce_peak_feedback $margins]}] \
        r5 [expr {$vce_limit - [error_of vce_peak_output $margins]}]]
    set data [dict get $setup $typical]
    foreach key {r3 r5} {
        dict set record resistors $key l $minimum_length
    }
    for {set pass 0} {$pass < 3} {incr pass} {
        set needed [dict create r3 0.0 r5 0.0]
        dict for {name case} $setup {
            set dc [elavi::halves::dc $case $record 1]
            set one [lindex [dict get $dc halves_peak] 0]
            foreach {key role} {r3 t3 r5 t5} {
                set over [expr {[dict get $one vce_$role] - [dict get $ceiling $key]}]
                set scale [expr {[elavi::halves::ohm $case [dict get $record resistors $key]] / [elavi::halves::ohm $data [dict get $record resistors $key]]}]
                set extra [expr {$over / ([dict get $one ic_$role] * $scale)}]
                dict set needed $key [expr {max([dict get $needed $key], $extra)}]
            }
        }
        set moved 0
        foreach key {r3 r5} {
            set size [dict get $record resistors $key]
            set target [expr {[elavi::halves::ohm $data $size] + [dict get $needed $key]}]
            set length [elavi::halves::length_for $data [dict get $size w] $target]
            if {$length != [dict get $size l]} {
                dict set record resistors $key l $length
                set moved 1
            }
        }
        if {!$moved} {
            break
        }
    }
    return $record
}

# CHECKS

namespace eval elavi::size {
    # Figure, bound, limit, how the model's error widens it, and the margins
    # that add up to that error. At the input peak the burst's excess over
    # the steady 400 uA comes on top, for the VCE by class.
    variable checks {
        zt_dbohm        min 55    add   zt_dbohm
        bw_ghz          min 7.5   ratio bw_ghz
        in_avg_pa       max 15    power in_avg_pa
        gd_var_ps       max 10    add   gd_var_ps
        idd_ma          max 25    add   idd_ma
        vce_idle_v        max 1.5   add   vce_max_v
        vce_peak_input    max 1.5   add   {vce_max_v burst_input}
        vce_peak_load     max 1.5   add   {vce_max_v burst_load}
        vce_peak_feedback max 1.5   add   {vce_max_v burst_feedback}
        vce_peak_output   max 1.5   add   {vce_max_v burst_output}
        vce_peak_diode    max 1.5   add   {vce_max_v burst_diode}
        vce_peak_bias     max 1.5   add   {vce_max_v burst_bias}
        sink_idle_v       min 0     add   sink_margin_v
        sink_peak_v       min 0     add   {sink_margin_v burst_v}
        vcb_min_v         min 0     add   {vcb_min_v dip_followers}
        vce_t1_peak_v   min 0.3   add   {}
        half2_margin_ma min 0     add   {}
        zeta            min 0.707 add   {}
    }
}

# The model's error that widens a check: the sum of its margins
proc elavi::size::error_of {figure margins} {
    variable checks
    set at [lsearch -exact $checks $figure]
    if {$at < 0 || $at % 5} {
        error "no check for figure $figure"
    }
    set error 0.0
    foreach key [lindex $checks $at+4] {
        if {[dict exists $margins $key]} {
            set error [expr {$error + [dict get $margins $key]}]
        }
    }
    return $error
}

# Margin of a figure past its limit widened by the model's error, in the
# figure's unit: negative when the candidate is refused
proc elavi::size::margin {figure value margins} {
    variable checks
    foreach {name bound limit kind keys} $checks {
        if {$name ne $figure} {
            continue
        }
        set error [error_of $figure $margins]
        switch -- $kind {
            add { set widened [expr {$bound eq "min" ? $value - $error : $value + $error}] }
            ratio { set widened [expr {$value * (1 - $error)}] }
            power {
                if {$error >= 1} {
                    error "a noise power error of [format %.3g $error] leaves no bound"
                }
                set widened [expr {$value / sqrt(1 - $error)}]
            }
        }
        return [expr {$bound eq "min" ? $widened - $limit : $limit - $widened}]
    }
    error "no check for figure $figure"
}

# Relative margin, so that figures of different units can be ranked
proc elavi::size::relative {figure margin} {
    variable checks
    set limit [lindex $checks [expr {[lsearch -exact $checks $figure] + 2}]]
    expr {$margin / max(abs($limit), 1.0)}
}

# EVALUATION

# Margins of a record at one case for each replica side: the DC figures,
# which every side shares, and the ac and noise figures of each side.
# Returns {figures margins} per side, figures holding every value. With
# budget both, the ac and noise figures come from the model with the
# parasitic budget and each margin is the lesser of the two models', because
# the budget can lower the group-delay variation by cutting the band short:
# the schematic must hold as the extracted block must.
proc elavi::size::evaluate {data record sides margins {density {}} {budget both}} {
    variable checks
    set dc [elavi::halves::dc $data $record 1]
    set shared [dict filter $dc key idd_ma vce_max_v vce_idle_v vce_peak_* sink_margin_v sink_idle_v sink_peak_v \
        vcb_min_v vce_t1_peak_v half2_margin_ma]

    # Solved at the typical case only, the damping must keep out of peaking at every case
    dict set shared zeta [dict get [elavi::halfcircuit::paper [dict get $dc point] [dict get $data rows] $record] zeta]

    set replicas [lmap side $sides {elavi::halves::farad $data [dict create w $side l $side]}]
    set models [expr {$budget eq "both" ? {1 0} : $budget}]
    set by_model {}
    foreach with_budget $models {
        lappend by_model [ac $data $record $dc $replicas $with_budget $density]
    }
    set results {}
    for {set index 0} {$index < [llength $sides]} {incr index} {
        set held [dict create]
        set all {}
        foreach model $by_model {
            lassign $model by_replica noise
            set figures [dict merge $shared [lindex $by_replica $index] $noise]
            lappend all $figures
            foreach {figure bound limit kind keys} $checks {
                set value [margin $figure [dict get $figures $figure] $margins]
                if {![dict exists $held $figure] || $value < [dict get $held $figure]} {
                    dict set held $figure $value
                }
            }
        }
        set figures [lindex $all 0]
        if {[llength $all] > 1} {
            dict set figures bare [lindex $all 1]
        }
        lappend results [list $figures $held]
    }
    return $results
}

# The least relative margin of a margins dict, as {figure margin relative}
proc elavi::size::least {held} {
    set worst {}
    dict for {figure margin} $held {
        set ratio [relative $figure $margin]
        if {$worst eq "" || $ratio < [lindex $worst 2]} {
            set worst [list $figure $margin $ratio]
        }
    }
    return $worst
}

# SEARCH

# The verdict on a candidate whose model stopped: a lookup outside the
# characterisation, or a named check of the input peak with its margin. Any
# other error goes on up.
proc elavi::size::refusal {options message case} {
    set code [dict get $options -errorcode]
    if {$code eq {ELAVI RANGE}} {
        return [dict create figure "outside the characterisation" case $case reason $message]
    }
    if {[lrange $code 0 1] eq {ELAVI CHECK}} {
        lassign $code - - figure margin where
        return [dict create figure $figure case $where margin $margin reason $message]
    }
    return -options $options $message
}

# Candidates in order of supply current. Each case that refuses one moves
# to the front, so that most refusals take one case. The first keep held
# (two: the choice and the runner-up) are kept once every candidate of the
# last one's current has been tried, and the one with the larger least
# margin wins a tie. evaluator is called as {*}evaluator case record sides.
proc elavi::size::search {cases candidates build sides evaluator {excluded {}} {keep 2}} {
    set order $cases
    set kept {}
    set refused {}
    set evaluations 0
    foreach candidate $candidates {
        set supply [dict get $candidate supply_a]
        if {[llength $kept] >= $keep && $supply > [dict get [lindex $kept $keep-1] candidate supply_a]} {
            break
        }
        set own $sides
        if {[dict exists $excluded $candidate]} {
            set own [lmap side $sides {expr {$side in [dict get $excluded $candidate] ? [continue] : $side}}]
            if {![llength $own]} {
                continue
            }
        }
        if {[catch {{*}$build $candidate} record options]} {
            lappend refused [dict merge [dict create candidate $candidate] [refusal $options $record "its record"]]
            continue
        }
        set alive $own
        set bound [dict create]
        set seen [dict create]
        set verdict ""
        foreach name $order {
            incr evaluations
            if {[catch {{*}$evaluator $name $record $alive} results options]} {
                set verdict [refusal $options $results $name]
                set order [list $name {*}[lsearch -all -inline -not -exact $order $name]]
                break
            }
            set survivors {}
            set best {}
            foreach side $alive result $results {
                lassign $result figures held
                dict set seen $side $name [dict create values $figures held $held]
                set worst [least $held]
                if {[lindex $worst 1] >= 0} {
                    lappend survivors $side
                    if {![dict exists $bound $side] || [lindex $worst 2] < [lindex [dict get $bound $side] 2]} {
                        dict set bound $side [list {*}$worst $name]
                    }
                }
                if {$best eq "" || [lindex $worst 2] > [lindex $best 2]} {
                    set best [list {*}$worst $name]
                }
            }
            if {![llength $survivors]} {
                lassign $best figure margin ratio
                set verdict [dict create figure $figure case $name margin $margin reason "held by no replica"]
                set order [list $name {*}[lsearch -all -inline -not -exact $order $name]]
                break
            }
            set alive $survivors
        }
        if {$verdict ne ""} {
            lappend refused [dict merge [dict create candidate $candidate] $verdict]
            continue
        }

        # The side whose least margin over every case is largest
        set choice {}
        foreach side $alive {
            if {$choice eq "" || [lindex [dict get $bound $side] 2] > [lindex [dict get $bound $choice] 2]} {
                set choice $side
            }
        }
        lassign [dict get $bound $choice] figure margin ratio case
        lappend kept [dict create candidate $candidate record $record side $choice \
            figure $figure case $case margin $margin relative $ratio cases [dict get $seen $choice]]
        set kept [lsort -command [list apply {{a b} {
            set sa [dict get $a candidate supply_a]
            set sb [dict get $b candidate supply_a]
            if {$sa != $sb} {
                return [expr {$sa < $sb ? -1 : 1}]
            }
            expr {[dict get $a relative] > [dict get $b relative] ? -1 : [dict get $a relative] < [dict get $b relative]}
        }}] $kept]
    }
    dict create kept [lrange $kept 0 $keep-1] refused $refused evaluations $evaluations order $order
}

# MARGINS

namespace eval elavi::size {
    # Figure of the prediction table that sets each check's margin
    # npn13G2 of each class as the probe names them
    variable burst_classes {
        input    {t1 t2}
        load     {d1 d2}
        feedback {t3 t4}
        output   {t5 t6}
        diode    {d5 d6}
        bias     {q1 q2 dh qh ds1 ds2}
    }

    variable margin_figures {
        zt_dbohm      transimpedance
        bw_ghz        bandwidth
        in_avg_pa     noise
        gd_var_ps     group_delay
        idd_ma        supply_current
        vce_max_v     vce
        sink_margin_v sink_margin
        sens_uapp     sensitivity
    }
}

# The largest error of each figure in the comparison's table of the model
# against the schematic, widened to the plan's VCE floor. A figure with no
# line, an unparsed line or a value that is not a number stops the sizing.
proc elavi::size::margins {path} {
    if {![file readable $path]} {
        error "no prediction table at $path (make compare)"
    }
    set table {}
    set number 0
    foreach line [split [elavi::spice::read_file $path] \n] {
        incr number
        if {$line eq ""} {
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != 5} {
            error "$path line $number: not five tab-separated fields: $line"
        }
        foreach value [lrange $fields 2 end] {
            if {![elavi::spice::is_number $value]} {
                error "$path line $number: $value is not a number"
            }
        }
        lappend table $fields
    }
    widen {} $table $path
}

# Margins no smaller than those given nor than any error of the table
proc elavi::size::widen {margins table {source "the comparison"}} {
    variable margin_figures
    variable vce_floor
    variable burst_classes
    set largest [dict create]
    foreach item $table {
        lassign $item case row predicted simulated error
        if {![dict exists $largest $row] || abs($error) > [dict get $largest $row]} {
            dict set largest $row [expr {abs($error)}]
        }
    }
    set widened [dict create vcb_min_v 0.0]
    foreach {figure row} $margin_figures {
        if {![dict exists $largest $row]} {
            error "$source has no $row line"
        }
        set value [dict get $largest $row]
        if {[dict exists $margins $figure]} {
            set value [expr {max($value, [dict get $margins $figure])}]
        }
        dict set widened $figure $value
    }
    dict set widened vce_max_v [expr {max($vce_floor, [dict get $widened vce_max_v])}]

    # The spread of the model's sensitivity over ngspice's between the
    # table's lines, as a fraction of the sensitivity
    set ratios [lmap item $table {
        lassign $item case row predicted simulated error
        expr {$row eq "sensitivity" ? sqrt(1 + $error) : [continue]}
    }]
    set spread [expr {[tcl::mathfunc::max {*}$ratios] - [tcl::mathfunc::min {*}$ratios]}]
    if {[dict exists $margins sens_spread]} {
        set spread [expr {max($spread, [dict get $margins sens_spread])}]
    }
    dict set widened sens_spread $spread

    # The burst's excess over the steady probes by class of device, never
    # below none: above the higher for each class's VCE and, the largest of
    # all, for the sinks, whose drains fall as the VCE above them rises; and
    # the followers' dip under the lower for VCB
    foreach key [concat [lmap class [dict keys $burst_classes] {string cat burst_ $class}] burst_v dip_followers] {
        dict set widened $key [expr {[dict exists $margins $key] ? [dict get $margins $key] : 0.0}]
    }
    foreach item $table {
        lassign $item case row predicted simulated error
        if {![regexp {^(burst|dip)_(\S+)$} $row -> kind role]} {
            continue
        }
        set class ""
        dict for {name roles} $burst_classes {
            if {$role in $roles} {
                set class $name
            }
        }
        if {$class eq ""} {
            error "$source: $kind line of an unknown device $role"
        }
        if {$kind eq "burst"} {
            set keys [list burst_$class burst_v]
        } else {
            set keys [expr {$class in {feedback output} ? "dip_followers" : ""}]
        }
        foreach key $keys {
            dict set widened $key [expr {max([dict get $widened $key], $error)}]
        }
    }
    return $widened
}

# RECORD TEXT

# Lengths in um and currents in mA, as the reference writes them
proc elavi::size::number {value exponent} {
    if {$exponent == 0} {
        return [format %d [expr {int($value)}]]
    }
    set mantissa [format %.8g [expr {$value / pow(10, $exponent)}]]
    if {[string first e $mantissa] >= 0} {
        error "$value does not fit the record's e$exponent form"
    }
    return ${mantissa}e$exponent
}

# The record in the form of the one it came from: every line of the
# reference keeps its place and comment, with the record's value
proc elavi::size::record_text {record reference_text command} {
    set lines [list "# Written by $command; make never reads it"]
    foreach line [split [string trimright $reference_text \n] \n] {
        if {![regexp {^(dict set (\S+) (\S+)\s+)(\{[^\}]*\}|\S+)(\s+;#.*)?$} $line -> head part key value comment]} {
            lappend lines $line
            continue
        }
        if {$part ni {nx resistors replica currents} || ![dict exists $record $part $key]} {
            error "the record has no $part $key"
        }
        set wanted [dict get $record $part $key]
        set exponent [dict get {nx 0 resistors -6 replica -6 currents -3} $part]
        if {[string index $value 0] eq "\{"} {
            set text "{[join [concat {*}[lmap {name item} $wanted {list $name [number $item $exponent]}]]]}"
        } else {
            set text [number $wanted $exponent]
        }
        set field [format "%-[string length $value]s" $text]
        lappend lines [string trimright "$head$field$comment"]
    }
    return "[join $lines \n]\n"
}

# SIZING

# The front of the lists on the coarse ac grid, the choice of the objective
# held to every check again on the benches' own grid, and confirmed on the
# schematic. Every widening of a margin judges the front again from the
# figures kept for each point, and the sizing ends when the choice is the
# one last confirmed and still holds. options: objective (sensitivity or
# current), choices, replicas, pool (elavi::pool, or none to judge here),
# simulate ({*}simulate points, giving key -> the noise bench's sensitivity
# at each point's worst case) and folder (for the workers' inputs).
proc elavi::size::run {setup reference base margins {confirm {}} {options {}}} {
    variable typical
    set objective [expr {[dict exists $options objective] ? [dict get $options objective] : "sensitivity"}]
    if {$objective ni {sensitivity current}} {
        error "unknown objective $objective: current or sensitivity"
    }
    set choices [expr {[dict exists $options choices] ? [dict get $options choices] : $elavi::size::choices}]
    set replicas [expr {[dict exists $options replicas] ? [dict get $options replicas] : $elavi::size::replicas}]
    set pool [expr {[dict exists $options pool] ? [dict get $options pool] : ""}]
    if {$objective eq "sensitivity" && ![dict exists $options simulate]} {
        error "the sensitivity objective needs the noise bench"
    }
    set data [dict get $setup $typical]
    set drawn [fingers_drawn $base]
    set sides [lsort -real -unique [lmap replica $replicas {elavi::halves::side_for $data $replica}]]
    set worst [worst_case $setup $reference]

    # Every worker, and this process for the edges, takes the same inputs
    set inputs [elavi::front::inputs $setup $reference $drawn $choices $sides $worst]
    set folder [expr {[dict exists $options folder] ? [dict get $options folder] : [file join [pwd] build elavi size front]}]
    file mkdir $folder
    set path [file join $folder inputs.tcl]
    elavi::spice::write_file $path $inputs
    elavi::front::load $path
    if {$pool ne ""} {
        elavi::pool::run $pool [lrepeat [elavi::pool::size $pool] [list elavi::front::load $path]]
    }

    # SCREEN
    set sets [elavi::front::sets $choices $reference $drawn $data]
    set keys [lmap item $sets {dict get $item key}]
    set chunks {}
    for {set first 0} {$first < [llength $keys]} {incr first 40} {
        lappend chunks [list elavi::front::screen_many [lrange $keys $first $first+39]]
    }
    set screens [concat {*}[elavi::front::remote $pool $chunks]]
    set sets [lmap item $sets screen $screens {
        lassign $screen status value
        if {$status} {
            dict set item raw $value
        } else {
            dict set item screen ""
            dict set item refusal $value
        }
        set item
    }]

    # ROUNDS
    set known [dict create]
    set excluded [dict create]
    set simulated [dict create]
    set rounds {}
    set builds {}
    set confirmed ""
    set judged 0
    set evaluations 0
    set refused {}
    while 1 {
        # The screen is widened by the model's sensitivity error as the points are
        set widening [expr {1 / sqrt(1 - [dict get $margins sens_uapp])}]
        set sets [lmap item $sets {
            if {[dict exists $item raw]} {
                dict set item screen [expr {[dict get $item raw] * $widening}]
            }
            set item
        }]
        set judge [list elavi::front::judge_known $pool $margins $excluded]
        set elavi::front::known $known
        set elavi::front::counts {judged 0 evaluations 0}
        set built [elavi::front::build $sets $judge]
        set known $elavi::front::known
        incr judged [dict get $elavi::front::counts judged]
        incr evaluations [dict get $elavi::front::counts evaluations]
        lappend builds $elavi::front::counts
        set front [dict get $built front]
        progress [format "front %d: %d points, %d sets judged in full" [llength $builds] [llength $front] \
            [dict get $elavi::front::counts judged]]
        if {![llength $front]} {
            nothing_held [llength $sets] [concat $refused [dict get $built refused]]
        }
        set windowed {}
        set choice_current [elavi::front::choose $front current]
        if {$objective eq "sensitivity"} {
            set windowed [elavi::front::window_points $front [dict get $margins sens_spread]]
            set wanted [lmap point $windowed {
                expr {[dict exists $simulated [simulation_key $point]] ? [continue] : $point}
            }]
            if {[llength $wanted]} {
                set values [{*}[dict get $options simulate] $wanted]
                if {[llength $values] != [llength $wanted]} {
                    error "the noise bench gave [llength $values] figures for [llength $wanted] points"
                }
                foreach point $wanted value $values {
                    dict set simulated [simulation_key $point] $value
                }
            }
            set runs [dict create]
            foreach point $windowed {
                dict set runs [dict get $point key] [dict get $simulated [simulation_key $point]]
            }
            set choice [elavi::front::choose $windowed sensitivity $runs]
        } else {
            set choice $choice_current
        }
        set record [dict get $choice record]
        dict set record replica [dict create w [dict get $choice side] l [dict get $choice side]]

        set figures [predict $setup $record $margins]
        set missed [first_miss $figures]
        if {$missed eq "" && $confirm ne "" && $record ne $confirmed} {
            set table [{*}$confirm $setup $record $figures]
            set widened [widen $margins $table]
            lappend rounds [dict create candidate [dict get $choice candidate] side [dict get $choice side] \
                before $margins after $widened table $table]
            set confirmed $record
            set moved [lmap {figure value} $widened {
                expr {[dict exists $margins $figure] && $value == [dict get $margins $figure] ? [continue] : "$figure [format %.4g $value]"}
            }]
            progress "confirmed [describe [dict get $choice candidate]]; margins widened: [join $moved {, }]"
            if {$widened ne $margins} {
                set margins $widened
                continue
            }
        }
        if {$missed eq ""} {
            break
        }
        dict lappend excluded [dict get $choice candidate] [dict get $choice side]
        dict set known [dict get $choice key] [dict create held 0 again 1 from [dict get $choice supply_a]]
        lappend refused [dict create candidate [dict get $choice candidate] figure [lindex $missed 1] \
            case [lindex $missed 0] margin [lindex $missed 2] \
            reason "replica side [dict get $choice side] missed on the benches' grid or with its own comparison's margins"]
    }

    set edges [elavi::front::edges [dict merge [dict get $choice candidate] [dict get $choice candidate fingers]] $choices \
        [list elavi::front::probe [dict get $choice candidate] $margins]]
    set paper [dict create]
    dict for {name data} $setup {
        set point [dict get [elavi::halves::dc $data $record 0] point]
        dict set paper $name [elavi::halfcircuit::paper $point [dict get $data rows] $record]
    }
    set bound {}
    dict for {name item} $figures {
        lassign [least [dict get $item held]] figure margin ratio
        if {$bound eq "" || $ratio < [dict get $bound relative]} {
            set bound [dict create figure $figure case $name margin $margin relative $ratio]
        }
    }
    dict create choice $choice objective $objective current $choice_current front $front windowed $windowed \
        simulated $simulated bound $bound record $record predicted $figures sets [llength $sets] \
        screened [dict get $built screened] judged $judged candidates [expr {[llength $sets] * \
        [llength [dict get $choices feedback]] * [llength [dict get $choices output]]}] \
        replicas [llength $sides] evaluations $evaluations refused [concat $refused [dict get $built refused]] \
        margins $margins rounds $rounds paper $paper edges $edges worst $worst builds $builds
}

# A line on the sizing's progress, on standard error
proc elavi::size::progress {text} {
    puts stderr "elavi size: $text"
}

# The case at which the reference record's model sensitivity is worst, at
# which the front is screened
proc elavi::size::worst_case {setup reference} {
    set worst ""
    dict for {name data} $setup {
        set dc [elavi::halves::dc $data $reference 0]
        set systems [systems $data $reference $dc 1]
        set value [dict get [elavi::noise::figures [list elavi::noise::extended [dict get $systems circuit] \
            [dict get $systems differential]] 10] sens_uapp]
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list $name $value]
        }
    }
    lindex $worst 0
}

proc elavi::size::simulation_key {point} {
    list [dict get $point key] [dict get $point record] [dict get $point case]
}

# Stops the sizing, naming the refusal that came nearest to holding
proc elavi::size::nothing_held {count refused} {
    set nearest {}
    foreach item $refused {
        if {[dict exists $item margin] && ($nearest eq "" || [relative [dict get $item figure] [dict get $item margin]] \
                > [relative [dict get $nearest figure] [dict get $nearest margin]])} {
            set nearest $item
        }
    }
    if {$nearest eq ""} {
        error "no candidate of $count holds every check: each is outside the characterisation"
    }
    error [format "no candidate of %d holds every check; the nearest (%s) misses %s at %s by %.4g" \
        $count [describe [dict get $nearest candidate]] [dict get $nearest figure] \
        [dict get $nearest case] [expr {-[dict get $nearest margin]}]]
}

# The first case and figure that a prediction misses, as {case figure margin}
proc elavi::size::first_miss {figures} {
    dict for {name item} $figures {
        lassign [least [dict get $item held]] figure margin
        if {$margin < 0} {
            return [list $name $figure $margin]
        }
    }
    return {}
}

# The schematic of a record simulated at every case (a probe with no input
# and one with the input peak, the ac and noise benches, and the vce bench's
# PRBS7 burst at the input peak) against the sizing's own prediction of it
# without the parasitic budget (in figures, as predict gives them), as the
# comparison's table. The burst's rows hold, for each npn13G2, its VCE at
# the higher of the two probes and its peak in the burst.
proc elavi::size::confirm {limits cases tables reference base benches folder workers setup record figures} {
    set input_peak $elavi::halves::input_peak
    file mkdir $folder
    set netlist [file normalize [file join $folder tia.spice]]
    elavi::spice::write_file $netlist [elavi::proof::netlist $record $reference $base]
    set nodesets [list apply {{setup record name point} {
        elavi::size::nodeset [dict get [elavi::halves::dc [dict get $setup $name] $record 1] halves_peak]
    }} $setup $record]
    set runs [elavi::compare::simulate $limits $cases $netlist $record $benches $folder $workers {ac noise} \
        $input_peak [list [list vce_burst $input_peak tran]] $nodesets]
    set table {}
    foreach name $cases {
        set data [dict get $setup $name]
        set run [dict get $runs $name]
        set values [dict get $figures $name values bare]
        set dc [elavi::halves::dc $data $record 1]
        set measured [elavi::compare::measured_dc [dict get $run point] $record]
        set measured_peak [elavi::compare::measured_dc [dict get $run peak] $record]
        foreach {row predicted simulated} [list \
                transimpedance [dict get $values zt_dbohm] [dict get $run ac zt_dbohm] \
                bandwidth [dict get $values bw_ghz] [dict get $run ac bw_ghz] \
                group_delay [dict get $values gd_var_ps] [dict get $run ac gd_var_ps] \
                noise [dict get $values in_avg_pa] [dict get $run noise in_avg_pa] \
                sensitivity [dict get $values sens_uapp] [dict get $run noise sens_uapp] \
                supply_current [dict get $values idd_ma] [dict get $measured idd_ma] \
                vce [dict get $dc vce_idle_v] [dict get $measured vce_idle_v] \
                vce [dict get $dc vce_peak_v] [dict get $measured_peak vce_idle_v] \
                sink_margin [dict get $dc sink_idle_v] [dict get $measured sink_idle_v] \
                sink_margin [dict get $dc sink_peak_v] [dict get $measured_peak sink_idle_v]] {
            lappend table [list $name $row $predicted $simulated [elavi::compare::error_of $row $predicted $simulated]]
        }

        # Each device and sink node, as the comparison holds them
        foreach {label probe suffix} [list idle [dict get $run point] "" peak [dict get $run peak] _peak] {
            foreach {row predicted simulated} [elavi::compare::operating_rows [dict get $dc halves_$label] $probe $suffix] {
                lappend table [list $name $row $predicted $simulated [expr {$predicted - $simulated}]]
            }
        }

        # The burst against the steady probes, device by device: its peak
        # over the higher and its least under the lower
        dict for {device values} [dict get $run vce_burst] {
            set role [string range $device 1 end]
            lassign $values - peak least
            set idle [dict get $run point vce_$role]
            set loaded [dict get $run peak vce_$role]
            set high [expr {max($idle, $loaded)}]
            set low [expr {min($idle, $loaded)}]
            lappend table [list $name burst_$role $high $peak [expr {$peak - $high}]] \
                [list $name dip_$role $low $least [expr {$low - $least}]]
        }
    }
    return $table
}

# Every figure and margin of a record at every case, on the benches' grid
proc elavi::size::predict {setup record margins {budget both}} {
    set sides [list [dict get $record replica w]]
    set figures [dict create]
    dict for {name data} $setup {
        lassign [lindex [evaluate $data $record $sides $margins {} $budget] 0] values held
        dict set figures $name [dict create values $values held $held]
    }
    return $figures
}

# The same figures held to other margins
proc elavi::size::rejudge {figures margins} {
    variable checks
    dict for {name item} $figures {
        set values [dict get $item values]
        foreach {figure bound limit kind keys} $checks {
            set held [margin $figure [dict get $values $figure] $margins]
            if {[dict exists $values bare]} {
                set held [expr {min($held, [margin $figure [dict get $values bare $figure] $margins])}]
            }
            dict set figures $name held $figure $held
        }
    }
    return $figures
}

proc elavi::size::describe {candidate} {
    set fingers [dict get $candidate fingers]
    set diode [expr {[dict exists $candidate diode] ? ", load diode Nx [dict get $candidate diode]" : ""}]
    format "Nx %d, RF %g Ohm, fingers tail %d, feedback %d, output %d%s, %.3f mA" [dict get $candidate nx] \
        [dict get $candidate rf] [dict get $fingers tail] [dict get $fingers feedback] [dict get $fingers output] \
        $diode [expr {[dict get $candidate supply_a] * 1e3}]
}

# The point that the sensitivity objective took, or nothing when it did not run
proc elavi::size::sensitivity_choice {result} {
    expr {[dict get $result objective] eq "sensitivity" ? [dict get $result choice] : ""}
}

# REPORT

# The largest prediction and simulation over rows of a table, and the error
# of largest size among them
proc elavi::size::class_rows {table rows} {
    set predicted -Inf
    set simulated -Inf
    set worst 0.0
    foreach item $table {
        lassign $item name row model spice error
        if {$row in $rows} {
            set predicted [expr {max($predicted, $model)}]
            set simulated [expr {max($simulated, $spice)}]
            set worst [expr {abs($error) > abs($worst) ? $error : $worst}]
        }
    }
    list $predicted $simulated $worst
}

proc elavi::size::bound_text {item} {
    format "%s at %s, %.4g past its limit and the model's error" [dict get $item figure] [dict get $item case] [dict get $item margin]
}

proc elavi::size::report {result cases seconds probe_seconds} {
    variable typical
    set choice [dict get $result choice]
    set record [dict get $result record]
    set lines [list "# Sizing" ""]
    lappend lines "Choice of the [dict get $result objective] objective: [describe [dict get $choice candidate]],\
        replica side [format %.3f [expr {[dict get $record replica w] * 1e6}]] um." \
        "Bound by [bound_text [dict get $result bound]], on the benches' grid with the last margins."
    foreach {label item} [list "Least current" [dict get $result current] "Sensitivity" [sensitivity_choice $result]] {
        if {$item eq ""} {
            lappend lines "$label: not simulated, because the sizing ran on the current objective."
            continue
        }
        lappend lines [format "%s: %s, worst sensitivity %.2f uApp at %s (model, widened by its error)." $label \
            [describe [dict get $item candidate]] [dict get $item sens] [dict get $item case]]
    }

    lappend lines "" "Edges of the lists that the choice sits on:" "" "| List | Value | End | Reason |" "|---|---|---|---|"
    foreach edge [dict get $result edges] {
        lappend lines "| [dict get $edge key] | [dict get $edge value] | [dict get $edge end] | [dict get $edge reason] |"
    }
    if {![llength [dict get $result edges]]} {
        lappend lines "| none | | | |"
    }

    lappend lines "" [format "Front of supply current at %s against the worst sensitivity over every case and both models,\
        widened by the model's own error of it (%.3g of its power). Each point holds every binding row, the sink margin and\
        the checks at 400 uA at every case with their margins. The noise bench ran at the worst case on the points within\
        %.0f %% and the model's spread (%.3g) of the best." $typical [dict get $result margins sens_uapp] \
        [expr {$elavi::front::window * 100}] [dict get $result margins sens_spread]] ""
    lappend lines "| Supply mA | Nx | RF Ohm | Tail | Diode | Feedback | Output | Sensitivity uApp | Case | ngspice uApp | Least zt dBOhm | Least bw GHz | Binding figure |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach point [dict get $result front] {
        set candidate [dict get $point candidate]
        set key [simulation_key $point]
        set simulated [expr {[dict exists $result simulated $key] ? [format %.2f [dict get $result simulated $key]] : ""}]
        set zt Inf
        set bw Inf
        dict for {name item} [dict get $point cases] {
            foreach values [list [dict get $item values] [dict get $item values bare]] {
                set zt [expr {min($zt, [dict get $values zt_dbohm])}]
                set bw [expr {min($bw, [dict get $values bw_ghz])}]
            }
        }
        lappend lines [format "| %.3f | %d | %g | %d | %d | %d | %d | %.2f | %s | %s | %.2f | %.2f | %s at %s |" \
            [expr {[dict get $point supply_a] * 1e3}] [dict get $candidate nx] [dict get $candidate rf] \
            [dict get $candidate fingers tail] [dict get $candidate diode] [dict get $candidate fingers feedback] \
            [dict get $candidate fingers output] [dict get $point sens] [dict get $point case] $simulated $zt $bw \
            [dict get $point figure] [dict get $point bound_case]]
    }
    set typical_figures [dict get $result predicted $typical values]
    lappend lines "" "Margins, the model's largest error in the prediction table and in the rounds below:" ""
    lappend lines "| Figure | Margin |" "|---|---|"
    dict for {figure margin} [dict get $result margins] {
        lappend lines "| $figure | [format %.4g $margin] |"
    }

    lappend lines "" "Prediction for the choice on the benches' grid, with the parasitic budget and, after the slash, without it.\
        The least margin is the lesser of the two models'. At 400 uA, VCE(T1) must stay at 0.3 V or more and half 2\
        at the least current at which T2 is characterised or more (its margin in mA)." ""
    lappend lines "| Case | zt dBOhm | bw GHz | gd ps | noise pA/sqrt(Hz) | idd mA | VCE V | sink margin V | damping | VCE(T1) at 400 uA V | half 2 margin mA | least margin |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach name $cases {
        set values [dict get $result predicted $name values]
        lassign [least [dict get $result predicted $name held]] figure margin
        set cells [list $name]
        foreach {figure_name digits} {zt_dbohm 2 bw_ghz 2 gd_var_ps 2 in_avg_pa 2} {
            lappend cells [format "%.${digits}f / %.${digits}f" [dict get $values $figure_name] [dict get $values bare $figure_name]]
        }
        foreach {figure_name digits} {idd_ma 2 vce_max_v 3 sink_margin_v 3 zeta 3 vce_t1_peak_v 3 half2_margin_ma 3} {
            lappend cells [format %.${digits}f [dict get $values $figure_name]]
        }
        lappend cells "$figure [format %.3g $margin]"
        lappend lines "| [join $cells { | }] |"
    }

    lappend lines "" "The paper's model for the choice at T1's predicted point, Eq. 3 as two poles:" ""
    lappend lines "| Case | Ao | damping | fn GHz | f-3dB GHz | 0.786 fn GHz | Eq. 10 with Reff GHz | with RF GHz | f-3dB over Eq. 10 with RF |" \
        "|---|---|---|---|---|---|---|---|---|"
    foreach name $cases {
        set model [dict get $result paper $name]
        set exact [dict get $model f3db_hz]
        lappend lines [format "| %s | %.2f | %.3f | %.2f | %.2f | %.2f | %.1f | %.2f | %+.0f %% |" $name [dict get $model ao] \
            [dict get $model zeta] [expr {[dict get $model natural_hz] / 1e9}] [expr {$exact / 1e9}] \
            [expr {0.786 * [dict get $model natural_hz] / 1e9}] [expr {[dict get $model eq10_hz] / 1e9}] \
            [expr {[dict get $model eq10_rf_hz] / 1e9}] [expr {($exact / [dict get $model eq10_rf_hz] - 1) * 100}]]
    }

    lappend lines "" "Rounds, each a choice simulated on the schematic at every case and its errors taken into the margins:" ""
    lappend lines "| Round | Choice | Margins widened |" "|---|---|---|"
    set round 0
    foreach item [dict get $result rounds] {
        incr round
        set moved {}
        dict for {figure value} [dict get $item after] {
            if {$value != [dict get $item before $figure]} {
                lappend moved [format "%s %.4g to %.4g" $figure [dict get $item before $figure] $value]
            }
        }
        lappend lines "| $round | [describe [dict get $item candidate]] | [expr {[llength $moved] ? [join $moved {, }] : {none}}] |"
    }

    set rounds [dict get $result rounds]
    if {[llength $rounds]} {
        set table [dict get [lindex $rounds end] table]
        lappend lines "" "VCE of each class of both halves, the choice's DC model against the probe runs of its last round\
            with no input (the vce bench's operating point at ipp 0) and with 400 uA steady into in:" ""
        lappend lines "| Class | Input | Largest predicted V | Largest simulated V | Largest error V |" "|---|---|---|---|---|"
        foreach {label roles} {"T1, T2" {t1 t2} "D1, D2" {d1 d2} "T3, T4" {t3 t4} "T5, T6" {t5 t6} "D5, D6" {d5 d6}} {
            foreach {input suffix} {none "" "400 uA" _peak} {
                set rows [lmap role $roles {string cat vce_ $role $suffix}]
                lassign [class_rows $table $rows] predicted simulated worst
                lappend lines [format "| %s | %s | %.3f | %.3f | %+.4f |" $label $input $predicted $simulated $worst]
            }
        }

        lappend lines "" "The PRBS7 burst of the vce bench at 400 uApp over the higher of the two probes, by class and case, in mV.\
            The largest of each class over the cases, never below zero, widens that class's VCE check at 400 uA\
            (burst_input to burst_bias) and the largest of all the sink check at 400 uA (burst_v). The followers'\
            least VCE in the burst under the lower probe widens the VCB check (dip_followers)." ""
        set classes {"T1, T2" {t1 t2} "D1, D2" {d1 d2} "T3, T4" {t3 t4} "T5, T6" {t5 t6} "D5, D6" {d5 d6}
            "bias cell" {q1 q2 dh qh ds1 ds2}}
        lappend lines "| Case | [join [dict keys $classes] { | }] |" "|---[string repeat |--- [dict size $classes]]|"
        foreach name $cases {
            set cells [list $name]
            dict for {label roles} $classes {
                set excess -Inf
                foreach item $table {
                    lassign $item case row model spice error
                    if {$case eq $name && [string range $row 6 end] in $roles && [string match burst_* $row]} {
                        set excess [expr {max($excess, $error)}]
                    }
                }
                lappend cells [format %+.1f [expr {$excess * 1e3}]]
            }
            lappend lines "| [join $cells { | }] |"
        }
    }

    set counts [dict create]
    foreach item [dict get $result refused] {
        dict incr counts "[dict get $item figure] at [dict get $item case]"
    }
    lappend lines "" "Refusals:" ""
    lappend lines "| Figure and case | Candidates |" "|---|---|"
    foreach key [lsort [dict keys $counts]] {
        lappend lines "| $key | [dict get $counts $key] |"
    }

    set counts [lmap build [dict get $result builds] {
        format "%d sets (%d case evaluations)" [dict get $build judged] [dict get $build evaluations]
    }]
    lappend lines "" "Full judgements in each build of the front, the first under the comparison's margins and each\
        later one after a widening: [join $counts {, }]."
    set noise_runs [dict size [dict get $result simulated]]
    set runs [expr {[llength $cases] * (1 + 5 * [llength [dict get $result rounds]]) + $noise_runs}]
    set brute [expr {[dict get $result candidates] * [llength $cases] * ([dict get $result replicas] + 4)}]
    lappend lines "" [format "%d ngspice runs (one probe a case, %.1f s, in each round two probes, with no input and with the input peak, an ac run, a noise run and the vce bench's burst a case,\
        and %d noise runs on points of the front), %d sets of input Nx, RF, tail and load diode, %d of them screened with the noise model at %s and %d judged in full,\
        %d candidates with %d replica values, %d case evaluations, %.1f s in all. A brute-force grid would need %d runs (each candidate at each case:\
        ac for each replica value, noise, dc, vce and sinks), %.0f times as many." \
        $runs $probe_seconds $noise_runs [dict get $result sets] [dict get $result screened] [dict get $result worst] \
        [dict get $result judged] [dict get $result candidates] [dict get $result replicas] \
        [dict get $result evaluations] $seconds $brute [expr {double($brute) / $runs}]]
    return "[join $lines \n]\n"
}
