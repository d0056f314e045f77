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
dict for {name value} [measure::iq_conversion $time $ifip $ifin $ifqp $ifqn $source $if_hz $rf_hz \
        $start $stop $rsource $rload] {
    measure::report $name $value
}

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
