source [file join [file dirname [info script]] .. .. tools measure.tcl]

set folder $env(SIGNOFF_DIR)
set setup [wave::setup [file join $folder setup.txt] open_circuit sideband_hz calibration_hz operating_hz \
    lo_band_start_hz lo_band_stop_hz]
dict with setup {}

# differential phasors of both quads' bases
proc phasors {run} {
    set columns {}
    foreach {p n} {loip loin loqp loqn} {
        foreach part {{} :im} {
            lappend columns [lmap a [wave::column $run v(xdut.$p)$part] b [wave::column $run v(xdut.$n)$part] {
                expr {$a - $b}
            }]
        }
    }
    return $columns
}

# quadrature over the band, against Q leading I at the bases
set band [wave::read [file join $folder band.txt]]
set frequency [wave::column $band frequency]
lassign [phasors $band] i_re i_im q_re q_im
set worst [measure::quadrature_worst $frequency $i_re $i_im $q_re $q_im $measure::lo_quadrature_deg]
measure::report error_deg [dict get $worst error_deg]
measure::report error_ghz [expr {[dict get $worst error_hz] / 1e9}]
measure::report amplitude_ratio_db [dict get $worst ratio_db]
measure::report irr_bound_db [measure::irr_db [dict get $worst ratio_db] [dict get $worst error_deg]]

lassign [wave::worst [lmap f $frequency {expr {abs($f - $sideband_hz)}}] min] distance index
if {$distance > 1.0} {
    error "no sweep point at $sideband_hz Hz"
}
set relation [measure::phasor_relation [lindex $i_re $index] [lindex $i_im $index] \
    [lindex $q_re $index] [lindex $q_im $index] $measure::lo_quadrature_deg]
measure::report sideband [dict get $relation sideband]

# lo port return loss over the LO's band
# The generator's open-circuit voltage lies behind 50 ohm a side, so the reflection is
# 2 v(port) / v(open) - 1.
set loss {}
foreach f $frequency pr [wave::column $band v(lop)] pi [wave::column $band v(lop):im] \
        nr [wave::column $band v(lon)] ni [wave::column $band v(lon):im] {
    if {$f < $lo_band_start_hz - 1.0 || $f > $lo_band_stop_hz + 1.0} continue
    set reflection [expr {hypot(2.0 * ($pr - $nr) / $open_circuit - 1.0, 2.0 * ($pi - $ni) / $open_circuit)}]
    lappend loss [expr {-[wave::db20 $reflection]}]
}
if {[llength $loss] == 0} {
    error "no sweep point in the LO band"
}
measure::report lo_return_loss_db [lindex [wave::worst $loss min] 0]

# base drive at 0 dBm, the lesser quad
foreach {name file at} [list base_amplitude_v operating.txt $operating_hz \
        base_amplitude_1ghz_v calibration.txt $calibration_hz] {
    set drive [wave::read [file join $folder $file]]
    if {[lindex [wave::column $drive frequency] 0] != $at} {
        error "$file does not start at $at Hz"
    }
    lassign [phasors $drive] i_re i_im q_re q_im
    set amplitudes [list [expr {hypot([lindex $i_re 0], [lindex $i_im 0])}] \
        [expr {hypot([lindex $q_re 0], [lindex $q_im 0])}]]
    measure::report $name [lindex [wave::worst $amplitudes min] 0]
}
