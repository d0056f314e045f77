package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools measure.tcl]

set pi [expr {acos(-1)}]

# uneven time grid, as a transient run gives
proc grid {stop steps} {
    set time {}
    set t 0.0
    set step [expr {$stop / $steps}]
    for {set i 0} {$i <= $steps} {incr i} {
        lappend time [expr {$i == $steps ? $stop : $t}]
        set t [expr {$t + $step * (0.35 + 1.3 * (($i * 7919) % 101) / 100.0)}]
        if {$t >= $stop} {
            set t [expr {$stop - $step * 0.01}]
        }
    }
    return [lsort -real -unique $time]
}

proc sine {time amplitude frequency phase {offset 0.0}} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set radians [expr {$phase * acos(-1) / 180.0}]
    return [lmap t $time {expr {$offset + $amplitude * cos($omega * $t + $radians)}}]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_file {name text} {
    makeFile $text $name
}

configure -tmpdir [file join $root build tests]
file mkdir [temporaryDirectory]

set time [grid 40e-9 20000]

test tone-amplitude {a known tone on an uneven grid} -body {
    lassign [wave::tone $::time [sine $::time 0.25 100e6 30] 100e6 0 40e-9] amplitude phase
    list [near $amplitude 0.25 1e-4] [near $phase 30 0.05]
} -result {1 1}

test tone-factor-two {half the amplitude reads half} -body {
    set full [lindex [wave::tone $::time [sine $::time 0.2 100e6 0] 100e6 0 40e-9] 0]
    set half [lindex [wave::tone $::time [sine $::time 0.1 100e6 0] 100e6 0 40e-9] 0]
    near [expr {$full / $half}] 2.0 1e-3
} -result 1

test tone-sign {a negated tone keeps its amplitude and turns by 180 degrees} -body {
    lassign [wave::tone $::time [sine $::time 0.1 100e6 20] 100e6 0 40e-9] a1 p1
    lassign [wave::tone $::time [sine $::time -0.1 100e6 20] 100e6 0 40e-9] a2 p2
    set turn [expr {fmod($p2 - $p1 + 540.0, 360.0) - 180.0}]
    list [near $a1 $a2 1e-6] [near [expr {abs($turn)}] 180 0.05]
} -result {1 1}

test tone-rejects-neighbour {a 10 GHz tone is not read as the 100 MHz IF} -body {
    set mixed [lmap a [sine $::time 0.05 100e6 0] b [sine $::time 1.0 10e9 0] {expr {$a + $b}}]
    near [lindex [wave::tone $::time $mixed 100e6 0 40e-9] 0] 0.05 5e-4
} -result 1

test tone-outside {a window outside the run fails} -body {
    wave::tone $::time [sine $::time 0.1 100e6 0] 100e6 0 50e-9
} -returnCodes error -match glob -result {window * lies outside the waveform*}

test mean-known {mean of an offset sine over whole periods} -body {
    near [wave::mean $::time [sine $::time 0.3 1e9 45 -0.02] 0 30e-9] -0.02 1e-5
} -result 1

# conversion gain
# An ideal mixer with 0 dB gain: a 10 mV source behind 50 ohm makes 0.25 uW
# available, which into 100 ohm differential is 7.07 mV of IF amplitude.
proc mixer_output {lo_sign gain_db} {
    set available [expr {0.01 ** 2 / 400.0}]
    set power [expr {$available * 10 ** ($gain_db / 10.0)}]
    set amplitude [expr {sqrt(2.0 * 100.0 * $power)}]
    set ifp [sine $::time [expr {$lo_sign * $amplitude / 2}] 100e6 10 1.2]
    set ifn [sine $::time [expr {-$lo_sign * $amplitude / 2}] 100e6 10 1.2]
    return [list $ifp $ifn]
}

test gain-known {a 6 dB mixer reads 6 dB} -body {
    lassign [mixer_output 1 6.0] ifp ifn
    set source [sine $::time 0.01 10e9 0]
    near [measure::gain_db $::time $ifp $ifn $source 100e6 10e9 0 40e-9 50 100] 6.0 0.01
} -result 1

test gain-factor-two {a 3 dB step in IF power reads 3 dB} -body {
    set source [sine $::time 0.01 10e9 0]
    lassign [mixer_output 1 9.0] ifp ifn
    set high [measure::gain_db $::time $ifp $ifn $source 100e6 10e9 0 40e-9 50 100]
    lassign [mixer_output 1 6.0] ifp ifn
    set low [measure::gain_db $::time $ifp $ifn $source 100e6 10e9 0 40e-9 50 100]
    near [expr {$high - $low}] 3.0 0.01
} -result 1

