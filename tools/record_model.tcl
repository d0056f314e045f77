package require Tcl 8.6
package require cmdline
source [file join [file dirname [info script]] record.tcl]

namespace eval record_model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc record_model::sources {corner} {
    variable root
    set package [file join model corners $corner.sv]
    foreach path [list $package model/bq_downconverter.sv] {
        if {![file exists [file join $root $path]]} {
            error "the model has no $path"
        }
    }
    return [list $package model/bq_downconverter.sv]
}

# one command from the project's root, whose output is kept in a log and returned
proc record_model::run {log command} {
    variable root
    set failed [catch {exec sh -c "cd [list $root] && [join [lmap word $command {list $word}] " "] > [list $log] 2>&1"}]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$failed} {
        error "[lindex $command 0] failed, see $log: [string range [string trim $text] 0 300]"
    }
    return $text
}

# the parameter set as its own first line names it, fitted or estimated
proc record_model::parameter_set {corner} {
    variable root
    set channel [open [file join $root model corners $corner.sv] r]
    set first [string trim [gets $channel]]
    close $channel
    return "model/corners/$corner.sv, whose first line reads '[string trimleft $first {/ }]'"
}

proc record_model::date {} {
    clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1
}

# input power sweep
# The model's own tone bench drives the delta port through 50 ohm, and each level's gain
# is read from the IF tone over the last 20 ns of a 40 ns run, as the conversion bench does.
proc record_model::p1db {corner levels out table} {
    variable root
    file mkdir [file join $root $out]
    set image [file join $out tones.vvp]
    set compile [list iverilog -g2012 -o $image {*}[sources $corner] benches/model/tones.sv]
    set date [date]
    run [file join $root $out compile.log] $compile

    set rows {}
    set failures {}
    foreach level $levels {
        set record [file join $out tone_$level.txt]
        set command [list vvp -n $image +low_hz=10e9 +high_hz=10.05e9 +tone_dbm=$level +lo_hz=9.9e9 \
            +lo_dbm=0 +tones=1 +stop_ns=40 +record_ps=5 +out=$record]
        if {[catch {
            run [file join $root $out tone_$level.log] $command
            set wave [wave::read [file join $root $record]]
            set time [wave::column $wave time]
            set gain [measure::gain_db $time [wave::column $wave v(ifp)] [wave::column $wave v(ifn)] \
                [wave::column $wave v(rfsource)] 100e6 10e9 20e-9 40e-9 50 100]
        } message]} {
            lappend failures "$level dBm: $message"
            lappend rows [list $corner $level - - failed]
            continue
        }
        lappend rows [list $corner $level [format %.3f $gain] [format %.3f [expr {$level + $gain}]] ok]
    }

    set header [dict create record model_p1db \
        command "[join $compile { }]; then for each level: vvp -n $image +tone_dbm=LEVEL +tones=1 +low_hz=10e9 +lo_hz=9.9e9 +lo_dbm=0 +stop_ns=40 +record_ps=5" \
        corner $corner date $date source "model (model/bq_downconverter.sv with [parameter_set $corner])"]
    set good [lsearch -all -inline -exact -index end $rows ok]
    if {[catch {records::compression_point [lmap row $good {lindex $row 1}] [lmap row $good {lindex $row 2}]} point]} {
        lappend failures "no compression point: $point"
    } else {
        dict set header p1db [format "%.2f dBm available at the input, small-signal gain %.3f dB at %s dBm" \
            $point [lindex $good 0 2] [lindex $good 0 1]]
    }
    dict set header status [expr {[llength $failures] ? "failed: [string map {\n " "} [join $failures {; }]]" : "complete"}]
    records::write_table [file join $root $table] $header {corner input_dbm gain_db output_dbm status} $rows
    return $failures
}

