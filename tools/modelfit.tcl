package require Tcl 8.6
source [file join [file dirname [info script]] wave.tcl]
package provide modelfit 1.0

namespace eval modelfit {}

# dc sweep file
# An ngspice wrdata file of a dc sweep (wr_singlescale, wr_vecnames), whose first column
# is the swept source (v-sweep for a voltage source named vsweep). Returns a dict of
# columns by name.
proc modelfit::read_sweep {path scale} {
    if {![file exists $path]} {
        error "sweep $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "sweep $path has no points"
    }
    set names [lindex $lines 0]
    if {[lindex $names 0] ne $scale} {
        error "sweep $path starts with column '[lindex $names 0]', not $scale"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "sweep $path repeats a column name"
    }
    set columns [lrepeat [llength $names] {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $names]} {
            error "sweep $path line $row has [llength $line] fields, not [llength $names]"
        }
        set index 0
        foreach field $line {
            if {![wave::number $field]} {
                error "sweep $path line $row has a field that is not a number: $field"
            }
            lset columns $index end+1 $field
            incr index
        }
    }
    set sweep [dict create]
    foreach name $names column $columns {
        dict set sweep $name $column
    }
    return $sweep
}

proc modelfit::column {sweep name} {
    if {![dict exists $sweep $name]} {
        error "sweep has no column $name"
    }
    return [dict get $sweep $name]
}

# sweep checks
# A sweep must be numbers, at least as many points as the fit has terms plus two, and
# strictly rising in its swept value.
proc modelfit::Sweep {x y terms} {
    if {[llength $x] != [llength $y]} {
        error "sweep has [llength $x] swept values and [llength $y] results"
    }
    if {[llength $x] < $terms + 2} {
        error "sweep has [llength $x] points, too few for $terms terms"
    }
    foreach value [concat $x $y] {
        if {![wave::number $value]} {
            error "sweep holds a value that is not a number: $value"
        }
    }
    for {set i 1} {$i < [llength $x]} {incr i} {
        if {[lindex $x $i] <= [lindex $x $i-1]} {
            error "sweep does not rise at point $i ([lindex $x $i-1] then [lindex $x $i])"
        }
    }
}

# points of a sweep within |x| <= span, which must reach both ends
proc modelfit::within {x y span} {
    if {$span <= 0} {
        error "fit span must be positive, not $span"
    }
    if {[lindex $x 0] > -$span || [lindex $x end] < $span} {
        error "sweep from [lindex $x 0] to [lindex $x end] does not cover +-$span"
    }
    set xs {}
    set ys {}
    foreach a $x b $y {
        if {abs($a) <= $span * (1.0 + 1e-9)} {
            lappend xs $a
            lappend ys $b
        }
    }
    return [list $xs $ys]
}

# linear least squares
# Solves the normal equations of the basis columns by Gaussian elimination with partial
# pivoting. Each column is scaled to unit size first, since odd powers of a small swept
# voltage differ by many decades.
proc modelfit::Solve {columns y} {
    set count [llength $columns]
    set scales {}
    set scaled {}
    foreach column $columns {
        set size 0.0
        foreach value $column {
            set size [expr {max($size, abs($value))}]
        }
        if {$size == 0} {
            error "a basis column of the fit is zero"
        }
        lappend scales $size
        lappend scaled [lmap value $column {expr {$value / $size}}]
    }

    set matrix {}
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        for {set j 0} {$j < $count} {incr j} {
            set sum 0.0
            foreach a [lindex $scaled $i] b [lindex $scaled $j] {
                set sum [expr {$sum + $a * $b}]
            }
            lappend row $sum
        }
        set sum 0.0
        foreach a [lindex $scaled $i] b $y {
            set sum [expr {$sum + $a * $b}]
        }
        lappend row $sum
        lappend matrix $row
    }

    for {set k 0} {$k < $count} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-12} {
            error "the fit is singular: its basis columns are not independent"
        }
        set swap [lindex $matrix $k]
        lset matrix $k [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j <= $count} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
        }
    }

    set solution [lrepeat $count 0.0]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $count]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return [lmap value $solution scale $scales {expr {$value / $scale}}]
}

# odd polynomial
# Least-squares coefficients of x, x^3, ... x^order. Even terms are left out, so a
# sweep that is not odd gives the fit of its odd part when it is symmetric about zero.
proc modelfit::odd_polynomial {x y order} {
    if {$order < 1 || $order % 2 == 0} {
        error "order of an odd polynomial must be odd and positive, not $order"
    }
    set powers {}
    for {set power 1} {$power <= $order} {incr power 2} {
        lappend powers $power
    }
    Sweep $x $y [llength $powers]
    set columns [lmap power $powers {lmap value $x {expr {$value ** $power}}}]
    return [Solve $columns $y]
}

