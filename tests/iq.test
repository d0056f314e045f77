package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools measure.tcl]

configure -tmpdir [file join $root build tests]
file mkdir [temporaryDirectory]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc grid {stop points} {
    set time {}
    for {set i 0} {$i <= $points} {incr i} {
        lappend time [expr {$stop * $i / double($points)}]
    }
    return $time
}

# mixer outputs
# Each path is the RF tone times its LO, so the IF carries the sideband as a real mixer
# does, with the sum term left in. The Q LO leads I by 90 degrees less the error, as at the
# quad bases, and the Q path has the given gain over I.
proc paths {rf_hz lo_hz error_deg ratio_db} {
    set time [grid 20e-9 16000]
    set pi [expr {acos(-1)}]
    set lead [expr {(90.0 - $error_deg) * $pi / 180.0}]
    set gain [expr {10.0 ** ($ratio_db / 20.0)}]
    set ip {}; set in {}; set qp {}; set qn {}
    foreach t $time {
        set rf [expr {0.1 * cos(2 * $pi * $rf_hz * $t)}]
        set i [expr {$rf * cos(2 * $pi * $lo_hz * $t)}]
        set q [expr {$gain * $rf * cos(2 * $pi * $lo_hz * $t + $lead)}]
        lappend ip [expr {1.2 + $i / 2}]
        lappend in [expr {1.2 - $i / 2}]
        lappend qp [expr {1.2 + $q / 2}]
        lappend qn [expr {1.2 - $q / 2}]
    }
    return [list $time $ip $in $qp $qn]
}

proc relation {rf_hz lo_hz error_deg ratio_db {swap 0}} {
    lassign [paths $rf_hz $lo_hz $error_deg $ratio_db] time ip in qp qn
    if {$swap} {
        return [measure::iq_relation $time $qp $qn $ip $in 100e6 0 20e-9]
    }
    return [measure::iq_relation $time $ip $in $qp $qn 100e6 0 20e-9]
}

proc irr {relation} {
    measure::irr_db [dict get $relation ratio_db] [dict get $relation error_deg]
}

test irr-phase {a 1.0 degree phase error alone reads 41.2 dB} -body {
    set relation [relation 10.0e9 9.9e9 1.0 0.0]
    list [near [irr $relation] 41.2 0.1] [near [dict get $relation ratio_db] 0.0 0.01]
} -result {1 1}

test irr-gain {a 0.1 dB gain error alone reads 44.8 dB} -body {
    set relation [relation 10.0e9 9.9e9 0.0 0.1]
    list [near [irr $relation] 44.8 0.1] [near [dict get $relation ratio_db] 0.1 0.01] \
        [near [dict get $relation error_deg] 0.0 0.05]
} -result {1 1 1}

test irr-factor-two {twice the phase error costs 6 dB} -body {
    set one [irr [relation 10.0e9 9.9e9 1.0 0.0]]
    set two [irr [relation 10.0e9 9.9e9 2.0 0.0]]
    near [expr {$one - $two}] 6.02 0.1
} -result 1

test irr-formula {the closed form for 1 degree and 0.1 dB alone} -body {
    list [format %.2f [measure::irr_db 0.0 1.0]] [format %.2f [measure::irr_db 0.1 0.0]] \
        [format %.2f [measure::irr_db -0.1 0.0]] [format %.2f [measure::irr_db 0.0 -1.0]]
} -result {41.18 44.80 44.80 41.18}

test relation-upper {the RF above the LO reads Q lagging I at the IF, with the error's sign} -body {
    set relation [relation 10.0e9 9.9e9 1.0 0.0]
    list [dict get $relation sideband] [near [dict get $relation error_deg] 1.0 0.05] \
        [near [dict get $relation phase_deg] -89.0 0.05]
} -result {-1 1 1}

test relation-lower {the RF below the LO reads an error near 180 degrees and no image rejection} -body {
    set relation [relation 9.8e9 9.9e9 1.0 0.0]
    list [dict get $relation sideband] [near [dict get $relation error_deg] 179.0 0.05] \
        [expr {[irr $relation] < 0.0}]
} -result {1 1 1}

test relation-swapped {I and Q swapped read an error near 180 degrees and no image rejection} -body {
    set relation [relation 10.0e9 9.9e9 1.0 0.0 1]
    list [dict get $relation sideband] [near [dict get $relation error_deg] 179.0 0.05] \
        [near [dict get $relation ratio_db] 0.0 0.01] [expr {[irr $relation] < 0.0}]
} -result {1 1 1 1}

test relation-swapped-gain {I and Q swapped turn the gain ratio over} -body {
    set relation [relation 10.0e9 9.9e9 0.0 0.5 1]
    near [dict get $relation ratio_db] -0.5 0.01
} -result 1

