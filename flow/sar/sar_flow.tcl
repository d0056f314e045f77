set root [file normalize [file join [file dirname [info script]] .. ..]]
set started [clock milliseconds]

if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize [file join $env(SIGNOFF_DIR) orfs]]
} else {
    set work [file join $root build sar flow]
}
if {![info exists env(FLOW_HOME)]} {
    puts stderr "FLOW_HOME is not set"
    exit 1
}
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set results [file join $work results ihp-sg13g2 bq_sar base]
set reports [file join $work reports ihp-sg13g2 bq_sar base]
set logs [file join $work logs ihp-sg13g2 bq_sar base]
file delete -force $work
file mkdir $work

# yosys's abc hangs on a long TMPDIR
set env(TMPDIR) /tmp
set env(NUM_CORES) 1

proc fail {message} {
    puts stderr $message
    exit 1
}

proc tail {path} {
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $lines end-30 end] \n]
}

# stock flow, synthesis to the routed and filled design
set log [file join $work flow.log]
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow sar config.mk] \
        WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=1 finish > $log 2>@1} message]} {
    puts stderr [tail $log]
    fail "stock flow failed: $message"
}

# routing violations from the detailed router's last iteration
set metrics [file join $logs 5_2_route.json]
if {![file exists $metrics]} {
    fail "no detailed routing metrics in $metrics"
}
set channel [open $metrics r]
set text [read $channel]
close $channel
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*([0-9]+)} $text -> drc]} {
    fail "no routing violation count in $metrics"
}

# timing and checks of the final design at both corners, with the extracted parasitics
set script [file join $work report.tcl]
set channel [open $script w]
puts $channel [string map [list @PLATFORM@ $platform @RESULTS@ $results \
        @SDC@ [file join $root flow sar constraint.sdc]] {
    define_corners slow fast
    read_liberty -corner slow @PLATFORM@/lib/sg13g2_stdcell_slow_1p08V_125C.lib
    read_liberty -corner fast @PLATFORM@/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
    read_db @RESULTS@/6_final.odb
    read_sdc @SDC@
    read_spef -corner slow @RESULTS@/6_final.spef
    read_spef -corner fast @RESULTS@/6_final.spef
    set_propagated_clock [all_clocks]
    set sta_recovery_removal_checks_enabled 1
    check_setup -verbose

    set setup {}
    set hold {}
    foreach corner {slow fast} {
        lappend setup [worst_slack -corner $corner -max]
        lappend hold [worst_slack -corner $corner -min]
    }
    report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
    report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
    report_check_types -max_slew -max_capacitance -max_fanout -violators
    puts "figure setup [tcl::mathfunc::min {*}$setup]"
    puts "figure hold [tcl::mathfunc::min {*}$hold]"
    puts "figure antenna [check_antennas]"
    puts "figure slew [sta::max_slew_violation_count]"
    puts "figure capacitance [sta::max_capacitance_violation_count]"
    puts "figure fanout [sta::max_fanout_violation_count]"
    exit
}]
close $channel

set report [file join $work report.log]
if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $script > $report 2>@1} message]} {
    puts stderr [tail $report]
    fail "timing report failed: $message"
}
set channel [open $report r]
set text [read $channel]
close $channel
foreach name {setup hold antenna slew capacitance fanout} {
    if {![regexp "\nfigure $name (\[-0-9.eE+\]+)\n" $text -> value($name)]} {
        puts stderr [tail $report]
        fail "no $name figure in $report"
    }
}

puts [format "setup_slack_ns = %.4f" $value(setup)]
puts [format "hold_slack_ns = %.4f" $value(hold)]
puts "routing_violations = $drc"
puts "antenna_violations = $value(antenna)"
puts "electrical_violations = [expr {$value(slew) + $value(capacitance) + $value(fanout)}]"
puts "violations = [expr {$drc + $value(antenna) + $value(slew) + $value(capacitance) + $value(fanout)}]"
puts [format "elapsed_s = %.0f" [expr {([clock milliseconds] - $started) / 1000.0}]]
