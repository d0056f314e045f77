source [file join [file dirname [info script]] .. .. tools measure.tcl]

# highest collector-emitter voltage of any unit over the whole run, from t = 0
set hbt [wave::read [file join $env(SIGNOFF_DIR) hbt.txt]]
measure::report vce_max_v [measure::vce_peak $hbt 0 Inf]
