namespace eval elavi::halfcircuit {
    variable source_capacitance 100e-15     ;# photodiode on in
    variable load_capacitance 100e-15       ;# each output
    variable reference_frequency 100e6
    variable stop_frequency 50e9
    variable points_per_decade 200          ;# as the ac bench's main band

    # Lumped parasitic budget of the plan, F
    variable budget {
        in_ground  3e-15
        in_a       0.5e-15
        in_c       0.5e-15
        in_f       0.5e-15
        f_ground   5e-15
        out_ground 10e-15
    }

    # rbx of npn13G2 in the kit's model card: Ohm at Nx 4, Nx exponent, xrb
    variable rbx_card {6.93 0.95 0.90}

    # Half 1 of tia as drawn: instance, collector, base, emitter, Nx class
    variable devices {
        t1 XT1 c1 in  tail input
        d1 XD1 a1 a1  c1   load_diode
        t3 XT3 k3 a1  f1   feedback_follower
        t5 XT5 k5 f1  outn output_follower
        d5 XD5 j5 j5  k5   output_diode
    }

    # Resistors of half 1: record key, first net, second net
    variable resistors {
        rc vcc a1
        rf f1  in
        r3 vcc k3
        r5 vcc j5
    }
}

# OPERATING POINT

# One .op of the schematic a corner, around the elements of the dc bench (its
# source, loads and no input). Probe copies of the record's resistors and
# replica give their values at the corner, so no value is taken from the netlist.
proc elavi::halfcircuit::op_deck {corner model_lines netlist record elements} {
    variable devices
    set lines [list "* tia operating point at [dict get $corner name]"]
    lappend lines {*}$model_lines
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]" \
        ".include $netlist" {*}$elements

    # PROBES
    dict for {key size} [dict get $record resistors] {
        lappend lines "Xprobe_$key p_$key 0 0 rppd w=[dict get $size w] l=[dict get $size l] m=1 b=0" \
            "Vprobe_$key p_$key 0 dc 1"
    }
    set replica [dict get $record replica]
    lappend lines "Xprobe_cr p_cr 0 cap_cmim w=[dict get $replica w] l=[dict get $replica l] m=1" \
        "Vprobe_cr p_cr 0 dc 0 ac 1"

    lappend lines ".control" "op"
    set names {}
    foreach {role instance collector base emitter class} $devices {
        set device q.xdut.[string tolower $instance].qnpn13g2
        lappend lines "let ic_$role = @$device\[ic\]" \
            "let ib_$role = @$device\[ib\]" \
            "let vce_$role = v([probe_net $collector]) - v([probe_net $emitter])"
        lappend names ic_$role ib_$role vce_$role
    }
    foreach key [dict keys [dict get $record resistors]] {
        lappend lines "let ohm_$key = -1 / i(vprobe_$key)"
        lappend names ohm_$key
    }
    lappend lines "print [join $names] > values.txt" \
        "ac lin 1 1e9 1e9" \
        "let cap_cr = -imag(i(vprobe_cr)) / (2 * pi * 1e9)" \
        "print cap_cr >> values.txt" \
        ".endc" ".end"
    return "[join $lines \n]\n"
}

# Ports keep their names in the bench, inner nets sit below the instance
proc elavi::halfcircuit::probe_net {net} {
    switch -- $net {
        in - inr - outp - outn - vcc { return $net }
        vss { return 0 }
        default { return xdut.$net }
    }
}

proc elavi::halfcircuit::op_expected {record} {
    variable devices
    set names {}
    foreach {role instance collector base emitter class} $devices {
        lappend names ic_$role ib_$role vce_$role
    }
    foreach key [dict keys [dict get $record resistors]] {
        lappend names ohm_$key
    }
    lappend names cap_cr
    return $names
}

# CHARACTERISATION LOOKUP

