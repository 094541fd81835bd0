package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
lappend auto_path [file join $root lib]
package require elavi

set limits [file join $root signoff tia.limits.toml]
set corner_name tt_27
set size_tolerance 1e-9         ;# relative, for w and l as drawn
set current_tolerance 0.01

proc project_text {name} {
    elavi::spice::read_file [file join $::root $name]
}

proc case_path {name} {
    file join $::here cases $name
}

proc record {} {
    elavi::sizing::read [elavi::sizing::path]
}

# NETLIST AND SCHEMATIC PARSING

# A SPICE number with an optional scale suffix, or nothing
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$} $text -> value suffix]} {
        return ""
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return [expr {double($value)}]
}

proc add_device {table name model nets params} {
    upvar 1 $table devices
    if {[dict exists $devices $name]} {
        error "instance $name appears twice"
    }
    dict set devices $name [dict create model $model nets $nets params $params]
}

# Instances of the netlist as name -> {model MODEL nets NETS params {key value ...}},
# the name without the X of the kit's subcircuits and each key in lower case
proc netlist_devices {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    set devices [dict create]
    foreach line $lines {
        if {![regexp -nocase {^X(\S+)\s+(.*)$} [string trim $line] -> name rest]} {
            continue
        }
        set words {}
        set params [dict create]
        foreach token [regexp -all -inline {\S+} $rest] {
            if {[regexp {^([^=]+)=(.*)$} $token -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend words $token
            }
        }
        if {[llength $words] < 2} {
            error "instance X$name has no nets or no model"
        }
        add_device devices [string toupper $name] [lindex $words end] [lrange $words 0 end-1] $params
    }
    return $devices
}

# Instances of an xschem file, read from its lines C {SYMBOL} X Y ROTATION FLIP {PROPERTIES}
proc schematic_devices {text} {
    set devices [dict create]
    set item ""
    foreach line [split $text \n] {
        append item $line \n
        if {![info complete $item]} {
            continue
        }
        set words $item
        set item ""
        if {[lindex $words 0] ne "C"} {
            continue
        }
        if {[llength $words] != 7} {
            error "instance line with [llength $words] fields: [string trim $words]"
        }
        set model [file rootname [file tail [lindex $words 1]]]
        set params [dict create]
        foreach {-> key value} [regexp -all -inline {([^=\s]+)=(\S+)} [lindex $words 6]] {
            dict set params [string tolower $key] $value
        }
        if {![dict exists $params name]} {
            error "instance of $model without a name"
        }
        add_device devices [string toupper [dict get $params name]] $model {} $params
    }
    if {[string trim $item] ne ""} {
        error "the schematic ends inside a line: [string range $item 0 60]"
    }
    return $devices
}

proc model_counts {devices} {
    set counts [dict create]
    dict for {name device} $devices {
        dict incr counts [dict get $device model]
    }
    return [lsort -stride 2 $counts]
}

# EQUALITY CHECK

proc same_value {key drawn recorded} {
    set drawn [spice_number $drawn]
    if {$drawn eq ""} {
        return 0
    }
    if {$key eq "nx"} {
        return [expr {$drawn == $recorded}]
    }
    expr {abs($drawn - $recorded) <= $::size_tolerance * abs($recorded)}
}

# Every instance that the record sizes, as instance model {key value ...}
proc sized_instances {record} {
    set roles $elavi::sizing::roles
    set models $elavi::sizing::models
    set sized {}
    dict for {role names} [dict get $roles nx] {
        foreach name $names {
            lappend sized $name [dict get $models nx] [list nx [dict get $record nx $role]]
        }
    }
    dict for {role names} [dict get $roles resistors] {
        foreach name $names {
            lappend sized $name [dict get $models resistors] [dict get $record resistors $role]
        }
    }
    lappend sized [dict get $roles replica] [dict get $models replica] [dict get $record replica]
    return $sized
}

# Returns where the drawn devices and the record part, one {instance key drawn
# recorded} each, and nothing when they agree
proc differences {record devices} {
    set found {}
    set claimed {}
    foreach {name model values} [sized_instances $record] {
        lappend claimed $name
        if {![dict exists $devices $name]} {
            lappend found [list $name missing]
            continue
        }
        set device [dict get $devices $name]
        if {[dict get $device model] ne $model} {
            lappend found [list $name model [dict get $device model] $model]
            continue
        }
        set params [dict get $device params]
        dict for {key value} $values {
            if {![dict exists $params $key]} {
                lappend found [list $name $key none $value]
            } elseif {![same_value $key [dict get $params $key] $value]} {
                lappend found [list $name $key [dict get $params $key] $value]
            }
        }
    }

    # Other rppd resistors (sinks, PTAT cell) and the start-up's CSU are not in the record
    set models [dict values $elavi::sizing::models]
    dict for {name device} $devices {
        set model [dict get $device model]
        if {$model in $models && $model ne "rppd" && $name ni $claimed && $name ni {CSU}} {
            lappend found [list $name $model "of no role"]
        }
    }
    return $found
}

proc netlist_differences {record text} {
    differences $record [netlist_devices $text]
}

proc schematic_differences {record text} {
    differences $record [schematic_devices $text]
}

# CHANGED COPIES

# The netlist text with one parameter of one instance set to a new value
proc changed_netlist {text name key value} {
    set lines {}
    set hits 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^X$name\\s" $line]} {
            incr hits [regsub -nocase "(\\s)$key=\\S+" $line "\\1$key=$value" line]
        }
        lappend lines $line
    }
    if {$hits != 1} {
        error "X$name $key= found $hits times"
    }
    join $lines \n
}

