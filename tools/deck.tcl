package require Tcl 8.6
package provide deck 1.0

namespace eval deck {}

# figures as a deck prints them, name = number
proc deck::figures {log} {
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)} $line -> name value]
                && [string is double -strict $value]} {
            lappend figures $name $value
        }
    }
    return $figures
}

# the first line by which an ngspice log says that the run failed, or ""
proc deck::failure {log} {
    if {[regexp -line {^(Error.*|.*Timestep too small.*|.*simulation\(s\) aborted.*)$} $log line]} {
        return $line
    }
    return ""
}

# one batch run in its folder, which fails on an error that ngspice only prints
proc deck::ngspice {folder deck} {
    set log [file join $folder [file rootname [file tail $deck]].log]
    set failed [catch {exec sh -c "cd [list $folder] && ngspice -b [list $deck] > [list $log] 2>&1"}]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$failed} {
        error "ngspice failed on $deck, see $log"
    }
    set line [failure $text]
    if {$line ne ""} {
        error "ngspice reported '$line' on $deck, see $log"
    }
    set figures [figures $text]
    if {![llength $figures]} {
        error "$deck printed no figure, see $log"
    }
    return $figures
}
