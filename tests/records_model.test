package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools records.tcl]

configure -tmpdir [file join $root build tests]
set scratch [file join [temporaryDirectory] records_model]
file delete -force $scratch
file mkdir $scratch

set finished "calibration_mc finished\n"

test samples-known {each sample's figures, in the order of their index} -body {
    records::parse_samples "sample 1 offset_before_mv -0.0437 cmp_offset_mv -0.0426 code 31 cycles 9 residual_mv 0.9563
sample 0 offset_before_mv 1.4509 cmp_offset_mv -0.6033 code 34 cycles 9 residual_mv -0.5491
$finished" 2
} -result {{1.4509 -0.6033 34 9 -0.5491} {-0.0437 -0.0426 31 9 0.9563}}

test samples-missing {a sample that never printed fails} -body {
    records::parse_samples "sample 0 offset_before_mv 1.4 cmp_offset_mv 0.1 code 34 cycles 9 residual_mv -0.5\n$finished" 2
} -returnCodes error -result {sample 1 never finished its calibration}

test samples-extra {a sample beyond the count fails} -body {
    records::parse_samples "sample 0 offset_before_mv 1.4 cmp_offset_mv 0.1 code 34 cycles 9 residual_mv -0.5
sample 5 offset_before_mv 1.4 cmp_offset_mv 0.1 code 34 cycles 9 residual_mv -0.5
$finished" 1
} -returnCodes error -result {the bench read 2 samples, not 1}

test samples-twice {a sample read twice fails} -body {
    records::parse_samples "sample 0 offset_before_mv 1.4 cmp_offset_mv 0.1 code 34 cycles 9 residual_mv -0.5
sample 0 offset_before_mv 1.4 cmp_offset_mv 0.1 code 34 cycles 9 residual_mv -0.5
$finished" 1
} -returnCodes error -result {sample 0 was read twice}

test samples-garbled {a sample line that is cut short fails} -body {
    records::parse_samples "sample 0 offset_before_mv 1.4 cmp_offset_mv 0.1 code 34\n$finished" 1
} -returnCodes error -match glob -result {the calibration bench printed a line that is not a sample*}

test samples-nan {a residual that is not a number fails} -body {
    records::parse_samples "sample 0 offset_before_mv 1.4 cmp_offset_mv 0.1 code 34 cycles 9 residual_mv nan\n$finished" 1
} -returnCodes error -result {sample 0 has 'nan', which is not a number}

test samples-unfinished {a bench that stopped early fails} -body {
    records::parse_samples "sample 0 offset_before_mv 1.4 cmp_offset_mv 0.1 code 34 cycles 9 residual_mv -0.5\n" 1
} -returnCodes error -result {the calibration bench did not reach its end}

test instances-known {one instance a sample with its drawn offsets} -body {
    set path [file join $scratch samples.svh]
    records::model_samples $path {1.25 -0.5} {0.1 -0.2}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    split [string trim $text] \n
} -result {{calibration_sample #(.INDEX(0), .OFFSET_MV(1.250000), .CMP_OFFSET_MV(0.100000)) sample_0 (.clk(clk), .rst(rst), .lop(lop), .lon(lon));} {calibration_sample #(.INDEX(1), .OFFSET_MV(-0.500000), .CMP_OFFSET_MV(-0.200000)) sample_1 (.clk(clk), .rst(rst), .lop(lop), .lon(lon));}}

test sources-missing {a corner without a parameter set fails} -body {
    records::model_sources no_such_corner
} -returnCodes error -result {the model has no model/corners/no_such_corner.sv}

file delete -force $scratch
cleanupTests
