source [file join [file dirname [info script]] .. .. tools measure.tcl]

set folder $env(SIGNOFF_DIR)
set setup [wave::setup [file join $folder setup.txt] idle_i sine_i both_i idle_q sine_q both_q \
    if_noise_i_v2 if_noise_q_v2 check_output_v2 check_input_v2 check_load rf_amplitude rsource rload]
dict with setup {}

# resistor noise
# The figure is void if the loads or the polyphase resistors are silent in .noise, so a
# ratio far from 1 fails the run instead of reading low.
set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]
set ratio [measure::thermal_noise_ratio $check_output_v2 $check_input_v2 $check_load $kelvin]
measure::report poly_noise_ratio $ratio
if {$ratio < 0.8 || $ratio > 1.25} {
    error "rsil and rppd make [format %.3g $ratio] of their thermal noise in .noise"
}

# conversion gain of each path
set gain_i [measure::zero_if_gain_db $idle_i $sine_i $both_i $rf_amplitude $rsource $rload]
set gain_q [measure::zero_if_gain_db $idle_q $sine_q $both_q $rf_amplitude $rsource $rload]
measure::report noise_gain_i_db $gain_i
measure::report noise_gain_q_db $gain_q

# ngspice has no periodic noise analysis, so these figures are estimates
puts "nf_dsb_i_db, nf_dsb_q_db and nf_dsb_db are estimates from .noise with both quads held in one state"
dict for {name value} [measure::iq_nf_dsb $if_noise_i_v2 $if_noise_q_v2 $rload $gain_i $gain_q] {
    measure::report $name $value
}
