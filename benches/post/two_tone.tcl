source [file join [file dirname [info script]] .. .. tools records.tcl]

set folder $env(SIGNOFF_DIR)
set setup [wave::setup [file join $folder setup.txt] low_hz high_hz lo_hz start stop rsource rload]
set run [wave::read [file join $folder two_tone.txt]]
dict with setup {}
set time [wave::column $run time]
set source [wave::column $run v(rfsource)]
set ifp [wave::column $run v(ifp)]
set ifn [wave::column $run v(ifn)]

# each tone as available at the delta port
set inputs {}
foreach {name frequency} [list low_in_dbm $low_hz high_in_dbm $high_hz] {
    set amplitude [lindex [wave::tone $time $source $frequency $start $stop] 0]
    set power [twotone::available_dbm $amplitude $rsource]
    measure::report $name $power
    lappend inputs $power
}

# tones and third-order products into the load, and the intercepts they give
set products [twotone::products $low_hz $high_hz $lo_hz]
records::whole_periods $products [expr {$stop - $start}]
set tone_dbm [expr {([lindex $inputs 0] + [lindex $inputs 1]) / 2.0}]
set result [twotone::iip3 $time $ifp $ifn $low_hz $high_hz $lo_hz $start $stop $tone_dbm $rload]
dict for {name power} [dict get $result levels] {
    measure::report ${name}_if_dbm $power
}
measure::report iip3_low_dbm [dict get $result low_dbm]
measure::report iip3_high_dbm [dict get $result high_dbm]
measure::report iip3_dbm [dict get $result iip3_dbm]

# output spectrum up to twice the highest product
set top [tcl::mathfunc::max {*}[dict values $products]]
set count [expr {int(round(2.0 * $top * ($stop - $start)))}]
set if_diff [lmap p $ifp n $ifn {expr {$p - $n}}]
set channel [open [file join $folder spectrum.txt] w]
puts $channel "frequency if_dbm"
foreach {frequency power} [records::spectrum $time $if_diff $start $stop $count $rload] {
    puts $channel [format "%.6g %.4f" $frequency $power]
}
close $channel
