package require Tcl 8.6
package provide bench_minutes 1.0

namespace eval bench_minutes {}

# run folders
# Each run of a bench is a folder that holds the command line of its tool (NAME.log.cmd).
# Its time is from the first file written to the last, in seconds, read from the files
# themselves and not from what a link points to (the SAR image is linked into each run).
proc bench_minutes::runs {top} {
    if {![file isdirectory $top]} {
        error "no run folder $top"
    }
    set runs {}
    set pending [list $top]
    while {[llength $pending]} {
        set pending [lassign $pending folder]
        set files [glob -nocomplain -type f -directory $folder *]
        if {[llength [lsearch -all -inline -glob $files *.log.cmd]]} {
            set times [lmap path $files {file lstat $path status; set status(mtime)}]
            set seconds [expr {[tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]}]
            lappend runs [list [Bench $top $folder] $seconds]
        }
        lappend pending {*}[glob -nocomplain -type d -directory $folder *]
    }
    return $runs
}

# the bench of a run: the folder under spec/ in signoff's layout, else the first folder
proc bench_minutes::Bench {top folder} {
    set parts [file split [string range $folder [string length $top] end]]
    set parts [lsearch -all -inline -not -exact $parts /]
    set index [lsearch -exact $parts spec]
    if {$index >= 0 && $index + 1 < [llength $parts] - 1} {
        return [lindex $parts $index+1]
    }
    if {[llength $parts] > 1} {
        return [join [lrange $parts 0 end-1] /]
    }
    return [lindex $parts 0]
}

# runs, core-minutes and the longest run of each bench, in order of core-minutes
proc bench_minutes::table {runs} {
    set totals [dict create]
    foreach run $runs {
        lassign $run bench seconds
        dict update totals $bench entry {
            if {![info exists entry]} {
                set entry {0 0 0}
            }
            lassign $entry count sum longest
            set entry [list [incr count] [expr {$sum + $seconds}] \
                [expr {max($longest, $seconds)}]]
        }
    }
    set rows {}
    dict for {bench entry} $totals {
        lassign $entry count sum longest
        lappend rows [list $bench $count [expr {$sum / 60.0}] [expr {$longest / 60.0}]]
    }
    return [lsort -real -decreasing -index 2 $rows]
}

proc bench_minutes::print {top} {
    set rows [table [runs $top]]
    if {![llength $rows]} {
        error "no bench runs under $top"
    }
    set total 0.0
    puts [format "%-24s %5s %13s %13s" bench runs core-minutes longest]
    foreach row $rows {
        lassign $row bench count minutes longest
        puts [format "%-24s %5d %13.1f %13.1f" $bench $count $minutes $longest]
        set total [expr {$total + $minutes}]
    }
    puts [format "%-24s %5d %13.1f" total [llength [runs $top]] $total]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1} {
        puts stderr "usage: tclsh tools/bench_minutes.tcl FOLDER ..."
        exit 2
    }
    foreach top $argv {
        puts "$top:"
        if {[catch {bench_minutes::print $top} message]} {
            puts stderr $message
            exit 1
        }
    }
}
