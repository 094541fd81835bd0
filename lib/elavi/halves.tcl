namespace eval elavi::halves {
    variable input_peak 400e-6
    variable vce_t1_floor 0.3               ;# least VCE of T1 at the input peak, the characterisation's
    variable grid 5e-9
    variable minimum_length 0.5e-6          ;# rppd
}

# PASSIVES

proc elavi::halves::ohm {data size} {
    set key [format %g [dict get $size w]]
    if {![dict exists $data rppd $key]} {
        error "no rppd probe at width $key"
    }
    lassign [dict get $data rppd $key] offset slope
    expr {$offset + $slope * [dict get $size l]}
}

# The length on the grid that gives ohm at this case's rppd, no shorter than the kit allows
proc elavi::halves::length_for {data width target} {
    variable grid
    variable minimum_length
    lassign [dict get $data rppd [format %g $width]] offset slope
    set length [expr {($target - $offset) / $slope}]
    expr {max($minimum_length, round($length / $grid) * $grid)}
}

proc elavi::halves::farad {data size} {
    lassign [dict get $data cmim] area perimeter
    set w [dict get $size w]
    set l [dict get $size l]
    expr {$area * $w * $l + $perimeter * 2 * ($w + $l)}
}

proc elavi::halves::side_for {data target} {
    variable grid
    lassign [dict get $data cmim] area perimeter
    set side [expr {(-4 * $perimeter + sqrt(16 * $perimeter * $perimeter + 4 * $area * $target)) / (2 * $area)}]
    expr {round($side / $grid) * $grid}
}

# DC MODEL

# Terminal values of npn13G2 by Nx and VCE level, each level sorted by current
proc elavi::halves::index {rows} {
    set table [dict create]
    foreach row $rows {
        dict lappend table [dict get $row nx] $row
    }
    dict for {nx group} $table {
        set levels [dict create]
        foreach row $group {
            dict lappend levels [dict get $row vce_v] $row
        }
        set sorted [dict create]
        foreach level [lsort -real [dict keys $levels]] {
            dict set sorted $level [lsort -command [list apply {{a b} {
                expr {[dict get $a ic_a] < [dict get $b ic_a] ? -1 : [dict get $a ic_a] > [dict get $b ic_a]}
            }}] [dict get $levels $level]]
        }
        dict set table $nx $sorted
    }
    return $table
}

# VBE and DC current gain at a point, as elavi::halfcircuit::lookup blends them
proc elavi::halves::junction {table nx current vce {device ""}} {
    if {![dict exists $table $nx]} {
        elavi::halfcircuit::named $device {error "no characterisation for Nx $nx" {} {ELAVI RANGE}}
    }
    set levels [dict get $table $nx]
    elavi::halfcircuit::named $device {
        lassign [elavi::halfcircuit::levels [dict keys $levels] $vce] low high fraction
        lassign [along [dict get $levels $low] $nx $current] vbe beta
        if {$high != $low} {
            lassign [along [dict get $levels $high] $nx $current] vbe_high beta_high
            set vbe [expr {$vbe + ($vbe_high - $vbe) * $fraction}]
            set beta [expr {$beta + ($beta_high - $beta) * $fraction}]
        }
    }
    list $vbe $beta
}

# The least current and VCE at which an Nx is characterised
proc elavi::halves::floor {table nx} {
    if {![dict exists $table $nx]} {
        return -code error -errorcode {ELAVI RANGE} "no characterisation for Nx $nx"
    }
    set levels [dict get $table $nx]
    set least [tcl::mathfunc::min {*}[lmap {level rows} $levels {dict get [lindex $rows 0] ic_a}]]
    list $least [lindex [lsort -real [dict keys $levels]] 0]
}

# Stops the DC model on a named check of the input peak: figure, case, the
# figure's margin past its limit and the message
proc elavi::halves::refuse {figure case margin message} {
    return -code error -errorcode [list ELAVI CHECK $figure $margin $case] "$figure at $case: $message"
}

# The small-signal current gain gm rpi stands in for the DC one, which the
# characterisation does not record. The two differ by some 15 %, which moves
# a base current of a few uA.
proc elavi::halves::along {rows nx current} {
    lassign [elavi::halfcircuit::span $rows $nx $current] lower upper fraction
    set vbe [dict get $lower vbe_v]
    set beta [expr {[dict get $lower gm_s] * [dict get $lower rpi_ohm]}]
    list [expr {$vbe + ([dict get $upper vbe_v] - $vbe) * $fraction}] \
        [expr {$beta + ([dict get $upper gm_s] * [dict get $upper rpi_ohm] - $beta) * $fraction}]
}

