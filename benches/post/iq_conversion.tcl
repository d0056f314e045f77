source [file join [file dirname [info script]] .. .. tools measure.tcl]

set folder $env(SIGNOFF_DIR)
set setup [wave::setup [file join $folder setup.txt] rf_hz if_hz start stop rsource rload]
set run [wave::read [file join $folder iq_conversion.txt]]
set time [wave::column $run time]
dict with setup {}
foreach name {ifip ifin ifqp ifqn} {
    set $name [wave::column $run v($name)]
}

set source [wave::column $run v(rfsource)]
foreach path {i q} p [list $ifip $ifqp] n [list $ifin $ifqn] {
    set gain($path) [measure::gain_db $time $p $n $source $if_hz $rf_hz $start $stop $rsource $rload]
    measure::report gain_${path}_db $gain($path)
}
measure::report gain_db [expr {min($gain(i), $gain(q))}]

set relation [measure::iq_relation $time $ifip $ifin $ifqp $ifqn $if_hz $start $stop]
measure::report ratio_db [dict get $relation ratio_db]
measure::report error_deg [dict get $relation error_deg]
measure::report sideband [dict get $relation sideband]
measure::report irr_db [measure::irr_db [dict get $relation ratio_db] [dict get $relation error_deg]]

# lowest follower emitter current over the window, above zero while the followers stay in class a
set lowest {}
foreach side {ip in qp qn} {
    set values {}
    foreach t $time value [wave::column $run follower_$side] {
        if {$t >= $start && $t <= $stop} {
            lappend values $value
        }
    }
    lappend lowest [lindex [wave::worst $values min] 0]
}
measure::report follower_min_ma [expr {1000.0 * [lindex [wave::worst $lowest min] 0]}]
