package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools records.tcl]
source [file join $root tools plot_records.tcl]

configure -tmpdir [file join $root build tests]
set scratch [file join [temporaryDirectory] records_runs]
file delete -force $scratch
file mkdir $scratch

proc write {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc table {name source rows} {
    set text "# record: gain_rf\n# command: signoff sim signoff/buckle_quad.toml conversion\n# corner: typical\n"
    append text "# date: 2026-01-01 00:00 UTC\n# source: $source\n# status: complete\n"
    append text "corner rf_ghz gain_db\n" [join $rows \n] \n
    records::read_table [write $name $text]
}

set core_schematic ".subckt bq_core inp inn vdd gnd\nxq1 c b inp npn13G2\n.ends\n"
set core_extracted ".subckt bq_core inp inn vdd gnd\nX0 c b inp npn13G2\nC0 inp gnd 1.2f\n.ends\n"

# source of a run
test source-extracted {a core with wiring capacitors is the extracted layout} -body {
    write extracted/cells.spice ".subckt bq_bias a gnd\nC1 a gnd 1p\n.ends\n$core_extracted"
    records::netlist_source [file join $scratch extracted]
} -result {extracted core}

test source-schematic {a core without capacitors is the schematic, whatever the other cells hold} -body {
    write schematic/cells.spice ".subckt bq_bias a gnd\nC1 a gnd 1p\n.ends\n$core_schematic.subckt bq_buffer a gnd\nC2 a gnd 1p\n.ends\n"
    records::netlist_source [file join $scratch schematic]
} -result schematic

test source-no-core {a run without the core fails} -body {
    write nocore/cells.spice ".subckt bq_bias a gnd\n.ends\n"
    records::netlist_source [file join $scratch nocore]
} -returnCodes error -match glob -result {*simulated no bq_core and no bq_iq_core}

test source-iq-core {a run of the IQ pair is the schematic} -body {
    write iqcore/cells.spice ".subckt bq_iq_core inp inn vdd gnd\nxq1 c b inp npn13G2\n.ends\n"
    records::netlist_source [file join $scratch iqcore]
} -result schematic

# missed rows
test missed-rows {missed rows are kept and met rows are not} -body {
    set log [write sim.log "row gain, met on the schematic: 8.1 dB (at least 6) at typical\nrow gain, missed on the schematic: 5.2 dB (at least 6) at slow_cold rf_ghz=12.0\n"]
    set records::root /
    set missed [records::missed_rows $log]
    set records::root $root
    set missed
} -result {{row gain, missed on the schematic: 5.2 dB (at least 6) at slow_cold rf_ghz=12.0}}

# S11 curve
test s11-curve {a port voltage of 0.6 behind a matched source is 0.2 of reflection} -body {
    write match/match.txt "frequency v(rf) v(rf)\n8e9 0.6 0\n1.2e10 0.5 0.1\n"
    records::s11_curve [file join $scratch match]
} -result {8 -13.979 12 -13.979}

test s11-garbled {a match file with a missing field fails} -body {
    write badmatch/match.txt "frequency v(rf) v(rf)\n8e9 0.6 0\n9e9 0.6\n"
    records::s11_curve [file join $scratch badmatch]
} -returnCodes error -match glob -result {*line 3 has 2 fields, not 3}

# runs of a sweep
test runs-matched {each corner and value finds its folder, and a missing run finds none} -body {
    foreach {folder value} {typical_rf_ghz_8.0 8.0 typical_rf_ghz_12.0 12.0 slow_cold_rf_ghz_8.0 8.0} {
        write runs/spec/conversion/$folder/run.sp ".param rf_ghz = 10\n.param rf_ghz=$value\n.end\n"
    }
    set records::root $scratch
    set runs [records::run_folders runs conversion {typical slow_cold} rf_ghz {8 12}]
    set records::root $root
    lmap run $runs {list [lindex $run 0] [lindex $run 1] [file tail [lindex $run 2]]}
} -result {{typical 8 typical_rf_ghz_8.0} {typical 12 typical_rf_ghz_12.0} {slow_cold 8 slow_cold_rf_ghz_8.0} {slow_cold 12 {}}}

test runs-samples {each corner and mismatch sample finds its folder, and a missing one finds none} -body {
    foreach folder {typical_sample_1 typical_sample_2 typical_sample_12 fast_hot_sample_1} {
        write samples/spec/iq_chain/$folder/run.sp ".end\n"
    }
    set records::root $scratch
    set runs [records::run_folders samples iq_chain {typical fast_hot} {} {} 2]
    set records::root $root
    lmap run $runs {list [lindex $run 0] [lindex $run 1] [file tail [lindex $run 2]]}
} -result {{typical 1 typical_sample_1} {typical 2 typical_sample_2} {fast_hot 1 fast_hot_sample_1} {fast_hot 2 {}}}

test header-source {runs of two sources are called mixed} -body {
    dict get [records::header s11 cmd {typical} today {{extracted core} schematic} {}] source
} -result {mixed: extracted core, schematic}

test header-failed {a failure is kept on one line of the header} -body {
    dict get [records::header s11 cmd {typical} today {} [list "typical: ngspice reported\n'Error'"]] status
} -result {failed: typical: ngspice reported 'Error'}

test header-commit {the header names the commit that the record ran on} -body {
    dict get [records::header s11 cmd {typical} today {schematic} {} 5b9c9b1] commit
} -result 5b9c9b1

test header-commit-own {without a commit given, the header reads the project's own} -body {
    set commit [exec git -C $root rev-parse --short HEAD]
    string match "$commit*" [dict get [records::header s11 cmd {typical} today {schematic} {}] commit]
} -result 1

test commit-clean {a design without changes is named by its commit alone} -body {
    records::commit_label 5b9c9b1 ""
} -result 5b9c9b1

test commit-changed {changes to the cells or benches are marked} -body {
    records::commit_label 5b9c9b1 " M cells/bq_iq_core.spice\n"
} -result {5b9c9b1 with uncommitted changes to cells or benches}

# the scratch folder lies inside the project's repository, so this one is made in /tmp
test commit-no-repository {a record outside a git repository fails} -setup {
    set records::root [file join /tmp records_no_repository_[pid]]
    file mkdir $records::root
} -body {
    records::design_commit
} -cleanup {
    file delete -force $records::root
    set records::root $root
} -returnCodes error -match glob -result {no git commit for the record*}

# two-tone intercept
set tone_figures {low_in_dbm high_in_dbm low_if_dbm high_if_dbm im3_low_if_dbm im3_high_if_dbm iip3_low_dbm iip3_high_dbm iip3_dbm}

# a row of a stage with 10 dB of gain and an IIP3 of 0 dBm below -24 dBm a tone, whose
# IM3 grows 2 dB per dB above it
proc tone_row {level {status ok}} {
    set im3 [expr {$level <= -24 ? 3.0 * $level + 10.0 : -62.0 + 2.0 * ($level + 24)}]
    set iip3 [expr {$level + (($level + 10.0) - $im3) / 2.0}]
    list typical $level $level $level [expr {$level + 10}] [expr {$level + 10}] $im3 $im3 $iip3 $iip3 $iip3 1.0 $status
}

test intercept-known {the cube-law levels give the stage's own intercept} -body {
    records::intercept [list [tone_row -30] [tone_row -27] [tone_row -24] [tone_row -21]] $tone_figures
} -match glob -result {0.00 dBm, the mean of the lower intercepts at -30, -27 dBm a tone*}

test intercept-order {rows given top level first give the same intercept} -body {
    records::intercept [list [tone_row -21] [tone_row -24] [tone_row -27] [tone_row -30]] $tone_figures
} -match glob -result {0.00 dBm, the mean of the lower intercepts at -30, -27 dBm a tone*}

test intercept-failed-run {a failed level is left out and too few remain} -body {
    records::intercept [list [tone_row -30] [list typical -27 - - - - - - - - - - failed] [tone_row -21]] $tone_figures
} -match glob -result {not found, fewer than two levels follow the cube law*}

# compression of a power sweep
test compression-known {the 1 dB point from rows given top level first, past a failed run} -body {
    records::compression [list {typical -8 7.0 10 1.2 1.9 ok} {typical -10 8.0 10 1.2 1.9 ok} \
        {typical -12 - - - 1.9 failed} {typical -14 9.5 10 1.2 1.9 ok} {typical -30 10.0 10 1.1 1.7 ok}]
} -result {-12.67 dBm available at the input, small-signal gain 10.0 dB at -30 dBm}

test compression-none {a sweep that stays within 1 dB says so} -body {
    records::compression [list {typical -30 10.0 10 1.1 1.7 ok} {typical -20 9.8 10 1.1 1.7 ok}]
} -match glob -result {not found: the gain stays within 1.0 dB*}

# compression of the IQ pair, on its lesser path
set iq_figures [dict get $records::kinds iq_compression figures]

test lesser-path-i {the I path is taken where its gain is the lower} -body {
    records::lesser_path [list {typical -30 9.1 9.3 0.2 0.1 60 2.9 5.0 ok}] $iq_figures
} -result {{typical -30 9.1 ok}}

test lesser-path-q {the Q path is taken where its gain is the lower} -body {
    records::lesser_path [list {typical -30 9.3 9.1 -0.2 0.1 60 2.9 5.0 ok}] $iq_figures
} -result {{typical -30 9.1 ok}}

test lesser-path-failed {a failed run stays failed} -body {
    records::lesser_path [list {typical -8 - - - - - - 5.0 failed}] $iq_figures
} -result {{typical -8 - failed}}

# each path crosses 1 dB below its own small-signal gain at a different level, and the
# point is the lesser path's, whichever path that is at each level
test iq-compression-known {the 1 dB point of the lesser path} -body {
    set rows [list {typical -30 10.0 10.2 0 0 60 2.9 5 ok} {typical -14 9.6 9.4 0 0 60 2.1 5 ok} \
        {typical -12 9.2 8.9 0 0 60 1.7 5 ok} {typical -10 8.4 8.6 0 0 60 1.3 5 ok}]
    records::compression [records::lesser_path $rows $iq_figures]
} -result {-12.40 dBm available at the input, small-signal gain 10.0 dB at -30 dBm}

test follower-at-point {the follower current is read between the levels around the point} -body {
    set rows [list {typical -30 10.0 10.2 0 0 60 2.9 5 ok} {typical -12 9.2 8.9 0 0 60 1.7 5 ok} \
        {typical -10 8.4 8.6 0 0 60 1.3 5 ok} {typical -8 - - - - - - 5 failed}]
    records::follower_at $rows $iq_figures -11.5
} -result {1.600 mA at the compression point, lowest of the sweep 1.3 mA at -10 dBm}

test follower-outside {a point beyond the sweep has no follower current} -body {
    records::follower_at [list {typical -30 10.0 10.2 0 0 60 2.9 5 ok} {typical -10 8.4 8.6 0 0 60 1.3 5 ok}] \
        $iq_figures -6
} -returnCodes error -result {the point -6 dBm lies outside the sweep}

# plots
test plot-source {the source kind comes first in the header} -body {
    list [plot::source_kind [table kind1.txt "extracted core (bq_core as its extracted layout)" {{typical 8 9.1}}]] \
        [plot::source_kind [table kind2.txt model {{typical 8 9.1}}]]
} -result {{extracted core} model}

test plot-garbled-source {a source that is none of the three fails} -body {
    plot::source_kind [table kind3.txt "measured on the bench" {{typical 8 9.1}}]
} -returnCodes error -match glob -result {*neither extracted core, model nor schematic*}

test plot-series {a corner's points in rising x, without the failed run} -body {
    plot::series [table series.txt model {{typical 12 7.2} {slow_cold 8 8.8} {typical 8 9.1} {typical 10 -}}] \
        typical rf_ghz gain_db
} -result {{8 9.1} {12 7.2}}

test plot-caption {the caption names the generator, the record and the source} -body {
    plot::caption [table caption.txt "extracted core (bq_core as its extracted layout)" {{typical 8 9.1}}]
} -match glob -result {tools/plot_records.tcl from */caption.txt, extracted core, 2026-01-01 00:00 UTC}

test plot-no-figure {a record whose every run failed gives no plot} -body {
    plot::gain_rf [table empty.txt model {{typical 8 -} {slow_cold 8 -}}]
} -returnCodes error -match glob -result {*has no figure in column gain_db}

test plot-compression {the picture of two records names both and their sources} -body {
    set transistor [records::read_table [write transistor.txt "# record: compression\n# command: c\n# corner: typical\n# date: d1\n# source: extracted core (x)\n# status: complete\ncorner rf_dbm gain_db\ntypical -30 10.3\ntypical -10 8.7\n"]]
    set model [records::read_table [write model.txt "# record: model_p1db\n# command: c\n# corner: typical\n# date: d2\n# source: model (y)\n# status: complete\ncorner input_dbm gain_db\ntypical -40 10.6\ntypical -10 7.0\n"]]
    set text [plot::compression $transistor $model]
    list [regexp {transistor.txt, extracted core, d1} $text] [regexp {model.txt, model, d2} $text] \
        [regexp -all {with linespoints} $text]
} -result {1 1 2}

test plot-compression-corner {the title names the corner of the transistor record} -body {
    set transistor [records::read_table [write transistor_sc.txt "# record: compression\n# command: c\n# corner: slow_cold\n# date: d1\n# source: extracted core (x)\n# status: complete\ncorner rf_dbm gain_db\nslow_cold -30 8.9\nslow_cold -10 7.1\n"]]
    set model [records::read_table [write model_sc.txt "# record: model_p1db\n# command: c\n# corner: slow_cold\n# date: d2\n# source: model (y)\n# status: complete\ncorner input_dbm gain_db\nslow_cold -40 9.0\nslow_cold -10 7.0\n"]]
    regexp {9.9 GHz LO, slow_cold} [plot::compression $transistor $model]
} -result 1

proc iq_table {name rows} {
    set text "# record: iq_gain_rf\n# command: signoff sim signoff/bq_iq.toml iq_conversion\n# corner: typical, slow_cold\n"
    append text "# date: 2026-01-01 00:00 UTC\n# source: schematic (x)\n# status: complete\n"
    append text "corner rf_ghz gain_i_db gain_q_db irr_db\n" [join $rows \n] \n
    records::read_table [write $name $text]
}

test plot-iq-gain {each corner gives an I and a Q line, and the limit one more} -body {
    set text [plot::iq_gain_rf [iq_table iq.txt {{typical 8 8.9 8.8 38} {typical 12 8.4 8.5 36} {slow_cold 8 7.2 7.1 35}}]]
    list [regexp -all {with linespoints} $text] [regexp -all {title 'typical Q'} $text] [regexp {6 with lines} $text]
} -result {4 1 1}

test plot-iq-irr {image rejection is drawn one line a corner with the 30 dB limit} -body {
    set text [plot::iq_irr_rf [iq_table iq_irr.txt {{typical 8 8.9 8.8 38} {slow_cold 8 7.2 7.1 35}}]]
    list [regexp -all {with linespoints} $text] [regexp {30 with lines} $text]
} -result {2 1}

test plot-iq-no-gain {a record whose every run failed gives no gain plot} -body {
    plot::iq_gain_rf [iq_table iq_failed.txt {{typical 8 - - -}}]
} -returnCodes error -match glob -result {*has no gain of either path}

proc iq_lo_table {name corner rows} {
    set text "# record: iq_lo\n# command: c\n# corner: $corner\n# date: d2\n# source: schematic\n# status: complete\n"
    append text "corner lo_dbm gain_i_db gain_q_db\n" [join $rows \n] \n
    records::read_table [write $name $text]
}

test plot-lesser-series {the lesser path is taken at each drive, without the failed run} -body {
    plot::lesser_series [iq_lo_table iq_lo_lesser.txt typical {{typical 0 9.3 9.2} {typical -6 6.3 6.4} {typical 3 - -}}] typical lo_dbm
} -result {{-6 6.3} {0 9.2}}

test plot-gain-lo-variants {the single converter and each IQ corner give a line, and every record is named} -body {
    set single [records::read_table [write single_lo.txt "# record: gain_lo\n# command: c\n# corner: typical\n# date: d1\n# source: extracted core (x)\n# status: complete\ncorner lo_dbm gain_db\ntypical -6 9.9\ntypical 0 10.3\n"]]
    set typical [iq_lo_table iq_lo_t.txt typical {{typical -6 6.3 6.4} {typical 0 9.3 9.2}}]
    set cold [iq_lo_table iq_lo_sc.txt slow_cold {{slow_cold -6 4.1 4.0} {slow_cold 0 7.9 7.8}}]
    set text [plot::gain_lo_variants $single [list $typical $cold]]
    list [regexp -all {with linespoints} $text] [regexp {title "IQ pair, lesser path, slow_cold"} $text] \
        [lmap name {single_lo iq_lo_t iq_lo_sc} {regexp "set label \\d \"\[^\"\]*from \[^\"\]*/$name.txt" $text}]
} -result {3 1 {1 1 1}}

test plot-iq-mismatch {the histogram counts the samples of every corner and names the corners} -body {
    set text "# record: iq_mismatch\n# command: c\n# corner: typical, slow_cold\n# date: d\n# source: schematic (x)\n# status: complete\n"
    append text "corner sample irr_db\ntypical 1 41.2\ntypical 2 -\nslow_cold 1 33.1\nslow_cold 2 35.6\n"
    set script [plot::iq_mismatch [records::read_table [write iq_mismatch.txt $text]] 1.0]
    list [regexp {3 mismatch samples, slow_cold, typical} $script] [regexp -all {with boxes} $script]
} -result {1 1}

# one two-tone run folder as the record reads it
set two_tone_run [file join $root tests cases two_tone_run]
set two_tone_figures [dict get $records::kinds two_tone figures]

test two-tone-run {a two-tone run gives its row, its spectrum and its source} -body {
    set run [records::run_rows two_tone typical -20 $two_tone_run $two_tone_figures]
    set row [lindex [dict get $run rows] 0]
    list [llength [dict get $run rows]] [lrange $row 0 1] [lindex $row 10] [lindex $row end] \
        [dict get $run spectra] [dict get $run source] [dict get $run failures]
} -result {1 {typical -20} 1.95 ok {{-20 50 -54.10} {-20 100 -10.20} {-20 150 -10.30}} {{extracted core}} {}}

test two-tone-run-no-spectrum {a two-tone run without its spectrum keeps its row and fails} -body {
    set folder [file join $scratch two_tone_no_spectrum]
    file copy -force $two_tone_run $folder
    file delete [file join $folder spectrum.txt]
    set run [records::run_rows two_tone typical -20 $folder $two_tone_figures]
    list [lindex [dict get $run rows] 0 end] [llength [dict get $run spectra]] \
        [string match *spectrum.txt* [dict get $run failures]]
} -result {ok 0 1}

test two-tone-run-missing-figure {a two-tone run that lacks a figure fails with dashes} -body {
    set folder [file join $scratch two_tone_no_figure]
    file copy -force $two_tone_run $folder
    set channel [open [file join $folder post.log] w]
    puts $channel "low_in_dbm = -20.01"
    close $channel
    set run [records::run_rows two_tone typical -20 $folder $two_tone_figures]
    list [lindex [dict get $run rows] 0 2] [lindex [dict get $run rows] 0 end] [llength [dict get $run spectra]] \
        [string match "*no figure high_in_dbm" [lindex [dict get $run failures] 0]]
} -result {- failed 0 1}

test two-tone-no-folder {a two-tone level without a run folder fails} -body {
    set run [records::run_rows two_tone typical -20 "" $two_tone_figures]
    list [lindex [dict get $run rows] 0 end] [dict get $run failures]
} -result {failed {{no run folder}}}

# a whole two-tone record, its table written from a run folder laid out as signoff sim
# lays it out, with the simulation itself replaced by what signoff sim returns
test two-tone-record {a two-tone record writes its table and its spectrum from its run folder} -setup {
    set out [file join $scratch two_tone_record out]
    file mkdir [file join $out spec two_tone]
    file copy -force $two_tone_run [file join $out spec two_tone typical_tone_dbm_-20]
    set log [write two_tone_record/out.log "row iip3, met on the schematic\n"]
    rename records::simulate records::simulate_saved
    proc records::simulate {config bench corners at samples jobs out} {
        return [dict create command "signoff sim $config $bench" failed 0 \
            log [file join $::scratch two_tone_record out.log] date "2026-01-01 00:00 UTC" minutes 0.1]
    }
    set records::root /
    rename records::design_commit records::design_commit_saved
    proc records::design_commit {} {
        return 5b9c9b1
    }
} -body {
    set table [file join $scratch two_tone_record two_tone.txt]
    set failures [records::transistors two_tone typical -20 1 $out $table]
    set read [records::read_table $table]
    set spectrum [records::read_table [file join $scratch two_tone_record two_tone_spectrum.txt]]
    list $failures [dict get $read header status] [dict get $read header commit] [llength [dict get $read rows]] \
        [lindex [dict get $read rows] 0 end] [llength [dict get $spectrum rows]]
} -cleanup {
    set records::root $root
    rename records::simulate {}
    rename records::simulate_saved records::simulate
    rename records::design_commit {}
    rename records::design_commit_saved records::design_commit
} -result {{} complete 5b9c9b1 1 ok 3}

file delete -force $scratch
cleanupTests
