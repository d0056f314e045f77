package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
configure -tmpdir [file join $root build tests]
file mkdir [temporaryDirectory]

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# runner
# A tree of its own beside a copy of benches/sar_bench.tcl, with stand-in sources, so
# each way that a bench can end is met in a second.
proc prints {name lines} {
    set body [join [lmap line $lines {format {        $display("%s");} $line}] \n]
    return "module $name;\n    initial begin\n$body\n        \$finish;\n    end\nendmodule"
}

proc runner_tree {bench reset {iq_bench ""} {iq_reset ""}} {
    if {$iq_bench eq ""} {
        set iq_bench [prints iq_sar_bench {{failures = 0}}]
    }
    if {$iq_reset eq ""} {
        set iq_reset [prints iq_reset_test {{unknown_outputs = 0}}]
    }
    set tree [file join [temporaryDirectory] sar_tree]
    file delete -force $tree
    file mkdir [file join $tree benches sar]
    file copy [file join $::root benches sar_bench.tcl] [file join $tree benches]
    write [file join $tree model corners typical.sv] "package bq_model_corner;\nendpackage"
    write [file join $tree model bq_downconverter.sv] "module bq_downconverter;\nendmodule"
    write [file join $tree rtl bq_sar.sv] "module bq_sar;\nendmodule"
    write [file join $tree rtl bq_iq_sar.sv] "module bq_iq_sar;\nendmodule"
    write [file join $tree benches sar sar_bench.sv] $bench
    write [file join $tree benches sar reset_test.sv] $reset
    write [file join $tree benches sar iq_sar_bench.sv] $iq_bench
    write [file join $tree benches sar iq_reset_test.sv] $iq_reset
    return $tree
}

proc run_tree {tree} {
    set folder [file join $tree out]
    file mkdir $folder
    set env_folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh [file join $tree benches sar_bench.tcl] 2>@1} output]
    if {$env_folder eq ""} {
        unset ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $env_folder
    }
    return [list $code [regexp -all -inline -line {^\w+ = .*$} $output]]
}

test sar-runner-known {both figures, as the benches print them} -body {
    run_tree [runner_tree [prints sar_bench {{failures = 3}}] [prints reset_test {{unknown_outputs = 2}}]]
} -result {0 {{failures = 3} {unknown_outputs = 2}}}

test sar-runner-pair {the pair's failures and unknown outputs add to the single SAR's} -body {
    run_tree [runner_tree [prints sar_bench {{failures = 3}}] [prints reset_test {{unknown_outputs = 2}}] \
        [prints iq_sar_bench {{failures = 4}}] [prints iq_reset_test {{unknown_outputs = 1}}]]
} -result {0 {{failures = 7} {unknown_outputs = 3}}}

test sar-runner-pair-missing {a pair bench that never prints its figure fails} -body {
    lindex [run_tree [runner_tree [prints sar_bench {{failures = 0}}] [prints reset_test {{unknown_outputs = 0}}] \
        [prints iq_sar_bench {{pair calibrations checked: 3}}]]] 0
} -result 1

test sar-runner-compile {a bench that does not compile fails} -body {
    lindex [run_tree [runner_tree "module sar_bench;\n  initial begin\n    undeclared = 1;\n  end\nendmodule" \
        [prints reset_test {{unknown_outputs = 0}}]]] 0
} -result 1

test sar-runner-missing {a bench that never prints its figure fails} -body {
    lindex [run_tree [runner_tree [prints sar_bench {{calibrations checked: 3}}] \
        [prints reset_test {{unknown_outputs = 0}}]]] 0
} -result 1

test sar-runner-garbled {a figure that is not a count fails} -body {
    lindex [run_tree [runner_tree [prints sar_bench {{failures = 0}}] \
        [prints reset_test {{unknown_outputs = x1}}]]] 0
} -result 1

test sar-runner-twice {a figure printed twice fails} -body {
    lindex [run_tree [runner_tree [prints sar_bench {{failures = 0} {failures = 1}}] \
        [prints reset_test {{unknown_outputs = 0}}]]] 0
} -result 1

test sar-runner-fatal {a bench that stops on \$fatal fails} -body {
    lindex [run_tree [runner_tree "module sar_bench;\n  initial \$fatal(1, \"stop\");\nendmodule" \
        [prints reset_test {{unknown_outputs = 0}}]]] 0
} -result 1

# trim code figure
# A calibration waveform with the trims set at done; code 52 reads 11 with the bit order
# swapped, and a bit left at half the logic level must fail.
proc calibration_run {levels {columns {trim0 trim1 trim2 trim3 trim4 trim5}}} {
    set folder [file join [temporaryDirectory] sar_calibration]
    file delete -force $folder
    file mkdir $folder
    set names [concat time v(ifp) v(ifn) v(clk) v(rst) v(done) [lmap name $columns {format v(%s) $name}]]
    set lines [list [join $names " "]]
    for {set step 0} {$step <= 3000} {incr step} {
        set t [expr {$step * 0.2e-9}]
        set phase [expr {fmod($t, 50e-9)}]
        set clk [expr {$phase >= 25e-9 ? 1.2 : 0.0}]
        set rst [expr {$t < 110e-9 ? 1.2 : 0.0}]
        set done [expr {$t < 480e-9 ? 0.0 : 1.2}]
        set row [list $t 1.2205 1.2200 $clk $rst $done]
        foreach level $levels {
            lappend row [expr {$t < 480e-9 ? 0.0 : $level}]
        }
        lappend lines [join $row " "]
    }
    write [file join $folder calibration.txt] [join $lines \n]
    write [file join $folder setup.txt] "lo_hz 1e9\nthreshold 0.6\nbefore_periods 40\nafter_delay 15e-9\nafter_periods 20"
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh [file join $::root benches post calibration.tcl] 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    if {$code} {
        error $output
    }
    regexp -line {^code = (.*)$} $output -> value
    return $value
}

test sar-code-known {trim0 is the least significant bit} -body {
    calibration_run {0.0 0.0 1.2 0.0 1.2 1.2}
} -result 52

test sar-code-reversed {the same levels in the other order read another code} -body {
    calibration_run {1.2 1.2 0.0 1.2 0.0 0.0}
} -result 11

test sar-code-half {a bit at half the logic level fails} -body {
    calibration_run {0.0 0.6 1.2 0.0 1.2 1.2}
} -returnCodes error -match glob -result {*trim1 sits at*}

test sar-code-missing {a missing trim column fails} -body {
    calibration_run {0.0 0.0 1.2 0.0 1.2} {trim0 trim1 trim2 trim3 trim4}
} -returnCodes error -match glob -result {*no column v(trim5)*}

file delete -force [file join [temporaryDirectory] sar_tree] [file join [temporaryDirectory] sar_calibration]
cleanupTests
