namespace eval elavi::front {
    variable slack 0.02         ;# the screen may read this much over the full figure
    variable batch 8            ;# sets judged at once, whatever the worker count
    variable window 0.05        ;# of the best simulated sensitivity
    variable screen_density 50  ;# ac points a decade, so the noise grid has 10
    variable floors {nx 2 tail 2 feedback 2 output 2 diode 1}
    variable set_keys {nx rf tail diode}
    variable dc_figures {
        idd_ma vce_idle_v vce_peak_input vce_peak_load vce_peak_feedback vce_peak_output vce_peak_diode
        vce_peak_bias sink_idle_v sink_peak_v vcb_min_v vce_t1_peak_v half2_margin_ma
    }

    # Figures that more follower current can only improve or leave as they
    # are, so that a refusal on one at a set's richest sinks refuses the set
    variable set_figures {
        zt_dbohm in_avg_pa zeta bw_ghz vce_t1_peak_v half2_margin_ma vce_idle_v vce_peak_input vce_peak_load
        vce_peak_feedback vce_peak_output vce_peak_diode vce_peak_bias {outside the characterisation}
    }
    variable sink_keys {feedback output}

    # The worker's copy of the sizing's inputs, and its caches
    variable state {}
    variable records
    variable evaluated
    variable order
}

# SETS

# The sets of input Nx, RF, tail and load diode, each with the supply
# current of its fewest follower sinks at the typical case
proc elavi::front::sets {choices reference drawn typical_data} {
    foreach key {nx rf tail diode feedback output} {
        if {![dict exists $choices $key] || ![llength [dict get $choices $key]]} {
            error "the lists give no $key"
        }
    }
    set feedback [tcl::mathfunc::min {*}[dict get $choices feedback]]
    set output [tcl::mathfunc::min {*}[dict get $choices output]]
    set sets {}
    foreach nx [dict get $choices nx] {
        foreach rf [dict get $choices rf] {
            foreach tail [dict get $choices tail] {
                foreach diode [dict get $choices diode] {
                    set fingers [dict create tail $tail feedback $feedback output $output]
                    set candidate [elavi::size::candidate $nx $rf $fingers $diode $reference $drawn $typical_data]
                    lappend sets [dict create key [list $nx $rf $tail $diode] least_a [dict get $candidate supply_a]]
                }
            }
        }
    }
    return $sets
}

# THE FRONT

# Sets in order of their least current, the better screen first. A set is
# judged in full only when its screen, less the slack, beats the best
# sensitivity held at no more than its least current. Sets are judged in
# batches of a fixed size, each chosen on what the batches before it held,
# so that the count does not depend on how many workers judge them. judge
# is called as {*}judge sets and returns a result for each: a dict with
# held 1, supply_a, sens and case, or held 0 and the refusal.
proc elavi::front::build {sets judge} {
    variable slack
    variable batch
    set order {}
    set screened 0
    set refused {}
    foreach item $sets {
        if {![dict exists $item screen]} {
            error "set [dict get $item key] has no screen"
        }
        if {[dict exists $item refusal]} {
            lappend refused [dict merge [dict get $item refusal] [dict create key [dict get $item key] screen 1]]
            continue
        }
        if {![string is double -strict [dict get $item screen]]} {
            error "set [dict get $item key] has a screen of [dict get $item screen]"
        }
        incr screened
        lappend order [list [dict get $item least_a] [dict get $item screen] [llength $order] $item]
    }
    set order [lmap entry [lsort -real -index 0 [lsort -real -index 1 [lsort -integer -index 2 $order]]] {lindex $entry 3}]

    set points {}
    set judged 0
    set position 0
    while {$position < [llength $order]} {
        set chosen {}
        while {$position < [llength $order] && [llength $chosen] < $batch} {
            set item [lindex $order $position]
            incr position
            set best [best_below $points [dict get $item least_a]]
            if {$best eq "" || [dict get $item screen] * (1 - $slack) < $best} {
                dict set item cap [cap_of $points [expr {[dict get $item screen] * (1 - $slack)}]]
                lappend chosen $item
            }
        }
        if {![llength $chosen]} {
            continue
        }
        set results [{*}$judge $chosen]
        if {[llength $results] != [llength $chosen]} {
            error "the judge gave [llength $results] results for [llength $chosen] sets"
        }
        incr judged [llength $chosen]
        foreach item $chosen result $results {
            if {![dict exists $result held]} {
                error "the judge's result for set [dict get $item key] says neither held nor refused"
            }
            dict set result key [dict get $item key]
            dict set result screen [dict get $item screen]
            if {[dict get $result held]} {
                foreach key {supply_a sens case} {
                    if {![dict exists $result $key]} {
                        error "the judge's result for set [dict get $item key] has no $key"
                    }
                }
                lappend points $result
            } else {
                if {[dict exists $result nearest]} {
                    set result [dict merge $result [dict get $result nearest]]
                }
                lappend refused $result
            }
        }
    }
    dict create front [pareto $points] points $points refused $refused screened $screened judged $judged \
        sets [llength $sets]
}