# Sink currents of a record at a case: class -> A of each sink of the class
proc elavi::halves::currents {data record} {
    namespace upvar ::elavi::size sinks sinks
    set currents [dict create]
    foreach {class transistor degeneration source drain keys} $sinks {
        set values [lmap key $keys {dict get $record currents $key}]
        if {[llength [lsort -unique $values]] != 1} {
            error "the two sinks of class $class differ in current ([join $values { and }] A)"
        }
        dict set currents $class [expr {[lindex $values 0] * [dict get $data sinks $class scale]}]
    }
    return $currents
}

# One half at a case: T1's collector current and the current into its input
# set every node. Returns the node voltages and each HBT's IC, IB and VCE.
proc elavi::halves::half {data table record ohms currents ic1 input} {
    variable vce_t1_floor
    set nx [dict get $record nx]
    set vcc [dict get $data vdd]
    set case [dict get $data corner name]
    set i3 [dict get $currents feedback]
    set i5 [dict get $currents output]
    foreach role {t1 d1 t3 t5 d5} {
        set vce($role) 1.0
        set device($role) [elavi::halfcircuit::device_name $role [dict get $nx [dict get {t1 input d1 load_diode
            t3 feedback_follower t5 output_follower d5 output_diode} $role]] $case]
    }
    for {set pass 0} {$pass < 4} {incr pass} {
        lassign [junction $table [dict get $nx output_follower] $i5 $vce(t5) $device(t5)] vbe5 beta5
        set ic5 [expr {$i5 * $beta5 / (1 + $beta5)}]
        set ib5 [expr {$ic5 / $beta5}]
        lassign [junction $table [dict get $nx output_diode] $ic5 $vce(d5) $device(d5)] vd5 beta_d5
        set icd5 [expr {$ic5 * $beta_d5 / (1 + $beta_d5)}]

        # A T1 driven below the characterised VCE is refused by name, with
        # the VCE of the pass before
        if {$vce(t1) < $vce_t1_floor} {
            refuse vce_t1_peak_v $case [expr {$vce(t1) - $vce_t1_floor}] [format \
                "VCE(T1) %.3f V with %.4g A into in, below %g V" $vce(t1) $input $vce_t1_floor]
        }
        lassign [junction $table [dict get $nx input] $ic1 $vce(t1) $device(t1)] vbe1 beta1
        set ib1 [expr {$ic1 / $beta1}]
        set emitter3 [expr {$i3 + $ib5 - ($input - $ib1)}]
        if {$emitter3 <= 0} {
            return -code error -errorcode {ELAVI RANGE} \
                [format "T3 at %s is cut off: its sink's %.4g A is less than the input's %.4g A" $case $i3 $input]
        }
        lassign [junction $table [dict get $nx feedback_follower] $emitter3 $vce(t3) $device(t3)] vbe3 beta3
        set ic3 [expr {$emitter3 * $beta3 / (1 + $beta3)}]
        set ib3 [expr {$ic3 / $beta3}]
        lassign [junction $table [dict get $nx load_diode] $ic1 $vce(d1) $device(d1)] vd1 beta_d1
        set icd1 [expr {$ic1 * $beta_d1 / (1 + $beta_d1)}]

        set a [expr {$vcc - ($ic1 + $ib3) * [dict get $ohms rc]}]
        set c [expr {$a - $vd1}]
        set f [expr {$a - $vbe3}]
        set k3 [expr {$vcc - $ic3 * [dict get $ohms r3]}]
        set out [expr {$f - $vbe5}]
        set k5 [expr {$vcc - $ic5 * [dict get $ohms r5] - $vd5}]
        set base [expr {$f + ($input - $ib1) * [dict get $ohms rf]}]
        set tail [expr {$base - $vbe1}]
        array set vce [list t1 [expr {$c - $tail}] d1 $vd1 t3 [expr {$k3 - $f}] t5 [expr {$k5 - $out}] d5 $vd5]
    }
    dict create a $a c $c f $f out $out in $base tail $tail \
        ic_t1 $ic1 ib_t1 $ib1 vce_t1 $vce(t1) \
        ic_d1 $icd1 ib_d1 [expr {$ic1 - $icd1}] vce_d1 $vce(d1) \
        ic_t3 $ic3 ib_t3 $ib3 vce_t3 $vce(t3) vbe_t3 $vbe3 \
        ic_t5 $ic5 ib_t5 $ib5 vce_t5 $vce(t5) vbe_t5 $vbe5 \
        ic_d5 $icd5 ib_d5 [expr {$ic5 - $icd5}] vce_d5 $vce(d5)
}

