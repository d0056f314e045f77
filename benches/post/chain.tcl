source [file join [file dirname [info script]] .. .. tools measure.tcl]

set folder $env(SIGNOFF_DIR)
set setup [wave::setup [file join $folder setup.txt] rf_hz if_hz lo_hz threshold settle span rsource rload]
set run [wave::read [file join $folder chain.txt]]
dict with setup {}
set time [wave::column $run time]

lassign [measure::cycles $time [wave::column $run v(clk)] [wave::column $run v(rst)] \
    [wave::column $run v(done)] $threshold] cycles release finish
measure::report cycles $cycles
measure::report release_us [expr {$release * 1e6}]

set start [expr {$finish + $settle}]
set gain [measure::gain_db $time [wave::column $run v(ifp)] [wave::column $run v(ifn)] \
    [wave::column $run v(rfsource)] $if_hz $rf_hz $start [expr {$start + $span}] $rsource $rload]
measure::report gain_db $gain

# offset in operation, over the same window: whole IF, RF and LO periods
lassign [measure::offset_mv $time [wave::column $run v(ifp)] [wave::column $run v(ifn)] \
    $lo_hz $start [expr {round($span * $lo_hz)}]] offset signed
measure::report offset_mv $offset
measure::report offset_signed_mv $signed

# trim code at done, over the gain window
measure::report code [measure::trim_code $run $threshold $start [expr {$start + $span}]]

# wall time of the simulation, from the deck's start to the waveform's write
set seconds [expr {[file mtime [file join $folder chain.txt]] - [file mtime [file join $folder run.sp]]}]
measure::report run_minutes [expr {$seconds / 60.0}]