proc without_instance {text name} {
    set lines [lsearch -all -inline -not -regexp [split $text \n] "^X$name\\s"]
    if {[llength $lines] != [llength [split $text \n]] - 1} {
        error "no single line of X$name"
    }
    join $lines \n
}

proc changed_schematic {text name key value} {
    if {![regexp -indices "\\{name=$name\\n\[^\{\}\]*\\}" $text block]} {
        error "no instance $name in the schematic"
    }
    lassign $block first last
    set properties [string range $text $first $last]
    if {[regsub "\\n$key=\[^\\n\}\]*" $properties "\n$key=$value" properties] != 1} {
        error "instance $name has no $key"
    }
    string replace $text $first $last $properties
}

proc changed_record {record args} {
    dict set record {*}$args
}

# SINK CURRENTS

# The netlist with a 0 V source in series with each sink's drain, so that its
# current is the drain current whatever the kit's subcircuit holds
proc sensed_netlist {text} {
    set lines [split $text \n]
    dict for {key name} [dict get $elavi::sizing::roles currents] {
        set index [lsearch -regexp $lines "^X$name\\s"]
        if {$index < 0} {
            error "no sink X$name in the netlist"
        }
        if {![regexp {^(\S+)\s+(\S+)\s+(.*)$} [lindex $lines $index] -> instance drain rest]} {
            error "X$name has no drain net"
        }
        lset lines $index "$instance sense_$name $rest"
        set lines [linsert $lines $index+1 "Vsense_$name $drain sense_$name 0"]
    }
    join $lines \n
}

proc current_deck {text} {
    set corner [elavi::kit::corner $::limits $::corner_name]
    set lines [list "* sizing: sink drain currents with no input" \
        {*}[elavi::kit::model_lines $::limits $::corner_name] \
        ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]" \
        {*}[split [string trimright [sensed_netlist $text] \n] \n] \
        {*}[elavi::compare::bench_elements [file join $::root benches dc.sp]] ".control" "op"]
    set keys [dict keys [dict get $elavi::sizing::roles currents]]
    dict for {key name} [dict get $elavi::sizing::roles currents] {
        lappend lines "let $key = i(v.xdut.vsense_[string tolower $name])"
    }
    lappend lines "print [join $keys] >> values.txt" ".endc" ".end"
    return "[join $lines \n]\n"
}

# One ngspice run for the whole file
proc measured_currents {} {
    global measured
    if {![info exists measured]} {
        set folder [file join [temporaryDirectory] sizing currents]
        file delete -force $folder
        set measured [elavi::spice::run $folder [current_deck [project_text design/tia/tia_start.spice]] \
            -osdi [elavi::kit::osdi $::limits] \
            -expect [dict keys [dict get $elavi::sizing::roles currents]]]
    }
    return $measured
}

