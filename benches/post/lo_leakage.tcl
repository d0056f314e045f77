source [file join [file dirname [info script]] .. .. tools measure.tcl]

set folder $env(SIGNOFF_DIR)
set setup [wave::setup [file join $folder setup.txt] lo_hz start stop rport rlo]
set run [wave::read [file join $folder leakage.txt]]
dict with setup {}

measure::report isolation_db [measure::isolation_db [wave::column $run time] [wave::column $run v(rf)] \
    [wave::column $run v(losourcep)] [wave::column $run v(losourcen)] $lo_hz $start $stop $rport $rlo]
