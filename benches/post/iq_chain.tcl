source [file join [file dirname [info script]] .. .. tools measure.tcl]

# trim code of one path, trim5 the most significant
proc path_code {run path threshold start stop} {
    set time [wave::column $run time]
    set code 0
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set level [wave::mean $time [wave::column $run v(trim$path$bit)] $start $stop]
        if {abs($level - $threshold) < 0.5 * $threshold} {
            error "trim$path$bit sits at $level V after done, neither high nor low"
        }
        set code [expr {2 * $code + ($level > $threshold)}]
    }
    return $code
}

set folder $env(SIGNOFF_DIR)
set setup [wave::setup [file join $folder setup.txt] rf_hz if_hz calibration_hz lo_hz threshold \
    switch_delay before_periods after_delay after_periods settle span rsource rload]
set run [wave::read [file join $folder iq_chain.txt]]
dict with setup {}
set time [wave::column $run time]
foreach name {ifip ifin ifqp ifqn} {
    set $name [wave::column $run v($name)]
}

lassign [measure::cycles $time [wave::column $run v(clk)] [wave::column $run v(rst)] \
    [wave::column $run v(done)] $threshold] cycles release finish
measure::report cycles $cycles

# offsets at the calibration lo, before release and after done
set before_start [expr {$release - $before_periods / $calibration_hz}]
set after_start [expr {$finish + $after_delay}]
set after_stop [expr {$after_start + $after_periods / $calibration_hz}]
if {$after_stop > $finish + $switch_delay} {
    error "the offset window after done runs past the switch to the operating lo"
}
foreach path {i q} p [list $ifip $ifqp] n [list $ifin $ifqn] {
    lassign [measure::offset_mv $time $p $n $calibration_hz $before_start $before_periods] magnitude signed
    measure::report offset_before_${path}_mv $signed
    lassign [measure::offset_mv $time $p $n $calibration_hz $after_start $after_periods] magnitude signed
    set offset($path) $magnitude
    measure::report offset_${path}_mv $signed
}
measure::report offset_mv [expr {max($offset(i), $offset(q))}]

# operating window, one if period after the switch has settled
set start [expr {$finish + $switch_delay + $settle}]
set stop [expr {$start + $span}]
if {$stop > [lindex $time end]} {
    error "the run ends at [lindex $time end] s, before the operating window closes at $stop s"
}
set source [wave::column $run v(rfsource)]
dict for {name value} [measure::iq_conversion $time $ifip $ifin $ifqp $ifqn $source $if_hz $rf_hz \
        $start $stop $rsource $rload] {
    measure::report $name $value
}

# offsets in operation: whole if, rf and lo periods
foreach path {i q} p [list $ifip $ifqp] n [list $ifin $ifqn] {
    lassign [measure::offset_mv $time $p $n $lo_hz $start [expr {round($span * $lo_hz)}]] magnitude signed
    set operating($path) $magnitude
    measure::report operating_offset_${path}_mv $signed
}
measure::report operating_offset_mv [expr {max($operating(i), $operating(q))}]

measure::report code_i [path_code $run i $threshold $start $stop]
measure::report code_q [path_code $run q $threshold $start $stop]

# both rails, in operation
set supply [lmap a [wave::column $run i(vdd)] b [wave::column $run i(vlogic)] {expr {-1000.0 * ($a + $b)}}]
measure::report supply_ma [wave::mean $time $supply $start $stop]

# highest collector-emitter voltage of any unit, in operation and during calibration
set hbt [wave::read [file join $folder hbt.txt]]
measure::report vce_max_v [measure::vce_peak $hbt $start $stop]
measure::report vce_calibration_max_v [measure::vce_peak $hbt $release $finish]

# wall time of the simulation, from the deck's start to the waveform's write
set seconds [expr {[file mtime [file join $folder iq_chain.txt]] - [file mtime [file join $folder run.sp]]}]
measure::report run_minutes [expr {$seconds / 60.0}]