# The least current of the points held at no more than a sensitivity, or nothing
proc elavi::front::cap_of {points sensitivity} {
    set cap ""
    foreach point $points {
        if {[dict get $point sens] <= $sensitivity && ($cap eq "" || [dict get $point supply_a] < $cap)} {
            set cap [dict get $point supply_a]
        }
    }
    return $cap
}

# The best sensitivity of the points held at no more than a current
proc elavi::front::best_below {points current} {
    set best ""
    foreach point $points {
        if {[dict get $point supply_a] <= $current && ($best eq "" || [dict get $point sens] < $best)} {
            set best [dict get $point sens]
        }
    }
    return $best
}

# Points that no other beats in both current and sensitivity, least current
# first. Of equal currents the better sensitivity stays.
proc elavi::front::pareto {points} {
    set sorted [lsort -command [list apply {{a b} {
        set sa [dict get $a supply_a]
        set sb [dict get $b supply_a]
        if {$sa != $sb} {
            return [expr {$sa < $sb ? -1 : 1}]
        }
        expr {[dict get $a sens] < [dict get $b sens] ? -1 : [dict get $a sens] > [dict get $b sens]}
    }}] $points]
    set front {}
    set best Inf
    foreach point $sorted {
        if {[dict get $point sens] < $best} {
            lappend front $point
            set best [dict get $point sens]
        }
    }
    return $front
}

# OBJECTIVE

# Points of the front that the noise bench must run on: the best and every
# point whose sensitivity lies within the window and the model's spread of it
proc elavi::front::window_points {front spread} {
    variable window
    if {![llength $front]} {
        error "the front is empty"
    }
    set best [tcl::mathfunc::min {*}[lmap point $front {dict get $point sens}]]
    lmap point $front {
        expr {[dict get $point sens] <= $best * (1 + $window + $spread) ? $point : [continue]}
    }
}

# The choice of an objective. current takes the least current on the front.
# sensitivity takes the least current whose simulated sensitivity lies
# within the window of the best simulated, among the points simulated
# (key -> uApp).
proc elavi::front::choose {front objective {simulated {}}} {
    variable window
    if {![llength $front]} {
        error "the front is empty"
    }
    switch -- $objective {
        current {
            return [lindex $front 0]
        }
        sensitivity {
            set runs [lmap point $front {
                expr {[dict exists $simulated [dict get $point key]] ? $point : [continue]}
            }]
            if {![llength $runs]} {
                error "no point of the front was simulated"
            }
            set best [tcl::mathfunc::min {*}[lmap point $runs {dict get $simulated [dict get $point key]}]]
            foreach point $runs {
                if {[dict get $simulated [dict get $point key]] <= $best * (1 + $window)} {
                    return $point
                }
            }
        }
        default {
            error "unknown objective $objective: current or sensitivity"
        }
    }
}

# EDGES