proc modelfit::odd_value {coefficients x} {
    set sum 0.0
    set power 1
    foreach coefficient $coefficients {
        set sum [expr {$sum + $coefficient * $x ** $power}]
        incr power 2
    }
    return $sum
}

# largest deviation of the fit from the sweep, relative to the sweep's largest value
proc modelfit::odd_residual {coefficients x y} {
    set worst 0.0
    set size 0.0
    foreach a $x b $y {
        set worst [expr {max($worst, abs([odd_value $coefficients $a] - $b))}]
        set size [expr {max($size, abs($b))}]
    }
    return [expr {$worst / $size}]
}

# commutating function
# Fits s(v) = span tanh(v / scale). For a given scale the best span is linear, so the
# scale alone is searched, by golden section on its logarithm between the bounds.
proc modelfit::tanh_fit {x y low high} {
    Sweep $x $y 2
    if {$low <= 0 || $high <= $low} {
        error "scale bounds must be positive and rising, not $low and $high"
    }
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [expr {log($low)}]
    set b [expr {log($high)}]
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [lindex [TanhSpan $x $y [expr {exp($c)}]] 1]
    set fd [lindex [TanhSpan $x $y [expr {exp($d)}]] 1]
    while {$b - $a > 1e-7} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [lindex [TanhSpan $x $y [expr {exp($c)}]] 1]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [lindex [TanhSpan $x $y [expr {exp($d)}]] 1]
        }
    }
    set scale [expr {exp(($a + $b) / 2.0)}]
    if {abs(log($scale / $low)) < 1e-5 || abs(log($high / $scale)) < 1e-5} {
        error "tanh scale [format %.4g $scale] sits at a bound of the search ($low to $high)"
    }
    set span [lindex [TanhSpan $x $y $scale] 0]
    return [list $span $scale]
}

proc modelfit::TanhSpan {x y scale} {
    set cross 0.0
    set square 0.0
    foreach a $x b $y {
        set t [expr {tanh($a / $scale)}]
        set cross [expr {$cross + $t * $b}]
        set square [expr {$square + $t * $t}]
    }
    set span [expr {$cross / $square}]
    set error 0.0
    foreach a $x b $y {
        set error [expr {$error + ($b - $span * tanh($a / $scale)) ** 2}]
    }
    return [list $span $error]
}

# odd limiter
# y = g x + (a1 - g) x / (1 + b x^2 + (x / knee)^(2 order))^(1 / (2 order)), where
# b = 2 order |a3| / (a1 - g), so the slope a1 and the cubic a3 at zero are those of the
# small-signal polynomial whatever the knee. It bends at about the knee and keeps the
# slope g beyond it, or saturates where g is zero.
proc modelfit::limiter_value {a1 a3 slope knee order x} {
    set b [expr {-2.0 * $order * $a3 / ($a1 - $slope)}]
    set base [expr {1.0 + $b * $x * $x + ($x / $knee) ** (2 * $order)}]
    return [expr {$slope * $x + ($a1 - $slope) * $x / $base ** (1.0 / (2 * $order))}]
}

proc modelfit::limiter_residual {a1 a3 slope knee order x y} {
    set worst 0.0
    set size 0.0
    foreach a $x b $y {
        set worst [expr {max($worst, abs([limiter_value $a1 $a3 $slope $knee $order $a] - $b))}]
        set size [expr {max($size, abs($b))}]
    }
    return [expr {$worst / $size}]
}

proc modelfit::LimiterError {a1 a3 slope knee order x y} {
    set sum 0.0
    foreach a $x b $y {
        set sum [expr {$sum + ([limiter_value $a1 $a3 $slope $knee $order $a] - $b) ** 2}]
    }
    return $sum
}

# golden-section minimum of a command of one argument between low and high
proc modelfit::Golden {command low high tolerance} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a $low
    set b $high
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [{*}$command $c]
    set fd [{*}$command $d]
    while {$b - $a > $tolerance} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [{*}$command $c]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [{*}$command $d]
        }
    }
    return [expr {($a + $b) / 2.0}]
}