# Terminal values of one Nx at a collector current and VCE, linear between the
# grid's currents and between its VCE levels. A point outside the grid is an
# error of the range code, named by device (T1 at slow_125, say) when given.
proc elavi::halfcircuit::lookup {rows nx current vce {device ""}} {
    set by_vce [dict create]
    foreach row $rows {
        if {[dict get $row nx] != $nx} {
            continue
        }
        dict lappend by_vce [dict get $row vce_v] $row
    }
    if {![dict size $by_vce]} {
        named $device {error "no characterisation for Nx $nx" {} {ELAVI RANGE}}
    }
    named $device {
        lassign [levels [lsort -real [dict keys $by_vce]] $vce] low high fraction
        set at_low [along_current [dict get $by_vce $low] $nx $current]
        if {$high == $low} {
            return $at_low
        }
        blend $at_low [along_current [dict get $by_vce $high] $nx $current] $fraction
    }
}

# Runs script in the caller's frame, and puts the device's name before the
# message of a range error
proc elavi::halfcircuit::named {device script} {
    set code [catch {uplevel 1 $script} result options]
    if {$code == 1 && [dict get $options -errorcode] eq {ELAVI RANGE} && $device ne ""} {
        return -code error -errorcode {ELAVI RANGE} "$device: $result"
    }
    if {$code == 2} {
        return -code return $result
    }
    return -options $options $result
}

# A device's name for a range error: its role, Nx and case
proc elavi::halfcircuit::device_name {role nx case} {
    format "%s (Nx %d) at %s" [string toupper $role] $nx $case
}

proc elavi::halfcircuit::along_current {rows nx current} {
    set sorted [lsort -command [list apply {{a b} {
        expr {[dict get $a ic_a] < [dict get $b ic_a] ? -1 : [dict get $a ic_a] > [dict get $b ic_a]}
    }}] $rows]
    blend {*}[span $sorted $nx $current]
}

# The two VCE levels, sorted, that hold vce and the fraction between them.
# A VCE outside them is an error of the range code.
proc elavi::halfcircuit::levels {levels vce} {
    set first [lindex $levels 0]
    set last [lindex $levels end]
    if {$vce < $first * (1 - 1e-9) || $vce > $last * (1 + 1e-9)} {
        return -code error -errorcode {ELAVI RANGE} \
            [format "VCE %.4g V lies outside the characterised %g to %g V" $vce $first $last]
    }
    if {$vce <= $first} {
        return [list $first $first 0.0]
    }
    if {$vce >= $last} {
        return [list $last $last 0.0]
    }
    foreach level $levels {
        if {$level <= $vce} {
            set low $level
        } elseif {![info exists high]} {
            set high $level
        }
    }
    list $low $high [expr {($vce - $low) / ($high - $low)}]
}

# The two rows, sorted by current, that hold current and the fraction
# between them. A current off the grid is an error of its own code, which the
# sizing takes as a refusal.
proc elavi::halfcircuit::span {sorted nx current} {
    set first [dict get [lindex $sorted 0] ic_a]
    set last [dict get [lindex $sorted end] ic_a]
    if {[llength $sorted] < 2 || $current < $first * 0.999 || $current > $last * 1.001} {
        return -code error -errorcode {ELAVI RANGE} \
            [format "Nx %d at %.4g A lies outside the characterised %.4g to %.4g A" $nx $current $first $last]
    }
    for {set index 1} {$index < [llength $sorted] - 1} {incr index} {
        if {[dict get [lindex $sorted $index] ic_a] >= $current} {
            break
        }
    }
    set lower [lindex $sorted $index-1]
    set upper [lindex $sorted $index]
    set fraction [expr {($current - [dict get $lower ic_a]) / ([dict get $upper ic_a] - [dict get $lower ic_a])}]
    list $lower $upper [expr {max(0.0, min(1.0, $fraction))}]
}