# Every end of a list that the choice sits on, with its reason: a physical
# floor, or the check that refuses the next step past it. probe is called as
# {*}probe key value and returns the refusal of the choice with that one
# value changed, or nothing when it holds, which stops the sizing.
proc elavi::front::edges {choice choices probe} {
    variable floors
    set edges {}
    foreach key {nx rf tail diode feedback output} {
        set list [lsort -real [dict get $choices $key]]
        set value [dict get $choice $key]
        foreach end {low high} item [list [lindex $list 0] [lindex $list end]] {
            if {$value != $item} {
                continue
            }
            if {$end eq "low" && [dict exists $floors $key] && $value <= [dict get $floors $key]} {
                lappend edges [dict create key $key value $value end $end reason "physical floor"]
                continue
            }
            if {[llength $list] < 2} {
                error "the list of $key holds one value, so its step is not known"
            }
            set step [expr {$end eq "low" ? [lindex $list 1] - [lindex $list 0] : [lindex $list end] - [lindex $list end-1]}]
            set next [expr {$end eq "low" ? $value - $step : $value + $step}]
            set refusal [{*}$probe $key $next]
            if {$refusal eq ""} {
                error "the choice sits on the $end end of the $key list at $value, and the next step $next\
                    holds every check: the list is cut short"
            }
            lappend edges [dict create key $key value $value end $end next $next \
                reason "[dict get $refusal figure] at [dict get $refusal case] refuses $key $next"]
        }
    }
    return $edges
}

# WORKER SIDE

# The sizing's inputs, as the parent wrote them to a file
proc elavi::front::load {path} {
    variable state
    variable records
    variable evaluated
    set state [elavi::spice::read_file $path]
    foreach key {setup reference drawn choices sides worst} {
        if {![dict exists $state $key]} {
            error "$path holds no $key"
        }
    }
    array unset records
    array unset evaluated
    unset -nocomplain order
    return [dict size [dict get $state setup]]
}

proc elavi::front::inputs {setup reference drawn choices sides worst} {
    dict create setup $setup reference $reference drawn $drawn choices $choices sides $sides worst $worst
}

# The record of a set at its fewest sinks with RC solved, kept for the
# set's every candidate
proc elavi::front::set_record {key} {
    variable state
    variable records
    if {![info exists records($key)]} {
        lassign $key nx rf tail diode
        set choices [dict get $state choices]
        set fingers [dict create tail $tail feedback [tcl::mathfunc::min {*}[dict get $choices feedback]] \
            output [tcl::mathfunc::min {*}[dict get $choices output]]]
        set setup [dict get $state setup]
        set candidate [elavi::size::candidate $nx $rf $fingers $diode [dict get $state reference] \
            [dict get $state drawn] [dict get $setup $elavi::size::typical]]
        set records($key) [list [catch {
            elavi::size::solve_rc $setup [elavi::size::base_record $setup [dict get $state reference] $candidate 100e-15]
        } result options] $result $options]
    }
    lassign $records($key) status result options
    if {$status} {
        return -options $options $result
    }
    return $result
}

# The sensitivity of a set with the noise model alone at the worst case,
# or its refusal
proc elavi::front::screen {key} {
    variable state
    variable screen_density
    set data [dict get $state setup [dict get $state worst]]
    if {[catch {
        set record [set_record $key]
        set dc [elavi::halves::dc $data $record 0]
        set systems [elavi::size::systems $data $record $dc 1]
        dict get [elavi::noise::figures [list elavi::noise::extended [dict get $systems circuit] \
            [dict get $systems differential]] [expr {$screen_density / 5}]] sens_uapp
    } result options]} {
        return [list 0 [elavi::size::refusal $options $result [dict get $state worst]]]
    }
    list 1 $result
}

proc elavi::front::screen_many {keys} {
    lmap key $keys {screen $key}
}

# A set judged in full under margins, on the search's grid: its candidates
# in order of supply current, each held first to the DC checks at every
# case and then, the first that passes them, to every check. The richest
# sinks are held to the DC checks first, and a refusal there on a figure
# that fewer follower sinks can't mend refuses the set at once, as does a
# refusal on transimpedance, noise or damping once the DC checks pass.
# excluded holds replica sides that earlier rounds took from candidates,
# from the least supply current of the candidates still to try, and cap the
# current of a point of the front whose sensitivity the set's screen does not
# beat: the candidates from there on are dominated, and the set is judged
# again from there in a later round. The DC figures are kept while the set
# is judged.
proc elavi::front::judge {key margins {excluded {}} {from {}} {cap {}}} {
    variable state
    set ::elavi::halves::memo [dict create]
    set status [catch {judge_set $key $margins $excluded $from $cap} result options]
    unset ::elavi::halves::memo
    return -options $options $result
}

