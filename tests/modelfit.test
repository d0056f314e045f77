package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools modelfit.tcl]
set cases [file join $root tests cases]

configure -tmpdir [file join $root build tests]
file mkdir [temporaryDirectory]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc relative {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# sweep of 101 points from -0.1 to 0.1 V
set drive {}
for {set i -50} {$i <= 50} {incr i} {
    lappend drive [expr {$i * 0.002}]
}

# odd polynomial
test odd-known {a known fifth-order polynomial is recovered} -body {
    set current [lmap v $::drive {expr {9.2e-3 * $v - 4.4e-2 * $v ** 3 - 0.55 * $v ** 5}}]
    lassign [modelfit::odd_polynomial $::drive $current 5] a1 a3 a5
    list [relative $a1 9.2e-3 1e-9] [relative $a3 -4.4e-2 1e-7] [relative $a5 -0.55 1e-6]
} -result {1 1 1}

test odd-even-terms {even terms of a symmetric sweep leave the odd coefficients alone} -body {
    set current [lmap v $::drive {expr {1e-4 + 9.2e-3 * $v + 3e-3 * $v ** 2 - 4.4e-2 * $v ** 3 + 0.2 * $v ** 4}}]
    lassign [modelfit::odd_polynomial $::drive $current 3] a1 a3
    list [relative $a1 9.2e-3 1e-9] [relative $a3 -4.4e-2 1e-7]
} -result {1 1}

test odd-sign {an expanding cubic keeps its sign} -body {
    set current [lmap v $::drive {expr {9.2e-3 * $v + 4.4e-2 * $v ** 3}}]
    lindex [modelfit::odd_polynomial $::drive $current 3] 1
} -match glob -result {0.04399999*}

test odd-value {the fitted polynomial gives back the sweep} -body {
    set current [lmap v $::drive {expr {9.2e-3 * $v - 4.4e-2 * $v ** 3}}]
    set fit [modelfit::odd_polynomial $::drive $current 3]
    list [relative [modelfit::odd_value $fit 0.05] [expr {9.2e-3 * 0.05 - 4.4e-2 * 0.05 ** 3}] 1e-9] \
        [expr {[modelfit::odd_residual $fit $::drive $current] < 1e-9}]
} -result {1 1}

test odd-order-even {an even order is refused} -body {
    modelfit::odd_polynomial $::drive $::drive 4
} -returnCodes error -match glob -result {order of an odd polynomial must be odd*}

test odd-falling {a sweep that does not rise fails} -body {
    modelfit::odd_polynomial [lreverse $::drive] $::drive 3
} -returnCodes error -match glob -result {sweep does not rise*}

test odd-few-points {three points are too few for three terms} -body {
    modelfit::odd_polynomial {-0.1 0 0.1} {-1 0 1} 5
} -returnCodes error -match glob -result {sweep has 3 points, too few*}

test odd-unequal {swept values and results of unequal length fail} -body {
    modelfit::odd_polynomial $::drive [lrange $::drive 1 end] 3
} -returnCodes error -match glob -result {sweep has 101 swept values and 100 results}

test within-span {the points within the span are kept and the span must be covered} -body {
    lassign [modelfit::within $::drive $::drive 0.02] xs ys
    list [llength $xs] [catch {modelfit::within $::drive $::drive 0.2}]
} -result {21 1}

# intercept of a cubic: 4/3 a1 / |a3| = 1/3 for a1 = 0.01 and a3 = -0.04
test iip3-amplitude {the intercept amplitude of a known cubic} -body {
    list [near [modelfit::iip3_amplitude {0.01 -0.04}] [expr {sqrt(1.0 / 3.0)}] 1e-12] \
        [near [modelfit::iip3_amplitude {0.01 -0.16}] [expr {sqrt(1.0 / 12.0)}] 1e-12]
} -result {1 1}

test iip3-no-cubic {a linear fit has no intercept} -body {
    modelfit::iip3_amplitude {0.01}
} -returnCodes error -match glob -result {*no third-order term}

# commutating function
test tanh-known {span and scale of a known commutating function} -body {
    set sweep [modelfit::read_sweep [file join $::cases quad_sweep.txt] v-sweep]
    lassign [modelfit::tanh_fit [modelfit::column $sweep v-sweep] [modelfit::column $sweep commutation] 0.005 0.5] span scale
    list [relative $span 0.98 1e-5] [relative $scale 0.065 1e-5]
} -result {1 1}

test tanh-half-scale {halving the scale of the sweep halves the fitted scale} -body {
    set sweep [modelfit::read_sweep [file join $::cases quad_sweep.txt] v-sweep]
    set x [lmap v [modelfit::column $sweep v-sweep] {expr {$v / 2.0}}]
    lassign [modelfit::tanh_fit $x [modelfit::column $sweep commutation] 0.005 0.5] span scale
    relative $scale 0.0325 1e-5
} -result 1

test tanh-bound {a scale at the end of the search fails} -body {
    set sweep [modelfit::read_sweep [file join $::cases quad_sweep.txt] v-sweep]
    modelfit::tanh_fit [modelfit::column $sweep v-sweep] [modelfit::column $sweep commutation] 0.1 0.5
} -returnCodes error -match glob -result {tanh scale * sits at a bound*}

# sweep files
test sweep-columns {a sweep file gives its columns by name} -body {
    set sweep [modelfit::read_sweep [file join $::cases quad_sweep.txt] v-sweep]
    list [llength [modelfit::column $sweep current_p]] [lindex [modelfit::column $sweep v-sweep] 0]
} -result {25 -6.00000000e-01}

test sweep-missing {a missing sweep fails} -body {
    modelfit::read_sweep [file join $::cases no_such_sweep.txt] v-sweep
} -returnCodes error -match glob -result {sweep * is missing}

test sweep-garbled {a sweep with a field that is not a number fails} -body {
    modelfit::read_sweep [file join $::cases garbled_sweep.txt] v-sweep
} -returnCodes error -match glob -result {sweep * line 7 has a field that is not a number: nan}

test sweep-short-row {a sweep with a short row fails} -body {
    set path [makeFile " v-sweep current\n 0.0 1.0\n 0.1\n" short_sweep.txt]
    modelfit::read_sweep $path v-sweep
} -returnCodes error -match glob -result {sweep * line 3 has 1 fields, not 2}

test sweep-wrong-scale {a file swept in another source fails} -body {
    modelfit::read_sweep [file join $::cases quad_sweep.txt] i-sweep
} -returnCodes error -match glob -result {sweep * starts with column 'v-sweep', not i-sweep}

test sweep-empty {a sweep with a header alone fails} -body {
    set path [makeFile " v-sweep current\n" empty_sweep.txt]
    modelfit::read_sweep $path v-sweep
} -returnCodes error -match glob -result {sweep * has no points}

test sweep-no-column {asking for a column that the sweep lacks fails} -body {
    modelfit::column [modelfit::read_sweep [file join $::cases quad_sweep.txt] v-sweep] commutation_db
} -returnCodes error -result {sweep has no column commutation_db}

# odd limiter: an input pair of 9.2 mS with a cubic of -0.044 S/V^2, a 0.21 V knee and
# 1.1 mS beyond it, swept over +-0.6 V
set wide {}
for {set i -120} {$i <= 120} {incr i} {
    lappend wide [expr {$i * 0.005}]
}
set pair {9.2e-3 -4.4e-2 1.1e-3 0.21 2}
proc pair_sweep {} {
    lmap v $::wide {modelfit::limiter_value {*}$::pair $v}
}

test limiter-small-signal {slope and cubic at zero are a1 and a3 whatever the knee} -body {
    set narrow [lmap v $::drive {expr {$v / 20.0}}]
    set result {}
    foreach knee {0.1 0.21 0.5} {
        set current [lmap v $narrow {modelfit::limiter_value 9.2e-3 -4.4e-2 1.1e-3 $knee 2 $v}]
        lassign [modelfit::odd_polynomial $narrow $current 5] a1 a3
        lappend result [relative $a1 9.2e-3 1e-9] [relative $a3 -4.4e-2 1e-3]
    }
    set result
} -result {1 1 1 1 1 1}

test limiter-known {slope and knee of a known tanh-like pair are recovered} -body {
    lassign [modelfit::limiter_fit $::wide [pair_sweep] 9.2e-3 -4.4e-2 2 0.02 2.0] slope knee
    list [relative $slope 1.1e-3 1e-4] [relative $knee 0.21 1e-4]
} -result {1 1}

test limiter-saturating {a follower that saturates fits a slope of zero} -body {
    set load [lmap v $::wide {expr {$v * 5.0 / 3.0}}]
    set output [lmap v $load {modelfit::limiter_value 1.0 -0.16 0.0 0.49 4 $v}]
    lassign [modelfit::limiter_fit $load $output 1.0 -0.16 4 0.02 2.0] slope knee
    list [expr {$slope < 1e-5}] [relative $knee 0.49 1e-4] \
        [near [modelfit::limiter_value 1.0 -0.16 0.0 0.49 4 10.0] 0.49 0.01]
} -result {1 1 1}

test limiter-scale {twice the current gives the same knee and twice the slope} -body {
    set current [lmap value [pair_sweep] {expr {2.0 * $value}}]
    lassign [modelfit::limiter_fit $::wide $current 18.4e-3 -8.8e-2 2 0.02 2.0] slope knee
    list [relative $slope 2.2e-3 1e-4] [relative $knee 0.21 1e-4]
} -result {1 1}

test limiter-residual {the fitted limiter gives back its sweep} -body {
    lassign [modelfit::limiter_fit $::wide [pair_sweep] 9.2e-3 -4.4e-2 2 0.02 2.0] slope knee
    expr {[modelfit::limiter_residual 9.2e-3 -4.4e-2 $slope $knee 2 $::wide [pair_sweep]] < 1e-5}
} -result 1

# the worst point is found at either end of the sweep
test limiter-worst-first {a deviation at the first point is the residual} -body {
    set current [pair_sweep]
    set size [expr {abs([lindex $current 0])}]
    lset current 0 [expr {[lindex $current 0] + 1e-4}]
    relative [modelfit::limiter_residual {*}$::pair $::wide $current] [expr {1e-4 / $size}] 1e-6
} -result 1

test limiter-worst-last {a deviation at the last point is the residual} -body {
    set current [pair_sweep]
    set size [expr {abs([lindex $current end])}]
    lset current end [expr {[lindex $current end] - 1e-4}]
    relative [modelfit::limiter_residual {*}$::pair $::wide $current] [expr {1e-4 / $size}] 1e-6
} -result 1

test limiter-worst-orders {a deviation mirrored about zero gives the same residual} -body {
    set current [pair_sweep]
    lset current 10 [expr {[lindex $current 10] + 2e-5}]
    set mirrored [lreverse [lmap value $current {expr {-$value}}]]
    relative [modelfit::limiter_residual {*}$::pair $::wide $mirrored] \
        [modelfit::limiter_residual {*}$::pair $::wide $current] 1e-9
} -result 1

test limiter-expanding {an expanding cubic is refused} -body {
    modelfit::limiter_fit $::wide [pair_sweep] 9.2e-3 4.4e-2 2 0.02 2.0
} -returnCodes error -match glob -result {*not those of a compressing transfer}

test limiter-order-one {order 1 is refused, since its knee merges with the cubic} -body {
    modelfit::limiter_fit $::wide [pair_sweep] 9.2e-3 -4.4e-2 1 0.02 2.0
} -returnCodes error -match glob -result {limiter order must be an integer of 2 or more*}

test limiter-bound {a knee at the end of the search fails} -body {
    modelfit::limiter_fit $::wide [pair_sweep] 9.2e-3 -4.4e-2 2 0.3 2.0
} -returnCodes error -match glob -result {limiter knee * sits at a bound*}

test limiter-nan {a sweep holding nan fails} -body {
    set current [pair_sweep]
    lset current 40 nan
    modelfit::limiter_fit $::wide $current 9.2e-3 -4.4e-2 2 0.02 2.0
} -returnCodes error -result {sweep holds a value that is not a number: nan}

test limiter-short {a sweep shorter than its swept values fails} -body {
    modelfit::limiter_fit $::wide [lrange [pair_sweep] 0 end-1] 9.2e-3 -4.4e-2 2 0.02 2.0
} -returnCodes error -result {sweep has 241 swept values and 240 results}

# follower sweep files
test follower-sweep {a follower sweep gives its load and output columns} -body {
    set path [makeFile " v-sweep load output\n -0.1 -0.1 -0.08\n 0.0 0.0 0.0\n 0.1 0.1 0.08\n" follower_sweep.txt]
    set sweep [modelfit::read_sweep $path v-sweep]
    list [modelfit::column $sweep load] [modelfit::column $sweep output]
} -result {{-0.1 0.0 0.1} {-0.08 0.0 0.08}}

test follower-missing {a missing follower sweep fails} -body {
    modelfit::read_sweep [file join [temporaryDirectory] no_follower_dc.txt] v-sweep
} -returnCodes error -match glob -result {sweep * is missing}

test follower-garbled {a follower sweep with a field that is not a number fails} -body {
    set path [makeFile " v-sweep load output\n -0.1 -0.1 -0.08\n 0.0 0.0 nan\n 0.1 0.1 0.08\n" garbled_follower.txt]
    modelfit::read_sweep $path v-sweep
} -returnCodes error -match glob -result {sweep * line 3 has a field that is not a number: nan}

test follower-no-output {a follower sweep without its output column fails} -body {
    set path [makeFile " v-sweep load\n -0.1 -0.1\n 0.0 0.0\n 0.1 0.1\n" headless_follower.txt]
    modelfit::column [modelfit::read_sweep $path v-sweep] output
} -returnCodes error -result {sweep has no column output}

# first-order pole: R / (1 + j f / fp) at 100 MHz with a 1 GHz pole
test pole-known {a 1 GHz pole read at 100 MHz} -body {
    set ratio 0.1
    set real [expr {450.0 / (1.0 + $ratio ** 2)}]
    set imaginary [expr {-450.0 * $ratio / (1.0 + $ratio ** 2)}]
    relative [modelfit::pole_hz 100e6 $real $imaginary] 1e9 1e-12
} -result 1

test pole-leading {a leading response is not a pole} -body {
    modelfit::pole_hz 100e6 445.0 44.5
} -returnCodes error -match glob -result {*does not lag by 0 to 90 degrees}

# time constant of a sampled RC step of 4.3 ns at 10 ns, read up to 100 ns
test tau-known {a 4.3 ns step response reads 4.3 ns} -body {
    set time {}
    set value {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 0.1e-9}]
        lappend time $t
        lappend value [expr {$t < 10e-9 ? 0.0 : 0.01 * (1.0 - exp(-($t - 10e-9) / 4.3e-9))}]
    }
    lappend time 150e-9
    lappend value -0.02
    relative [modelfit::tau $time $value 10e-9 100e-9 20e-9] 4.3e-9 2e-3
} -result 1