proc elavi::halfcircuit::blend {low high fraction} {
    set fraction [expr {max(0.0, min(1.0, $fraction))}]
    set row [dict create]
    dict for {key value} $low {
        dict set row $key [expr {$value + ([dict get $high $key] - $value) * $fraction}]
    }
    return $row
}

# ELEMENTS

# A circuit is a dict of lists: g {a b siemens}, c {a b farad},
# gm {out_from out_to ctrl_plus ctrl_minus siemens} and noise {a b A^2/Hz}.
# Node 0 is AC ground.
proc elavi::halfcircuit::hbt {circuit name collector base emitter values current base_current temp rbx} {
    set inner ${name}_b
    set gm [dict get $values gm_s]
    set rb [dict get $values rb_ohm]
    set rpi [dict get $values rpi_ohm]
    set cpi [dict get $values cpi_f]
    set cmu [dict get $values cmu_f]
    dict lappend circuit g [list $base $inner [expr {1.0 / $rb}]] \
        [list $inner $emitter [expr {1.0 / $rpi}]]
    if {[dict get $values go_s] > 0} {
        dict lappend circuit g [list $collector $emitter [dict get $values go_s]]
    }
    dict lappend circuit c [list $inner $emitter $cpi] [list $inner $collector $cmu] \
        [list $collector 0 [named "$name at IC [format %.4g $current] A" {substrate $values}]]
    dict lappend circuit gm [list $collector $emitter $inner $emitter $gm]

    # The fitted rb and gm are what the terminals see, but the noise comes
    # from inside. The thermal noise of rbx, rbi and re acts as one voltage in
    # series with the base, put here as a current across rb. The collector's
    # shot noise is degenerated by re as the intrinsic gm is.
    set re [expr {1.0 / $gm - 1.0 / [dict get $values gm_op_s]}]
    if {$re <= 0} {
        error [format "%s: the terminal gm %.4g S is not below the intrinsic %.4g S" $name $gm [dict get $values gm_op_s]]
    }
    set resistance [expr {$rbx + [dict get $values rbi_op_ohm] + $re}]
    set kt [expr {1.380649e-23 * ($temp + 273.15)}]
    set q 1.602176634e-19
    dict lappend circuit noise [list $base $inner [expr {4 * $kt * $resistance / ($rb * $rb)}]] \
        [list $inner $emitter [expr {2 * $q * $base_current}]] \
        [list $collector $emitter [expr {2 * $q * $current * pow($gm / [dict get $values gm_op_s], 2)}]]
    return $circuit
}

# The model card's rbx at an Nx, scaled by the corner's vbic_rbx and by its
# temperature exponent xrb at the ambient temperature
proc elavi::halfcircuit::extrinsic_base {nx scale temp} {
    variable rbx_card
    lassign $rbx_card value exponent temperature_exponent
    expr {$value * pow(4.0 / $nx, $exponent) * $scale * pow(($temp + 273.15) / 300.15, $temperature_exponent)}
}

# The collector's capacitance to the substrate that makes this hybrid-pi's
# Im(y22) equal the characterised cout. Ccs from the substrate lead plus the
# hybrid-pi's own rb gm Cmu term would load the collector too much.
proc elavi::halfcircuit::substrate {values} {
    set w [expr {2 * acos(-1) * 1e9}]
    set rb [dict get $values rb_ohm]
    set ypi [list [expr {1.0 / [dict get $values rpi_ohm]}] [expr {$w * [dict get $values cpi_f]}]]
    set ymu [list 0 [expr {$w * [dict get $values cmu_f]}]]
    set gm [dict get $values gm_s]

    # Collector driven with base and emitter grounded: v at the inner base
    # from Cmu against rb and ypi, then y22 = ymu (1 - vb) + gm vb
    set total [elavi::hbt::cadd [elavi::hbt::cadd [list [expr {1.0 / $rb}] 0] $ypi] $ymu]
    set vb [elavi::hbt::cmul $ymu [elavi::hbt::cinv $total]]
    set y22 [elavi::hbt::cadd [elavi::hbt::cmul $ymu [list [expr {1 - [lindex $vb 0]}] [expr {-[lindex $vb 1]}]]] \
        [list [expr {$gm * [lindex $vb 0]}] [expr {$gm * [lindex $vb 1]}]]]
    set own [expr {[lindex $y22 1] / $w}]
    set left [expr {[dict get $values cout_f] - $own}]
    if {$left < 0} {
        return -code error -errorcode {ELAVI RANGE} [format "the hybrid-pi alone gives %.3g F at the collector,\
            above cout %.3g F, so the model does not hold there" $own [dict get $values cout_f]]
    }
    return $left
}

