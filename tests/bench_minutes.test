package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools bench_minutes.tcl]

configure -tmpdir [file join $root build tests]
file mkdir [temporaryDirectory]

# the runs end around now, as a link made in the test is dated now
set base [expr {[clock seconds] - 300}]

# a run folder whose first and last files are the given seconds apart
proc run_folder {top path first last} {
    set folder [file join $top {*}$path]
    file mkdir $folder
    foreach {name seconds} [list cells.spice $first run.log.cmd $first run.log $last] {
        set file [file join $folder $name]
        set channel [open $file w]
        close $channel
        file mtime $file [expr {$::base + $seconds}]
    }
}

proc fresh {name} {
    set top [file join [temporaryDirectory] $name]
    file delete -force $top
    file mkdir $top
    return $top
}

test minutes-known {two runs of 3 and 9 minutes read 12 core-minutes and 9 longest} -body {
    set top [fresh minutes_known]
    run_folder $top {spec calibration typical_sample_1} 0 180
    run_folder $top {spec calibration typical_sample_2} 100 640
    set rows [bench_minutes::table [bench_minutes::runs $top]]
    lassign [lindex $rows 0] bench count minutes longest
    list $bench $count [format %.1f $minutes] [format %.1f $longest]
} -result {calibration 2 12.0 9.0}

test minutes-order {benches come in order of core-minutes, either way round} -body {
    set top [fresh minutes_order]
    run_folder $top {spec chain typical} 0 120
    run_folder $top {spec noise typical} 0 600
    set first [lmap row [bench_minutes::table [bench_minutes::runs $top]] {lindex $row 0}]
    set top [fresh minutes_order_2]
    run_folder $top {spec chain typical} 0 600
    run_folder $top {spec noise typical} 0 120
    list $first [lmap row [bench_minutes::table [bench_minutes::runs $top]] {lindex $row 0}]
} -result {{noise chain} {chain noise}}

test minutes-other-folder {a run outside spec/ is named by the folder above it} -body {
    set top [fresh minutes_other]
    run_folder $top {cells bq_core} 0 60
    run_folder $top {cells bq_iq_core} 0 60
    lrange [lindex [bench_minutes::table [bench_minutes::runs $top]] 0] 0 1
} -result {cells 2}

test minutes-link {a link to an older file does not stretch the run} -body {
    set top [fresh minutes_link]
    run_folder $top {spec chain typical} 250 370
    set old [file join $top old.vvp]
    close [open $old w]
    file mtime $old 1700000000
    file link -symbolic [file join $top spec chain typical cosim1] $old
    format %.1f [lindex [bench_minutes::table [bench_minutes::runs $top]] 0 2]
} -result 2.0

test minutes-missing {a missing folder fails} -body {
    bench_minutes::runs [file join [temporaryDirectory] minutes_absent]
} -returnCodes error -match glob -result {no run folder*}

test minutes-empty {a folder with no runs fails to print} -body {
    bench_minutes::print [fresh minutes_empty]
} -returnCodes error -match glob -result {no bench runs*}

cleanupTests