proc elavi::front::judge_set {key margins excluded from cap} {
    variable state
    variable set_figures
    variable order
    set setup [dict get $state setup]
    if {![info exists order]} {
        set order [dict keys $setup]
    }
    if {[catch {set_record $key} record options]} {
        return [dict create held 0 evaluations 0 nearest [elavi::size::refusal $options $record "its record"]]
    }
    lassign $key nx rf tail diode
    set choices [dict get $state choices]
    set candidates {}
    foreach feedback [dict get $choices feedback] {
        foreach output [dict get $choices output] {
            set fingers [dict create tail $tail feedback $feedback output $output]
            set candidate [elavi::size::candidate $nx $rf $fingers $diode [dict get $state reference] \
                [dict get $state drawn] [dict get $setup $elavi::size::typical]]
            if {$from eq "" || [dict get $candidate supply_a] >= $from} {
                lappend candidates [list [dict get $candidate supply_a] $candidate]
            }
        }
    }
    set candidates [lmap pair [lsort -real -index 0 $candidates] {lindex $pair 1}]
    if {![llength $candidates]} {
        return [dict create held 0 evaluations 0 nearest {figure "no candidate left" case none}]
    }
    set rc [dict get $record resistors rc l]
    set evaluations 0
    set refused {}

    set richest [dc_refusal [lindex $candidates end] $rc $margins evaluations]
    if {$richest ne "" && [dict get $richest figure] in $set_figures} {
        return [dict create held 0 evaluations $evaluations nearest $richest whole 1]
    }
    foreach candidate $candidates {
        if {$cap ne "" && [dict get $candidate supply_a] >= $cap} {
            return [dict create held 0 evaluations $evaluations again 1 from [dict get $candidate supply_a] \
                nearest [dict create figure "dominated" case "the front" margin 0 reason \
                    [format "a point of the front at %.3f mA holds a sensitivity its screen can't beat" [expr {$cap * 1e3}]]]]
        }
        set refusal [dc_refusal $candidate $rc $margins evaluations]
        if {$refusal ne ""} {
            lappend refused $refusal
            continue
        }
        set build [list apply {{setup reference rc margins candidate} {
            dict set candidate rc $rc
            elavi::size::record_of $setup $reference $candidate $margins 100e-15
        }} $setup [dict get $state reference] $rc $margins]
        set result [elavi::size::search $order [list $candidate] $build [dict get $state sides] \
            [list elavi::front::evaluate $margins] $excluded 1]
        set order [dict get $result order]
        incr evaluations [dict get $result evaluations]
        if {[llength [dict get $result kept]]} {
            return [dict merge [point_of [lindex [dict get $result kept] 0] $margins] [dict create evaluations $evaluations]]
        }
        set refusal [lindex [dict get $result refused] 0]
        if {$refusal eq ""} {
            continue
        }
        lappend refused $refusal
        if {[dict get $refusal figure] in {zt_dbohm in_avg_pa zeta}} {
            return [dict create held 0 evaluations $evaluations nearest $refusal whole 1]
        }
    }
    if {![llength $refused]} {
        return [dict create held 0 evaluations $evaluations nearest {figure "no replica side left" case none}]
    }
    dict create held 0 evaluations $evaluations nearest [nearest $refused]
}

# The first refusal of a candidate by its record or by a DC check at any
# case, the case that refused last tried first, or nothing
proc elavi::front::dc_refusal {candidate rc margins counter} {
    variable state
    variable order
    upvar 1 $counter evaluations
    set setup [dict get $state setup]
    dict set candidate rc $rc
    if {[catch {elavi::size::record_of $setup [dict get $state reference] $candidate $margins 100e-15} record options]} {
        return [dict merge [dict create candidate $candidate] [elavi::size::refusal $options $record "its record"]]
    }
    foreach name $order {
        incr evaluations
        if {[catch {dc_held [dict get $setup $name] $record $margins} held options]} {
            set refusal [elavi::size::refusal $options $held $name]
        } else {
            lassign [elavi::size::least $held] figure margin
            if {$margin >= 0} {
                continue
            }
            set refusal [dict create figure $figure case $name margin $margin reason "a DC check"]
        }
        set order [list $name {*}[lsearch -all -inline -not -exact $order $name]]
        return [dict merge [dict create candidate [dict remove $candidate rc]] $refusal]
    }
    return {}
}