proc elavi::halfcircuit::resistor {circuit a b ohm temp} {
    set g [expr {1.0 / $ohm}]
    dict lappend circuit g [list $a $b $g]
    dict lappend circuit noise [list $a $b [expr {4 * 1.380649e-23 * ($temp + 273.15) * $g}]]
    return $circuit
}

proc elavi::halfcircuit::capacitor {circuit a b farad} {
    if {$farad > 0} {
        dict lappend circuit c [list $a $b $farad]
    }
    return $circuit
}

# HALF CIRCUIT

# One half of tia at one corner, vcc at AC ground. In the differential mode
# T1's emitter is on the tail, which is then AC ground. In the common mode the
# tail node carries half of the tail sink's admittance. point holds the
# operating point and probe values of op_deck. extras may give mode
# (differential or common), input_capacitance on in, tail {g c} of the whole
# tail sink, and drains {f1 c outn c}, the sinks' drain capacitance.
proc elavi::halfcircuit::circuit {point rows record {with_budget 0} {extras {}}} {
    variable devices
    variable resistors
    variable source_capacitance
    variable load_capacitance
    variable budget
    set extras [dict merge [dict create mode differential input_capacitance $source_capacitance \
        tail {g 0 c 0} drains {f1 0 outn 0}] $extras]
    set temp [dict get $point temp]
    switch -- [dict get $extras mode] {
        differential { set ground {vcc vss tail 0} }
        common { set ground {vcc vss 0} }
        default { error "mode [dict get $extras mode] is not differential or common" }
    }

    set circuit [dict create g {} c {} gm {} noise {}]
    foreach {role instance collector base emitter class} $devices {
        set nx [dict get $record nx $class]
        set current [dict get $point ic_$role]
        set values [lookup $rows $nx $current [dict get $point vce_$role] [device_name $role $nx [case_of $point]]]
        set nodes [lmap net [list $collector $base $emitter] {expr {$net in $ground ? 0 : $net}}]
        set rbx [extrinsic_base $nx [dict get $point vbic_rbx] $temp]
        set circuit [hbt $circuit $role {*}$nodes $values $current [dict get $point ib_$role] $temp $rbx]
    }
    foreach {key first second} $resistors {
        set nodes [lmap net [list $first $second] {expr {$net in $ground ? 0 : $net}}]
        set circuit [resistor $circuit {*}$nodes [dict get $point ohm_$key] $temp]
    }
    set circuit [capacitor $circuit in 0 [dict get $extras input_capacitance]]
    set circuit [capacitor $circuit outn 0 $load_capacitance]
    dict for {net farad} [dict get $extras drains] {
        set circuit [capacitor $circuit $net 0 $farad]
    }
    if {[dict get $extras mode] eq "common"} {
        set sink [dict get $extras tail]
        if {[dict get $sink g] > 0} {
            dict lappend circuit g [list tail 0 [expr {[dict get $sink g] / 2.0}]]
        }
        set circuit [capacitor $circuit tail 0 [expr {[dict get $sink c] / 2.0}]]
    }
    if {$with_budget} {
        foreach {key first second} {in_ground in 0  in_a in a1  in_c in c1  in_f in f1
                f_ground f1 0  out_ground outn 0} {
            set circuit [capacitor $circuit $first $second [dict get $budget $key]]
        }
    }
    return $circuit
}

