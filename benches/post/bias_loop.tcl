source [file join [file dirname [info script]] .. .. tools measure.tcl]

set folder $env(SIGNOFF_DIR)
set setup [wave::setup [file join $folder setup.txt] kick band final_span]
set run [wave::read [file join $folder kick.txt]]
dict with setup {}

set settle [measure::settle_time [wave::column $run time] [wave::column $run tail] $kick $band $final_span]
measure::report settle_ns [expr {$settle * 1e9}]
