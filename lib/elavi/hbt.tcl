namespace eval elavi::hbt {
    variable nx_values {1 2 3 4 5 6 7 8 9 10}
    variable currents {0.1e-3 0.2e-3 0.5e-3 1e-3 1.5e-3 2e-3 2.5e-3 3e-3 4e-3 5e-3 6e-3 8e-3 10e-3}
    variable vce_values {0.3 0.4 0.55 0.7 0.85 1.1 1.4}
    variable reference_vce 0.85         ;# the input pair at tt_27, for the table and the hand checks
    variable saturated_vce 0.55         ;# below it, the lower cap per emitter
    variable saturated_per_nx 2e-3
    variable chunk 40                   ;# points a deck
    variable runs 0                     ;# decks of the last characterisation, halves included
    variable emitter_height 1.1         ;# the tail above vss
    variable band_frequency 1e9         ;# about 30 times the thermal pole
    variable high_frequency 10e9        ;# for rb only
    variable current_per_nx 3e-3        ;# the kit's stated range
    variable current_tolerance 0.01

    # Columns of a result file, in order, with what must hold for each
    variable columns {
        nx          count
        ic_a        positive
        vce_v       positive
        vbe_v       positive
        gm_s        positive
        rpi_ohm     positive
        rb_ohm      positive
        cpi_f       positive
        cmu_f       positive
        ccs_f       positive
        cout_f      positive
        go_s        any
        ft_hz       positive
        gm_op_s     positive
        rbi_op_ohm  positive
        cpi_op_f    positive
        cmu_op_f    positive
        ccs_op_f    positive
    }
}

# GRID

proc elavi::hbt::check_nx {nx} {
    variable nx_values
    if {![string is integer -strict $nx] || $nx < [lindex $nx_values 0] || $nx > [lindex $nx_values end]} {
        error "Nx $nx is out of range: npn13G2 takes Nx [lindex $nx_values 0] to [lindex $nx_values end]"
    }
}

# Points above 3 mA per emitter are left out, because the kit's model card is
# stated only up to there. Below 0.55 V the cap is 2 mA per emitter, because
# the wcs device cannot carry 3 mA per emitter at 0.3 V (quasi-saturation:
# ngspice finds no operating point there).
proc elavi::hbt::cap {nx vce} {
    variable current_per_nx
    variable saturated_vce
    variable saturated_per_nx
    expr {($vce < $saturated_vce ? $saturated_per_nx : $current_per_nx) * $nx}
}

proc elavi::hbt::grid {{nx_list {}} {current_list {}} {vce_list {}}} {
    variable nx_values
    variable currents
    variable vce_values
    if {$nx_list eq {}} { set nx_list $nx_values }
    if {$current_list eq {}} { set current_list $currents }
    if {$vce_list eq {}} { set vce_list $vce_values }

    set points {}
    foreach nx $nx_list {
        check_nx $nx
        foreach vce $vce_list {
            if {![string is double -strict $vce] || $vce <= 0} {
                error "VCE $vce is not a positive voltage"
            }
            foreach current $current_list {
                if {![string is double -strict $current] || $current <= 0} {
                    error "collector current $current is not a positive current"
                }
                if {$current > [cap $nx $vce] * (1 + 1e-9)} {
                    continue
                }
                lappend points [list $nx $current $vce]
            }
        }
    }
    if {![llength $points]} {
        error "no point of the grid lies within the current per emitter that the model card states"
    }
    return $points
}

# The grid in decks of at most chunk points, one VCE level a deck. At 125 C
# a deck's time grows faster than its size (about 3.5 times for twice the
# points), and one device without an operating point fails its whole deck.
proc elavi::hbt::chunks {points} {
    variable chunk
    set by_level [dict create]
    foreach point $points {
        dict lappend by_level [lindex $point 2] $point
    }
    set chunks {}
    dict for {vce group} $by_level {
        set total [llength $group]
        set count [expr {int(ceil($total / double($chunk)))}]
        set first 0
        for {set index 1} {$index <= $count} {incr index} {
            set last [expr {($total * $index + $count - 1) / $count}]
            lappend chunks [lrange $group $first $last-1]
            set first $last
        }
    }
    return $chunks
}