# The case a point was taken at, where it says
proc elavi::halfcircuit::case_of {point} {
    expr {[dict exists $point case] ? [dict get $point case] : "its case"}
}

# NODAL SOLUTION

# Real G and C matrices, row-major, over every node but 0
proc elavi::halfcircuit::matrices {circuit} {
    set nodes {}
    foreach kind {g c gm noise} {
        foreach element [dict get $circuit $kind] {
            foreach node [lrange $element 0 [expr {$kind eq "gm" ? 3 : 1}]] {
                if {$node ne "0" && $node ni $nodes} {
                    lappend nodes $node
                }
            }
        }
    }
    set size [llength $nodes]
    set index [dict create 0 -1]
    foreach node $nodes {
        dict set index $node [dict size $index]
    }
    dict for {node position} $index {
        if {$node ne "0"} {
            dict set index $node [expr {$position - 1}]
        }
    }
    set g [lrepeat [expr {$size * $size}] 0.0]
    set c [lrepeat [expr {$size * $size}] 0.0]
    foreach element [dict get $circuit g] {
        lassign $element a b value
        set g [stamp $g $size [dict get $index $a] [dict get $index $b] [dict get $index $a] [dict get $index $b] $value]
    }
    foreach element [dict get $circuit c] {
        lassign $element a b value
        set c [stamp $c $size [dict get $index $a] [dict get $index $b] [dict get $index $a] [dict get $index $b] $value]
    }
    foreach element [dict get $circuit gm] {
        lassign $element from to plus minus value
        set g [stamp $g $size [dict get $index $from] [dict get $index $to] \
            [dict get $index $plus] [dict get $index $minus] $value]
    }
    return [dict create nodes $nodes index $index size $size g $g c $c]
}

# Current value * (v(plus) - v(minus)) leaving node from and entering node to
proc elavi::halfcircuit::stamp {matrix size from to plus minus value} {
    foreach {row sign} [list $from 1 $to -1] {
        if {$row < 0} {
            continue
        }
        foreach {column turn} [list $plus 1 $minus -1] {
            if {$column < 0} {
                continue
            }
            set at [expr {$row * $size + $column}]
            lset matrix $at [expr {[lindex $matrix $at] + $sign * $turn * $value}]
        }
    }
    return $matrix
}

# Solves (G + j w C)^T z = e(node): z(k) is the voltage at node for a unit
# current into node k, so one solution gives the transfer from every source
proc elavi::halfcircuit::transfers {system frequency node} {
    dict get [transfers_to $system $frequency [list $node]] $node
}

