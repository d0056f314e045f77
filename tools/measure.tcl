package require Tcl 8.6
source [file join [file dirname [info script]] wave.tcl]
package provide measure 1.0

namespace eval measure {}

proc measure::Difference {a b} {
    if {[llength $a] != [llength $b]} {
        error "waveforms of unequal length ([llength $a] and [llength $b])"
    }
    return [lmap x $a y $b {expr {$x - $y}}]
}

# conversion gain
# IF power into the differential load over the power available from the RF
# generator, whose open-circuit voltage is probed ahead of its source resistance.
proc measure::gain_db {time ifp ifn source if_hz rf_hz start stop rsource rload} {
    set if_diff [Difference $ifp $ifn]
    set if_amplitude [lindex [wave::tone $time $if_diff $if_hz $start $stop] 0]
    set rf_amplitude [lindex [wave::tone $time $source $rf_hz $start $stop] 0]
    if {$rf_amplitude <= 0} {
        error "no RF tone at $rf_hz Hz in the generator's waveform"
    }
    set if_power [expr {$if_amplitude ** 2 / (2.0 * $rload)}]
    set available [expr {$rf_amplitude ** 2 / (8.0 * $rsource)}]
    return [wave::db10 [expr {$if_power / $available}]]
}

# LO-to-RF isolation
# Power available from the differential LO generator over the LO tone delivered
# into the RF port's source resistance.
proc measure::isolation_db {time rf lop_source lon_source lo_hz start stop rport rlo} {
    set lo_diff [Difference $lop_source $lon_source]
    set lo_amplitude [lindex [wave::tone $time $lo_diff $lo_hz $start $stop] 0]
    set leak_amplitude [lindex [wave::tone $time $rf $lo_hz $start $stop] 0]
    if {$lo_amplitude <= 0} {
        error "no LO tone at $lo_hz Hz in the generator's waveform"
    }
    set available [expr {$lo_amplitude ** 2 / (8.0 * $rlo)}]
    set leaked [expr {$leak_amplitude ** 2 / (2.0 * $rport)}]
    if {$leaked <= 0} {
        error "no LO tone at the RF port"
    }
    return [wave::db10 [expr {$available / $leaked}]]
}

# IF offset
# Mean of ifp - ifn over whole LO periods from start, in mV. Returns the magnitude
# and the signed value, because a limit of at most 8 mV means within 8 mV.
proc measure::offset_mv {time ifp ifn lo_hz start periods} {
    if {$periods < 1 || $periods != int($periods)} {
        error "offset needs a whole number of LO periods, not $periods"
    }
    set stop [expr {$start + $periods / double($lo_hz)}]
    set signed [expr {1000.0 * [wave::mean $time [Difference $ifp $ifn] $start $stop]}]
    return [list [expr {abs($signed)}] $signed]
}

# calibration timing
# Reset release is the last falling edge of rst, so a glitch while the rails come up
# is passed over, and done is its first rising edge after that. The count holds every
# rising clock edge after release up to and including the one that set done.
proc measure::cycles {time clk rst done threshold} {
    set release [lindex [wave::crossings $time $rst $threshold fall] end]
    if {$release eq ""} {
        error "reset is never released"
    }
    set finish ""
    foreach t [wave::crossings $time $done $threshold rise] {
        if {$t > $release} {
            set finish $t
            break
        }
    }
    if {$finish eq ""} {
        error "done never rises after reset release"
    }
    set count 0
    foreach t [wave::crossings $time $clk $threshold rise] {
        if {$t > $release && $t <= $finish} {
            incr count
        }
    }
    return [list $count $release $finish]
}

# trim code
# Each bit's mean over the window, trim5 the most significant. A bit that sits within half
# the threshold of it is neither high nor low, and fails.
proc measure::trim_code {run threshold start stop} {
    set time [wave::column $run time]
    set code 0
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set level [wave::mean $time [wave::column $run v(trim$bit)] $start $stop]
        if {abs($level - $threshold) < 0.5 * $threshold} {
            error "trim$bit sits at $level V after done, neither high nor low"
        }
        set code [expr {2 * $code + ($level > $threshold)}]
    }
    return $code
}

