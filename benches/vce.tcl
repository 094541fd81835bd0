namespace eval vce {
    variable top_nodes {in inr outp outn vcc 0}
    variable burst_start 100e-12
    variable bit_time 100e-12
    variable edge_time 20e-12
    variable tail_time 500e-12
    variable burst_step 5e-12
    variable live_floor 1e-3    ;# supply current below which the bias cell is taken as dead
}

# NETLIST PARSING

# Joins continuation lines and drops comments as ngspice does ($ and // after a space, ; anywhere)
proc vce::logical_lines {text} {
    set lines {}
    set number 0
    foreach raw [split [string map {"\r" ""} $text] "\n"] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {;.*$} $line "" line
        regsub {\s(\$|//).*$} $line "" line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "line $number continues nothing"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# A net without the piece suffix that extraction adds (NET__*)
proc vce::base_net {net} {
    regsub {__.*$} [string tolower $net] "" net
    return $net
}

proc vce::words {line} {
    regsub -all {\s*=\s*} $line "=" line
    return [regexp -all -inline {\S+} $line]
}

proc vce::positional {words} {
    set result {}
    foreach word $words {
        if {[string first "=" $word] < 0 && [string tolower $word] ne "params:"} {
            lappend result $word
        }
    }
    return $result
}

# Every .subckt of the netlist, by lower-case name: {ports body}, where body is {number line ...}
proc vce::subcircuits {text} {
    set ports [dict create]
    set bodies [dict create]
    set stack {}
    foreach entry [logical_lines $text] {
        lassign $entry number line
        set words [words $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set name [string tolower [lindex $words 1]]
            if {$name eq ""} {
                error "line $number: .subckt without a name"
            }
            if {[dict exists $ports $name]} {
                error "line $number defines $name a second time"
            }
            dict set ports $name [lrange [positional $words] 2 end]
            dict set bodies $name {}
            lappend stack $name
            continue
        }
        if {$first eq ".ends"} {
            if {[llength $stack] == 0} {
                error "line $number: .ends without .subckt"
            }
            set stack [lrange $stack 0 end-1]
            continue
        }
        if {[llength $stack]} {
            dict lappend bodies [lindex $stack end] $number $line
        }
    }
    if {[llength $stack]} {
        error ".subckt [lindex $stack end] has no .ends"
    }
    set cells [dict create]
    dict for {name cell_ports} $ports {
        dict set cells $name [list $cell_ports [dict get $bodies $name]]
    }
    return $cells
}

# A net of a cell as a path below tia: a port takes its parent's net, ground stays global
proc vce::net_in {node prefix map} {
    set key [string tolower $node]
    if {$key in {0 gnd}} {
        return 0
    }
    if {[dict exists $map $key]} {
        return [dict get $map $key]
    }
    return "$prefix$node"
}

# Every instance of model below cell, through nested instances, as {number name path nodes}:
# the line number, the name in its own cell, the name seen from the top and the nodes mapped
# to the nets seen from the top. A line that names model without being an instance of it fails.
proc vce::instances {cells cell prefix map path model} {
    if {$cell in $path} {
        error "subcircuit $cell instantiates itself"
    }
    lappend path $cell
    set key [string tolower $model]
    set found {}
    foreach {number line} [lindex [dict get $cells $cell] 1] {
        set words [words $line]
        set name [lindex $words 0]
        set first [string tolower [string index $name 0]]
        set nodes [lrange [positional $words] 1 end]
        set kind [string tolower [lindex $nodes end]]
        set nodes [lrange $nodes 0 end-1]
        set named [expr {[lsearch -exact [string tolower $words] $key] >= 0}]
        if {$named && ($first ne "x" || $kind ne $key)} {
            error "line $number names $model but is not an $model instance"
        }
        if {$first ne "x"} {
            continue
        }
        if {$kind eq $key} {
            lappend found [list $number $name $prefix$name [lmap node $nodes {net_in $node $prefix $map}]]
            continue
        }
        if {![dict exists $cells $kind]} {
            continue
        }
        set ports [lindex [dict get $cells $kind] 0]
        if {[llength $ports] != [llength $nodes]} {
            error "line $number: $name has [llength $nodes] nodes for the [llength $ports] ports of $kind"
        }
        set inner [dict create]
        foreach port $ports node $nodes {
            dict set inner [string tolower $port] [net_in $node $prefix $map]
        }
        lappend found {*}[instances $cells $kind "$prefix[string tolower $name]." $inner $path $model]
    }
    return $found
}

# The netlist's subcircuits and the six ports of tia, as {cells ports}
proc vce::tia_cell {text} {
    set cells [subcircuits $text]
    if {![dict exists $cells tia]} {
        error "no .subckt tia in the netlist"
    }
    set ports [lindex [dict get $cells tia] 0]
    if {[llength $ports] != 6} {
        error ".subckt tia has [llength $ports] ports, not 6"
    }
    return [list $cells $ports]
}

# Returns {ports devices}, where each device is {name collector emitter}
proc vce::tia_devices {text} {
    lassign [tia_cell $text] cells ports
    set devices {}
    foreach instance [instances $cells tia "" [dict create] {} npn13G2] {
        lassign $instance number name path nodes
        if {[llength $nodes] < 4} {
            error "line $number: npn13G2 instance $name has [llength $nodes] nodes, not 4"
        }
        lappend devices [list $path [lindex $nodes 0] [lindex $nodes 2]]
    }
    if {[llength $devices] == 0} {
        error "no npn13G2 instance in .subckt tia"
    }
    return [list $ports $devices]
}

# A node of tia as the testbench sees it, or 0 for ground
proc vce::probe {node ports} {
    variable top_nodes
    set node [string tolower $node]
    if {$node in {0 gnd}} {
        return 0
    }
    set index [lsearch -exact [string tolower $ports] $node]
    if {$index >= 0} {
        return [lindex $top_nodes $index]
    }
    return "xdut.$node"
}

proc vce::difference {collector emitter ports} {
    set terms {}
    foreach node [list $collector $emitter] {
        set probed [probe $node $ports]
        lappend terms [expr {$probed eq "0" ? "0" : "v($probed)"}]
    }
    return "[lindex $terms 0] - [lindex $terms 1]"
}

# WORST PICK

proc vce::is_number {text} {
    regexp {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$} $text
}

# Takes {name value ...} and returns {name value} of the largest, its value as given
proc vce::worst {values} {
    set best {}
    foreach {name value} $values {
        if {![is_number $value]} {
            error "VCE of $name is not a number: $value"
        }
        if {[llength $best] == 0 || $value > [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    if {[llength $best] == 0} {
        error "no VCE to compare"
    }
    return $best
}

# Takes {name {dc peak} ...} and returns the lines printed for signoff
proc vce::report {results} {
    set lines {}
    set each {}
    foreach {name pair} $results {
        lassign $pair dc peak
        set largest [lindex [worst [list dc $dc peak $peak]] 1]
        lappend each $name $largest
        lappend lines "# $name vce $largest V (dc $dc V, peak $peak V)"
    }
    lassign [worst $each] name largest
    lappend lines "# worst $name" "vce_max_v = $largest"
    return $lines
}

# STIMULUS

proc vce::number {text} {
    set scales {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)\s*$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    set suffix [string tolower $suffix]
    foreach {prefix scale} $scales {
        if {[string match $prefix* $suffix]} {
            return [expr {double($mantissa) * $scale}]
        }
    }
    return [expr {double($mantissa)}]
}

# x^7 + x^6 + 1 from all ones
proc vce::prbs7 {} {
    set state 0x7f
    set bits {}
    for {set index 0} {$index < 127} {incr index} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

proc vce::seconds {time} {
    return "[expr {round($time * 1e12)}]p"
}

# PWL points of the input current: the mean from the operating point on, then the burst
proc vce::input_points {ipp} {
    variable burst_start
    variable bit_time
    variable edge_time
    set mean [expr {$ipp / 2.0}]
    set points [list 0 $mean]
    set level $mean
    set time $burst_start
    foreach bit [prbs7] {
        set next [expr {$bit * $ipp}]
        if {$next != $level} {
            lappend points [seconds $time] $level [seconds [expr {$time + $edge_time}]] $next
            set level $next
        }
        set time [expr {$time + $bit_time}]
    }
    lappend points [seconds [stop_time]] $level
    return $points
}

proc vce::burst_end {} {
    variable burst_start
    variable bit_time
    return [expr {$burst_start + 127 * $bit_time}]
}

proc vce::stop_time {} {
    variable tail_time
    return [expr {[burst_end] + $tail_time}]
}

proc vce::pwl {points} {
    set lines {}
    foreach {time value} $points {
        lappend lines "+ $time [format %.6g $value]"
    }
    return [join $lines "\n"]
}

# DECK

# analysis is tran for the bench, or op for its operating point alone
proc vce::deck {header netlist ipp ports devices {analysis tran}} {
    variable burst_step
    set stop [stop_time]
    set saved {i(vcc)}
    foreach device $devices {
        lassign $device name collector emitter
        foreach node [list $collector $emitter] {
            set probed [probe $node $ports]
            if {$probed ne "0" && "v($probed)" ni $saved} {
                lappend saved "v($probed)"
            }
        }
    }

    set lines [list "* vce: collector-emitter voltage of every npn13G2 in tia"]
    lappend lines ".include \"$header\"" ".include \"$netlist\"" ""
    lappend lines "Xdut in inr outp outn vcc 0 tia"
    lappend lines "Vcc vcc 0 {vdd}"
    lappend lines "Cpd in 0 100f" "Cloadp outp 0 100f" "Cloadn outn 0 100f"
    lappend lines "Iin 0 in pwl(" [pwl [input_points $ipp]] "+ )" ""
    lappend lines ".save [join $saved]" ""

    # The transient starts from the operating point, whose values are the first point.
    # Trapezoidal rule at a 5 ps step: Gear at the same step read the output
    # follower's peak 4 mV high against a 1 ps run.
    lappend lines ".control" "set num_threads=1" "set norefvalue" "option method=trap"
    switch -- $analysis {
        tran { lappend lines "tran [seconds $burst_step] [seconds $stop] 0 [seconds $burst_step]" }
        op { lappend lines op }
        default { error "analysis $analysis is not tran or op" }
    }
    # An operating point's vectors are scalars, which ngspice refuses to index
    set first [expr {$analysis eq "op" ? "" : "\[0\]"}]
    lappend lines "let supply = -i(vcc)$first" "echo \"vce_supply \$&supply\""
    set index 0
    foreach device $devices {
        lassign $device name collector emitter
        incr index
        lappend lines "let vce$index = [difference $collector $emitter $ports]"
        lappend lines "let dc$index = vce$index$first" "let peak$index = vecmax(vce$index)"
        lappend lines "echo \"vce_device $index \$&dc$index \$&peak$index\""
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# RUN

proc vce::log_errors {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {\mError\M|\mERROR\M|\merror:|^\s*Fatal|simulation\(s\) aborted|Timestep too small} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Takes the log and the device count and returns {dc peak} per device, in order
proc vce::log_values {text count} {
    set values [dict create]
    foreach {-> index dc peak} [regexp -all -inline -line {^vce_device (\d+) (\S+) (\S+)\s*$} $text] {
        dict set values $index [list $dc $peak]
    }
    set result {}
    for {set index 1} {$index <= $count} {incr index} {
        if {![dict exists $values $index]} {
            error "no VCE for device $index in the ngspice log"
        }
        lassign [dict get $values $index] dc peak
        if {![is_number $dc] || ![is_number $peak]} {
            error "VCE of device $index is not a number: $dc $peak"
        }
        lappend result [list $dc $peak]
    }
    return $result
}

# Supply current at the operating point. A bias cell that sits on its zero-current
# state still has an operating point, so a run below the floor is refused.
proc vce::log_supply {text} {
    variable live_floor
    set found [regexp -all -inline -line {^vce_supply (\S+)\s*$} $text]
    if {[llength $found] != 2} {
        error "no supply current in the ngspice log"
    }
    set supply [lindex $found 1]
    if {![is_number $supply]} {
        error "supply current is not a number: $supply"
    }
    if {$supply < $live_floor} {
        error "supply current [format %.4g [expr {$supply * 1e3}]] mA at the operating point,\
            below the [format %g [expr {$live_floor * 1e3}]] mA of a live bias cell"
    }
    return $supply
}

proc vce::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# signoff points SPICE_USERINIT_DIR at a start-up file that loads the OSDI models. Outside
# signoff, the kit's own .spiceinit is copied into the run folder to do the same.
proc vce::startup_file {folder} {
    if {[info exists ::env(SPICE_USERINIT_DIR)] && [file exists [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]} {
        return
    }
    set source [file join [setting PDK_ROOT] ihp-sg13g2 libs.tech ngspice .spiceinit]
    file copy -force $source [file join $folder .spiceinit]
    set ::env(PDK) ihp-sg13g2
}

proc vce::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Writes NAME.sp in folder and runs it in one thread. Returns {status message log output errors}:
# output is what ngspice wrote to standard output (NAME.log) and errors what it wrote to standard
# error (NAME.err). The two are kept apart because ngspice buffers the first and not the second, so
# in one file a note such as "Starting dynamic gmin stepping" can land inside a printed line, at a
# place that moves with the length of the paths in the log.
proc vce::run {folder name text} {
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set err [file join $folder $name.err]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    startup_file $folder

    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck > $log 2> $err} message]
    cd $here
    return [list $status $message $log [read_file $log] [read_file $err]]
}

# As run, but returns the standard output alone and fails on any ngspice error in either stream
proc vce::simulate {folder name text} {
    lassign [run $folder $name $text] status message log output errors
    if {$status} {
        error "ngspice failed ($message), see $log"
    }
    set found [log_errors "$errors\n$output"]
    if {[llength $found]} {
        error "ngspice reported: [lindex $found 0], see $log and [file rootname $log].err"
    }
    return $output
}

proc vce::main {} {
    set header [file normalize [setting SIGNOFF_HEADER]]
    set netlist [file normalize [setting SIGNOFF_NETLIST]]
    set folder [file normalize [setting SIGNOFF_DIR]]
    set ipp [number [setting SIGNOFF_IPP]]

    lassign [tia_devices [read_file $netlist]] ports devices

    set output [simulate $folder vce [deck $header $netlist $ipp $ports $devices]]

    set supply [log_supply $output]
    set results {}
    foreach device $devices pair [log_values $output [llength $devices]] {
        lappend results [lindex $device 0] $pair
    }
    puts "# supply [format %.4f [expr {$supply * 1e3}]] mA at the operating point"
    puts [join [report $results] "\n"]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch vce::main message]} {
        puts stderr "vce: $message"
        exit 1
    }
}
