package require Tcl 8.6
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools deck.tcl]
source [file join $root tools measure.tcl]
source [file join $root tools modelfit.tcl]
source [file join $root tools twotone.tcl]

set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set blocks [file join $root benches model]
set pi [expr {acos(-1)}]

# fit settings
# The polynomial spans give the small-signal slope and cubic, and the limiters are fitted
# to the whole sweep around them. The followers saturate harder than the input stage, so
# their limiter has the higher order.
set input_span_v 0.08
set follower_span_v 0.2
set polynomial_order 5
set input_order 2
set follower_order 4
set knee_bounds {0.02 2.0}
set limiter_error_limit 0.05
set quad_scale_bounds {0.005 0.5}
set step_ps 1

# tones, as the conversion and two-tone decks apply them
set rf_hz 10e9
set lo_hz 9.9e9
set high_hz 10.05e9
set tone_dbm -30
set cube_check_dbm -40
set lo_dbm 0
set rsource 50
set rload 100

# one deck of benches/model, or of benches, written into its folder for this corner
# The title line stays first, the corner's header and netlist follow it, every $ROOT and
# $PDK_ROOT is resolved and every included .inc of the project is inlined, since ngspice
# expands neither. A cell of the project that the netlist already holds is not included.
proc write_deck {source target {replace {}}} {
    global root env
    set channel [open $source r]
    set lines [split [read $channel] \n]
    close $channel
    if {[string trim [lindex $lines 0]] eq ""} {
        error "deck $source has no title line"
    }
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set channel [open $netlist r]
    set held [regexp -all -inline -line -nocase {^\.subckt\s+\S+} [read $channel]]
    close $channel
    set held [lmap line $held {string tolower [lindex $line 1]}]

    set body [list [lindex $lines 0] ".include [file normalize $env(SIGNOFF_HEADER)]" ".include $netlist"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+\$ROOT/cells/(\S+)\.spice\s*$} $line -> cell] && [string tolower $cell] in $held} {
            continue
        }
        if {[regexp {^\.include\s+\$ROOT/(\S+\.inc)\s*$} $line -> name]} {
            set channel [open [file join $root $name] r]
            lappend body [Resolve [string trimright [read $channel]]]
            close $channel
            continue
        }
        lappend body [Resolve $line]
    }
    set text [join $body \n]
    foreach {pattern value} $replace {
        if {![regsub -line $pattern $text $value text]} {
            error "deck $source has no line matching $pattern"
        }
    }
    set channel [open $target w]
    puts $channel $text
    close $channel
}

proc Resolve {text} {
    global root env
    string map [list {$ROOT} $root {$PDK_ROOT} $env(PDK_ROOT)] $text
}

proc block {name {replace {}}} {
    global blocks folder
    write_deck [file join $blocks $name.sp] [file join $folder $name.sp] $replace
    return [deck::ngspice $folder $name.sp]
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name among [dict keys $figures]"
    }
    return [dict get $figures $name]
}

# the model with one parameter set around benches/model/tones.sv, where a warning fails
proc compile {image package} {
    global root blocks
    set text [exec iverilog -g2012 -Wall -o $image $package [file join $root model bq_downconverter.sv] \
        [file join $blocks tones.sv] 2>@1]
    if {[string trim $text] ne ""} {
        error "Icarus warned on the model with $package: $text"
    }
}

# one Icarus run of the model around benches/model/tones.sv
proc tones {image record tones level stop_ns} {
    global rf_hz high_hz lo_hz lo_dbm folder
    set log [file join $folder [file rootname [file tail $record]].log]
    exec vvp -n $image +low_hz=$rf_hz +high_hz=$high_hz +tone_dbm=$level +lo_hz=$lo_hz \
        +lo_dbm=$lo_dbm +tones=$tones +stop_ns=$stop_ns +record_ps=5 +out=$record > $log 2>@1
    return [wave::read $record]
}