# The margins of the DC checks of a record at a case
proc elavi::front::dc_held {data record margins} {
    variable dc_figures
    set dc [elavi::halves::dc $data $record 1]
    set held [dict create]
    foreach figure $dc_figures {
        dict set held $figure [elavi::size::margin $figure [dict get $dc $figure] $margins]
    }
    return $held
}

# One case of a record, every replica side of the search at once and kept,
# so that a later round judges it again without the model
proc elavi::front::evaluate {margins name record sides} {
    variable state
    variable evaluated
    set id [list $name $record]
    if {![info exists evaluated($id)]} {
        set all [dict get $state sides]
        set figures [lmap result [elavi::size::evaluate [dict get $state setup $name] $record $all $margins \
            $elavi::size::search_density] {lindex $result 0}]
        set evaluated($id) [dict create {*}[concat {*}[lmap side $all values $figures {list $side $values}]]]
    }
    lmap side $sides {
        set values [dict get $evaluated($id) $side]
        list $values [held_of $values $margins]
    }
}

# Every check's margin of one case's figures, the lesser of the two models'
proc elavi::front::held_of {values margins} {
    set held [dict create]
    foreach {figure bound limit kind keys} $elavi::size::checks {
        set margin [elavi::size::margin $figure [dict get $values $figure] $margins]
        if {[dict exists $values bare]} {
            set margin [expr {min($margin, [elavi::size::margin $figure [dict get $values bare $figure] $margins])}]
        }
        dict set held $figure $margin
    }
    return $held
}

# The refusal that came nearest to holding, or the first when none has a margin
proc elavi::front::nearest {refused} {
    set nearest {}
    foreach item $refused {
        if {$nearest eq ""} {
            set nearest $item
        } elseif {[dict exists $item margin] && (![dict exists $nearest margin] || \
                [elavi::size::relative [dict get $item figure] [dict get $item margin]] > \
                [elavi::size::relative [dict get $nearest figure] [dict get $nearest margin]])} {
            set nearest $item
        }
    }
    return $nearest
}

# A held candidate as a point of the front: its worst sensitivity over the
# cases and both models, widened by the model's own error of it
proc elavi::front::point_of {kept margins} {
    set worst -Inf
    set where ""
    dict for {name item} [dict get $kept cases] {
        set values [dict get $item values]
        foreach value [list [dict get $values sens_uapp] [dict get $values bare sens_uapp]] {
            if {$value > $worst} {
                set worst $value
                set where $name
            }
        }
    }
    set error [expr {[dict exists $margins sens_uapp] ? [dict get $margins sens_uapp] : 0.0}]
    if {$error >= 1} {
        error "a sensitivity error of [format %.3g $error] leaves no bound"
    }
    set candidate [dict get $kept candidate]
    dict create held 1 candidate $candidate record [dict get $kept record] side [dict get $kept side] \
        supply_a [dict get $candidate supply_a] model_sens $worst sens [expr {$worst / sqrt(1 - $error)}] \
        case $where figure [dict get $kept figure] bound_case [dict get $kept case] margin [dict get $kept margin] \
        relative [dict get $kept relative] cases [dict get $kept cases]
}

# The same point under wider margins, from its kept figures, or nothing when
# it no longer holds every check at every case
proc elavi::front::rejudge {point margins} {
    set cases [dict create]
    set worst {}
    dict for {name item} [dict get $point cases] {
        set held [held_of [dict get $item values] $margins]
        set least [elavi::size::least $held]
        if {[lindex $least 1] < 0} {
            return {}
        }
        if {$worst eq "" || [lindex $least 2] < [lindex $worst 2]} {
            set worst [list {*}$least $name]
        }
        dict set cases $name [dict create values [dict get $item values] held $held]
    }
    lassign $worst figure margin ratio where
    set kept [dict create candidate [dict get $point candidate] record [dict get $point record] \
        side [dict get $point side] figure $figure case $where margin $margin relative $ratio cases $cases]
    point_of $kept $margins
}

# PARENT SIDE

namespace eval elavi::front {
    variable known {}           ;# key -> the last result of each set judged
    variable counts {judged 0 evaluations 0}
}