# What a table covers, for its header: per VCE level, the Nx and the least
# and greatest collector current
proc elavi::hbt::range_lines {rows} {
    set levels [dict create]
    foreach row $rows {
        dict lappend levels [dict get $row vce_v] $row
    }
    set lines {}
    foreach vce [lsort -real [dict keys $levels]] {
        set group [dict get $levels $vce]
        set nx [lsort -integer -unique [lmap row $group {dict get $row nx}]]
        set currents [lmap row $group {dict get $row ic_a}]
        lappend lines [format "# range at VCE %g V: Nx %d to %d, IC %.3g to %.3g mA, at most %.3g mA per emitter" \
            $vce [lindex $nx 0] [lindex $nx end] [expr {[tcl::mathfunc::min {*}$currents] * 1e3}] \
            [expr {[tcl::mathfunc::max {*}$currents] * 1e3}] [expr {[cap 1 $vce] * 1e3}]]
    }
    return $lines
}

# DECK

# The emitter current is forced and the emitter held at AC ground by 1 F, so
# the operating point needs no servo loop. A CCCS adds the base current, which
# flows through the meter Vb, to the emitter's, so the collector carries the
# grid's current exactly. The collector and substrate sources ride on the
# emitter through a unity VCVS. A collector load, when given, is fed from a
# source raised by its drop. The base meter returns to node base, ground
# unless given.
proc elavi::hbt::bias_lines {tag nx current vce base_ac collector_ac {load 0} {base 0}} {
    variable emitter_height
    set lines [list \
        "X$tag c$tag b$tag e$tag s$tag npn13G2 Nx=$nx" \
        "Vb$tag b$tag $base dc 0 ac $base_ac" \
        "Ie$tag e$tag 0 dc $current" \
        "Fb$tag e$tag 0 Vb$tag -1" \
        "Ce$tag e$tag 0 1" \
        "Er$tag r$tag 0 e$tag 0 1"]
    if {$load > 0} {
        lappend lines "R$tag c$tag x$tag $load" \
            "Vc$tag x$tag r$tag dc [expr {$vce + $current * $load}] ac $collector_ac"
    } else {
        lappend lines "Vc$tag c$tag r$tag dc $vce ac $collector_ac"
    }
    lappend lines "Vs$tag s$tag r$tag dc [expr {-$emitter_height}] ac 0"

    # Newton starts near one VBE and near the self-heating rise (the model
    # card's Rth times IC VCE). From zero, the first Newton attempt at 125 C met
    # singular matrices before ngspice turned to gmin stepping. With these
    # nodesets the warnings that remain come inside a gmin stepping that
    # completes, and VBIC's thermal node still reports a NaN on the way.
    set rise [expr {3.26e3 * pow(4.0 / $nx, 0.9) * $current * $vce}]
    lappend lines [format ".nodeset v(e%s)=-0.8 v(x%s.t)=%.3g" $tag $tag $rise]
    return $lines
}

# Each point has two copies of the device. Copy a has the base driven and gives
# y11 and y21, copy b has the collector driven and gives y12, y22 and the
# substrate lead's current.
proc elavi::hbt::device_lines {index nx current vce copy} {
    return [bias_lines $copy$index $nx $current $vce \
        [expr {$copy eq "a" ? 1 : 0}] [expr {$copy eq "b" ? 1 : 0}]]
}

proc elavi::hbt::control_lines {index} {
    set a a$index
    set device q.x$a.qnpn13g2
    set lines {}
    lappend lines \
        "let ic_$index = -i(vc$a)" \
        "let vbe_$index = -v(e$a)" \
        "let gmop_$index = @$device\[gm\]" \
        "let gx_$index = @$device\[gx\]" \
        "let cbe_$index = @$device\[cbe\]" \
        "let cbc_$index = @$device\[cbc\]" \
        "let cbcx_$index = @$device\[cbcx\]" \
        "let cbep_$index = @$device\[cbep\]" \
        "let cbcp_$index = @$device\[cbcp\]" \
        "print ic_$index vbe_$index gmop_$index gx_$index cbe_$index cbc_$index cbcx_$index cbep_$index cbcp_$index >> values.txt"
    return $lines
}

