source [file join [file dirname [info script]] .. .. tools measure.tcl]

set folder $env(SIGNOFF_DIR)
set setup [wave::setup [file join $folder setup.txt] if_noise_v2 check_noise_v2 rf_hz if_hz start stop rsource rload]
set run [wave::read [file join $folder conversion.txt]]
dict with setup {}

set gain [measure::gain_db [wave::column $run time] [wave::column $run v(ifp)] [wave::column $run v(ifn)] \
    [wave::column $run v(rfsource)] $if_hz $rf_hz $start $stop $rsource $rload]
measure::report noise_gain_db $gain
# ngspice has no periodic noise analysis, so this figure is an estimate
puts "nf_dsb_db is an estimate from .noise with the quad held in one state"
measure::report nf_dsb_db [measure::nf_dsb_db $if_noise_v2 $rload $gain]

# an rsil of about 50 ohm into a noiseless 50 ohm gives a quarter of its 4kTR
set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]
measure::report rsil_noise_ratio [expr {$check_noise_v2 / (1.380649e-23 * $kelvin * 50)}]
