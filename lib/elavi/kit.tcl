package require json

namespace eval elavi::kit {
    variable kit ihp-sg13g2                             ;# the one kit with model sections here
    variable osdi_models {mosvar psp103 psp103_nqs r3_cmc} ;# in the order signoff loads them
    variable crossings_file [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
        design tia crossings.tcl]

    # tcllib has no TOML reader, so Python's tomllib turns the file into JSON
    variable reader {
import json, sys
try:
    import tomllib
except ImportError:
    sys.exit("python3 has no tomllib (Python 3.11 or later is needed)")
try:
    with open(sys.argv[1], "rb") as handle:
        data = tomllib.load(handle)
except OSError as error:
    sys.exit(error.strerror)
except ValueError as error:
    sys.exit(str(error))
json.dump(data, sys.stdout, default=str)
}
}

# LIMITS FILE

# The path goes to python3 as an absolute argument, because exec would take a
# leading < or > as a redirection
proc elavi::kit::limits {path} {
    variable reader
    set status [catch {exec python3 -c $reader [file normalize $path]} output options]
    if {$status} {
        lassign [dict get $options -errorcode] class code
        if {$class eq "POSIX" && $code eq "ENOENT"} {
            error "python3 is not on PATH, and the limits file $path is read through its tomllib"
        }
        error "cannot read limits file $path: [string trim $output]"
    }
    if {[catch {json::json2dict $output} data]} {
        error "cannot read limits file $path: the JSON from python3 does not parse ($data)"
    }
    return $data
}

# Every corner of the file as an ordered dict of name to corner
proc elavi::kit::corner_table {path} {
    set data [limits $path]
    if {![dict exists $data corner] || [llength [dict get $data corner]] == 0} {
        error "limits file $path has no \[\[corner\]\]"
    }
    set table [dict create]
    set index 0
    foreach entry [dict get $data corner] {
        incr index
        if {[catch {dict size $entry}] || ![dict exists $entry name] || [dict get $entry name] eq ""} {
            error "corner $index of $path has no name"
        }
        set name [dict get $entry name]
        if {[dict exists $table $name]} {
            error "corner $name appears twice in $path"
        }
        set corner [dict create name $name]
        foreach key {process vdd temp} {
            if {![dict exists $entry $key]} {
                error "corner $name in $path has no $key"
            }
            dict set corner $key [dict get $entry $key]
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "corner $name in $path: $key is not a number ([dict get $corner $key])"
            }
        }
        foreach key {hbt res cap} {
            dict set corner $key [expr {[dict exists $entry $key] ? [dict get $entry $key] : "typ"}]
        }
        dict set table $name $corner
    }
    return $table
}

proc elavi::kit::corners {path} {
    return [dict keys [corner_table $path]]
}

# CROSSINGS

# Every crossing as an ordered dict of name to corner, with the keys that
# corner_table gives. The diode section is left out, because the reader holds
# it to the one that sections takes for the process.
proc elavi::kit::crossing_table {path} {
    variable crossings_file
    set table [dict create]
    dict for {name values} [elavi::crossings::read $crossings_file $path] {
        set corner [dict create name $name process [dict get $values mos]]
        foreach key {vdd temp hbt res cap} {
            dict set corner $key [dict get $values $key]
        }
        dict set table $name $corner
    }
    return $table
}

proc elavi::kit::crossings {path} {
    return [dict keys [crossing_table $path]]
}

# A case is a corner of the limits file or a crossing
proc elavi::kit::cases {path} {
    return [concat [corners $path] [crossings $path]]
}

# A corner of the limits file is found without reading the crossings file
proc elavi::kit::corner {path name} {
    set table [corner_table $path]
    if {[dict exists $table $name]} {
        return [dict get $table $name]
    }
    set crossings [crossing_table $path]
    if {[dict exists $crossings $name]} {
        return [dict get $crossings $name]
    }
    error "no corner $name in $path (known: [join [dict keys $table] {, }])"
}

# KIT

proc elavi::kit::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc elavi::kit::root {path} {
    variable kit
    set data [limits $path]
    if {![dict exists $data kit] || [dict get $data kit] eq ""} {
        error "limits file $path names no kit"
    }
    set name [dict get $data kit]
    set pdk [setting PDK_ROOT]
    set folder [file join $pdk $name]
    if {[file pathtype $folder] ne "absolute"} {
        set folder [file join [pwd] $folder]
    }
    if {![file isdirectory $folder]} {
        error "kit $name is not under PDK_ROOT ($pdk)"
    }
    if {$name ne $kit} {
        error "the engine knows no model sections for kit $name"
    }
    return $folder
}

# MODEL SECTIONS

# Library file and section per line, in signoff's order. signoff takes the
# diode section from the process, and dio_tt for any process but ss and ff.
proc elavi::kit::sections {corner} {
    set process [dict get $corner process]
    set diode [expr {$process in {ss ff} ? $process : "tt"}]
    return [list \
        cornerMOSlv.lib mos_$process \
        cornerMOShv.lib mos_$process \
        cornerRES.lib res_[dict get $corner res] \
        cornerCAP.lib cap_[dict get $corner cap] \
        cornerHBT.lib hbt_[dict get $corner hbt] \
        cornerDIO.lib dio_$diode]
}

# Section names that a library defines. A line with a file and a section calls
# another library and defines nothing, so only one-word .lib lines count.
proc elavi::kit::defined_sections {file} {
    set names {}
    foreach {-> name} [regexp -all -inline -line -nocase {^\s*\.lib\s+(\S+)\s*$} [string map {"\r" ""} [elavi::spice::read_file $file]]] {
        lappend names [string tolower $name]
    }
    return $names
}

proc elavi::kit::model_lines {path name} {
    set corner [corner $path $name]
    set folder [file join [root $path] libs.tech ngspice models]
    set lines {}
    foreach {library section} [sections $corner] {
        set file [file join $folder $library]
        if {![file isfile $file]} {
            error "corner $name: model library $file is missing"
        }
        if {[string tolower $section] ni [defined_sections $file]} {
            error "corner $name: section $section is not in $file"
        }
        lappend lines ".lib $file $section"
    }

    set pads [file join $folder sg13g2_bondpad.lib]
    if {![file isfile $pads]} {
        error "corner $name: $pads is missing"
    }
    lappend lines ".include $pads"
    return $lines
}

# A .param of the section that a corner loads from one library
proc elavi::kit::section_parameter {path name library parameter} {
    set corner [corner $path $name]
    set section [dict get [sections $corner] $library]
    set file [file join [root $path] libs.tech ngspice models $library]
    if {![file isfile $file]} {
        error "corner $name: model library $file is missing"
    }
    set inside 0
    foreach line [split [string map {"\r" ""} [elavi::spice::read_file $file]] \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> found]} {
            set inside [string equal -nocase $found $section]
        } elseif {[regexp -nocase {^\s*\.endl} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase "^\\s*\\.param\\s+$parameter\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            if {![elavi::spice::is_number $value]} {
                error "corner $name: $parameter in section $section of $file is not a number: $value"
            }
            return $value
        }
    }
    error "corner $name: section $section of $file sets no $parameter"
}

# OSDI

proc elavi::kit::osdi {path} {
    variable osdi_models
    set folder [file join [root $path] libs.tech ngspice osdi]
    set files {}
    foreach model $osdi_models {
        set file [file join $folder $model.osdi]
        if {![file isfile $file]} {
            error "OSDI model $file is missing"
        }
        lappend files $file
    }
    return $files
}