proc modelfit::LimiterSlope {a1 a3 knee order x y} {
    set slope [Golden [list apply {{a1 a3 knee order x y ratio} {
        modelfit::LimiterError $a1 $a3 [expr {$ratio * $a1}] $knee $order $x $y
    }} $a1 $a3 $knee $order $x $y] 0.0 0.9 1e-6]
    set slope [expr {$slope * $a1}]
    return [list $slope [LimiterError $a1 $a3 $slope $knee $order $x $y]]
}

# Fits the slope beyond the knee and the knee to the whole sweep, with a1 and a3 held.
# The slope is searched from 0 to 0.9 a1 for each knee, and the knee by golden section
# on its logarithm between the bounds, where it must not end.
proc modelfit::limiter_fit {x y a1 a3 order low high} {
    Sweep $x $y 3
    if {$a1 <= 0 || $a3 >= 0} {
        error "small-signal terms a1 = $a1 and a3 = $a3 are not those of a compressing transfer"
    }
    # at order 1 the knee and the cubic share one term, so the knee cannot be fitted
    if {![string is entier -strict $order] || $order < 2} {
        error "limiter order must be an integer of 2 or more, not $order"
    }
    if {$low <= 0 || $high <= $low} {
        error "knee bounds must be positive and rising, not $low and $high"
    }
    set cost [list apply {{a1 a3 order x y logknee} {
        lindex [modelfit::LimiterSlope $a1 $a3 [expr {exp($logknee)}] $order $x $y] 1
    }} $a1 $a3 $order $x $y]
    set knee [expr {exp([Golden $cost [expr {log($low)}] [expr {log($high)}] 1e-5])}]
    if {abs(log($knee / $low)) < 1e-4 || abs(log($high / $knee)) < 1e-4} {
        error "limiter knee [format %.4g $knee] V sits at a bound of the search ($low to $high)"
    }
    set slope [lindex [LimiterSlope $a1 $a3 $knee $order $x $y] 0]
    return [list $slope $knee]
}

# first-order pole
# Pole frequency of R / (1 + j f / fp) from the phase of one complex point, which must
# lag by less than 90 degrees.
proc modelfit::pole_hz {frequency real imaginary} {
    if {$real <= 0 || $imaginary >= 0} {
        error "response $real + j$imaginary at $frequency Hz does not lag by 0 to 90 degrees"
    }
    return [expr {$frequency * $real / -$imaginary}]
}

# time constant of a first-order step from the 63.2% point
# The step at start goes from the mean before it to the mean over the settle span that
# ends at stop.
proc modelfit::tau {time value start stop settle_span} {
    if {$start <= [lindex $time 0] || $start >= $stop - $settle_span || $stop > [lindex $time end]} {
        error "step at $start leaves no flat stretch before it or before $stop"
    }
    set initial [wave::mean $time $value [lindex $time 0] $start]
    set final [wave::mean $time $value [expr {$stop - $settle_span}] $stop]
    if {$final == $initial} {
        error "the step does not move the waveform"
    }
    set level [expr {$initial + (1.0 - exp(-1.0)) * ($final - $initial)}]
    set edge [expr {$final > $initial ? "rise" : "fall"}]
    foreach t [wave::crossings $time $value $level $edge] {
        if {$t > $start && $t < $stop} {
            return [expr {$t - $start}]
        }
    }
    error "the step never reaches 63% of its final value"
}

# input-referred IIP3 of an odd polynomial, as the amplitude of x at which the
# extrapolated third-order product equals the fundamental
proc modelfit::iip3_amplitude {coefficients} {
    lassign $coefficients a1 a3
    if {$a3 eq "" || $a3 == 0} {
        error "polynomial has no third-order term"
    }
    return [expr {sqrt(4.0 / 3.0 * abs($a1 / $a3))}]
}

# corner package
# parameters is a list of name value pairs. Those named in integers are written as
# integers, every other as a real, so a fitted value that happens to be whole keeps its type.
proc modelfit::package_text {generator corner parameters {integers {}}} {
    set lines [list "// generated by $generator at corner $corner, do not edit" \
        "`timescale 1ns / 1ps" "package bq_model_corner;"]
    set width 0
    foreach {name value} $parameters {
        set width [expr {max($width, [string length $name])}]
    }
    foreach {name value} $parameters {
        if {![wave::number $value]} {
            error "parameter $name is not a number: $value"
        }
        if {$name in $integers} {
            if {![string is entier -strict $value]} {
                error "parameter $name is not an integer: $value"
            }
            lappend lines [format "    localparam integer %-*s = %s;" $width $name $value]
        } else {
            lappend lines [format "    localparam real    %-*s = %.6g;" $width $name $value]
        }
    }
    lappend lines "endpackage"
    return [join $lines \n]\n
}
