package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
lappend auto_path [file join $root lib]
package require elavi

# STUB FRONT

# A set as the screen leaves it: key, least current in mA and screen in uApp
proc set_of {key least screen} {
    dict create key $key least_a [expr {$least * 1e-3}] screen $screen
}

# The stub judge holds each set with the figures given by key: supply in
# mA, sensitivity in uApp; a key with no figures is refused at slow_125
proc stub_judge {figures sets} {
    lmap item $sets {
        set key [dict get $item key]
        lappend ::judged $key
        if {[dict exists $figures $key]} {
            lassign [dict get $figures $key] supply sens
            dict create held 1 supply_a [expr {$supply * 1e-3}] sens $sens case slow_125
        } else {
            dict create held 0 figure gd_var_ps case slow_125 margin -0.5
        }
    }
}

proc front_of {sets figures} {
    set ::judged {}
    elavi::front::build $sets [list stub_judge $figures]
}

proc keys {points} {
    lmap point $points {dict get $point key}
}

test front-least-current {the current objective takes the least current on the front} -body {
    set built [front_of [list [set_of a 4 20] [set_of b 5 18] [set_of c 6 17]] {a {4.2 20.5} b {5.3 18.4} c {6.1 17.2}}]
    list [keys [dict get $built front]] [dict get [elavi::front::choose [dict get $built front] current] key]
} -result {{a b c} a}

test front-tie-order {of equal currents the better sensitivity stays, in either order} -body {
    set one [front_of [list [set_of a 4 19] [set_of b 4 19.5]] {a {4.5 19.8} b {4.5 19.2}}]
    set two [front_of [list [set_of b 4 19.5] [set_of a 4 19]] {a {4.5 19.8} b {4.5 19.2}}]
    list [keys [dict get $one front]] [keys [dict get $two front]]
} -result {b b}

# The three fit one batch, so all are judged
test front-flat {a flat front keeps its least current alone} -body {
    set built [front_of [list [set_of a 4 19] [set_of b 5 19] [set_of c 6 19]] {a {4.2 19.0} b {5.2 19.0} c {6.2 19.0}}]
    list [keys [dict get $built front]] [dict get $built judged] $::judged
} -result {a 3 {a b c}}

test front-empty {no set held leaves an empty front, and the sizing names the nearest refusal} -body {
    set built [front_of [list [set_of a 4 19] [set_of b 5 18]] {}]
    set front [dict get $built front]
    set refused [lmap item [dict get $built refused] {
        dict create candidate {nx 4 rf 700 fingers {tail 8 feedback 3 output 3} supply_a 4e-3} \
            figure [dict get $item figure] case [dict get $item case] margin [dict get $item margin]
    }]
    list [llength $front] [catch {elavi::size::nothing_held 2 $refused} message] $message
} -match glob -result {0 1 {no candidate of 2 holds every check; the nearest (*) misses gd_var_ps at slow_125 by 0.5}}

test front-screen-refused {a set refused by its screen is never judged} -body {
    set sets [list [set_of a 4 19] [dict create key b least_a 5e-3 screen "" refusal {figure "outside the characterisation" case slow_125}]]
    set built [front_of $sets {a {4.2 19.0} b {5.2 18.0}}]
    list $::judged [dict get $built screened] [llength [dict get $built refused]]
} -result {a 1 1}

test front-screen-garbled {a screen that is not a number stops the front} -body {
    front_of [list [dict create key a least_a 4e-3 screen fast]] {}
} -returnCodes error -result {set a has a screen of fast}

test front-judge-short {a judge that answers fewer sets than asked stops the front} -body {
    elavi::front::build [list [set_of a 4 19] [set_of b 5 18]] [list apply {{sets} {list [dict create held 0]}}]
} -returnCodes error -result {the judge gave 1 results for 2 sets}