# The same for several target nodes at once, on one elimination
proc elavi::halfcircuit::transfers_to {system frequency targets} {
    set size [dict get $system size]
    set w [expr {2 * acos(-1) * $frequency}]
    set g [dict get $system g]
    set c [dict get $system c]
    set positions [lmap node $targets {dict get $system index $node}]
    set width [expr {$size + [llength $targets]}]

    # Transposed, augmented rows of real and imaginary parts
    set re {}
    set im {}
    for {set row 0} {$row < $size} {incr row} {
        set line_re {}
        set line_im {}
        for {set column 0} {$column < $size} {incr column} {
            set at [expr {$column * $size + $row}]
            lappend line_re [lindex $g $at]
            lappend line_im [expr {$w * [lindex $c $at]}]
        }
        foreach position $positions {
            lappend line_re [expr {$row == $position ? 1.0 : 0.0}]
            lappend line_im 0.0
        }
        lappend re $line_re
        lappend im $line_im
    }

    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        set largest -1
        for {set row $pivot} {$row < $size} {incr row} {
            set magnitude [expr {hypot([lindex $re $row $pivot], [lindex $im $row $pivot])}]
            if {$magnitude > $largest} {
                set largest $magnitude
                set best $row
            }
        }
        if {$largest <= 0} {
            error "the half circuit's matrix is singular at [format %.4g $frequency] Hz"
        }
        if {$best != $pivot} {
            set swap [lindex $re $pivot]
            lset re $pivot [lindex $re $best]
            lset re $best $swap
            set swap [lindex $im $pivot]
            lset im $pivot [lindex $im $best]
            lset im $best $swap
        }
        set pr [lindex $re $pivot $pivot]
        set pi [lindex $im $pivot $pivot]
        set norm [expr {$pr * $pr + $pi * $pi}]
        set top_re [lindex $re $pivot]
        set top_im [lindex $im $pivot]
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set ar [lindex $re $row $pivot]
            set ai [lindex $im $row $pivot]
            if {$ar == 0 && $ai == 0} {
                continue
            }
            set fr [expr {($ar * $pr + $ai * $pi) / $norm}]
            set fi [expr {($ai * $pr - $ar * $pi) / $norm}]
            set line_re [lindex $re $row]
            set line_im [lindex $im $row]
            for {set column $pivot} {$column < $width} {incr column} {
                set br [lindex $top_re $column]
                set bi [lindex $top_im $column]
                lset line_re $column [expr {[lindex $line_re $column] - ($fr * $br - $fi * $bi)}]
                lset line_im $column [expr {[lindex $line_im $column] - ($fr * $bi + $fi * $br)}]
            }
            lset re $row $line_re
            lset im $row $line_im
        }
    }

    set results [dict create]
    set extra $size
    foreach node $targets {
        set z_re [lrepeat $size 0.0]
        set z_im [lrepeat $size 0.0]
        for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
            set sr [lindex $re $row $extra]
            set si [lindex $im $row $extra]
            for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
                set ar [lindex $re $row $column]
                set ai [lindex $im $row $column]
                set xr [lindex $z_re $column]
                set xi [lindex $z_im $column]
                set sr [expr {$sr - ($ar * $xr - $ai * $xi)}]
                set si [expr {$si - ($ar * $xi + $ai * $xr)}]
            }
            set pr [lindex $re $row $row]
            set pi [lindex $im $row $row]
            set norm [expr {$pr * $pr + $pi * $pi}]
            lset z_re $row [expr {($sr * $pr + $si * $pi) / $norm}]
            lset z_im $row [expr {($si * $pr - $sr * $pi) / $norm}]
        }
        set result [dict create 0 {0.0 0.0}]
        foreach name [dict get $system nodes] {
            set at [dict get $system index $name]
            dict set result $name [list [lindex $z_re $at] [lindex $z_im $at]]
        }
        dict set results $node $result
        incr extra
    }
    return $results
}

# Transimpedance of the half at one frequency, signed as the differential
# output: a current into in lowers outn, and outp rises by as much
proc elavi::halfcircuit::extended_zt {system frequency} {
    set z [dict get [transfers $system $frequency outn] in]
    list [expr {-[lindex $z 0]}] [expr {-[lindex $z 1]}]
}

# BOTH HALVES

# The halves are equal but for the capacitance on their inputs: the source on
# in and the replica on inr. With the source's capacitance on both inputs of
# the differential and common-mode halves, the replica adds delta = Cr - Cs on
# inr alone, which couples the two modes:
#   ZT = -Td (1 + s delta Zc) / (1 + s delta (Zd + Zc) / 2)
# Td is the differential half's transimpedance to outn, Zd and Zc the input
# impedances of the differential and common-mode halves.
proc elavi::halfcircuit::pair_spectrum {differential common frequency} {
    set modes [transfers_to $differential $frequency {outn in}]
    list [dict get $modes outn in] [dict get $modes in in] [dict get [transfers $common $frequency in] in]
}

