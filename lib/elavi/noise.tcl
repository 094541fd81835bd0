namespace eval elavi::noise {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19

    # As the noise bench defines its band: dec 100 from 1 MHz to 20 GHz
    variable start_frequency 1e6
    variable band_edge 7e9
    variable wide_edge 14e9
    variable stop_frequency 20e9
    variable points_per_decade 100
    variable q_factor 7.035             ;# BER 1e-12
}

# The full differential circuit has both halves' noise against one
# transimpedance, so its input-referred power is twice the half's
proc elavi::noise::full {half} {
    expr {2.0 * $half}
}

# EXTENDED MODEL

# Input-referred density of the half circuit, A^2/Hz: every source of the
# nodal model carried to outn and divided by the transimpedance there
proc elavi::noise::extended_half {circuit system frequency} {
    set z [elavi::halfcircuit::transfers $system $frequency outn]
    lassign [dict get $z in] zr zi
    set gain [expr {$zr * $zr + $zi * $zi}]
    set total 0.0
    foreach source [dict get $circuit noise] {
        lassign $source a b density
        lassign [dict get $z $a] ar ai
        lassign [dict get $z $b] br bi
        set total [expr {$total + $density * (($ar - $br) ** 2 + ($ai - $bi) ** 2)}]
    }
    expr {$total / $gain}
}

proc elavi::noise::extended {circuit system frequency} {
    full [extended_half $circuit $system $frequency]
}

# PAPER'S EQ. 11 TO 13

# Symbols as the paper defines them: Zpi is rpi against Cpi, Ze is 1/gm, and
# Cp in the rb term is the photodiode's. values holds the terminal values of
# T1, T3 and T5 at their points (keys t1, t3, t5) and point the operating point.
proc elavi::noise::paper_half {values point frequency} {
    variable boltzmann
    variable charge
    set kt [expr {$boltzmann * ([dict get $point temp] + 273.15)}]
    set w [expr {2 * acos(-1) * $frequency}]
    set rf [dict get $point ohm_rf]
    set rc [dict get $point ohm_rc]
    set cp $elavi::halfcircuit::source_capacitance

    set t1 [dict get $values t1]
    set t3 [dict get $values t3]
    set t5 [dict get $values t5]
    set gm1 [dict get $t1 gm_s]

    # Eq. 13, T3
    set ze3 [expr {1.0 / [dict get $t3 gm_s]}]
    set ze3_rf [expr {$ze3 * $rf / ($ze3 + $rf)}]
    set zb3 [base_impedance $t3 $w]
    set vn3 [expr {2 * $charge * [dict get $point ic_t3] * $ze3_rf ** 2 \
        + 2 * $charge * [dict get $point ib_t3] * $zb3 \
        + 4 * $kt * ([dict get $t3 rb_ohm] + $rf)}]

    # Eq. 12, T5
    set ze5 [expr {1.0 / [dict get $t5 gm_s]}]
    set zb5 [base_impedance $t5 $w]
    set vn5 [expr {2 * $charge * [dict get $point ic_t5] * $ze5 ** 2 \
        + 2 * $charge * [dict get $point ib_t5] * $zb5 \
        + 4 * $kt * [dict get $t5 rb_ohm]}]

    # Eq. 11, with |1/Zpi1|^2 = 1/rpi^2 + (w Cpi)^2
    set ypi1 [expr {1.0 / [dict get $t1 rpi_ohm] ** 2 + ($w * [dict get $t1 cpi_f]) ** 2}]
    expr {4 * $kt / $rf + 4 * $kt * [dict get $t1 rb_ohm] * ($w * $cp) ** 2 \
        + 2 * $charge * [dict get $point ib_t1] \
        + $ypi1 / $gm1 ** 2 * (2 * $charge * [dict get $point ic_t1] + 4 * $kt / $rc \
            + $vn3 / $rc ** 2 + $vn5 / $rc ** 2)}
}

# |1/(s Cmu) in parallel with Zpi|^2
proc elavi::noise::base_impedance {values w} {
    set gr [expr {1.0 / [dict get $values rpi_ohm]}]
    set gi [expr {$w * ([dict get $values cpi_f] + [dict get $values cmu_f])}]
    expr {1.0 / ($gr * $gr + $gi * $gi)}
}

proc elavi::noise::paper {values point frequency} {
    full [paper_half $values $point $frequency]
}

# BAND FIGURES

proc elavi::noise::grid {{density {}}} {
    variable start_frequency
    variable stop_frequency
    variable points_per_decade
    set step_density [expr {$density eq "" ? $points_per_decade : $density}]
    set frequencies {}
    for {set k 0} {1} {incr k} {
        set frequency [expr {$start_frequency * pow(10, double($k) / $step_density)}]
        if {$frequency > $stop_frequency * 1.000001} {
            break
        }
        lappend frequencies $frequency
    }
    return $frequencies
}

# in_avg_pa and sens_uapp from a density given as a command prefix that takes
# a frequency, integrated as the noise bench does: trapezoids of the density
# on its grid, each band cut at the density interpolated at its edge
proc elavi::noise::figures {density {points {}}} {
    variable start_frequency
    variable band_edge
    variable wide_edge
    variable q_factor
    set frequencies [grid $points]
    set powers [lmap frequency $frequencies {{*}$density $frequency}]
    foreach power $powers frequency $frequencies {
        if {![elavi::spice::is_number $power] || $power <= 0} {
            error "the noise density at [format %.4g $frequency] Hz is not a positive number: $power"
        }
    }
    set band [integral $frequencies $powers $band_edge]
    set wide [integral $frequencies $powers $wide_edge]
    dict create in_avg_pa [expr {sqrt($band / ($band_edge - $start_frequency)) * 1e12}] \
        sens_uapp [expr {2 * $q_factor * sqrt($wide) * 1e6}]
}

proc elavi::noise::integral {frequencies powers edge} {
    if {[lindex $frequencies end] < $edge} {
        error "the noise grid ends below [format %g $edge] Hz"
    }
    set sum 0.0
    for {set k 1} {$k < [llength $frequencies]} {incr k} {
        set fa [lindex $frequencies $k-1]
        set fb [lindex $frequencies $k]
        set pa [lindex $powers $k-1]
        set pb [lindex $powers $k]
        if {$fb <= $edge} {
            set sum [expr {$sum + ($fb - $fa) * ($pa + $pb) / 2}]
        } elseif {$fa < $edge} {
            set pe [expr {$pa + ($pb - $pa) * ($edge - $fa) / ($fb - $fa)}]
            set sum [expr {$sum + ($edge - $fa) * ($pa + $pe) / 2}]
        }
    }
    return $sum
}