test gain-lo-polarity {a swapped LO polarity gives the same gain} -body {
    set source [sine $::time 0.01 10e9 0]
    lassign [mixer_output 1 6.0] ifp ifn
    set normal [measure::gain_db $::time $ifp $ifn $source 100e6 10e9 0 40e-9 50 100]
    lassign [mixer_output -1 6.0] ifp ifn
    set swapped [measure::gain_db $::time $ifp $ifn $source 100e6 10e9 0 40e-9 50 100]
    list [near $normal 6.0 0.01] [near $swapped 6.0 0.01]
} -result {1 1}

test gain-swapped-outputs {swapping ifp and ifn keeps the gain and turns the IF by 180 degrees} -body {
    lassign [mixer_output 1 6.0] ifp ifn
    set source [sine $::time 0.01 10e9 0]
    set forward [measure::gain_db $::time $ifp $ifn $source 100e6 10e9 0 40e-9 50 100]
    set backward [measure::gain_db $::time $ifn $ifp $source 100e6 10e9 0 40e-9 50 100]
    set p1 [lindex [wave::tone $::time [lmap a $ifp b $ifn {expr {$a - $b}}] 100e6 0 40e-9] 1]
    set p2 [lindex [wave::tone $::time [lmap a $ifn b $ifp {expr {$a - $b}}] 100e6 0 40e-9] 1]
    list [near $forward $backward 1e-6] [near [expr {abs(fmod($p2 - $p1 + 540.0, 360.0) - 180.0)}] 180 0.05]
} -result {1 1}

test gain-no-rf {a silent generator fails} -body {
    lassign [mixer_output 1 6.0] ifp ifn
    set source [lrepeat [llength $::time] 0.0]
    measure::gain_db $::time $ifp $ifn $source 100e6 10e9 0 40e-9 50 100
} -returnCodes error -match glob -result {no RF tone*}

# isolation
test isolation-known {a 0 dBm LO leaking -40 dBm reads 40 dB} -body {
    set short [grid 4e-9 8000]
    # 0 dBm available from 100 ohm needs 0.894 V of open-circuit amplitude
    set amplitude [expr {sqrt(8.0 * 100.0 * 1e-3)}]
    set lop [sine $short [expr {$amplitude / 2}] 10e9 0]
    set lon [sine $short [expr {-$amplitude / 2}] 10e9 0]
    set leak [sine $short [expr {sqrt(2.0 * 50.0 * 1e-7)}] 10e9 77]
    near [measure::isolation_db $short $leak $lop $lon 10e9 0 4e-9 50 100] 40.0 0.01
} -result 1

# offset
test offset-negative {a -20 mV IF reads 20 mV, so a negative offset is not a pass} -body {
    set ifp [sine $::time 0.05 1e9 0 1.19]
    set ifn [sine $::time -0.05 1e9 0 1.21]
    lassign [measure::offset_mv $::time $ifp $ifn 1e9 5e-9 20] magnitude signed
    list [near $magnitude 20.0 0.01] [near $signed -20.0 0.01]
} -result {1 1}

test offset-positive {a +7 mV IF reads 7 mV} -body {
    set ifp [sine $::time 0.05 1e9 0 1.207]
    set ifn [sine $::time -0.05 1e9 0 1.2]
    near [lindex [measure::offset_mv $::time $ifp $ifn 1e9 5e-9 20] 0] 7.0 0.01
} -result 1

test offset-part-period {a part of an LO period is refused} -body {
    measure::offset_mv $::time $::time $::time 1e9 0 2.5
} -returnCodes error -match glob -result {offset needs a whole number*}

# calibration cycles
# 20 MHz clock, high for the first half of each period, reset released at 120 ns
proc calibration_waves {done_at} {
    set time {}
    for {set i 0} {$i <= 8000} {incr i} {
        lappend time [expr {$i * 0.125e-9}]
    }
    set clk [lmap t $time {expr {fmod($t, 50e-9) < 25e-9 ? 1.2 : 0.0}}]
    set rst [lmap t $time {expr {$t < 120e-9 ? 1.2 : 0.0}}]
    set done [lmap t $time {expr {$t < $done_at ? 0.0 : 1.2}}]
    return [list $time $clk $rst $done]
}

test cycles-known {done just after the seventh rising edge counts 7} -body {
    lassign [calibration_waves 451e-9] time clk rst done
    lindex [measure::cycles $time $clk $rst $done 0.6] 0
} -result 7