test relation-in-phase {I and Q in phase read a 90 degree error and no image rejection} -body {
    set relation [measure::phasor_relation 1.0 0.0 1.0 0.0 $measure::lo_quadrature_deg]
    list [near [dict get $relation error_deg] -90.0 1e-9] [near [irr $relation] 0.0 1e-9]
} -result {1 1}

test relation-expected {an expected phase other than +90 or -90 degrees fails} -body {
    measure::phasor_relation 1.0 0.0 0.0 1.0 0.0
} -returnCodes error -match glob -result {*not +90 or -90*}

test relation-silent-q {a silent Q path fails} -body {
    lassign [paths 10.0e9 9.9e9 0.0 0.0] time ip in qp qn
    measure::iq_relation $time $ip $in $qp $qp 100e6 0 20e-9
} -returnCodes error -match glob -result {*no tone on the I or Q path*}

test phasor-known {phasors 91 degrees apart read a 1 degree error} -body {
    set pi [expr {acos(-1)}]
    set relation [measure::phasor_relation 0.2 0.0 [expr {0.2 * cos(91 * $pi / 180)}] \
        [expr {0.2 * sin(91 * $pi / 180)}] $measure::lo_quadrature_deg]
    list [dict get $relation sideband] [near [dict get $relation error_deg] 1.0 1e-9]
} -result {1 1}

test phasor-crossed {at the bases, Q lagging I reads an error near 180 degrees} -body {
    set pi [expr {acos(-1)}]
    set relation [measure::phasor_relation 0.2 0.0 [expr {0.2 * cos(-89 * $pi / 180)}] \
        [expr {0.2 * sin(-89 * $pi / 180)}] $measure::lo_quadrature_deg]
    list [dict get $relation sideband] [near [dict get $relation error_deg] -179.0 1e-9] \
        [expr {[irr $relation] < 0.0}]
} -result {-1 1 1}

test phasor-wrap {phases either side of 180 degrees wrap into one turn} -body {
    set pi [expr {acos(-1)}]
    set relation [measure::phasor_relation [expr {cos(170 * $pi / 180)}] [expr {sin(170 * $pi / 180)}] \
        [expr {cos(-100 * $pi / 180)}] [expr {sin(-100 * $pi / 180)}] $measure::lo_quadrature_deg]
    list [dict get $relation sideband] [near [dict get $relation phase_deg] 90.0 1e-9] \
        [near [dict get $relation error_deg] 0.0 1e-9]
} -result {1 1 1}

test phasor-garbled {a phasor part that is not a number fails} -body {
    measure::phasor_relation 0.2 nan 0.0 0.2 $measure::lo_quadrature_deg
} -returnCodes error -match glob -result {*not a number*}

# sweeps for the worst quadrature, the worst point first and then last
proc sweep {errors ratios} {
    set pi [expr {acos(-1)}]
    set frequency {}; set i_re {}; set i_im {}; set q_re {}; set q_im {}
    set f 8e9
    foreach error $errors ratio $ratios {
        set gain [expr {0.3 * 10.0 ** ($ratio / 20.0)}]
        set angle [expr {(90.0 + $error) * $pi / 180.0}]
        lappend frequency $f
        lappend i_re 0.3
        lappend i_im 0.0
        lappend q_re [expr {$gain * cos($angle)}]
        lappend q_im [expr {$gain * sin($angle)}]
        set f [expr {$f + 1e9}]
    }
    return [measure::quadrature_worst $frequency $i_re $i_im $q_re $q_im $measure::lo_quadrature_deg]
}

test quadrature-worst-orders {the largest error and ratio are found in either order} -body {
    set first [sweep {-0.8 0.2 0.5} {0.05 -0.02 0.01}]
    set last [sweep {0.2 0.5 -0.8} {0.01 -0.02 0.05}]
    list [format %.3f [dict get $first error_deg]] [format %.0e [dict get $first error_hz]] \
        [format %.3f [dict get $first ratio_db]] [format %.3f [dict get $last error_deg]] \
        [format %.0e [dict get $last error_hz]] [format %.3f [dict get $last ratio_db]] \
        [format %.0e [dict get $last ratio_hz]]
} -result {0.800 8e+09 0.050 0.800 1e+10 0.050 1e+10}

test quadrature-worst-magnitude {a negative error outweighs a smaller positive one} -body {
    format %.3f [dict get [sweep {0.3 -0.6} {0.0 0.0}] error_deg]
} -result 0.600

test quadrature-turned-point {a sweep whose Q turns over at one point reads that point's error} -body {
    set worst [sweep {0.1 -179.0} {0.0 0.0}]
    list [format %.1f [dict get $worst error_deg]] [format %.0e [dict get $worst error_hz]]
} -result {179.0 9e+09}

test quadrature-crossed {a sweep with Q lagging I at every point reads errors near 180 degrees} -body {
    format %.1f [dict get [sweep {-179.5 -179.0 -178.6} {0.0 0.0 0.0}] error_deg]
} -result 179.5