proc elavi::halfcircuit::pair_zt {spectrum delta frequency} {
    lassign $spectrum td zd zc
    set s [list 0.0 [expr {2 * acos(-1) * $frequency * $delta}]]
    set top [elavi::hbt::cadd {1.0 0.0} [elavi::hbt::cmul $s $zc]]
    set sum [elavi::hbt::cadd $zd $zc]
    set bottom [elavi::hbt::cadd {1.0 0.0} [elavi::hbt::cmul $s [list [expr {[lindex $sum 0] / 2}] [expr {[lindex $sum 1] / 2}]]]]
    set z [elavi::hbt::cmul $td [elavi::hbt::cmul $top [elavi::hbt::cinv $bottom]]]
    list [expr {-[lindex $z 0]}] [expr {-[lindex $z 1]}]
}

# PAPER'S MODEL

# Eq. 4 to 8 at T1's point, and the two-pole ZT(s) of Eq. 3 written as
# Ao Reff / (1 + a s + b s^2). The paper's 2 Cmu + Ccs takes T1's Cmu twice.
proc elavi::halfcircuit::paper {point rows record} {
    variable source_capacitance
    set nx [dict get $record nx input]
    set values [lookup $rows $nx [dict get $point ic_t1] [dict get $point vce_t1] [device_name t1 $nx [case_of $point]]]
    set gm [dict get $values gm_s]
    set rpi [dict get $values rpi_ohm]
    set rb [dict get $values rb_ohm]
    set cpi [dict get $values cpi_f]
    set cmu [dict get $values cmu_f]
    set ccs [dict get $values ccs_f]
    set rc [dict get $point ohm_rc]
    set rf [dict get $point ohm_rf]

    set ao [expr {$gm * $rc * $rpi / ($rb + $rpi)}]
    set reff [expr {$rpi * $rf / ($rpi * (1 + $ao) + $rf)}]
    set ct [expr {$source_capacitance + $cpi + $cmu * (1 + $ao)}]
    set tau [expr {$rc * (2 * $cmu + $ccs)}]
    set rfp [expr {$rf * $rpi / ($rf + $rpi)}]
    set a [expr {$reff * ($tau / $rfp + $ct)}]
    set b [expr {$tau * $ct * $reff}]

    set zeta [expr {$a / (2 * sqrt($b))}]
    set natural [expr {1 / (2 * acos(-1) * sqrt($b))}]
    set f3db [two_pole_f3db $a $b]
    set eq10 [expr {1.07 * $ao / (2 * acos(-1) * $reff * $ct)}]
    set eq10_rf [expr {1.07 * $ao / (2 * acos(-1) * $rf * $ct)}]

    set discriminant [expr {$a * $a - 4 * $b}]
    if {$discriminant >= 0} {
        set poles [list [list [expr {(-$a + sqrt($discriminant)) / (2 * $b)}] 0.0] \
            [list [expr {(-$a - sqrt($discriminant)) / (2 * $b)}] 0.0]]
    } else {
        set imaginary [expr {sqrt(-$discriminant) / (2 * $b)}]
        set poles [list [list [expr {-$a / (2 * $b)}] $imaginary] [list [expr {-$a / (2 * $b)}] [expr {-$imaginary}]]]
    }
    return [dict create ao $ao reff $reff ct $ct tau $tau rfp $rfp rt [expr {$ao * $reff}] \
        a $a b $b zeta $zeta natural_hz $natural f3db_hz $f3db eq10_hz $eq10 eq10_rf_hz $eq10_rf poles $poles \
        gm $gm rpi $rpi rb $rb cpi $cpi cmu $cmu ccs $ccs rc $rc rf $rf]
}

# Where |1 + a s + b s^2| reaches sqrt(2): a quadratic in w^2
proc elavi::halfcircuit::two_pole_f3db {a b} {
    set x [expr {(-($a * $a - 2 * $b) + sqrt(pow($a * $a - 2 * $b, 2) + 4 * $b * $b)) / (2 * $b * $b)}]
    expr {sqrt($x) / (2 * acos(-1))}
}