test cycles-edge {the falling edges of the clock do not count} -body {
    lassign [calibration_waves 440e-9] time clk rst done
    set inverted [lmap v $clk {expr {1.2 - $v}}]
    list [lindex [measure::cycles $time $clk $rst $done 0.6] 0] [lindex [measure::cycles $time $inverted $rst $done 0.6] 0]
} -result {6 7}

test cycles-power-up-glitch {a reset glitch while the rails come up is not the release} -body {
    lassign [calibration_waves 451e-9] time clk rst done
    # rst and done start above the threshold and dip, as standard cells do from an
    # all-zero start
    set rst [lmap t $time v $rst {expr {$t < 0.5e-9 ? 0.8 : ($t < 1e-9 ? 0.0 : $v)}}]
    set done [lmap t $time v $done {expr {$t < 0.5e-9 ? 0.0 : ($t < 1e-9 ? 0.7 : $v)}}]
    lassign [measure::cycles $time $clk $rst $done 0.6] count release
    list $count [near $release 120e-9 0.2e-9]
} -result {7 1}

test cycles-never-done {a calibration that never ends fails} -body {
    lassign [calibration_waves 2e-6] time clk rst done
    measure::cycles $time $clk $rst $done 0.6
} -returnCodes error -match glob -result {done never rises*}

test cycles-reset-held {a reset that is never released fails} -body {
    lassign [calibration_waves 451e-9] time clk rst done
    measure::cycles $time $clk [lrepeat [llength $time] 1.2] $done 0.6
} -returnCodes error -match glob -result {reset is never released*}

# settling
proc kicked {tau} {
    set time {}
    for {set i 0} {$i <= 4000} {incr i} {
        lappend time [expr {$i * 1e-9}]
    }
    set value [lmap t $time {expr {$t < 100e-9 ? 50e-6 : 50e-6 * (1.0 + 0.2 * exp(-($t - 100e-9) / $tau))}}]
    return [list $time $value]
}

test settle-known {a 20% kick decaying with 50 ns is within 1% after 150 ns} -body {
    lassign [kicked 50e-9] time value
    # 50 ns times ln(20) is 149.8 ns; the grid is 1 ns
    near [measure::settle_time $time $value 100e-9 0.01 500e-9] 149.8e-9 1.1e-9
} -result 1

test settle-factor-two {a loop twice as slow settles twice as late} -body {
    lassign [kicked 50e-9] time value
    set fast [measure::settle_time $time $value 100e-9 0.01 500e-9]
    lassign [kicked 100e-9] time value
    set slow [measure::settle_time $time $value 100e-9 0.01 500e-9]
    near [expr {$slow / $fast}] 2.0 0.02
} -result 1

test settle-never {a waveform still moving at the end fails} -body {
    lassign [kicked 2e-6] time value
    measure::settle_time $time $value 100e-9 0.01 100e-9
} -returnCodes error -match glob -result {*still moving at the end*}

test settle-inside {a waveform already inside the band reads zero only where that is allowed} -body {
    lassign [kicked 50e-9] time value
    set late [measure::settle_time $time $value 1e-6 0.01 500e-9 0]
    list $late [catch {measure::settle_time $time $value 1e-6 0.01 500e-9}]
} -result {0.0 1}

# reflection
test s11-known {a 75 ohm load reads -13.98 dB} -body {
    # v(port) = 75 / 125 = 0.6, S11 = 0.2
    near [measure::s11_db 0.6 0.0] -13.979 0.001
} -result 1

test s11-reactive {a purely reactive load reflects fully} -body {
    # Z = j50: v = j50 / (50 + j50) = 0.5 + j0.5
    near [measure::s11_db 0.5 0.5] 0.0 1e-9
} -result 1

# noise figure
test nf-noiseless {a mixer whose devices add the source's own noise reads 3 dB} -body {
    # 10 dB of gain, device noise into 100 ohm equal to 2 G k T0
    set density [expr {2.0 * 10.0 * 1.380649e-23 * 290.0 * 100.0}]
    near [measure::nf_dsb_db $density 100 10.0] [expr {10 * log10(2)}] 1e-9
} -result 1

test nf-gain {6 dB more gain with the same output noise reads lower} -body {
    set density [expr {2.0 * 10.0 * 1.380649e-23 * 290.0 * 100.0 * 9.0}]
    list [near [measure::nf_dsb_db $density 100 10.0] 10.0 1e-9] [near [measure::nf_dsb_db $density 100 [expr {10.0 + 10 * log10(9.0)}]] [expr {10 * log10(2)}] 1e-9]
} -result {1 1}

# zero-IF conversion gain
proc zero_if {gain amplitude phase offset} {
    set radians [expr {$phase * acos(-1) / 180.0}]
    set sine [expr {$offset + $gain * $amplitude * cos($radians)}]
    set both [expr {$sine + $gain * $amplitude * sin($radians)}]
    return [list $offset $sine $both]
}