test quadrature-unequal {columns of unequal length fail} -body {
    measure::quadrature_worst {8e9 9e9} {0.3 0.3} {0 0} {0} {0.3 0.3} $measure::lo_quadrature_deg
} -returnCodes error -match glob -result {*unequal length*}

test quadrature-empty {an empty sweep fails} -body {
    measure::quadrature_worst {} {} {} {} {} $measure::lo_quadrature_deg
} -returnCodes error -match glob -result {*no points*}

# worst of the two paths, as the chain picks them
test paths-lesser-gain-orders {the lesser path gain is found in either order} -body {
    list [wave::worst {8.41 7.96} min] [wave::worst {7.96 8.41} min]
} -result {{7.96 1} {7.96 0}}

test paths-larger-offset-orders {the larger path offset is found in either order} -body {
    list [wave::worst {0.84 2.61} max] [wave::worst {2.61 0.84} max]
} -result {{2.61 1} {2.61 0}}

# conversion of both paths, IF outputs built directly at 100 MHz
proc outputs {amplitude ratio_db lag_deg} {
    set time [grid 20e-9 8000]
    set pi [expr {acos(-1)}]
    set gain [expr {10.0 ** ($ratio_db / 20.0)}]
    set lag [expr {$lag_deg * $pi / 180.0}]
    set source {}; set ip {}; set in {}; set qp {}; set qn {}
    foreach t $time {
        lappend source [expr {0.02 * cos(2 * $pi * 10e9 * $t)}]
        set i [expr {$amplitude * cos(2 * $pi * 100e6 * $t)}]
        set q [expr {$gain * $amplitude * cos(2 * $pi * 100e6 * $t - $lag)}]
        lappend ip [expr {1.2 + $i / 2}]
        lappend in [expr {1.2 - $i / 2}]
        lappend qp [expr {1.2 + $q / 2}]
        lappend qn [expr {1.2 - $q / 2}]
    }
    return [list $time $ip $in $qp $qn $source]
}

test conversion-known {a Q path 0.5 dB below I and 89 degrees behind it} -body {
    # 0.04 V of differential IF into 100 ohm from 20 mV open circuit behind 50 ohm is 9.03 dB
    lassign [outputs 0.04 -0.5 89.0] time ip in qp qn source
    set figures [measure::iq_conversion $time $ip $in $qp $qn $source 100e6 10e9 0 20e-9 50 100]
    list [dict keys $figures] [near [dict get $figures gain_i_db] 9.03 0.02] \
        [near [dict get $figures gain_db] 8.53 0.02] [dict get $figures sideband] \
        [near [dict get $figures error_deg] 1.0 0.05] \
        [near [dict get $figures irr_db] [measure::irr_db -0.5 1.0] 0.05]
} -result {{gain_i_db gain_q_db gain_db ratio_db error_deg sideband irr_db} 1 1 -1 1 1}

test conversion-swapped {I and Q outputs swapped read an error near 180 degrees and no image rejection} -body {
    lassign [outputs 0.04 -0.5 89.0] time ip in qp qn source
    set figures [measure::iq_conversion $time $qp $qn $ip $in $source 100e6 10e9 0 20e-9 50 100]
    list [dict get $figures sideband] [near [dict get $figures error_deg] 179.0 0.05] \
        [expr {[dict get $figures irr_db] < 0.0}]
} -result {1 1 1}

test conversion-lesser-orders {the lesser gain is the Q path's or the I path's, either way} -body {
    lassign [outputs 0.04 0.5 90.5] time ip in qp qn source
    set higher [measure::iq_conversion $time $ip $in $qp $qn $source 100e6 10e9 0 20e-9 50 100]
    set lower [measure::iq_conversion $time $qp $qn $ip $in $source 100e6 10e9 0 20e-9 50 100]
    list [near [dict get $higher gain_db] 9.03 0.02] [near [dict get $lower gain_db] 9.03 0.02]
} -result {1 1}

# waveforms as the chain writes them
test wave-missing-column {a waveform without the Q outputs fails} -body {
    set path [makeFile "time v(ifip) v(ifin)\n0 1.2 1.2\n1e-9 1.2 1.2\n2e-9 1.2 1.2\n" iq_short.txt]
    wave::column [wave::read $path] v(ifqp)
} -returnCodes error -match glob -result {*has no column v(ifqp)*}

test wave-garbled {a nan in the Q output fails} -body {
    set path [makeFile "time v(ifip) v(ifqp)\n0 1.2 1.2\n1e-9 1.2 nan\n2e-9 1.2 1.2\n" iq_nan.txt]
    wave::read $path
} -returnCodes error -match glob -result {*not a number: nan*}

test wave-missing {a missing waveform fails} -body {
    wave::read [file join [temporaryDirectory] iq_absent.txt]
} -returnCodes error -match glob -result {*is missing*}

cleanupTests