# Returns {key measured recorded} for each current off by more than the tolerance
proc current_misses {record measured} {
    set misses {}
    dict for {key recorded} [dict get $record currents] {
        set value [dict get $measured $key]
        if {abs($recorded - $value) > $::current_tolerance * abs($value)} {
            lappend misses [list $key $value $recorded]
        }
    }
    return $misses
}

proc scaled_current {key factor} {
    changed_record [record] currents $key [expr {[dict get [measured_currents] $key] * $factor}]
}

# RECORD

test record-path {the record lies in design/tia} -body {
    elavi::sizing::path
} -result [file join $root design tia sizing.tcl]

test record-keys {the record reads into its four parts} -body {
    set record [record]
    lmap part [dict keys $record] {list $part [dict size [dict get $record $part]]}
} -result {{nx 10} {resistors 4} {replica 2} {currents 5}}

# NETLIST

test netlist-devices {the netlist parser finds every instance of tia_start.spice} -body {
    model_counts [netlist_devices [project_text design/tia/tia_start.spice]]
} -result {cap_cmim 2 npn13G2 16 rppd 16 sg13_hv_nmos 9 sg13_hv_pmos 5}

test netlist-instance {the parser splits an instance into nets, model and parameters} -body {
    dict get [netlist_devices [project_text design/tia/tia_start.spice]] RF1
} -result {model rppd nets {f1 in vss} params {w 1e-6 l 2.96e-6 m 1 b 0}}

test netlist-equal {the record equals tia_start.spice device by device} -body {
    netlist_differences [record] [project_text design/tia/tia_start.spice]
} -result {}

test netlist-rf-longer {RF1 drawn just longer than the record} -body {
    set text [changed_netlist [project_text design/tia/tia_start.spice] RF1 l 2.960000005e-6]
    netlist_differences [record] $text
} -result {{RF1 l 2.960000005e-6 2.96e-6}}

test netlist-rf-shorter {RF2 drawn just shorter than the record} -body {
    set text [changed_netlist [project_text design/tia/tia_start.spice] RF2 l 2.959999995e-6]
    netlist_differences [record] $text
} -result {{RF2 l 2.959999995e-6 2.96e-6}}

test netlist-rf-within {RF1 drawn within the size tolerance still agrees} -body {
    set text [changed_netlist [project_text design/tia/tia_start.spice] RF1 l 2.9600000015e-6]
    netlist_differences [record] $text
} -result {}

test netlist-rf-suffix {RF1's length with a SPICE scale suffix agrees} -body {
    set text [changed_netlist [project_text design/tia/tia_start.spice] RF1 l 2.96u]
    netlist_differences [record] $text
} -result {}

test netlist-t1-more {T1 drawn at Nx 5 against the record's 4} -body {
    set text [changed_netlist [project_text design/tia/tia_start.spice] T1 Nx 5]
    netlist_differences [record] $text
} -result {{T1 nx 5 4}}

test netlist-t1-fewer {T1 drawn at Nx 3 against the record's 4} -body {
    set text [changed_netlist [project_text design/tia/tia_start.spice] T1 Nx 3]
    netlist_differences [record] $text
} -result {{T1 nx 3 4}}

test netlist-record-longer {a record with RF just longer than drawn} -body {
    set record [changed_record [record] resistors rf l 2.960000005e-6]
    netlist_differences $record [project_text design/tia/tia_start.spice]
} -result {{RF1 l 2.96e-6 2.960000005e-6} {RF2 l 2.96e-6 2.960000005e-6}}

test netlist-record-fewer {a record with the input pair at Nx 3} -body {
    set record [changed_record [record] nx input 3]
    netlist_differences $record [project_text design/tia/tia_start.spice]
} -result {{T1 nx 4 3} {T2 nx 4 3}}

test netlist-missing {an input device left out of the netlist} -body {
    netlist_differences [record] [without_instance [project_text design/tia/tia_start.spice] T2]
} -result {{T2 missing}}

test netlist-no-role {an npn13G2 that no role sizes} -body {
    set text [string map {"* feedback followers\n" "* feedback followers\nXT7 k7 a1 f1 vss npn13G2 Nx=1\n"} \
        [project_text design/tia/tia_start.spice]]
    netlist_differences [record] $text
} -result {{T7 npn13G2 {of no role}}}