test zero-if-known {a voltage gain of 2 from 50 ohm into 100 ohm reads 9.03 dB} -body {
    # 20 log 2 and 10 log (4 x 50 / 100)
    near [measure::zero_if_gain_db {*}[zero_if 2.0 20e-3 37 -0.45e-3] 20e-3 50 100] 9.0309 1e-4
} -result 1

test zero-if-phase {the phase and the offset of the IF output do not move the gain} -body {
    list [near [measure::zero_if_gain_db {*}[zero_if 2.0 20e-3 200 0.0] 20e-3 50 100] 9.0309 1e-4] \
        [near [measure::zero_if_gain_db {*}[zero_if 2.0 20e-3 -63 1.2] 20e-3 50 100] 9.0309 1e-4]
} -result {1 1}

test zero-if-still {an IF output that does not move with the RF fails} -body {
    measure::zero_if_gain_db 0.3e-3 0.3e-3 0.3e-3 20e-3 50 100
} -returnCodes error -result {the IF output did not move with the RF}

test zero-if-garbled {a zero-IF level that is not a number fails} -body {
    measure::zero_if_gain_db 0.3e-3 nan 0.02 20e-3 50 100
} -returnCodes error -match glob -result {zero-IF input nan *}

# resistor noise
test thermal-known {a 50 ohm resistor into a noiseless 50 ohm at 300 K reads 1} -body {
    set input [expr {4.0 * 1.380649e-23 * 300.0 * 50.0}]
    near [measure::thermal_noise_ratio [expr {$input / 4.0}] $input 50 300] 1.0 1e-9
} -result 1

test thermal-half {a resistor with half its thermal noise reads 0.5} -body {
    # 150 ohm into 150 ohm: the divider halves the voltage
    set input [expr {0.5 * 4.0 * 1.380649e-23 * 250.0 * 150.0}]
    near [measure::thermal_noise_ratio [expr {$input / 4.0}] $input 150 250] 0.5 1e-9
} -result 1

test thermal-silent {a resistor without noise fails} -body {
    measure::thermal_noise_ratio 0 0 50 300
} -returnCodes error -match glob -result {resistor noise density 0 *}

test thermal-garbled {a missing density fails} -body {
    measure::thermal_noise_ratio {} 8e-19 50 300
} -returnCodes error -match glob -result {resistor noise density * is not positive}

# noise figure of both paths
test iq-nf-worse-orders {the worse path is the Q path's or the I path's, either way} -body {
    set low [expr {2.0 * 10.0 * 1.380649e-23 * 290.0 * 100.0}]
    set high [expr {9.0 * $low}]
    set first [measure::iq_nf_dsb $low $high 100 10.0 10.0]
    set second [measure::iq_nf_dsb $high $low 100 10.0 10.0]
    list [near [dict get $first nf_dsb_db] 10.0 1e-9] [near [dict get $first nf_dsb_i_db] [expr {10 * log10(2)}] 1e-9] \
        [near [dict get $second nf_dsb_db] 10.0 1e-9] [near [dict get $second nf_dsb_q_db] [expr {10 * log10(2)}] 1e-9]
} -result {1 1 1 1}

test iq-nf-gain-orders {the lesser gain gives the worse figure on either path} -body {
    set density [expr {2.0 * 10.0 * 1.380649e-23 * 290.0 * 100.0}]
    list [near [dict get [measure::iq_nf_dsb $density $density 100 10.0 7.0] nf_dsb_db] \
            [dict get [measure::iq_nf_dsb $density $density 100 7.0 10.0] nf_dsb_db] 1e-9] \
        [expr {[dict get [measure::iq_nf_dsb $density $density 100 10.0 7.0] nf_dsb_db] > 3.5}]
} -result {1 1}

test iq-nf-missing {a missing Q density fails} -body {
    measure::iq_nf_dsb 4e-17 {} 100 9.0 9.0
} -returnCodes error -match glob -result {*not positive}

# worst of a list
test worst-max-orders {the largest is found in either order} -body {
    list [wave::worst {1.1 1.4 1.2} max] [wave::worst {1.4 1.1 1.2} max] [wave::worst {1.2 1.1 1.4} max]
} -result {{1.4 1} {1.4 0} {1.4 2}}

test worst-min-orders {the smallest is found in either order} -body {
    list [wave::worst {-9.5 -12.0 -10.1} min] [wave::worst {-12.0 -9.5 -10.1} min] [wave::worst {-9.5 -10.1 -12.0} min]
} -result {{-12.0 1} {-12.0 0} {-12.0 2}}