# two tones at 10.00 and 10.05 GHz with the LO at 9.9 GHz, at the levels of the transistor
# record and over its window, 20 to 60 ns
proc record_model::two_tone {corner levels out table} {
    variable root
    file mkdir [file join $root $out]
    set image [file join $out tones.vvp]
    set compile [list iverilog -g2012 -o $image {*}[sources $corner] benches/model/tones.sv]
    set date [date]
    run [file join $root $out compile.log] $compile

    set figures {low_in_dbm high_in_dbm low_if_dbm high_if_dbm im3_low_if_dbm im3_high_if_dbm
        iip3_low_dbm iip3_high_dbm iip3_dbm}
    set rows {}
    set failures {}
    foreach level $levels {
        set record [file join $out two_tone_$level.txt]
        set command [list vvp -n $image +low_hz=10e9 +high_hz=10.05e9 +tone_dbm=$level +lo_hz=9.9e9 \
            +lo_dbm=0 +tones=2 +stop_ns=60 +record_ps=5 +out=$record]
        if {[catch {
            run [file join $root $out two_tone_$level.log] $command
            set wave [wave::read [file join $root $record]]
            set time [wave::column $wave time]
            set source [wave::column $wave v(rfsource)]
            set inputs [lmap frequency {10e9 10.05e9} {
                twotone::available_dbm [lindex [wave::tone $time $source $frequency 20e-9 60e-9] 0] 50
            }]
            set tone_dbm [expr {([lindex $inputs 0] + [lindex $inputs 1]) / 2.0}]
            records::whole_periods [twotone::products 10e9 10.05e9 9.9e9] 40e-9
            set result [twotone::iip3 $time [wave::column $wave v(ifp)] [wave::column $wave v(ifn)] \
                10e9 10.05e9 9.9e9 20e-9 60e-9 $tone_dbm 100]
            set values [list {*}$inputs {*}[lmap name {low high im3_low im3_high} {dict get $result levels $name}] \
                [dict get $result low_dbm] [dict get $result high_dbm] [dict get $result iip3_dbm]]
        } message]} {
            lappend failures "$level dBm: $message"
            lappend rows [list $corner $level {*}[lrepeat [llength $figures] -] - failed]
            continue
        }
        lappend rows [list $corner $level {*}[lmap value $values {format %.6g $value}] - ok]
    }

    set header [dict create record model_two_tone \
        command "[join $compile { }]; then for each level: vvp -n $image +tone_dbm=LEVEL +tones=2 +low_hz=10e9 +high_hz=10.05e9 +lo_hz=9.9e9 +lo_dbm=0 +stop_ns=60 +record_ps=5" \
        corner $corner date $date source "model (model/bq_downconverter.sv with [parameter_set $corner])"]
    dict set header iip3 [record::intercept $rows $figures]
    dict set header status [expr {[llength $failures] ? "failed: [string map {\n " "} [join $failures {; }]]" : "complete"}]
    records::write_table [file join $root $table] $header \
        [list corner tone_dbm {*}$figures run_min status] $rows
    return $failures
}

# calibration Monte Carlo
# Each sample draws its offset before trim and its comparator offset from normal spreads,
# and all samples run side by side in one Icarus run, each with its own SAR.
proc record_model::samples {path offsets comparators} {
    set lines {}
    set index 0
    foreach offset $offsets comparator $comparators {
        lappend lines [format "calibration_sample #(.INDEX(%d), .OFFSET_MV(%.6f), .CMP_OFFSET_MV(%.6f)) sample_%d (.clk(clk), .rst(rst), .lop(lop), .lon(lon));" \
            $index $offset $comparator $index]
        incr index
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# one line a sample, each sample once, and the bench's own last line
proc record_model::parse_samples {text count} {
    if {![regexp -line {^calibration_mc finished$} $text]} {
        error "the calibration bench did not reach its end"
    }
    set found [dict create]
    foreach line [split $text \n] {
        if {![string match "sample *" $line]} continue
        if {![regexp {^sample (\d+) offset_before_mv (\S+) cmp_offset_mv (\S+) code (\d+) cycles (\d+) residual_mv (\S+)$} \
                $line -> index before comparator code cycles residual]} {
            error "the calibration bench printed a line that is not a sample: $line"
        }
        foreach value [list $before $comparator $residual] {
            if {![wave::number $value]} {
                error "sample $index has '$value', which is not a number"
            }
        }
        if {[dict exists $found $index]} {
            error "sample $index was read twice"
        }
        dict set found $index [list $before $comparator $code $cycles $residual]
    }
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $found $index]} {
            error "sample $index never finished its calibration"
        }
        lappend samples [dict get $found $index]
    }
    if {[dict size $found] != $count} {
        error "the bench read [dict size $found] samples, not $count"
    }
    return $samples
}