# Both halves joined through the tail, with input into in: the split of the
# tail current that puts both emitters on one tail node. Half 2 may go down
# to the least current at which T2 is characterised, and a split that needs
# less is refused by name.
proc elavi::halves::pair {data table record ohms currents input} {
    set nx [dict get $record nx input]
    set case [dict get $data corner name]
    set tail [dict get $currents tail]
    lassign [junction $table $nx [expr {$tail / 2}] 0.85 [elavi::halfcircuit::device_name t1 $nx $case]] vbe beta
    set collector [expr {$tail * $beta / (1 + $beta)}]
    if {$input == 0} {
        set one [half $data $table $record $ohms $currents [expr {$collector / 2}] 0]
        return [list $one $one]
    }
    set least [lindex [floor $table $nx] 0]
    set top [expr {1 - $least * (1 + 1e-6) / $collector}]
    if {$top <= 0.5} {
        return -code error -errorcode {ELAVI RANGE} [format "T1 and T2 (Nx %d) at %s share %.4g A,\
            less than twice the characterised %.4g A" $nx $case $collector $least]
    }

    # Half 1 takes more than half the tail, so the root lies between an even
    # split and half 2 at its least current. A share at which the model can't
    # be evaluated (a lookup outside the characterisation, or a named check)
    # is taken as past the root, and the search bisects back from it. If the
    # root can't be reached that way, the failure nearest to it stands.
    set low 0.5
    set f_low [pair_gap $data $table $record $ohms $currents $collector $input $low]
    if {$f_low <= 0} {
        return -code error -errorcode {ELAVI RANGE} \
            "no split of the tail current joins the halves at $case with [format %.4g $input] A of input"
    }
    set high $top
    set f_high ""
    set failure ""
    set side 0
    for {set step 0} {$step < 100} {incr step} {
        if {$f_high ne ""} {
            set share [expr {($low * $f_high - $high * $f_low) / ($f_high - $f_low)}]
        } elseif {$step == 0} {
            set share $top
        } else {
            set share [expr {($low + $high) / 2}]
        }
        if {[catch {pair_gap $data $table $record $ohms $currents $collector $input $share} gap options]} {
            set code [dict get $options -errorcode]
            if {$code ne {ELAVI RANGE} && [lrange $code 0 1] ne {ELAVI CHECK}} {
                return -options $options $gap
            }
            set failure [list $options $gap]
            set high $share
            set f_high ""
            if {$high - $low < 1e-9} {
                return -options [lindex $failure 0] [lindex $failure 1]
            }
            continue
        }
        if {abs($gap) < 1e-7 || ($f_high ne "" && $high - $low < 1e-9)} {
            break
        }
        if {$gap > 0 && $share == $top} {
            refuse half2_margin_ma $case [expr {-$least * 1e3}] [format "half 2 needs less than the\
                characterised %.4g mA of T2 (Nx %d) with %.4g A into in: at %.4g mA its tail node\
                lies %.3g mV below half 1's" [expr {$least * 1e3}] $nx $input [expr {$least * 1e3}] [expr {$gap * 1e3}]]
        }

        # Illinois step once the root is bracketed: halve the end that stays, so neither end sticks
        if {$gap < 0} {
            set high $share
            set f_high $gap
            if {$side == 1} {
                set f_low [expr {$f_low / 2}]
            }
            set side 1
        } else {
            set low $share
            set f_low $gap
            if {$side == -1 && $f_high ne ""} {
                set f_high [expr {$f_high / 2}]
            }
            set side -1
        }
        if {$f_high eq "" && $high - $low < 1e-9} {
            return -options [lindex $failure 0] [lindex $failure 1]
        }
    }
    if {$step >= 100} {
        return -code error -errorcode {ELAVI RANGE} \
            "the split of the tail current at $case with [format %.4g $input] A of input does not settle"
    }
    set one [half $data $table $record $ohms $currents [expr {$collector * $share}] $input]
    set two [half $data $table $record $ohms $currents [expr {$collector * (1 - $share)}] 0]
    list $one $two
}