# settling after a kick
# Time from the kick until the waveform last leaves a band of the given fraction
# about its final value, the mean over the last stretch of the run. That stretch
# must agree with the one before it within a tenth of the band. A waveform that
# never leaves the band reads zero where must_move is off, and fails where it is on.
proc measure::settle_time {time value kick band final_span {must_move 1}} {
    set stop [lindex $time end]
    set final [wave::mean $time $value [expr {$stop - $final_span}] $stop]
    if {$final == 0} {
        error "final value is zero, so no relative band can be set"
    }
    set before [wave::mean $time $value [expr {$stop - 2 * $final_span}] [expr {$stop - $final_span}]]
    if {abs($before - $final) > 0.1 * $band * abs($final)} {
        error "the waveform is still moving at the end of the run"
    }
    set limit [expr {abs($final) * $band}]
    set last $kick
    set moved 0
    foreach t $time v $value {
        if {$t < $kick} continue
        if {abs($v - $final) > $limit} {
            set last $t
            set moved 1
        }
    }
    if {!$moved && $must_move} {
        error "the kick never moved the waveform out of the band"
    }
    if {$last >= $stop - $final_span} {
        error "the waveform is still outside the band at the end of the run"
    }
    return [expr {$last - $kick}]
}

# reflection
# S11 from the delta port's voltage, with a generator of open-circuit voltage 1
# behind its matched source resistance, so S11 = 2 v(port) - 1.
proc measure::s11_db {real imaginary} {
    set reflection [expr {hypot(2.0 * $real - 1.0, 2.0 * $imaginary)}]
    return [wave::db20 $reflection]
}

# DSB noise figure estimate
# Device noise at the IF output (V^2/Hz across the load) from .noise with the quad held,
# over the noise that a 290 K source gives through both sidebands at the conversion gain.
proc measure::nf_dsb_db {output_density rload gain_db} {
    if {$output_density <= 0} {
        error "IF noise density $output_density is not positive"
    }
    set gain [expr {10.0 ** ($gain_db / 10.0)}]
    set source [expr {2.0 * $gain * 1.380649e-23 * 290.0}]
    return [wave::db10 [expr {1.0 + $output_density / $rload / $source}]]
}

# zero-IF conversion gain
# The RF generator runs at the LO frequency and is switched on in two steps 90 degrees
# apart (the sine, then the cosine beside it), so the DC output moves by the two parts
# of one phasor, whose magnitude is the IF amplitude that a low IF gives. The power
# gain is read as in gain_db.
proc measure::zero_if_gain_db {idle sine both rf_amplitude rsource rload} {
    foreach value [list $idle $sine $both $rf_amplitude] {
        if {![wave::number $value]} {
            error "zero-IF input $value is not a number"
        }
    }
    if {$rf_amplitude <= 0} {
        error "RF amplitude $rf_amplitude is not positive"
    }
    set if_amplitude [expr {hypot($sine - $idle, $both - $sine)}]
    if {$if_amplitude <= 0} {
        error "the IF output did not move with the RF"
    }
    set if_power [expr {$if_amplitude ** 2 / (2.0 * $rload)}]
    set available [expr {$rf_amplitude ** 2 / (8.0 * $rsource)}]
    return [wave::db10 [expr {$if_power / $available}]]
}

# DSB noise figure of both paths, and the worse of the two
proc measure::iq_nf_dsb {i_density q_density rload i_gain_db q_gain_db} {
    set figures [dict create]
    dict set figures nf_dsb_i_db [nf_dsb_db $i_density $rload $i_gain_db]
    dict set figures nf_dsb_q_db [nf_dsb_db $q_density $rload $q_gain_db]
    dict set figures nf_dsb_db [expr {max([dict get $figures nf_dsb_i_db], [dict get $figures nf_dsb_q_db])}]
    return $figures
}