proc record_model::calibration_mc {corner count seed offset_mean offset_sigma comparator_sigma limit out table} {
    variable root
    file mkdir [file join $root $out]
    set offsets [records::normals $count $seed $offset_mean $offset_sigma]
    set comparators [records::normals $count [expr {$seed + 1}] 0.0 $comparator_sigma]
    samples [file join $root $out calibration_samples.svh] $offsets $comparators

    set image [file join $out calibration_mc.vvp]
    set compile [list iverilog -g2012 -I $out -o $image {*}[sources $corner] rtl/bq_sar.sv benches/records/calibration_mc.sv]
    set simulate [list vvp -n $image]
    set date [date]
    set started [clock seconds]
    set failures {}
    set rows {}
    if {[catch {
        run [file join $root $out compile.log] $compile
        set text [run [file join $root $out calibration_mc.log] $simulate]
        set samples [parse_samples $text $count]
    } message]} {
        lappend failures $message
        set samples {}
    }
    set minutes [format %.1f [expr {([clock seconds] - $started) / 60.0}]]

    set residuals {}
    set cycles {}
    set index 0
    foreach sample $samples {
        lassign $sample before comparator code cycle residual
        lappend rows [list $corner $index $before $comparator $code $cycle $residual ok]
        lappend residuals $residual
        lappend cycles $cycle
        incr index
    }

    set header [dict create record calibration_mc \
        command "[join $compile { }]; [join $simulate { }]" corner $corner date $date \
        source "model (model/bq_downconverter.sv with [parameter_set $corner], and rtl/bq_sar.sv)" \
        draws [format "%d samples, offset before trim from a normal spread of mean %.2f mV and sigma %.2f mV (seed %d), comparator offset from one of mean 0 and sigma %.3f mV (seed %d)" \
            $count $offset_mean $offset_sigma $seed $comparator_sigma [expr {$seed + 1}]]]
    if {[llength $residuals]} {
        set magnitudes [lmap value $residuals {expr {abs($value)}}]
        lassign [wave::worst $magnitudes max] worst where
        set mean [expr {[tcl::mathop::+ {*}$residuals] / double([llength $residuals])}]
        set sigma [expr {sqrt([tcl::mathop::+ {*}[lmap v $residuals {expr {($v - $mean) ** 2}}]] / double([llength $residuals] - 1))}]
        set over [llength [lmap value $magnitudes {if {$value > $limit} {set value} else continue}]]
        dict set header residual [format "worst %.3f mV (sample %d), mean %.3f mV, sigma %.3f mV, %d of %d samples beyond %g mV, cycles %d to %d" \
            $worst $where $mean $sigma $over [llength $residuals] $limit \
            [tcl::mathfunc::min {*}$cycles] [tcl::mathfunc::max {*}$cycles]]
    } else {
        lappend rows [list $corner - - - - - - failed]
    }
    dict set header wall_time "$minutes min"
    dict set header status [expr {[llength $failures] ? "failed: [string map {\n " "} [join $failures {; }]]" : "complete"}]
    records::write_table [file join $root $table] $header \
        {corner sample offset_before_mv cmp_offset_mv code cycles residual_mv status} $rows
    return $failures
}

if {[info script] eq $::argv0} {
    set options {
        {corner.arg "typical" "corner of the model's parameter set"}
        {levels.arg "" "input levels of the power sweep, dBm, with commas between them"}
        {samples.arg "1000" "Monte Carlo samples"}
        {seed.arg "1" "seed of the draws"}
        {offset.arg "" "offset before trim, mean and sigma in mV, with a comma between them"}
        {comparator.arg "" "comparator offset sigma, mV"}
        {limit.arg "8" "offset limit to count samples against, mV"}
        {out.arg "" "run folder under build/"}
        {table.arg "" "record table to write"}
    }
    set usage "tclsh tools/record_model.tcl \[options\] p1db|two_tone|calibration_mc"
    if {[catch {array set option [cmdline::getoptions ::argv $options $usage]} message]} {
        puts stderr $message
        exit 2
    }
    if {[llength $::argv] != 1 || $option(out) eq "" || $option(table) eq ""} {
        puts stderr "record_model: one record, -out and -table are required\n$usage"
        exit 2
    }
    set kind [lindex $::argv 0]
    if {[catch {
        switch $kind {
            p1db {
                if {$option(levels) eq ""} {
                    error "p1db needs -levels"
                }
                set failures [record_model::p1db $option(corner) [split $option(levels) ,] $option(out) $option(table)]
            }
            two_tone {
                if {$option(levels) eq ""} {
                    error "two_tone needs -levels"
                }
                set failures [record_model::two_tone $option(corner) [split $option(levels) ,] $option(out) $option(table)]
            }
            calibration_mc {
                set spread [split $option(offset) ,]
                if {[llength $spread] != 2 || $option(comparator) eq ""} {
                    error "calibration_mc needs -offset MEAN,SIGMA and -comparator SIGMA"
                }
                foreach value [list {*}$spread $option(comparator) $option(samples) $option(limit)] {
                    if {![string is double -strict $value]} {
                        error "'$value' is not a number"
                    }
                }
                set failures [record_model::calibration_mc $option(corner) $option(samples) $option(seed) \
                    {*}$spread $option(comparator) $option(limit) $option(out) $option(table)]
            }
            default {
                error "no model record named $kind"
            }
        }
    } message]} {
        puts stderr "record_model $kind: $message"
        exit 1
    }
    puts "record $kind written to $option(table)"
    if {[llength $failures]} {
        foreach failure $failures {
            puts stderr "record $kind failed: $failure"
        }
        exit 1
    }
}
