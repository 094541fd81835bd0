package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root lib]
package require elavi

# The inputs that make size gave its workers: the probed cases and the lists
set inputs [file join $root build elavi size front inputs.tcl]
elavi::front::load $inputs
set state $elavi::front::state
set setup [dict get $state setup]
set reference [dict get $state reference]
set drawn [dict get $state drawn]
set typical [dict get $setup tt_27]

# The largest R3 of a grid of 0.25 um at which a record holds VCE(T3) of
# half 1 at slow_125 under 1.4 V and VCB(T4) of half 2 at slow_m40 at 0 V
# or more, both at 400 uA, or nothing
proc holding_r3 {nx rf tail diode} {
    set fingers [dict create tail $tail feedback 4 output 4]
    set candidate [elavi::size::candidate $nx $rf $fingers $diode $::reference $::drawn $::typical]
    set record [elavi::size::solve_rc $::setup [elavi::size::base_record $::setup $::reference $candidate 100e-15]]
    catch {set record [elavi::size::solve_followers $::setup $record {vce_max_v 0.1}]}
    for {set r3 0.5} {$r3 <= 10} {set r3 [expr {$r3 + 0.25}]} {
        dict set record resistors r3 l [expr {$r3 * 1e-6}]
        if {[catch {
            set hot [elavi::halves::dc [dict get $::setup slow_125] $record 1]
            set cold [elavi::halves::dc [dict get $::setup slow_m40] $record 1]
        }]} {
            continue
        }
        set t3 [dict get [lindex [dict get $hot halves_peak] 0] vce_t3]
        set two [lindex [dict get $cold halves_peak] 1]
        if {$t3 <= 1.4 && [dict get $two vce_t3] - [dict get $two vbe_t3] >= 0} {
            return $r3
        }
    }
    return {}
}

# The bound worked by hand in the engine notes: 1035 Ohm at the typical
# case, from the DC model's swing and R3 slopes at RF 800 Ohm
test bound-hand {the DC model holds RF 950 Ohm and refuses 1000, 4 to 9 % under the hand bound of 1035 Ohm} -body {
    list [expr {[holding_r3 4 950 10 2] ne ""}] [expr {[holding_r3 4 1000 10 2] ne ""}] \
        [expr {950 / 1035.0 > 0.9 && 1000 / 1035.0 < 1}]
} -result {1 0 1}

test bound-current {the bound does not move with the input pair and the tail} -body {
    list [expr {[holding_r3 2 950 6 2] ne ""}] [expr {[holding_r3 2 1000 6 2] ne ""}] \
        [expr {[holding_r3 4 1000 10 4] ne ""}]
} -result {1 0 0}

test bound-list {the RF list ends at the first step past the bound} -body {
    lrange [dict get $elavi::size::choices rf] end-1 end
} -result {950 1000}

cleanupTests