# resistor noise in .noise
# A resistor into a noiseless load: the output and input-referred densities give the
# divider's gain and so the resistance. The input-referred density over 4kTR is 1 for
# a resistor that makes its full thermal noise.
proc measure::thermal_noise_ratio {output_density input_density rload kelvin} {
    foreach value [list $output_density $input_density] {
        if {![wave::number $value] || $value <= 0} {
            error "resistor noise density $value is not positive"
        }
    }
    set gain [expr {sqrt($output_density / $input_density)}]
    if {$gain >= 1.0} {
        error "resistor divider gain $gain is not below 1"
    }
    set resistance [expr {$rload * (1.0 / $gain - 1.0)}]
    return [expr {$input_density / (4.0 * 1.380649e-23 * $kelvin * $resistance)}]
}

# quadrature of two paths
# The wanted sideband is the upper one (RF above the LO). The LO's Q leads I by 90 degrees
# at the quad bases, so Q lags I by 90 degrees at the IF, and the chip's combiner is built
# for exactly that. Every relation is read against one of these fixed phases, never
# against the side on which Q happens to fall, so a pair with I and Q swapped, or with the
# RF below the LO, reads a phase error near 180 degrees.
namespace eval measure {
    variable if_quadrature_deg -90.0
    variable lo_quadrature_deg 90.0
}

proc measure::Wrap {degrees} {
    set degrees [expr {fmod($degrees, 360.0)}]
    if {$degrees > 180.0} {
        return [expr {$degrees - 360.0}]
    } elseif {$degrees <= -180.0} {
        return [expr {$degrees + 360.0}]
    }
    return $degrees
}

# Phase of Q against I wrapped to (-180, 180], amplitude ratio of Q over I in dB, the side
# on which Q falls (+1 where it leads I, -1 where it lags) and the phase error from the
# expected phase.
proc measure::Relation {i_amplitude i_phase q_amplitude q_phase expected_deg} {
    if {$i_amplitude <= 0 || $q_amplitude <= 0} {
        error "no tone on the I or Q path (amplitudes $i_amplitude and $q_amplitude)"
    }
    if {abs($expected_deg) != 90.0} {
        error "expected phase $expected_deg is not +90 or -90 degrees"
    }
    set phase [Wrap [expr {$q_phase - $i_phase}]]
    return [dict create i_amplitude $i_amplitude q_amplitude $q_amplitude \
        ratio_db [wave::db20 [expr {double($q_amplitude) / $i_amplitude}]] \
        phase_deg $phase sideband [expr {$phase >= 0 ? 1 : -1}] \
        error_deg [Wrap [expr {$phase - $expected_deg}]]]
}

# IF tones of both paths over the window, each the difference of its outputs, against the
# upper sideband's Q lagging I
proc measure::iq_relation {time ip in qp qn if_hz start stop} {
    variable if_quadrature_deg
    lassign [wave::tone $time [Difference $ip $in] $if_hz $start $stop] i_amplitude i_phase
    lassign [wave::tone $time [Difference $qp $qn] $if_hz $start $stop] q_amplitude q_phase
    return [Relation $i_amplitude $i_phase $q_amplitude $q_phase $if_quadrature_deg]
}

# phasors of both paths from .ac, each already differential, against the expected phase
proc measure::phasor_relation {i_re i_im q_re q_im expected_deg} {
    foreach value [list $i_re $i_im $q_re $q_im] {
        if {![wave::number $value]} {
            error "phasor part $value is not a number"
        }
    }
    set degrees [expr {180.0 / acos(-1)}]
    return [Relation [expr {hypot($i_re, $i_im)}] [expr {atan2($i_im, $i_re) * $degrees}] \
        [expr {hypot($q_re, $q_im)}] [expr {atan2($q_im, $q_re) * $degrees}] $expected_deg]
}

