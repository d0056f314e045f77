source [file join [file dirname [info script]] .. .. tools measure.tcl]

set run [wave::read [file join $env(SIGNOFF_DIR) iq_match.txt]]
set frequency [wave::column $run frequency]
set s11 [lmap re [wave::column $run v(rf)] im [wave::column $run v(rf):im] {
    measure::s11_db $re $im
}]

lassign [wave::worst $s11 max] worst index
measure::report s11_db $worst
measure::report s11_worst_ghz [expr {[lindex $frequency $index] / 1e9}]
lassign [wave::worst [lmap f $frequency {expr {abs($f - 12e9)}}] min] distance at12
measure::report s11_12ghz_db [lindex $s11 $at12]