test netlist-cap-no-role {a cap_cmim other than the replica and CSU that no role sizes} -body {
    set text [string map {"* start-up\n" "* start-up\nXCX su vss cap_cmim w=18e-6 l=18e-6 m=1\n"} \
        [project_text design/tia/tia_start.spice]]
    netlist_differences [record] $text
} -result {{CX cap_cmim {of no role}}}

test netlist-replica {the replica drawn at another width} -body {
    set text [changed_netlist [project_text design/tia/tia_start.spice] CR w 8.2e-6]
    netlist_differences [record] $text
} -result {{CR w 8.2e-6 8.1e-6}}

# SCHEMATIC

test schematic-devices {the schematic holds the netlist's instances and models} -body {
    set drawn [dict filter [schematic_devices [project_text design/tia/tia.sch]] script {name device} {
        expr {[dict get $device model] ni {lab_pin ipin opin iopin}}
    }]
    set listed [netlist_devices [project_text design/tia/tia_start.spice]]
    set parted {}
    foreach name [lsort -unique [concat [dict keys $listed] [dict keys $drawn]]] {
        if {![dict exists $drawn $name] || ![dict exists $listed $name]
                || [dict get $drawn $name model] ne [dict get $listed $name model]} {
            lappend parted $name
        }
    }
    list [llength [dict keys $listed]] $parted
} -result {48 {}}

test schematic-equal {the record equals tia.sch device by device} -body {
    schematic_differences [record] [project_text design/tia/tia.sch]
} -result {}

test schematic-t2-more {T2 drawn at Nx 5 in the schematic} -body {
    set text [changed_schematic [project_text design/tia/tia.sch] T2 Nx 5]
    schematic_differences [record] $text
} -result {{T2 nx 5 4}}

test schematic-rf-shorter {RF2 drawn just shorter in the schematic} -body {
    set text [changed_schematic [project_text design/tia/tia.sch] RF2 l 2.959999995e-6]
    schematic_differences [record] $text
} -result {{RF2 l 2.959999995e-6 2.96e-6}}

test schematic-record-fewer {a record with the output followers at Nx 3} -body {
    set record [changed_record [record] nx output_follower 3]
    schematic_differences $record [project_text design/tia/tia.sch]
} -result {{T5 nx 4 3} {T6 nx 4 3}}

# CURRENTS

test currents-bench {the deck takes the dc bench's supply, input and loads} -body {
    elavi::compare::bench_elements [file join $root benches dc.sp]
} -result {{Vcc vcc 0 {vdd}} {Xdut in inr outp outn vcc 0 tia} {Cpd in 0 100f} {Iin 0 in dc 0} {Cloadp outp 0 100f} {Cloadn outn 0 100f}}

test currents-equal {the record's currents lie within 1 % of an operating point at tt_27} -body {
    current_misses [record] [measured_currents]
} -result {}

test currents-over {a tail current 1.01 % over the operating point fails} -body {
    set misses [current_misses [scaled_current tail 1.0101] [measured_currents]]
    lmap miss $misses {lindex $miss 0}
} -result tail

test currents-under {an output sink 1.01 % under the operating point fails} -body {
    set misses [current_misses [scaled_current output_sink_1 0.9899] [measured_currents]]
    lmap miss $misses {lindex $miss 0}
} -result output_sink_1

test currents-within {a current 0.99 % over the operating point passes} -body {
    current_misses [scaled_current feedback_sink_2 1.0099] [measured_currents]
} -result {}

test currents-no-sink {a netlist without M5 can't be measured} -body {
    sensed_netlist [without_instance [project_text design/tia/tia_start.spice] M5]
} -returnCodes error -result {no sink XM5 in the netlist}

# BAD RECORDS

# A copy of the record with one edit, in a folder of the test's own. Lines
# are added after the last Nx line, so their number is known.
set record_lines [split [project_text design/tia/sizing.tcl] \n]
set last_nx [lindex $record_lines [lsearch -glob $record_lines {dict set nx stack_diode*}]]
set added_line [expr {[lsearch -exact $record_lines $last_nx] + 2}]