# worst quadrature over a sweep
# Largest magnitudes of phase error and amplitude ratio over the points of an .ac sweep,
# each with its frequency, against the expected phase at every point.
proc measure::quadrature_worst {frequency i_re i_im q_re q_im expected_deg} {
    if {[llength $frequency] == 0} {
        error "no points in the quadrature sweep"
    }
    foreach list [list $i_re $i_im $q_re $q_im] {
        if {[llength $list] != [llength $frequency]} {
            error "quadrature sweep columns of unequal length"
        }
    }
    set errors {}
    set ratios {}
    foreach a $i_re b $i_im c $q_re d $q_im {
        set relation [phasor_relation $a $b $c $d $expected_deg]
        lappend errors [expr {abs([dict get $relation error_deg])}]
        lappend ratios [expr {abs([dict get $relation ratio_db])}]
    }
    lassign [wave::worst $errors max] error error_index
    lassign [wave::worst $ratios max] ratio ratio_index
    return [dict create error_deg $error error_hz [lindex $frequency $error_index] \
        ratio_db $ratio ratio_hz [lindex $frequency $ratio_index]]
}

# conversion of both paths
# Each path's gain, the lesser of the two, and the relation of Q to I with the image
# rejection it gives, in the order a bench prints them.
proc measure::iq_conversion {time ifip ifin ifqp ifqn source if_hz rf_hz start stop rsource rload} {
    set figures [dict create]
    foreach path {i q} p [list $ifip $ifqp] n [list $ifin $ifqn] {
        dict set figures gain_${path}_db [gain_db $time $p $n $source $if_hz $rf_hz $start $stop $rsource $rload]
    }
    dict set figures gain_db [expr {min([dict get $figures gain_i_db], [dict get $figures gain_q_db])}]
    set relation [iq_relation $time $ifip $ifin $ifqp $ifqn $if_hz $start $stop]
    foreach name {ratio_db error_deg sideband} {
        dict set figures $name [dict get $relation $name]
    }
    dict set figures irr_db [irr_db [dict get $relation ratio_db] [dict get $relation error_deg]]
    return $figures
}

# image rejection
# Wanted over image power after an ideal 90 degree combiner of the two IF outputs, from
# the gain ratio g of Q against I and the phase error e:
# (1 + 2 g cos e + g^2) / (1 - 2 g cos e + g^2).
proc measure::irr_db {ratio_db error_deg} {
    foreach value [list $ratio_db $error_deg] {
        if {![wave::number $value]} {
            error "image rejection needs numbers, not $value"
        }
    }
    set gain [expr {10.0 ** ($ratio_db / 20.0)}]
    set cosine [expr {cos($error_deg * acos(-1) / 180.0)}]
    set wanted [expr {1.0 + 2.0 * $gain * $cosine + $gain ** 2}]
    set image [expr {1.0 - 2.0 * $gain * $cosine + $gain ** 2}]
    if {$image <= 0} {
        error "no image left to reject (ratio $ratio_db dB, error $error_deg degrees)"
    }
    if {$wanted <= 0} {
        error "no wanted sideband left (ratio $ratio_db dB, error $error_deg degrees)"
    }
    return [wave::db10 [expr {$wanted / $image}]]
}

# highest collector-emitter voltage
# Largest value of every column but time in an hbt.txt waveform, between start and
# stop. A unit with no sample in the window fails, so a short run is never a pass.
proc measure::vce_peak {wave start stop} {
    set time [wave::column $wave time]
    set peaks {}
    foreach name [dict keys [dict get $wave column]] {
        if {$name eq "time"} continue
        set window {}
        foreach t $time vce [wave::column $wave $name] {
            if {$t >= $start && $t <= $stop} {
                lappend window $vce
            }
        }
        if {[llength $window] == 0} {
            error "no collector-emitter samples of $name from $start to $stop"
        }
        lappend peaks [lindex [wave::worst $window max] 0]
    }
    if {[llength $peaks] == 0} {
        error "waveform [dict get $wave path] has no collector-emitter column"
    }
    return [lindex [wave::worst $peaks max] 0]
}

proc measure::report {name value} {
    if {![wave::number $value]} {
        error "figure $name is not a number: $value"
    }
    puts [format "%s = %.6g" $name $value]
}
