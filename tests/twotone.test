package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools twotone.tcl]
source [file join $root tools modelfit.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# 40 ns at 5 ps, two whole periods of every product of 10.00 and 10.05 GHz against 9.9 GHz
set time {}
for {set i 0} {$i <= 8000} {incr i} {
    lappend time [expr {$i * 5e-12}]
}

# IF record as ifp and ifn about 1.2 V, from a list of frequency and differential amplitude
proc record {tones} {
    set pi [expr {acos(-1)}]
    set ifp {}
    set ifn {}
    foreach t $::time {
        set difference 0.0
        foreach {frequency amplitude} $tones {
            set difference [expr {$difference + $amplitude * cos(2.0 * $pi * $frequency * $t + 0.3)}]
        }
        lappend ifp [expr {1.2 + $difference / 2.0}]
        lappend ifn [expr {1.2 - $difference / 2.0}]
    }
    return [list $ifp $ifn]
}

# fundamentals of 50 mV and IM3 products 60 dB below them, with 20 GHz leakage beside
set fundamental 0.05
set im3 [expr {0.05 * 1e-3}]

test iip3-known {IM3 60 dB below the tones at -30 dBm each reads an IIP3 of 0 dBm} -body {
    lassign [record [list 100e6 $fundamental 150e6 $fundamental 50e6 $im3 200e6 $im3 19.9e9 0.02]] ifp ifn
    set result [twotone::iip3 $::time $ifp $ifn 10e9 10.05e9 9.9e9 0 40e-9 -30 100]
    list [near [dict get $result iip3_dbm] 0.0 0.01] [near [dict get $result low_dbm] 0.0 0.01] \
        [near [dict get $result high_dbm] 0.0 0.01]
} -result {1 1 1}

test iip3-factor-two {IM3 20 dB lower moves the intercept by 10 dB} -body {
    lassign [record [list 100e6 $fundamental 150e6 $fundamental 50e6 [expr {$im3 / 10}] 200e6 [expr {$im3 / 10}]]] ifp ifn
    near [dict get [twotone::iip3 $::time $ifp $ifn 10e9 10.05e9 9.9e9 0 40e-9 -30 100] iip3_dbm] 10.0 0.01
} -result 1

test iip3-tone-level {the intercept follows the tone level, not against it} -body {
    lassign [record [list 100e6 $fundamental 150e6 $fundamental 50e6 $im3 200e6 $im3]] ifp ifn
    set quiet [dict get [twotone::iip3 $::time $ifp $ifn 10e9 10.05e9 9.9e9 0 40e-9 -40 100] iip3_dbm]
    set loud [dict get [twotone::iip3 $::time $ifp $ifn 10e9 10.05e9 9.9e9 0 40e-9 -30 100] iip3_dbm]
    list [near $quiet -10.0 0.01] [near $loud 0.0 0.01]
} -result {1 1}

test iip3-worst-low {a larger lower product makes the lower side the worst} -body {
    lassign [record [list 100e6 $fundamental 150e6 $fundamental 50e6 [expr {$im3 * 10}] 200e6 $im3]] ifp ifn
    set result [twotone::iip3 $::time $ifp $ifn 10e9 10.05e9 9.9e9 0 40e-9 -30 100]
    list [dict get $result side] [near [dict get $result iip3_dbm] -10.0 0.01]
} -result {low 1}

test iip3-worst-high {a larger upper product makes the upper side the worst} -body {
    lassign [record [list 100e6 $fundamental 150e6 $fundamental 50e6 $im3 200e6 [expr {$im3 * 10}]]] ifp ifn
    set result [twotone::iip3 $::time $ifp $ifn 10e9 10.05e9 9.9e9 0 40e-9 -30 100]
    list [dict get $result side] [near [dict get $result iip3_dbm] -10.0 0.01]
} -result {high 1}

test worst-both-orders {the lower intercept is the worst in either order} -body {
    list [twotone::worst 1.5 4.0] [twotone::worst 4.0 1.5]
} -result {{1.5 low} {1.5 high}}

test iip3-swapped-outputs {swapping ifp and ifn keeps the intercept} -body {
    lassign [record [list 100e6 $fundamental 150e6 $fundamental 50e6 $im3 200e6 $im3]] ifp ifn
    near [dict get [twotone::iip3 $::time $ifn $ifp 10e9 10.05e9 9.9e9 0 40e-9 -30 100] iip3_dbm] 0.0 0.01
} -result 1

test products-known {IF products of 10.00 and 10.05 GHz against 9.9 GHz} -body {
    set products [twotone::products 10e9 10.05e9 9.9e9]
    lmap name {low high im3_low im3_high} {expr {round([dict get $products $name] / 1e6)}}
} -result {100 150 50 200}

test products-overlap {tones that put two products on one frequency fail} -body {
    twotone::products 9.9e9 10.1e9 10e9
} -returnCodes error -match glob -result {two products fall at*}

test products-order {tones given high first fail} -body {
    twotone::products 10.05e9 10e9 9.9e9
} -returnCodes error -match glob -result {*must be positive and rising*}

test iip3-window-outside {a window beyond the record fails} -body {
    lassign [record [list 100e6 $fundamental 150e6 $fundamental 50e6 $im3 200e6 $im3]] ifp ifn
    twotone::iip3 $::time $ifp $ifn 10e9 10.05e9 9.9e9 0 60e-9 -30 100
} -returnCodes error -match glob -result {window * lies outside the waveform*}

test iip3-unequal-outputs {ifp and ifn of unequal length fail} -body {
    lassign [record [list 100e6 $fundamental]] ifp ifn
    twotone::iip3 $::time $ifp [lrange $ifn 1 end] 10e9 10.05e9 9.9e9 0 40e-9 -30 100
} -returnCodes error -match glob -result {ifp and ifn have unequal lengths*}

# two IF tones of amplitude A through the follower's limiter, with the tone level given as
# the power of A into 100 ohm, so the intercept is that of the amplitude 4/3 a1 / |a3|
set follower {1.0 -0.16 0.0 0.49 4}
proc limited {amplitude} {
    set pi [expr {acos(-1)}]
    set ifp {}
    set ifn {}
    foreach t $::time {
        set drive [expr {$amplitude * (cos(2.0 * $pi * 100e6 * $t) + cos(2.0 * $pi * 150e6 * $t))}]
        set output [modelfit::limiter_value {*}$::follower $drive]
        lappend ifp [expr {1.2 + $output / 2.0}]
        lappend ifn [expr {1.2 - $output / 2.0}]
    }
    return [list $ifp $ifn]
}

test iip3-limiter {the intercept of a limiter at small signal is that of its cubic} -body {
    lassign [limited 0.02] ifp ifn
    set result [twotone::iip3 $::time $ifp $ifn 10e9 10.05e9 9.9e9 0 40e-9 [twotone::load_dbm 0.02 100] 100]
    set expected [twotone::load_dbm [expr {sqrt(4.0 / 3.0 / 0.16)}] 100]
    near [dict get $result iip3_dbm] $expected 0.02
} -result 1

test slope-limiter {a limiter's third-order product follows the cube law at small signal} -body {
    set levels {}
    foreach amplitude {0.01 0.02} {
        lassign [limited $amplitude] ifp ifn
        lappend levels [twotone::load_dbm $amplitude 100] [dict get [twotone::iip3 $::time $ifp $ifn \
            10e9 10.05e9 9.9e9 0 40e-9 [twotone::load_dbm $amplitude 100] 100] levels im3_low]
    }
    near [twotone::im3_slope {*}$levels] 3.0 0.01
} -result 1

# -30 dBm in and -20 dBm into 100 ohm is 10 dB: 10 uW needs 44.7 mV of differential amplitude
test gain-known {a tone 10 dB above the input reads 10 dB} -body {
    lassign [record [list 100e6 [expr {sqrt(2.0 * 100.0 * 1e-5)}] 19.9e9 0.02]] ifp ifn
    near [twotone::gain_db $::time $ifp $ifn 100e6 0 40e-9 -30 100] 10.0 0.01
} -result 1

test gain-factor-two {twice the IF amplitude reads 6.02 dB more} -body {
    lassign [record [list 100e6 0.02]] ifp ifn
    set low [twotone::gain_db $::time $ifp $ifn 100e6 0 40e-9 -30 100]
    lassign [record [list 100e6 0.04]] ifp ifn
    set high [twotone::gain_db $::time $ifp $ifn 100e6 0 40e-9 -30 100]
    near [expr {$high - $low}] 6.0206 0.001
} -result 1

test available-known {20 mV behind 50 ohm is -30 dBm available} -body {
    near [twotone::available_dbm 0.02 50] -30.0 1e-9
} -result 1

test slope-cube {a product that grows 30 dB for 10 dB of input has a slope of 3} -body {
    list [near [twotone::im3_slope -40 -120 -30 -90] 3.0 1e-9] [near [twotone::im3_slope -30 -90 -40 -120] 3.0 1e-9]
} -result {1 1}

test slope-same-level {two runs at one level fail} -body {
    twotone::im3_slope -30 -90 -30 -91
} -returnCodes error -match glob -result {*same tone level*}

cleanupTests