proc edited_record {name old new} {
    set text [project_text design/tia/sizing.tcl]
    if {[string first $old $text] < 0} {
        error "the record holds no \"$old\" to edit"
    }
    set path [file join [makeDirectory sizing_records] $name.tcl]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $old $new] $text]
    close $handle
    return $path
}

proc added_record {name line} {
    edited_record $name $::last_nx "$::last_nx\n$line"
}

test bad-missing-file {a missing record fails} -body {
    elavi::sizing::read [case_path sizing_none.tcl]
} -returnCodes error -result "[case_path sizing_none.tcl]: no sizing record there"

test bad-missing-key {a record without r5 fails} -body {
    set path [edited_record missing_key "dict set resistors r5 {w 4e-6 l 0.635e-6}" ""]
    list [catch {elavi::sizing::read $path} message] $message
} -result [list 1 "[file join [temporaryDirectory] sizing_records missing_key.tcl]: key resistors r5 is missing"]

foreach {name line message} {
    unknown-key    {dict set nx bias_diode 1}  {: unknown key nx bias_diode}
    twice          {dict set nx input 2}       { line LINE: key nx input is set twice}
    loose-variable {set vdd 3.3}               {: variable vdd is set outside dict set, and only dict set is read}
    loop           {while 1 {}}                { line LINE: time limit exceeded}
} {
    test bad-$name "a record with the line \"$line\" fails" -body {
        set path [added_record $name $line]
        list [catch {elavi::sizing::read $path} message] $message
    } -result [list 1 "[file join [temporaryDirectory] sizing_records $name.tcl][string map [list LINE $added_line] $message]"]
}

foreach {name old new message} {
    nx-zero         {nx input             4} {nx input             0}   {key nx input is 0, not a whole number from 1 to 10}
    nx-fraction     {nx input             4} {nx input           2.5}   {key nx input is 2.5, not a whole number from 1 to 10}
    negative-length {l 2.96e-6}              {l -2.96e-6}               {key resistors rf l is -2.96e-6, not a positive number}
    current-text    {output_sink_1   1.87e-3} {output_sink_1   1.87mA}  {key currents output_sink_1 is 1.87mA, not a positive number}
    garbled-size    {{w 1e-6 l 2.96e-6}}     {{w 1e-6 l}}               {key resistors rf is not a list of keys and values: w 1e-6 l}
} {
    test bad-$name "a record with \"$new\" fails" -body {
        set path [edited_record $name $old $new]
        list [catch {elavi::sizing::read $path} message] $message
    } -result [list 1 "[file join [temporaryDirectory] sizing_records $name.tcl]: $message"]
}

test bad-syntax {an unclosed brace fails at the line it opens} -body {
    set path [edited_record syntax "r3 \{w 4e-6 l 1.87e-6\}" "r3 \{w 4e-6 l 1.87e-6"]
    set opened [expr {[lsearch -glob $record_lines {dict set resistors r3*}] + 1}]
    list [catch {elavi::sizing::read $path} message] \
        [expr {$message eq "$path line $opened: the command is not closed (a brace, bracket or quote is missing)"}]
} -result {1 1}

# The working directory is a folder of the test's own, where the file would act
test bad-exec {a record that calls exec is refused and runs nothing} -setup {
    set saved [pwd]
    set path [added_record exec {exec touch sizing_exec_ran.txt}]
    cd [makeDirectory sizing_exec]
    file delete sizing_exec_ran.txt
} -body {
    list [catch {elavi::sizing::read $path} message] $message [file exists sizing_exec_ran.txt]
} -cleanup {
    cd $saved
} -result [list 1 "[file join [temporaryDirectory] sizing_records exec.tcl] line $added_line: invalid command name \"exec\"" 0]

test bad-file-delete {a record that deletes a file is refused and the file stays} -setup {
    set saved [pwd]
    set path [added_record file_delete {file delete sizing_marker.txt}]
    cd [makeDirectory sizing_delete]
    makeFile kept sizing_marker.txt [pwd]
} -body {
    list [catch {elavi::sizing::read $path} message] $message [file exists sizing_marker.txt]
} -cleanup {
    cd $saved
} -result [list 1 "[file join [temporaryDirectory] sizing_records file_delete.tcl] line $added_line: invalid command name \"file\"" 1]

cleanupTests