if {[catch {
    set started [clock milliseconds]

    # input pair and quad, collector currents with the quad held
    # A rising drive lowers the collector current of its own side, so the difference is
    # taken n less p to keep the sense of the drive.
    block stage_dc
    set sweep [modelfit::read_sweep [file join $folder stage_dc.txt] v-sweep]
    set drive [modelfit::column $sweep v-sweep]
    set current [lmap p [modelfit::column $sweep current_p] n [modelfit::column $sweep current_n] {
        expr {($n - $p) / 2.0}
    }]
    set input [modelfit::odd_polynomial {*}[modelfit::within $drive $current $input_span_v] $polynomial_order]
    lassign $input input_a1 input_a3
    if {$input_a1 <= 0 || $input_a3 >= 0} {
        error "input stage fit $input is not a compressing transfer"
    }
    lassign [modelfit::limiter_fit $drive $current $input_a1 $input_a3 $input_order {*}$knee_bounds] \
        input_slope input_knee
    set input_error [modelfit::limiter_residual $input_a1 $input_a3 $input_slope $input_knee $input_order $drive $current]
    if {$input_error > $limiter_error_limit} {
        error "input stage limiter misses its sweep by [format %.3f $input_error] of full scale"
    }
    measure::report input_fit_error $input_error

    # rf transfer against a matched port at half the generator voltage
    set transfer [block input_ac]
    set rf_transfer [expr {1e-3 * [figure $transfer collector_ma] / ($input_a1 * sqrt(2.0) * 0.5)}]

    # quad
    block quad_dc
    set sweep [modelfit::read_sweep [file join $folder quad_dc.txt] v-sweep]
    lassign [modelfit::tanh_fit [modelfit::column $sweep v-sweep] [modelfit::column $sweep commutation] \
        {*}$quad_scale_bounds] quad_span quad_scale_v

    # switching loss: the IF current that the test current gives, over what the dc
    # commutating function gives with the same lo at the port
    block quad_switching
    set setup [wave::setup [file join $folder quad_switching_setup.txt] test_hz lo_hz test_a start stop]
    set run [wave::read [file join $folder quad_switching.txt]]
    set time [wave::column $run time]
    set if_current [lmap p [wave::column $run current_p] n [wave::column $run current_n] {expr {$p - $n}}]
    set commutation [lmap source [wave::column $run lo_source] {
        expr {$quad_span * tanh(0.5 * $source / $quad_scale_v)}
    }]
    set start [dict get $setup start]
    set stop [dict get $setup stop]
    set if_hz [expr {abs([dict get $setup test_hz] - [dict get $setup lo_hz])}]
    set measured [lindex [wave::tone $time $if_current $if_hz $start $stop] 0]
    set fundamental [lindex [wave::tone $time $commutation [dict get $setup lo_hz] $start $stop] 0]
    set switching_loss [expr {$measured / ($fundamental * [figure $transfer injection_transfer] * [dict get $setup test_a])}]

    # loads, followers, offset and trim
    set loads [block loads]
    # The load resistance is taken at the IF, not at dc. The quad's output impedance falls
    # above a few MHz, so the load is about 3% lower at 100 MHz than a single pole from its
    # dc value gives, and the phase there sets the pole.
    set load_real [figure $loads load_if_real]
    set load_imaginary [figure $loads load_if_imag]
    set load_pole_hz [modelfit::pole_hz 100e6 $load_real $load_imaginary]
    set load_ohm [expr {hypot($load_real, $load_imaginary) / 2.0 * hypot(1.0, 100e6 / $load_pole_hz)}]
    set load_pole_ghz [expr {1e-9 * $load_pole_hz}]
    set follower_gain [figure $loads follower_gain]
    set if_common_v [figure $loads if_common_v]
    set offset_mv [figure $loads offset_mv]
    set trim_step_mv [expr {([figure $loads code_low_mv] - [figure $loads code_high_mv]) / 63.0}]

    # followers, as a shape of unit slope under the small-signal gain of the loads run
    block follower_dc
    set sweep [modelfit::read_sweep [file join $folder follower_dc.txt] v-sweep]
    set load [modelfit::column $sweep load]
    set output [modelfit::column $sweep output]
    set follower [modelfit::odd_polynomial {*}[modelfit::within $load $output $follower_span_v] $polynomial_order]
    lassign $follower follower_dc_gain follower_a3
    if {$follower_dc_gain <= 0 || $follower_a3 >= 0} {
        error "follower fit $follower is not a compressing transfer"
    }
    set follower_a3 [expr {$follower_a3 / $follower_dc_gain}]
    set shape [lmap value $output {expr {$value / $follower_dc_gain}}]
    lassign [modelfit::limiter_fit $load $shape 1.0 $follower_a3 $follower_order {*}$knee_bounds] \
        follower_slope follower_knee
    set follower_error [modelfit::limiter_residual 1.0 $follower_a3 $follower_slope $follower_knee $follower_order $load $shape]
    if {$follower_error > $limiter_error_limit} {
        error "follower limiter misses its sweep by [format %.3f $follower_error] of full scale"
    }
    measure::report follower_fit_error $follower_error
    measure::report follower_dc_gain $follower_dc_gain

    # comparator, at this corner's if common mode
    set comparator [block comparator [list {^\.param vcm = .*$} ".param vcm = $if_common_v"]]
    if {[figure $comparator delay_errors] != 0} {
        error "the comparator missed a 1 mV decision"
    }
    set cmp_offset_mv [figure $comparator trip_mv]
    if {abs($cmp_offset_mv) > 0.95} {
        error "the comparator's trip point lies outside its staircase"
    }
    set cmp_delay_ns [lindex [wave::worst [list [figure $comparator delay_up_ns] [figure $comparator delay_down_ns]] max] 0]
    set setup [wave::setup [file join $folder comparator_setup.txt] step_start step_stop settle_span]
    set run [wave::read [file join $folder comparator_step.txt]]
    set cmp_tau_ns [expr {1e9 * [modelfit::tau [wave::column $run time] [wave::column $run filtered] \
        {*}[lmap key {step_start step_stop settle_span} {dict get $setup $key}]]}]

    # parameter package of this corner
    set parameters [list \
        INPUT_A1_S $input_a1 INPUT_A3_S $input_a3 INPUT_SLOPE_S $input_slope INPUT_KNEE_V $input_knee \
        INPUT_ORDER $input_order RF_TRANSFER $rf_transfer \
        QUAD_SPAN $quad_span QUAD_SCALE_V $quad_scale_v SWITCHING_LOSS $switching_loss \
        LOAD_OHM $load_ohm LOAD_POLE_GHZ $load_pole_ghz FOLLOWER_GAIN $follower_gain \
        FOLLOWER_A3 $follower_a3 FOLLOWER_SLOPE $follower_slope FOLLOWER_KNEE_V $follower_knee \
        FOLLOWER_ORDER $follower_order IF_COMMON_V $if_common_v \
        OFFSET_MV $offset_mv TRIM_STEP_MV $trim_step_mv \
        CMP_OFFSET_MV $cmp_offset_mv CMP_TAU_NS $cmp_tau_ns CMP_DELAY_NS $cmp_delay_ns \
        STEP_PS $step_ps]
    set package [file join $folder $corner.sv]
    set channel [open $package w]
    puts -nonewline $channel [modelfit::package_text "benches/model.tcl" $corner $parameters {INPUT_ORDER FOLLOWER_ORDER STEP_PS}]
    close $channel
    foreach {name value} $parameters {
        measure::report [string tolower $name] $value
    }
    set amplitude [modelfit::iip3_amplitude $input]
    measure::report iip3_fit_dbm [twotone::load_dbm [expr {$amplitude / sqrt(2.0)}] $rsource]

    # model under Icarus
    set image [file join $folder model_tones.vvp]
    compile $image $package
    set run [tones $image [file join $folder model_tone.txt] 1 $tone_dbm 40]
    set time [wave::column $run time]
    set gain [twotone::gain_db $time [wave::column $run v(ifp)] [wave::column $run v(ifn)] \
        [expr {abs($rf_hz - $lo_hz)}] 20e-9 40e-9 $tone_dbm $rload]

    # the committed parameter set of this corner, which chip simulations use
    set committed [file join $root model corners $corner.sv]
    if {![file exists $committed]} {
        error "no committed parameter set $committed"
    }
    set committed_image [file join $folder model_committed.vvp]
    compile $committed_image $committed
    set run [tones $committed_image [file join $folder model_committed_tone.txt] 1 $tone_dbm 40]
    set committed_gain [twotone::gain_db [wave::column $run time] [wave::column $run v(ifp)] \
        [wave::column $run v(ifn)] [expr {abs($rf_hz - $lo_hz)}] 20e-9 40e-9 $tone_dbm $rload]

    set runs {}
    foreach level [list $cube_check_dbm $tone_dbm] {
        set run [tones $image [file join $folder model_two_tone_$level.txt] 2 $level 60]
        lappend runs [twotone::iip3 [wave::column $run time] [wave::column $run v(ifp)] \
            [wave::column $run v(ifn)] $rf_hz $high_hz $lo_hz 20e-9 60e-9 $level $rload]
    }
    lassign $runs quiet loud
    set side [dict get $loud side]
    set slope [twotone::im3_slope $cube_check_dbm [dict get $quiet levels im3_$side] \
        $tone_dbm [dict get $loud levels im3_$side]]
    if {abs($slope - 3.0) > 0.1} {
        error "IM3 grows by $slope dB/dB between $cube_check_dbm and $tone_dbm dBm, off the cube law"
    }
    set model_seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # transistors, the conversion deck and its post script in a folder of their own
    set conversion [file join $folder conversion]
    file mkdir $conversion
    write_deck [file join $root benches conversion.sp] [file join $conversion conversion.sp]
    deck::ngspice $conversion conversion.sp
    set previous $env(SIGNOFF_DIR)
    set env(SIGNOFF_DIR) $conversion
    set failed [catch {exec tclsh [file join $root benches post conversion.tcl] 2>@1} text]
    set env(SIGNOFF_DIR) $previous
    if {$failed} {
        error "conversion post script failed: $text"
    }
    set transistor_gain [figure [deck::figures $text] gain_db]

    measure::report im3_slope $slope
    measure::report iip3_low_dbm [dict get $loud low_dbm]
    measure::report iip3_high_dbm [dict get $loud high_dbm]
    measure::report iip3_dbm [dict get $loud iip3_dbm]
    measure::report gain_db $gain
    measure::report transistor_gain_db $transistor_gain
    measure::report gain_error_db [expr {abs($gain - $transistor_gain)}]
    measure::report committed_gain_db $committed_gain
    measure::report committed_gain_error_db [expr {abs($committed_gain - $transistor_gain)}]
    measure::report model_fit_s $model_seconds
    measure::report bench_s [expr {([clock milliseconds] - $started) / 1000.0}]
} message]} {
    puts stderr "model: $message"
    exit 1
}
