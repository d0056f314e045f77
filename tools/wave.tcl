package require Tcl 8.6
package provide wave 1.0

namespace eval wave {
    namespace export number read column tone mean crossings worst db10 db20 setup
}

# waveform file
# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames. A complex
# vector has two columns of one name, stored as NAME (real) and NAME:im.
proc wave::read {path} {
    if {![file exists $path]} {
        error "waveform $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "waveform $path has no samples"
    }

    set names {}
    foreach name [lindex $lines 0] {
        if {$name in $names} {
            set name $name:im
        }
        if {$name in $names} {
            error "waveform $path repeats the column $name"
        }
        lappend names $name
    }
    if {[lindex $names 0] ni {time frequency}} {
        error "waveform $path has no time or frequency column in its header"
    }

    set columns [lrepeat [llength $names] {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $names]} {
            error "waveform $path line $row has [llength $line] fields, not [llength $names]"
        }
        set index 0
        foreach field $line {
            if {![number $field]} {
                error "waveform $path line $row has a field that is not a number: $field"
            }
            lset columns $index end+1 $field
            incr index
        }
    }

    set scale [lindex $columns 0]
    for {set i 1} {$i < [llength $scale]} {incr i} {
        if {[lindex $scale $i] < [lindex $scale [expr {$i - 1}]]} {
            error "waveform $path goes back in [lindex $names 0] at line [expr {$i + 2}]"
        }
    }

    set wave [dict create path $path]
    foreach name $names column $columns {
        dict set wave column $name $column
    }
    return $wave
}

# a plain decimal number, so nan and inf from a failed run are refused
proc wave::number {text} {
    regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc wave::column {wave name} {
    if {![dict exists $wave column $name]} {
        error "waveform [dict get $wave path] has no column $name"
    }
    return [dict get $wave column $name]
}

# bench settings
# A deck writes "key value" lines beside its waveform, so the script needs no
# copy of the bench's frequencies.
proc wave::setup {path args} {
    if {![file exists $path]} {
        error "settings file $path is missing"
    }
    set channel [open $path r]
    set settings [dict create]
    foreach line [split [::read $channel] \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2 || ![number [lindex $line 1]]} {
            close $channel
            error "settings file $path has a line that is not 'key number': $line"
        }
        dict set settings {*}$line
    }
    close $channel
    foreach key $args {
        if {![dict exists $settings $key]} {
            error "settings file $path has no $key"
        }
    }
    return $settings
}

proc wave::Window {time value start stop} {
    if {$start >= $stop} {
        error "empty window from $start to $stop"
    }
    if {$start < [lindex $time 0] || $stop > [lindex $time end]} {
        error "window $start to $stop lies outside the waveform ([lindex $time 0] to [lindex $time end])"
    }
    set times [list $start]
    set values [list [Interpolate $time $value $start]]
    foreach t $time v $value {
        if {$t > $start && $t < $stop} {
            lappend times $t
            lappend values $v
        }
    }
    lappend times $stop
    lappend values [Interpolate $time $value $stop]
    return [list $times $values]
}

proc wave::Interpolate {time value at} {
    set low 0
    set high [expr {[llength $time] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $time $low]
    set t1 [lindex $time $high]
    set v0 [lindex $value $low]
    set v1 [lindex $value $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# time average over the window, exact for the piecewise-linear waveform
proc wave::mean {time value start stop} {
    lassign [Window $time $value $start $stop] times values
    set area 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set step [expr {[lindex $times $i] - [lindex $times $i-1]}]
        set area [expr {$area + 0.5 * $step * ([lindex $values $i] + [lindex $values $i-1])}]
    }
    return [expr {$area / ($stop - $start)}]
}

# tone at frequency over the window
# Returns the amplitude and the phase in degrees of A cos(2 pi f t + phase), by the
# trapezoidal rule on v(t) exp(-j w t). The rule is exact for the constant part of
# that product and leaves only a small error on its part at twice the frequency,
# where a piecewise-linear reading of the samples would lose up to a few tenths of
# a dB at 50 samples a period.
proc wave::tone {time value frequency start stop} {
    if {$frequency <= 0} {
        error "tone frequency must be positive, not $frequency"
    }
    lassign [Window $time $value $start $stop] times values
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set real 0.0
    set imaginary 0.0
    set previous_t [lindex $times 0]
    set previous_re [expr {[lindex $values 0] * cos($omega * $previous_t)}]
    set previous_im [expr {-[lindex $values 0] * sin($omega * $previous_t)}]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set re [expr {$v * cos($omega * $t)}]
        set im [expr {-$v * sin($omega * $t)}]
        set step [expr {$t - $previous_t}]
        set real [expr {$real + 0.5 * $step * ($re + $previous_re)}]
        set imaginary [expr {$imaginary + 0.5 * $step * ($im + $previous_im)}]
        set previous_t $t
        set previous_re $re
        set previous_im $im
    }
    set scale [expr {2.0 / ($stop - $start)}]
    set real [expr {$real * $scale}]
    set imaginary [expr {$imaginary * $scale}]
    set amplitude [expr {hypot($real, $imaginary)}]
    set phase [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
    return [list $amplitude $phase]
}

# threshold crossings
# Times at which the waveform crosses the level in the given direction (rise or fall).
proc wave::crossings {time value level edge} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not $edge"
    }
    set found {}
    for {set i 1} {$i < [llength $time]} {incr i} {
        set va [lindex $value $i-1]
        set vb [lindex $value $i]
        if {$edge eq "rise" ? ($va < $level && $vb >= $level) : ($va > $level && $vb <= $level)} {
            set ta [lindex $time $i-1]
            set tb [lindex $time $i]
            lappend found [expr {$ta + ($tb - $ta) * ($level - $va) / ($vb - $va)}]
        }
    }
    return $found
}

# worst of a list
# Returns the worst value and its index, where worst is the largest (max) or the smallest (min).
proc wave::worst {values kind} {
    if {$kind ni {max min}} {
        error "worst must be max or min, not $kind"
    }
    if {[llength $values] == 0} {
        error "no values to pick the worst of"
    }
    set best [lindex $values 0]
    set where 0
    set index 0
    foreach v $values {
        if {![number $v]} {
            error "value $v is not a number"
        }
        if {($kind eq "max" && $v > $best) || ($kind eq "min" && $v < $best)} {
            set best $v
            set where $index
        }
        incr index
    }
    return [list $best $where]
}

proc wave::db10 {ratio} {
    if {$ratio <= 0} {
        error "power ratio $ratio is not positive"
    }
    return [expr {10.0 * log10($ratio)}]
}

proc wave::db20 {ratio} {
    if {$ratio <= 0} {
        error "amplitude ratio $ratio is not positive"
    }
    return [expr {20.0 * log10($ratio)}]
}
