# Output noise of a sizing record's schematic by instance, integrated over
# the noise bench's sweep (1 MHz to 20 GHz) at one case, from ngspice's
# summary of every generator.
# Usage: tclsh benches/noise_breakdown.tcl RECORD CASE FOLDER
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require elavi

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh benches/noise_breakdown.tcl RECORD CASE FOLDER"
    exit 1
}
lassign $argv record_path case folder
set limits [file join $root signoff tia.limits.toml]
set reference [elavi::sizing::read [elavi::sizing::path]]
set record [elavi::sizing::read $record_path]
set base [elavi::spice::read_file [file join $root build netlist tia.spice]]
file mkdir $folder
set netlist [file normalize [file join $folder tia.spice]]
elavi::spice::write_file $netlist [elavi::proof::netlist $record $reference $base]

# The noise bench's own deck, its sweep asked for a summary of each
# generator at every point and the integrated summary printed
set names [elavi::compare::bench_names noise]
set deck [elavi::compare::bench_deck $limits $case $netlist [file join $root benches noise.sp] $names]
set sweep "noise v(outp,outn) Iin dec 100 1e6 20e9"
if {[string first $sweep $deck] < 0} {
    puts stderr "benches/noise.sp has no line $sweep"
    exit 1
}
set deck [string map [list $sweep "$sweep 1\nsetplot noise2\nprint all > summary.txt\nlet total = onoise_total\nsetplot noise1"] $deck]
set deck [string map [list "print [join $names] > values.txt" "print noise2.total > values.txt"] $deck]
set run [file normalize [file join $folder noise]]
elavi::spice::run_many [list [list $run $deck -osdi [elavi::kit::osdi $limits] -expect noise2.total]] -workers 1

# Device totals only: a name that extends another by _SOURCE is that device's source
set values [dict create]
foreach line [split [elavi::spice::read_file [file join $run summary.txt]] \n] {
    if {[regexp {^onoise_total_(\S+) = (\S+)$} $line -> name value]} {
        dict set values $name $value
    }
}
if {![dict size $values]} {
    puts stderr "no generator in the summary of $run"
    exit 1
}
set devices [dict filter $values script {name value} {
    set own 1
    foreach other [dict keys $values] {
        if {$other ne $name && [string match ${other}_* $name]} {
            set own 0
            break
        }
    }
    set own
}]
set total 0.0
set groups [dict create]
dict for {name value} $devices {
    set instance [lindex [split $name .] 2]
    dict set groups $instance [expr {([dict exists $groups $instance] ? [dict get $groups $instance] : 0.0) + $value * $value}]
    set total [expr {$total + $value * $value}]
}
puts "| Instance | Share of the output noise power |"
puts "|---|---|"
foreach pair [lsort -real -decreasing -index 1 [lmap {name power} $groups {list $name $power}]] {
    lassign $pair name power
    if {$power / $total < 0.005} {
        break
    }
    puts [format "| %s | %.1f %% |" $name [expr {100 * $power / $total}]]
}