# Index 0 of each AC vector is the band frequency and index 1 the high one
proc elavi::hbt::ac_lines {index} {
    set a a$index
    set b b$index
    set names {}
    set lines {}
    foreach {name expression at} [list \
            y11 "-i(vb$a)" 0 y21 "-i(vc$a)" 0 y12 "-i(vb$b)" 0 y22 "-i(vc$b)" 0 ysc "-i(vs$b)" 0 \
            y11h "-i(vb$a)" 1] {
        lappend lines "let ${name}r_$index = real(${expression}\[$at\])" \
            "let ${name}i_$index = imag(${expression}\[$at\])"
        lappend names ${name}r_$index ${name}i_$index
    }
    lappend lines "print [join $names] >> values.txt"
    return $lines
}

proc elavi::hbt::deck {corner model_lines points} {
    variable band_frequency
    variable high_frequency
    set lines [list "* npn13G2 two-port admittances at [dict get $corner name]"]
    lappend lines {*}$model_lines
    lappend lines ".temp [dict get $corner temp]"
    set index 0
    foreach point $points {
        incr index
        lassign $point nx current vce
        lappend lines "* point $index: Nx $nx, $current A, VCE $vce V"
        lappend lines {*}[device_lines $index $nx $current $vce a]
        lappend lines {*}[device_lines $index $nx $current $vce b]
    }
    lappend lines ".control" "op"
    for {set index 1} {$index <= [llength $points]} {incr index} {
        lappend lines {*}[control_lines $index]
    }

    # One AC run holds both frequencies, because each run solves the
    # operating point again
    if {abs($high_frequency / $band_frequency - 10) > 1e-9} {
        error "the high frequency must be a decade above the band frequency"
    }
    lappend lines "ac dec 1 $band_frequency $high_frequency"
    for {set index 1} {$index <= [llength $points]} {incr index} {
        lappend lines {*}[ac_lines $index]
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Every name that the deck prints, for the runner to insist on
proc elavi::hbt::expected {count} {
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        foreach name {ic vbe gmop gx cbe cbc cbcx cbep cbcp} {
            lappend names ${name}_$index
        }
        foreach name {y11 y21 y12 y22 ysc y11h} {
            lappend names ${name}r_$index ${name}i_$index
        }
    }
    return $names
}

# COMPLEX ARITHMETIC

proc elavi::hbt::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc elavi::hbt::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc elavi::hbt::cinv {a} {
    lassign $a ar ai
    set magnitude [expr {$ar * $ar + $ai * $ai}]
    if {$magnitude == 0} {
        error "division by a zero admittance"
    }
    list [expr {$ar / $magnitude}] [expr {-$ai / $magnitude}]
}

# EXTRACTION

# The hybrid-pi with rb in series with the base is fitted to the admittances at
# the band frequency. rb comes from the real part of the input impedance at the
# high frequency, less the part that gpi and Cpi + Cmu still leave there.
proc elavi::hbt::extract {values index corner point} {
    variable band_frequency
    variable high_frequency
    variable current_tolerance
    set name [dict get $corner name]
    lassign $point nx current vce

    foreach key {ic vbe gmop gx cbe cbc cbcx cbep cbcp
            y11r y11i y21r y21i y12r y12i y22r y22i yscr ysci y11hr y11hi} {
        if {![dict exists $values ${key}_$index]} {
            error "$name: no value ${key}_$index for Nx $nx at $current A"
        }
        set $key [dict get $values ${key}_$index]
        if {![elavi::spice::is_number [set $key]]} {
            error "$name: ${key}_$index is not a number: [set $key]"
        }
    }
    if {abs($ic - $current) > $current_tolerance * $current} {
        error "$name: collector current $ic A for Nx $nx, asked for $current A"
    }

    set y11 [list $y11r $y11i]
    set y21 [list $y21r $y21i]
    set y12 [list $y12r $y12i]
    set y22 [list $y22r $y22i]
    set w [expr {2 * acos(-1) * $band_frequency}]
    set wh [expr {2 * acos(-1) * $high_frequency}]

    # rb and the intrinsic input admittance depend on each other. Each round
    # shrinks the error by about omega rb Cin, so a few rounds settle them.
    set input [lindex [cinv [list $y11hr $y11hi]] 0]
    set rb 0
    set round 0
    while 1 {
        set d [cinv [cadd {1 0} [cmul [list [expr {-$rb}] 0] $y11]]]
        set a11 [cmul $y11 $d]
        set gpi0 [lindex $a11 0]
        set ct0 [expr {[lindex $a11 1] / $w}]
        set next [expr {$input - $gpi0 / ($gpi0 * $gpi0 + $wh * $wh * $ct0 * $ct0)}]
        if {abs($next - $rb) <= 1e-9 * abs($next)} {
            break
        }
        set rb $next
        if {[incr round] >= 20} {
            error "$name: rb does not settle for Nx $nx at $current A (last $rb Ohm)"
        }
    }

    set d [cinv [cadd {1 0} [cmul [list [expr {-$rb}] 0] $y11]]]
    set a11 [cmul $y11 $d]
    set a12 [cmul $y12 $d]
    set a21 [cmul $y21 $d]
    set a22 [cadd $y22 [cmul [list $rb 0] [cmul $y12 $a21]]]

    set gm [lindex $a21 0]
    set gpi [expr {[lindex $a11 0] + [lindex $a12 0]}]
    set cpi [expr {([lindex $a11 1] + [lindex $a12 1]) / $w}]
    set cmu [expr {-[lindex $a12 1] / $w}]
    set go [expr {[lindex $a22 0] + [lindex $a12 0]}]
    set ccs [expr {-$ysci / $w}]
    set cout [expr {$y22i / $w}]

    set row [dict create nx $nx ic_a $ic vce_v $vce vbe_v $vbe gm_s $gm \
        rpi_ohm [expr {$gpi > 0 ? 1 / $gpi : -1}] rb_ohm $rb cpi_f $cpi cmu_f $cmu \
        ccs_f $ccs cout_f $cout go_s $go \
        ft_hz [expr {$cpi + $cmu > 0 ? $gm / (2 * acos(-1) * ($cpi + $cmu)) : -1}] \
        gm_op_s $gmop rbi_op_ohm [expr {$gx > 0 ? 1 / $gx : -1}] cpi_op_f $cbe \
        cmu_op_f [expr {$cbc + $cbcx + $cbep}] ccs_op_f $cbcp]
    check_row $row $name
    return $row
}

proc elavi::hbt::check_row {row name} {
    variable columns
    foreach {column rule} $columns {
        if {![dict exists $row $column]} {
            error "$name: no $column"
        }
        set value [dict get $row $column]
        if {![elavi::spice::is_number $value]} {
            error "$name: $column is not a number: $value"
        }
        set where "Nx [dict get $row nx] at [format %.4g [dict get $row ic_a]] A"
        switch -- $rule {
            count {
                check_nx $value
            }
            positive {
                if {!($value > 0)} {
                    error "$name: $column $value is not positive ($where)"
                }
            }
        }
    }
}

# FILES

proc elavi::hbt::write_rows {path corner rows} {
    variable columns
    variable band_frequency
    variable high_frequency
    set names [dict keys $columns]
    set lines [list \
        "# npn13G2 at [dict get $corner name] ([dict get $corner process], hbt [dict get $corner hbt], [dict get $corner temp] C), written by bin/elavi characterise" \
        "# terminal values fitted at [format %g $band_frequency] Hz (rb at [format %g $high_frequency] Hz); *_op_* are the intrinsic VBIC operating point" \
        "# a lookup outside the range below stops, and none is extrapolated" \
        {*}[range_lines $rows] \
        [join $names \t]]
    foreach row $rows {
        check_row $row [dict get $corner name]
        set fields {}
        foreach column $names {
            set value [dict get $row $column]
            lappend fields [expr {$column eq "nx" ? $value : [format %.6e $value]}]
        }
        lappend lines [join $fields \t]
    }

    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set handle [open $temporary w]
    puts -nonewline $handle "[join $lines \n]\n"
    close $handle
    file rename -force $temporary $path
}

proc elavi::hbt::read_rows {path} {
    variable columns
    if {![file readable $path]} {
        error "no characterisation at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set names [dict keys $columns]
    set header {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        if {$header eq {}} {
            if {$fields ne $names} {
                error "$path:$number: the header is not [join $names]"
            }
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "$path:$number: [llength $fields] fields, not [llength $names]"
        }
        set row [dict create]
        foreach column $names value $fields {
            dict set row $column $value
        }
        check_row $row "$path:$number"
        lappend rows $row
    }
    if {$header eq {}} {
        error "$path: no header"
    }
    if {![llength $rows]} {
        error "$path: no rows"
    }
    return $rows
}

# CHARACTERISE

proc elavi::hbt::characterise {limits corner_names folder {points {}} {workers 0}} {
    if {$points eq {}} {
        set points [grid]
    }
    set corners [lmap name $corner_names {elavi::kit::corner $limits $name}]
    set models [dict create]
    set pieces {}
    foreach corner $corners {
        set name [dict get $corner name]
        dict set models $name [elavi::kit::model_lines $limits $name]
        set number 0
        foreach chunk [chunks $points] {
            lappend pieces [list $name [incr number] $chunk]
        }
    }
    set options {}
    if {$workers > 0} {
        lappend options -workers $workers
    }

    # A deck that fails, in ngspice or in its extraction, runs again as two
    # halves, down to one point, because one device that finds no operating
    # point fails the deck it shares. A single point that fails stops the run,
    # and so do failures in more than a tenth of a round's decks (at least
    # four), which no device's operating point explains.
    variable runs
    set runs 0
    set found [dict create]
    while {[llength $pieces]} {
        incr runs [llength $pieces]
        set jobs [lmap piece $pieces {
            lassign $piece name label chunk
            set corner [elavi::kit::corner $limits $name]
            list [file join $folder run $name $label] [deck $corner [dict get $models $name] $chunk] \
                -osdi [elavi::kit::osdi $limits] -expect [expected [llength $chunk]]
        }]
        set again {}
        set failures {}
        set messages {}
        foreach piece $pieces outcome [elavi::spice::run_each $jobs {*}$options] {
            lassign $piece name label chunk
            lassign $outcome status values
            set corner [lindex $corners [lsearch -exact $corner_names $name]]
            if {!$status} {
                set status [catch {
                    set rows {}
                    set index 0
                    foreach point $chunk {
                        lappend rows [extract $values [incr index] $corner $point]
                    }
                } values]
            }
            if {$status} {
                lappend messages $values
            }
            if {!$status} {
                foreach point $chunk row $rows {
                    dict set found $name $point $row
                }
            } elseif {[llength $chunk] == 1} {
                lappend failures $values
            } else {
                set half [expr {[llength $chunk] / 2}]
                lappend again [list $name $label.1 [lrange $chunk 0 $half-1]] \
                    [list $name $label.2 [lrange $chunk $half end]]
            }
        }
        set failed [expr {[llength $failures] + [llength $again] / 2}]
        if {$failed > max(4, [llength $pieces] / 10)} {
            error "$failed of [llength $pieces] decks of the characterisation failed at once:\n[join [lrange $messages 0 2] \n]"
        }
        if {[llength $failures]} {
            error "[llength $failures] points of the characterisation have no operating point alone:\n[join $failures \n]"
        }
        set pieces $again
    }

    # Every corner is extracted before any file is written
    set files {}
    foreach corner $corners {
        set name [dict get $corner name]
        set path [file join $folder npn13G2 $name.tsv]
        write_rows $path $corner [lmap point $points {dict get $found $name $point}]
        lappend files $path
    }
    return $files
}

# Rows of one Nx nearest to a current, for tables and checks
proc elavi::hbt::row_at {rows nx current vce} {
    set best {}
    foreach row $rows {
        if {[dict get $row nx] != $nx || abs([dict get $row vce_v] - $vce) > 1e-6} {
            continue
        }
        set distance [expr {abs([dict get $row ic_a] - $current)}]
        if {$best eq {} || $distance < $best_distance} {
            set best $row
            set best_distance $distance
        }
    }
    if {$best eq {}} {
        error "no row for Nx $nx at VCE $vce V"
    }
    return $best
}

# True when value lies within tolerance (a fraction) of reference
proc elavi::hbt::agrees {value reference tolerance} {
    if {![elavi::spice::is_number $value] || ![elavi::spice::is_number $reference] || $reference == 0} {
        error "cannot compare $value with $reference"
    }
    expr {abs($value / $reference - 1) <= $tolerance}
}
