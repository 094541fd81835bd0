lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require elavi

fconfigure stdin -translation lf -encoding utf-8
fconfigure stdout -translation lf -encoding utf-8 -buffering full
while {[gets stdin length] >= 0} {
    set command [read stdin $length]
    if {[catch {uplevel #0 $command} result options]} {
        set answer [list error $result [dict get $options -errorcode]]
    } else {
        set answer [list ok $result {}]
    }
    elavi::pool::send stdout $answer
}