# Commands run on the pool, or here without one
proc elavi::front::remote {pool commands} {
    if {$pool eq ""} {
        return [lmap command $commands {uplevel #0 $command}]
    }
    elavi::pool::map $pool $commands
}

# The judge that build calls: a set judged before keeps its result where
# that still holds under the margins, from its kept figures. A refused set
# stays refused, because margins only grow. Every other set goes to the
# workers, a point that no longer holds from its own supply current on.
proc elavi::front::judge_known {pool margins excluded sets} {
    variable known
    variable counts
    set results {}
    set commands {}
    set wanted {}
    foreach item $sets {
        set key [dict get $item key]
        set from {}
        if {[dict exists $known $key]} {
            set result [dict get $known $key]
            if {[dict get $result held]} {
                set again [rejudge $result $margins]
                set sides [expr {[dict exists $excluded [dict get $result candidate]] ? \
                    [dict get $excluded [dict get $result candidate]] : {}}]
                if {$again ne "" && [dict get $result side] ni $sides} {
                    lappend results $again
                    dict set known $key $again
                    continue
                }
                set from [dict get $result supply_a]
            } elseif {![dict exists $result again]} {
                lappend results $result
                continue
            } else {
                set from [dict get $result from]
            }
        }
        lappend results {}
        lappend wanted [expr {[llength $results] - 1}] $key
        set own [dict create]
        dict for {candidate sides} $excluded {
            if {[dict get $candidate nx] == [lindex $key 0] && [dict get $candidate rf] == [lindex $key 1] &&
                    [dict get $candidate fingers tail] == [lindex $key 2] && [dict get $candidate diode] == [lindex $key 3]} {
                dict set own $candidate $sides
            }
        }
        lappend commands [list elavi::front::judge $key $margins $own $from \
            [expr {[dict exists $item cap] ? [dict get $item cap] : ""}]]
    }
    if {[llength $commands]} {
        foreach {index key} $wanted result [remote $pool $commands] {
            lset results $index $result
            dict set known $key $result
            dict incr counts judged
            dict incr counts evaluations [dict get $result evaluations]
        }
    }
    return $results
}

# The refusal of the choice with one value changed, or nothing when that
# candidate holds every check at every case
proc elavi::front::probe {candidate margins key value} {
    variable state
    set fingers [dict get $candidate fingers]
    set nx [dict get $candidate nx]
    set rf [dict get $candidate rf]
    set diode [dict get $candidate diode]
    switch -- $key {
        nx { set nx $value }
        rf { set rf $value }
        diode { set diode $value }
        tail - feedback - output { dict set fingers $key $value }
    }
    set setup [dict get $state setup]
    set next [elavi::size::candidate $nx $rf $fingers $diode [dict get $state reference] [dict get $state drawn] \
        [dict get $setup $elavi::size::typical]]
    set build [list apply {{setup reference margins candidate} {
        elavi::size::record_of $setup $reference $candidate $margins 100e-15
    }} $setup [dict get $state reference] $margins]
    set result [elavi::size::search [dict keys $setup] [list $next] $build [dict get $state sides] \
        [list elavi::front::evaluate $margins] {} 1]
    if {[llength [dict get $result kept]]} {
        return {}
    }
    lindex [dict get $result refused] 0
}

# The noise bench on the schematic of each point at its worst case, as
# signoff runs it. Returns the sensitivity of each point in order.
proc elavi::front::noise_bench {limits reference base benches folder workers points} {
    set osdi [elavi::kit::osdi $limits]
    set names [elavi::compare::bench_names noise]
    set jobs {}
    set index 0
    foreach point $points {
        incr index
        set where [file join $folder point$index]
        file mkdir $where
        set record [dict get $point record]
        dict set record replica [dict create w [dict get $point side] l [dict get $point side]]
        set netlist [file normalize [file join $where tia.spice]]
        elavi::spice::write_file $netlist [elavi::proof::netlist $record $reference $base]
        lappend jobs [list [file join $where noise] [elavi::compare::bench_deck $limits [dict get $point case] $netlist \
            [file join $benches noise.sp] $names] -osdi $osdi -expect $names]
    }
    set options {}
    if {$workers > 0} {
        lappend options -workers $workers
    }
    lmap values [elavi::spice::run_many $jobs {*}$options] {dict get $values sens_uapp}
}