test tau-falling {a falling step reads the same time constant} -body {
    set time {}
    set value {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 0.1e-9}]
        lappend time $t
        lappend value [expr {$t < 10e-9 ? 1.2 : 1.2 - 0.01 * (1.0 - exp(-($t - 10e-9) / 8.6e-9))}]
    }
    relative [modelfit::tau $time $value 10e-9 100e-9 10e-9] 8.6e-9 2e-3
} -result 1

test tau-flat {a waveform that never moves fails} -body {
    modelfit::tau {0 1e-9 2e-9 3e-9 4e-9} {1 1 1 1 1} 1e-9 4e-9 1e-9
} -returnCodes error -result {the step does not move the waveform}

# corner package
test package-text {integers stay integers, reals are written in full} -body {
    set text [modelfit::package_text benches/model.tcl typical \
        {LOAD_OHM 455.5 STEP_PS 1 INPUT_A3_S -0.04355 CMP_OFFSET_MV 0} STEP_PS]
    list [string match "// generated by benches/model.tcl at corner typical*" $text] \
        [regexp {localparam real    LOAD_OHM\s+= 455.5;} $text] \
        [regexp {localparam integer STEP_PS\s+= 1;} $text] \
        [regexp {INPUT_A3_S\s+= -0.04355;} $text] \
        [regexp {localparam real    CMP_OFFSET_MV\s+= 0;} $text]
} -result {1 1 1 1 1}

test package-not-integer {a parameter named an integer that is not whole fails} -body {
    modelfit::package_text benches/model.tcl typical {STEP_PS 1.5} STEP_PS
} -returnCodes error -result {parameter STEP_PS is not an integer: 1.5}

test package-not-number {a parameter that is not a number fails} -body {
    modelfit::package_text benches/model.tcl typical {LOAD_OHM nan}
} -returnCodes error -result {parameter LOAD_OHM is not a number: nan}

cleanupTests
