source [file join [file dirname [info script]] .. .. tools measure.tcl]

# time from the end of the supply ramp until the tail current stays within 1% of its
# final value
set folder $env(SIGNOFF_DIR)
set setup [wave::setup [file join $folder setup.txt] kick band final_span]
set run [wave::read [file join $folder startup.txt]]
dict with setup {}

set settle [measure::settle_time [wave::column $run time] [wave::column $run tailp] $kick $band $final_span 0]
measure::report tail_settle_us [expr {$settle * 1e6}]

# highest collector-emitter voltage of any unit over the whole run, from t = 0
set hbt [wave::read [file join $folder hbt.txt]]
measure::report vce_max_v [measure::vce_peak $hbt 0 Inf]
