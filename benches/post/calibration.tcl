source [file join [file dirname [info script]] .. .. tools measure.tcl]

set folder $env(SIGNOFF_DIR)
set setup [wave::setup [file join $folder setup.txt] lo_hz threshold before_periods after_delay after_periods]
set run [wave::read [file join $folder calibration.txt]]
dict with setup {}
set time [wave::column $run time]
set ifp [wave::column $run v(ifp)]
set ifn [wave::column $run v(ifn)]

lassign [measure::cycles $time [wave::column $run v(clk)] [wave::column $run v(rst)] \
    [wave::column $run v(done)] $threshold] cycles release finish
measure::report cycles $cycles

# offsets over whole LO periods, before release and after done
set before_start [expr {$release - $before_periods / $lo_hz}]
lassign [measure::offset_mv $time $ifp $ifn $lo_hz $before_start $before_periods] before before_signed
measure::report offset_before_mv $before
measure::report offset_before_signed_mv $before_signed
lassign [measure::offset_mv $time $ifp $ifn $lo_hz [expr {$finish + $after_delay}] $after_periods] after after_signed
measure::report offset_mv $after
measure::report offset_signed_mv $after_signed

# trim code at done, over the offset window
set window [expr {$finish + $after_delay}]
measure::report code [measure::trim_code $run $threshold $window [expr {$window + $after_periods / $lo_hz}]]