proc elavi::halfcircuit::paper_zt {model frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    set dr [expr {1 - [dict get $model b] * $w * $w}]
    set di [expr {[dict get $model a] * $w}]
    set scale [expr {[dict get $model rt] / ($dr * $dr + $di * $di)}]
    list [expr {$scale * $dr}] [expr {-$scale * $di}]
}

# FIGURES

# The ac bench's figures from a transimpedance given as a command prefix that
# takes a frequency: the in-phase part at 100 MHz, the first -3 dB point above
# it on the bench's grid to 50 GHz, interpolated in log frequency, and the
# peak-to-peak group delay over the grid points below that point
proc elavi::halfcircuit::ac_figures {transimpedance {density {}}} {
    variable reference_frequency
    variable stop_frequency
    variable points_per_decade
    set step_density [expr {$density eq "" ? $points_per_decade : $density}]
    set frequencies {}
    set magnitudes {}
    set phases {}
    set cross -1
    set last_phase 0

    # As ngspice lays out ac dec: whole steps that end exactly on the stop
    set decades [expr {log10($stop_frequency / $reference_frequency)}]
    set steps [expr {int(floor($decades * $step_density + 1e-9))}]
    for {set k 0} {$k <= $steps} {incr k} {
        set frequency [expr {$reference_frequency * pow(10, $decades * $k / $steps)}]
        lassign [{*}$transimpedance $frequency] re im
        set phase [expr {atan2($im, $re)}]
        if {$k > 0} {
            set phase [expr {$phase + 2 * acos(-1) * round(($last_phase - $phase) / (2 * acos(-1)))}]
        }
        set last_phase $phase
        lappend frequencies $frequency
        lappend magnitudes [expr {hypot($re, $im)}]
        lappend phases $phase
        if {$k == 0} {
            set inphase [expr {max($re, 1.0)}]
            set target [expr {hypot($re, $im) / sqrt(2)}]
        } elseif {$cross < 0 && [lindex $magnitudes end] < $target} {
            set cross $k
        }
        if {$cross >= 0 && $k >= $cross + 1} {
            break
        }
    }
    set figures [dict create zt_dbohm [expr {20 * log10($inphase)}]]
    if {$cross < 0} {
        dict set figures bw_ghz 0
        dict set figures gd_var_ps 0
        return $figures
    }
    set f1 [expr {log10([lindex $frequencies $cross-1])}]
    set f2 [expr {log10([lindex $frequencies $cross])}]
    set m1 [lindex $magnitudes $cross-1]
    set m2 [lindex $magnitudes $cross]
    dict set figures bw_ghz [expr {pow(10, $f1 + ($f2 - $f1) * ($m1 - $target) / ($m1 - $m2)) / 1e9}]

    set delays {}
    for {set k 0} {$k < $cross} {incr k} {
        lappend delays [expr {-[slope $frequencies $phases $k] / (2 * acos(-1))}]
    }
    dict set figures gd_var_ps [expr {([tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays]) * 1e12}]
    dict set figures delays $delays
    return $figures
}

# Derivative at point k of the parabola through k and its two neighbours, or
# the first three points at the start
proc elavi::halfcircuit::slope {xs ys k} {
    set start [expr {max(0, min($k - 1, [llength $xs] - 3))}]
    lassign [lrange $xs $start $start+2] x0 x1 x2
    lassign [lrange $ys $start $start+2] y0 y1 y2
    set x [lindex $xs $k]
    expr {$y0 * (2 * $x - $x1 - $x2) / (($x0 - $x1) * ($x0 - $x2)) \
        + $y1 * (2 * $x - $x0 - $x2) / (($x1 - $x0) * ($x1 - $x2)) \
        + $y2 * (2 * $x - $x0 - $x1) / (($x2 - $x0) * ($x2 - $x1))}
}
