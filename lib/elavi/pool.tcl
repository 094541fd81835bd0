namespace eval elavi::pool {
    variable pools 0
    variable library [file dirname [file normalize [info script]]]
}

# Worker processes of tclsh, each of which runs script first and then each
# command sent to it. Returns a pool handle.
proc elavi::pool::start {count script} {
    variable pools
    if {![string is integer -strict $count] || $count < 1} {
        error "a pool needs at least one worker, not $count"
    }
    set name ::elavi::pool::pool[incr pools]
    upvar #0 $name pool
    set pool [dict create workers {} jobs 0]
    set loop [file join $elavi::pool::library worker.tcl]
    for {set index 0} {$index < $count} {incr index} {
        set channel [open |[list [info nameofexecutable] $loop] r+]
        fconfigure $channel -translation lf -encoding utf-8 -buffering full
        dict lappend pool workers $channel
    }
    if {[catch {run $name [lrepeat $count $script]} message options]} {
        stop $name
        return -options $options $message
    }
    return $name
}

proc elavi::pool::size {name} {
    upvar #0 $name pool
    llength [dict get $pool workers]
}

# Runs each command of a list on the workers and returns their results in
# the list's order. A command goes to the worker of its index in the list,
# modulo the pool's size, so that where a command runs does not depend on
# timing. An error in a worker stops the pool's caller with its message and
# code.
proc elavi::pool::map {name commands} {
    upvar #0 $name pool
    set count [llength [dict get $pool workers]]
    set queues [lrepeat $count {}]
    set index 0
    foreach command $commands {
        set worker [expr {$index % $count}]
        lset queues $worker [concat [lindex $queues $worker] [list [list $index $command]]]
        incr index
    }
    set results [lrepeat [llength $commands] {}]
    set errors {}
    set channels [dict get $pool workers]
    for {set worker 0} {$worker < $count} {incr worker} {
        if {[llength [lindex $queues $worker]]} {
            send [lindex $channels $worker] [lindex $queues $worker 0 1]
        }
    }
    set pending [llength $commands]
    set next [lrepeat $count 0]
    while {$pending > 0} {
        set ready [wait $channels [lmap queue $queues position $next {expr {$position < [llength $queue]}}]]
        foreach worker $ready {
            set channel [lindex $channels $worker]
            set position [lindex $next $worker]
            set id [lindex $queues $worker $position 0]
            lassign [receive $channel $worker] status value code
            if {$status eq "ok"} {
                lset results $id $value
            } elseif {![llength $errors]} {
                set errors [list $value $code]
            }
            incr pending -1
            incr position
            lset next $worker $position
            if {$position < [llength [lindex $queues $worker]]} {
                send $channel [lindex $queues $worker $position 1]
            }
        }
    }
    if {[llength $errors]} {
        lassign $errors message code
        return -code error -errorcode $code $message
    }
    return $results
}

# The same, one command a worker, for set-up and state
proc elavi::pool::run {name commands} {
    upvar #0 $name pool
    if {[llength $commands] != [llength [dict get $pool workers]]} {
        error "one command a worker is asked, [llength $commands] given for [llength [dict get $pool workers]]"
    }
    map $name $commands
}

proc elavi::pool::stop {name} {
    upvar #0 $name pool
    if {![info exists pool]} {
        return
    }
    foreach channel [dict get $pool workers] {
        catch {close $channel}
    }
    unset pool
}

# FRAMES

# A frame is the length of the text in characters on a line of its own,
# then the text, so that a result may hold any character
proc elavi::pool::send {channel text} {
    puts $channel [string length $text]
    puts -nonewline $channel $text
    flush $channel
}

proc elavi::pool::frame {channel} {
    if {[gets $channel length] < 0} {
        return -code error -errorcode {ELAVI POOL} "end of file"
    }
    if {![string is integer -strict $length] || $length < 0} {
        return -code error -errorcode {ELAVI POOL} "a frame's length reads $length"
    }
    set text [read $channel $length]
    if {[string length $text] != $length} {
        return -code error -errorcode {ELAVI POOL} "a frame of $length characters ends after [string length $text]"
    }
    return $text
}

proc elavi::pool::receive {channel worker} {
    if {[catch {frame $channel} text]} {
        error "worker $worker of the pool stopped: $text"
    }
    if {[catch {llength $text} count] || $count != 3 || [lindex $text 0] ni {ok error}} {
        error "worker $worker of the pool answered an unreadable frame"
    }
    return $text
}

# Workers whose answer can be read, of those that owe one
proc elavi::pool::wait {channels owing} {
    variable ready
    set ready {}
    set index 0
    foreach channel $channels owes $owing {
        if {$owes} {
            fileevent $channel readable [list lappend ::elavi::pool::ready $index]
        }
        incr index
    }
    vwait ::elavi::pool::ready
    foreach channel $channels {
        fileevent $channel readable {}
    }
    lsort -integer -unique $ready
}