test front-judge-garbled {a result that says neither held nor refused stops the front} -body {
    elavi::front::build [list [set_of a 4 19]] [list apply {{sets} {list [dict create supply_a 1]}}]
} -returnCodes error -result {the judge's result for set a says neither held nor refused}

# A hundred sets in ten currents, each held at its least current and its
# screen: the screen improves with current up to 6 mA and is flat above,
# as the sensitivity of the block flattens. Of the 100 sets 37 are judged.
test front-screen-count {a front of 100 sets is built with at most 50 judged in full} -body {
    set sets {}
    set figures {}
    for {set level 0} {$level < 10} {incr level} {
        for {set item 0} {$item < 10} {incr item} {
            set screen [expr {max(17.0, 20.0 - 1.0 * $level) + 0.2 * $item}]
            lappend sets [set_of s$level.$item [expr {4 + $level}] $screen]
            dict set figures s$level.$item [list [expr {4 + $level}] $screen]
        }
    }
    set built [front_of $sets $figures]
    list [dict get $built judged] [expr {[dict get $built judged] <= 50}] [keys [dict get $built front]]
} -result {37 1 {s0.0 s1.0 s2.0 s3.0}}

test front-screen-skip {a set whose screen does not beat the best held below its least current is not judged} -body {
    front_of [list [set_of a 4 19] [set_of b 5 19.8] [set_of c 6 18]] {a {4.2 19.0} b {5.2 19.5} c {6.2 18.2}}
    set ::judged
} -result {a b c}

# The judge is told the least current of a point held at a sensitivity
# that the set's screen, less the slack, does not beat
test front-cap {a set is judged with the current from which its candidates are dominated} -body {
    set ::caps {}
    set judge [list apply {{sets} {
        lmap item $sets {
            lappend ::caps [expr {[dict get $item cap] eq "" ? "none" : [format %.1f [expr {[dict get $item cap] * 1e3}]]}]
            set key [dict get $item key]
            set figures {a {4.0 19.0} b {6.0 18.0}}
            if {[dict exists $figures $key]} {
                lassign [dict get $figures $key] supply sens
                dict create held 1 supply_a [expr {$supply * 1e-3}] sens $sens case slow_125
            } else {
                dict create held 0 figure gd_var_ps case slow_125 margin -0.5
            }
        }
    }}]
    elavi::front::build [list [set_of a 4 19] [set_of b 5 18]] $judge
    set one $::caps
    set ::caps {}
    set fillers [lmap name {c d e f g h} {set_of $name 5.2 18.4}]
    elavi::front::build [list [set_of a 4 19] [set_of b 5 18] {*}$fillers [set_of x 5.5 18.6]] $judge
    list $one $::caps
} -result {{none none} {none none none none none none none none 6.0}}

# OBJECTIVE

set front [list [dict create key a supply_a 4e-3 sens 20.0] [dict create key b supply_a 5e-3 sens 19.0] \
    [dict create key c supply_a 6e-3 sens 18.0] [dict create key d supply_a 7e-3 sens 17.5]]

test window-spread {the noise bench runs on every point within 5 % and the spread of the best} -body {
    list [keys [elavi::front::window_points $front 0.0]] [keys [elavi::front::window_points $front 0.06]] \
        [keys [elavi::front::window_points $front 0.1]]
} -result {{c d} {b c d} {a b c d}}

test choose-five {the least current within 5 % of the best simulated: 18.35 is in, 18.40 is out} -body {
    list [dict get [elavi::front::choose $front sensitivity {b 18.40 c 18.35 d 17.5}] key] \
        [dict get [elavi::front::choose $front sensitivity {b 18.36 c 18.40 d 17.5}] key]
} -result {c b}

test choose-simulated-order {the choice follows the simulation where its order differs from the model's} -body {
    dict get [elavi::front::choose $front sensitivity {b 19.1 c 21.0 d 20.5}] key
} -result b

test choose-unsimulated {points that were not simulated are not chosen} -body {
    dict get [elavi::front::choose $front sensitivity {c 18.2 d 17.5}] key
} -result c

test choose-none {a sensitivity choice with no simulated point stops} -body {
    elavi::front::choose $front sensitivity {}
} -returnCodes error -result {no point of the front was simulated}

test choose-unknown {an unknown objective stops with its name} -body {
    elavi::front::choose $front power
} -returnCodes error -result {unknown objective power: current or sensitivity}

test run-unknown {the sizing refuses an unknown objective before any work} -body {
    elavi::size::run {} {} {} {} {} {objective area}
} -returnCodes error -result {unknown objective area: current or sensitivity}

# EDGES

set choices {nx {2 4 6} rf {600 650 700} tail {2 4 6} diode {1 2} feedback {2 3} output {2 3}}

proc stub_probe {refusals key value} {
    lappend ::probed $key=$value
    if {[dict exists $refusals $key]} {
        return [dict create figure [dict get $refusals $key] case slow_125]
    }
    return {}
}

test edges-floor {the low ends of Nx, tail, diode and sinks are physical floors, and no probe runs} -body {
    set ::probed {}
    set edges [elavi::front::edges {nx 2 rf 650 tail 2 diode 1 feedback 2 output 2} $choices [list stub_probe {}]]
    list [lmap edge $edges {string cat [dict get $edge key] " " [dict get $edge reason]}] $::probed
} -result [list {{nx physical floor} {tail physical floor} {diode physical floor} {feedback physical floor} {output physical floor}} {}]

test edges-best-end {a choice at the top of the RF list names the check that refuses the next step} -body {
    set ::probed {}
    set edges [elavi::front::edges {nx 4 rf 700 tail 4 diode 2 feedback 3 output 3} $choices \
        [list stub_probe {rf vce_peak_feedback feedback sink_peak_v output bw_ghz diode zt_dbohm}]]
    list [lmap edge $edges {dict get $edge reason}] $::probed
} -result [list {{vce_peak_feedback at slow_125 refuses rf 750} {zt_dbohm at slow_125 refuses diode 3} {sink_peak_v at slow_125 refuses feedback 4} {bw_ghz at slow_125 refuses output 4}} {rf=750 diode=3 feedback=4 output=4}]

test edges-low-rf {the low end of RF is no floor: the step below is probed} -body {
    set ::probed {}
    set edges [elavi::front::edges {nx 4 rf 600 tail 4 diode 2 feedback 3 output 3} $choices \
        [list stub_probe {rf zt_dbohm feedback sink_peak_v output bw_ghz diode zt_dbohm}]]
    list [dict get [lindex $edges 0] reason] [lindex $::probed 0]
} -result {{zt_dbohm at slow_125 refuses rf 550} rf=550}

test edges-no-reason {a choice on an edge whose next step holds fails the sizing} -body {
    elavi::front::edges {nx 6 rf 650 tail 4 diode 2 feedback 2 output 2} $choices [list stub_probe {}]
} -returnCodes error -result {the choice sits on the high end of the nx list at 6, and the next step 8 holds every check: the list is cut short}

# REJUDGE

# A point with one case of kept figures: every check 0.1 past its limit in
# the safe sense, both models alike
proc kept_point {} {
    set values [dict create]
    foreach {figure bound limit kind keys} $elavi::size::checks {
        dict set values $figure [expr {$bound eq "min" ? $limit + 0.1 : $limit - 0.1}]
    }
    dict set values sens_uapp 18.0
    dict set values bare [dict merge $values {sens_uapp 18.5}]
    dict create held 1 candidate {nx 4 rf 700 diode 2 fingers {tail 8 feedback 3 output 3} supply_a 4e-3} \
        record {} side 8.1e-6 supply_a 4e-3 sens 18.5 case tt_27 \
        cases [dict create tt_27 [dict create values $values held {}]]
}

test rejudge-held {a point judged again under small margins keeps its figures and takes the worse model} -body {
    set point [elavi::front::rejudge [kept_point] {gd_var_ps 0.05}]
    list [dict get $point held] [dict get $point model_sens] [dict get $point case] [dict get $point figure]
} -result {1 18.5 tt_27 zt_dbohm}

test rejudge-widened {a widening past a point's margin drops it} -body {
    elavi::front::rejudge [kept_point] {gd_var_ps 0.15}
} -result {}

test rejudge-sensitivity {the model's sensitivity error widens the point's figure as a power} -body {
    format %.4f [dict get [elavi::front::rejudge [kept_point] {sens_uapp 0.19}] sens]
} -result 20.5556

# A widening that removes the front's best: the judge keeps the other
# points from their figures, judges the dropped one again, and the choice moves
test widening-moves {a widening that removes the best point moves the sensitivity choice} -setup {
    rename elavi::front::judge judge_saved
    proc elavi::front::judge {key margins excluded from {cap {}}} {
        lappend ::judged $key
        dict create held 0 evaluations 1 nearest {figure gd_var_ps case slow_m40 margin -0.01}
    }
} -body {
    set ::judged {}
    set low [dict merge [kept_point] {key low supply_a 4e-3}]
    set best [kept_point]
    dict set best key best
    dict set best supply_a 5e-3
    dict set best cases tt_27 values gd_var_ps 9.95
    dict set best cases tt_27 values bare gd_var_ps 9.95
    dict set best cases tt_27 values sens_uapp 16.0
    dict set best cases tt_27 values bare sens_uapp 16.0
    set sets [list [set_of low 4 18] [set_of best 5 16]]
    set before {}
    foreach margins {{} {gd_var_ps 0.1}} {
        set elavi::front::known [dict create low $low best $best]
        set elavi::front::counts {judged 0 evaluations 0}
        set built [elavi::front::build $sets [list elavi::front::judge_known "" $margins {}]]
        set runs [dict create]
        foreach point [dict get $built front] {
            dict set runs [dict get $point key] [dict get $point sens]
        }
        lappend before [dict get [elavi::front::choose [dict get $built front] sensitivity $runs] key]
    }
    list $before $::judged
} -cleanup {
    rename elavi::front::judge {}
    rename judge_saved elavi::front::judge
} -result {{best low} best}

# WORKER POOL

test pool-order {results come back in the order of the commands, whatever worker ran each} -body {
    set pool [elavi::pool::start 2 {set ::count 0}]
    set results [elavi::pool::map $pool [lmap n {1 2 3 4 5} {list expr "$n * 10"}]]
    set state [elavi::pool::run $pool {{incr ::count} {incr ::count}}]
    elavi::pool::stop $pool
    list $results $state
} -result {{10 20 30 40 50} {1 1}}

test pool-placement {a command goes to the worker of its index modulo the pool's size} -body {
    set pool [elavi::pool::start 2 {set ::mine {}}]
    elavi::pool::map $pool [lmap n {0 1 2 3 4} {list lappend ::mine $n}]
    set state [elavi::pool::run $pool {{set ::mine} {set ::mine}}]
    elavi::pool::stop $pool
    return $state
} -result {{0 2 4} {1 3}}

test pool-error {an error in a worker stops the caller with its message and code} -body {
    set pool [elavi::pool::start 2 {}]
    set status [catch {elavi::pool::map $pool {{expr 1} {return -code error -errorcode {ELAVI RANGE} outside}}} message options]
    elavi::pool::stop $pool
    list $status $message [dict get $options -errorcode]
} -result {1 outside {ELAVI RANGE}}

test pool-crash {a worker that exits stops the caller} -body {
    set pool [elavi::pool::start 1 {}]
    set status [catch {elavi::pool::map $pool {{exit 3}}} message]
    elavi::pool::stop $pool
    list $status $message
} -result {1 {worker 0 of the pool stopped: end of file}}

test pool-text {a result holding newlines and braces comes back whole} -body {
    set pool [elavi::pool::start 1 {}]
    set result [elavi::pool::map $pool [list [list string cat "a\nb" "\{ \} \\"]]]
    elavi::pool::stop $pool
    return $result
} -result [list "a\nb\{ \} \\"]

test pool-none {a pool of no workers is refused} -body {
    elavi::pool::start 0 {}
} -returnCodes error -result {a pool needs at least one worker, not 0}

test pool-setup-error {a script that fails in every worker stops the start} -body {
    elavi::pool::start 2 {error broken}
} -returnCodes error -result broken

cleanupTests