test worst-s11-orders {the worst S11 is the largest, in either order} -body {
    list [lindex [wave::worst {-20.0 -9.2 -15.0} max] 0] [lindex [wave::worst {-9.2 -15.0 -20.0} max] 0]
} -result {-9.2 -9.2}

test worst-garbled {a value that is not a number fails} -body {
    wave::worst {1.0 x 2.0} max
} -returnCodes error -match glob -result {value x is not a number}

# highest collector-emitter voltage
test vce-peak-orders {the highest unit is found in either column order} -body {
    set first [write_file vce_a.txt " time vce_1 vce_2\n 0 0.2 1.1\n 1e-9 1.6 0.9\n 2e-9 0.8 1.0\n"]
    set second [write_file vce_b.txt " time vce_1 vce_2\n 0 1.1 0.2\n 1e-9 0.9 1.6\n 2e-9 1.0 0.8\n"]
    list [measure::vce_peak [wave::read $first] 0 Inf] [measure::vce_peak [wave::read $second] 0 Inf]
} -result {1.6 1.6}

test vce-peak-window {a peak outside the window is not read} -body {
    set path [write_file vce_window.txt " time vce_1 vce_2\n 0 1.9 0.4\n 1e-9 1.2 0.5\n 2e-9 1.3 0.6\n"]
    list [measure::vce_peak [wave::read $path] 1e-9 2e-9] [measure::vce_peak [wave::read $path] 0 0]
} -result {1.3 1.9}

test vce-peak-empty-window {a window with no samples fails} -body {
    set path [write_file vce_empty.txt " time vce_1\n 0 1.0\n 1e-9 1.1\n 2e-9 1.2\n"]
    measure::vce_peak [wave::read $path] 3e-9 4e-9
} -returnCodes error -match glob -result {no collector-emitter samples of vce_1*}

test vce-peak-no-unit {a waveform without a unit fails} -body {
    set path [write_file vce_none.txt " time\n 0\n 1e-9\n 2e-9\n"]
    measure::vce_peak [wave::read $path] 0 Inf
} -returnCodes error -match glob -result {*no collector-emitter column}

# waveform files
test read-good {a written waveform reads back} -body {
    set path [write_file good.txt " time v(ifp) v(ifn)\n 0 1.2 1.1\n 1e-12 1.3 1.0\n 2e-12 1.2 1.1\n"]
    set wave [wave::read $path]
    list [wave::column $wave time] [wave::column $wave v(ifn)]
} -result {{0 1e-12 2e-12} {1.1 1.0 1.1}}

test read-complex {a complex vector gives a real and an imaginary column} -body {
    set path [write_file ac.txt " frequency v(rf) v(rf)\n 8e9 0.5 0.1\n 9e9 0.6 0.0\n 1e10 0.55 -0.1\n"]
    wave::column [wave::read $path] v(rf):im
} -result {0.1 0.0 -0.1}

test read-missing {a missing waveform fails} -body {
    wave::read [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {waveform * is missing}

test read-garbled {a field that is not a number fails} -body {
    wave::read [file join $::root tests cases garbled_wave.txt]
} -returnCodes error -match glob -result {*not a number: nan}

test read-short-row {a short row fails} -body {
    wave::read [file join $::root tests cases short_row_wave.txt]
} -returnCodes error -match glob -result {*has 2 fields, not 3}

test read-headless {a file without its header fails} -body {
    wave::read [file join $::root tests cases headless_wave.txt]
} -returnCodes error -match glob -result {*no time or frequency column*}

test read-empty {an empty waveform fails} -body {
    wave::read [write_file empty.txt ""]
} -returnCodes error -match glob -result {*has no samples}

test read-no-column {asking for a vector the deck did not write fails} -body {
    set path [write_file good2.txt " time v(ifp)\n 0 1.2\n 1e-12 1.3\n 2e-12 1.2\n"]
    wave::column [wave::read $path] v(ifn)
} -returnCodes error -match glob -result {*has no column v(ifn)}

test setup-garbled {a settings line that is not a key and a number fails} -body {
    wave::setup [write_file setup.txt "lo_hz 1e9\nif_hz one\n"]
} -returnCodes error -match glob -result {*not 'key number'*}

test setup-missing-key {a missing setting fails} -body {
    wave::setup [write_file setup2.txt "lo_hz 1e9\n"] lo_hz if_hz
} -returnCodes error -match glob -result {*has no if_hz}

test report-garbled {a figure that is not a number is refused} -body {
    measure::report gain_db nan
} -returnCodes error -match glob -result {figure gain_db is not a number*}

cleanupTests
