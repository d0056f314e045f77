source [file join [file dirname [info script]] .. .. tools measure.tcl]

set folder $env(SIGNOFF_DIR)
set setup [wave::setup [file join $folder setup.txt] rf_hz if_hz start stop rsource rload]
set run [wave::read [file join $folder conversion.txt]]
set time [wave::column $run time]
dict with setup {}

set gain [measure::gain_db $time [wave::column $run v(ifp)] [wave::column $run v(ifn)] \
    [wave::column $run v(rfsource)] $if_hz $rf_hz $start $stop $rsource $rload]
measure::report gain_db $gain

# both rails, in operation
set supply [lmap a [wave::column $run i(vdd)] b [wave::column $run i(vlogic)] {expr {-1000.0 * ($a + $b)}}]
measure::report supply_ma [wave::mean $time $supply $start $stop]

# highest collector-emitter voltage of any unit, in operation and at the operating point
set hbt [wave::read [file join $folder hbt.txt]]
set first [lindex [wave::column $hbt time] 0]
measure::report vce_max_v [measure::vce_peak $hbt $first Inf]
measure::report vce_dc_max_v [measure::vce_peak $hbt $first $first]