proc elavi::halves::pair_gap {data table record ohms currents collector input share} {
    set one [half $data $table $record $ohms $currents [expr {$collector * $share}] $input]
    set two [half $data $table $record $ohms $currents [expr {$collector * (1 - $share)}] 0]
    expr {[dict get $one tail] - [dict get $two tail]}
}

# DC figures of a record at a case: operating point of half 1 with no input
# (as op_deck gives it), supply current, largest VCE with no input and with
# the input peak, and the least sink margin over both
proc elavi::halves::dc {data record {peak 1}} {
    variable memo
    if {[info exists memo]} {
        set id [list [dict get $data corner name] $peak $record]
        if {![dict exists $memo $id]} {
            dict set memo $id [solve $data $record $peak]
        }
        return [dict get $memo $id]
    }
    solve $data $record $peak
}

# The DC figures themselves. A caller that judges many records of one set
# may keep them in memo (id -> figures) for as long as it needs.
proc elavi::halves::solve {data record peak} {
    variable input_peak
    namespace upvar ::elavi::size sinks sinks
    set table [dict get $data table]
    set ohms [dict create]
    dict for {key size} [dict get $record resistors] {
        dict set ohms $key [ohm $data $size]
    }
    set currents [currents $data $record]
    set figures [dict create]
    set idd [dict get $data bias_a]
    foreach {class transistor degeneration source drain keys} $sinks {
        set idd [expr {$idd + [dict get $currents $class] * [llength $keys]}]
    }
    dict set figures idd_ma [expr {$idd * 1e3}]

    set inputs [expr {$peak ? [list 0 $input_peak] : 0}]
    foreach input $inputs label {idle peak} {
        if {$input eq ""} {
            break
        }
        lassign [pair $data $table $record $ohms $currents $input] one two
        if {$input == 0} {
            set point [dict merge [dict filter $one key ic_* ib_* vce_*] \
                [dict create temp [dict get $data temp] vbic_rbx [dict get $data vbic_rbx] \
                cap_cr [farad $data [dict get $record replica]] case [dict get $data corner name]]]
            dict for {key value} $ohms {
                dict set point ohm_$key $value
            }
            dict set figures point $point
        }
        set largest [dict get $data bias_vce]
        foreach side [list $one $two] {
            foreach role {t1 d1 t3 t5 d5} {
                set largest [expr {max($largest, [dict get $side vce_$role])}]
            }
        }
        dict set figures vce_${label}_v $largest
        set least Inf
        foreach side [list $one $two] {
            foreach {class node} {tail tail feedback f output out} {
                set margin [expr {[dict get $side $node] - [dict get $data sinks $class floor]}]
                set least [expr {min($least, $margin)}]
            }
        }
        dict set figures sink_${label}_v $least
        dict set figures halves_$label [list $one $two]
    }
    if {$peak} {
        dict set figures sink_margin_v [expr {min([dict get $figures sink_idle_v], [dict get $figures sink_peak_v])}]
        dict set figures vce_max_v [expr {max([dict get $figures vce_idle_v], [dict get $figures vce_peak_v])}]
        set least Inf
        foreach side [dict get $figures halves_peak] {
            foreach {role device} {t3 t3 t5 t5} {
                set least [expr {min($least, [dict get $side vce_$role] - [dict get $side vbe_$role])}]
            }
        }
        dict set figures vcb_min_v $least
        lassign [dict get $figures halves_peak] one two
        foreach {class role} {input t1 load d1 feedback t3 output t5 diode d5} {
            dict set figures vce_peak_$class [expr {max([dict get $one vce_$role], [dict get $two vce_$role])}]
        }
        dict set figures vce_peak_bias [dict get $data bias_vce]
        dict set figures vce_t1_peak_v [dict get $one vce_t1]
        set least [lindex [floor $table [dict get $record nx input]] 0]
        dict set figures half2_margin_ma [expr {([dict get $two ic_t1] - $least) * 1e3}]
    }
    dict set figures ohms $ohms
    dict set figures currents $currents
    return $figures
}
