package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools records.tcl]

configure -tmpdir [file join $root build tests]
set scratch [file join [temporaryDirectory] records]
file delete -force $scratch
file mkdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc cosines {time parts} {
    lmap t $time {
        set v 0.0
        foreach {amplitude frequency} $parts {
            set v [expr {$v + $amplitude * cos(2.0 * acos(-1) * $frequency * $t)}]
        }
        set v
    }
}

set header {# record: gain_rf
# command: signoff sim signoff/buckle_quad.toml conversion --corner typical
# corner: typical
# date: 2026-01-01 00:00 UTC
# source: extracted core
# status: complete
}

# two-tone window
test window-whole {products with whole periods in the window pass} -body {
    records::whole_periods [twotone::products 10e9 10.05e9 9.9e9] 40e-9
} -result {}

test window-broken {a window without whole periods of every product fails} -body {
    records::whole_periods [twotone::products 10e9 10.05e9 9.9e9] 30e-9
} -returnCodes error -match glob -result {*holds 4.5 periods of high at 150000000.0 Hz, not a whole number}

# cube law
# IM3 rising 3 dB per dB up to -24 dBm a tone and 2 dB per dB above, as a compressing stage gives
proc im3 {level} {
    expr {$level <= -24 ? 3.0 * $level + 10.0 : 3.0 * -24 + 10.0 + 2.0 * ($level + 24)}
}

test cube-law-known {the levels below compression follow, the top one does not} -body {
    set levels {-30 -27 -24 -21}
    set low [lmap level $levels {im3 $level}]
    set high [lmap level $levels {expr {[im3 $level] + 0.2}}]
    dict get [records::cube_law $levels $low $high] levels
} -result {-30 -27}

test cube-law-order {the same sweep given top level first gives the same levels} -body {
    set levels {-21 -24 -27 -30}
    set low [lmap level $levels {im3 $level}]
    set high [lmap level $levels {expr {[im3 $level] + 0.2}}]
    dict get [records::cube_law $levels $low $high] levels
} -result {-30 -27}

test cube-law-one-side {a slope off on one side alone takes the level out} -body {
    set levels {-30 -27 -24}
    set low [lmap level $levels {expr {3.0 * $level}}]
    set high [list -90.0 -81.0 -75.0]
    dict get [records::cube_law $levels $low $high] levels
} -result {-30}

test cube-law-short {one level is no sweep} -body {
    records::cube_law {-30} {-80} {-80}
} -returnCodes error -match glob -result {a cube law needs two tone levels at least*}

test cube-law-garbled {a level without both products fails} -body {
    records::cube_law {-30 -27} {-80 -71} {-80}
} -returnCodes error -match glob -result {each tone level needs both IM3 products}

test spectrum-known {lines of a known two-tone with third-order products} -body {
    set time {}
    for {set i 0} {$i <= 20000} {incr i} {
        lappend time [expr {$i * 2e-12}]
    }
    # 0.2 V tones and 2 mV products, -7.0 and -47.0 dBm into 100 ohm
    set value [cosines $time {0.2 100e6 0.2 150e6 0.002 50e6 0.002 200e6}]
    set lines [records::spectrum $time $value 0 40e-9 8 100]
    lmap {frequency power} $lines {format "%.0f %.1f" [expr {$frequency / 1e6}] [expr {$power < -200 ? -999 : $power}]}
} -result {{25 -999.0} {50 -47.0} {75 -999.0} {100 -7.0} {125 -999.0} {150 -7.0} {175 -999.0} {200 -47.0}}

# histogram
test histogram-known {bins aligned to multiples of the width, from the least value} -body {
    records::histogram {0.1 -0.3 0.2 0.6 0.24 -0.01 0.74} 0.25
} -result {-0.5 1 -0.25 1 0.0 3 0.25 0 0.5 2}

test histogram-order {the counts do not depend on the order of the values} -body {
    expr {[records::histogram {0.1 -0.3 0.2 0.6 0.24 -0.01 0.74} 0.25]
        eq [records::histogram {0.74 -0.01 0.24 0.6 0.2 -0.3 0.1} 0.25]}
} -result 1

test histogram-garbled {a value that is not a number fails} -body {
    records::histogram {0.1 nan 0.2} 0.25
} -returnCodes error -match glob -result {value nan is not a number}

test histogram-empty {no values fail} -body {
    records::histogram {} 0.25
} -returnCodes error -match glob -result {no values to count}

# record tables
test table-round-trip {a table reads back as it was written} -body {
    set path [file join $::scratch round.txt]
    records::write_table $path {record gain_rf command {signoff sim x} corner typical date today source {extracted core} status complete} \
        {corner rf_ghz gain_db status} {{typical 8 9.5 ok} {typical 9 - failed}}
    set table [records::read_table $path {rf_ghz gain_db}]
    list [dict get $table header source] [records::column $table rf_ghz] [records::column $table gain_db allow]
} -result {{extracted core} {8 9} {9.5 -}}

test table-missing-figure {a failed run's figure is refused where a number is needed} -body {
    set table [records::read_table [write failed.txt "${header}corner rf_ghz gain_db\ntypical 8 -\n"]]
    records::column $table gain_db
} -returnCodes error -match glob -result {*has '-' in column gain_db, which is not a number}

test table-garbled-row {a row with a field too few fails} -body {
    records::read_table [write short.txt "${header}corner rf_ghz gain_db\ntypical 8 9.5\ntypical 9\n"]
} -returnCodes error -match glob -result {*line 9 has 2 fields, not 3}

test table-garbled-number {a field that is not a number fails} -body {
    set table [records::read_table [write word.txt "${header}corner rf_ghz gain_db\ntypical 8 nine\n"]]
    records::column $table gain_db
} -returnCodes error -match glob -result {*has 'nine' in column gain_db*}

test table-no-source {a table without its source fails} -body {
    records::read_table [write nosource.txt [string map {"# source: extracted core\n" ""} "${header}corner rf_ghz\ntypical 8\n"]]
} -returnCodes error -match glob -result {*has no source in its header}

test table-missing-column {a column that a reader needs fails when absent} -body {
    records::read_table [write nocolumn.txt "${header}corner rf_ghz\ntypical 8\n"] {gain_db}
} -returnCodes error -match glob -result {*has no column gain_db}

test table-missing-file {a record that is not there fails} -body {
    records::read_table [file join $::scratch gone.txt]
} -returnCodes error -match glob -result {record * is missing}

test table-write-width {a row of the wrong width is not written} -body {
    records::write_table [file join $::scratch wide.txt] \
        {record x command y corner typical date today source model status complete} {a b} {{1 2 3}}
} -returnCodes error -match glob -result {*has a row of 3 fields, not 2*}

# worst picks
test worst-max-both-orders {the greatest S11 is found whichever row comes first} -body {
    set first [records::read_table [write worst1.txt "${header}corner frequency_ghz s11_db\ntypical 8 -14.8\ntypical 12 -9.5\n"]]
    set second [records::read_table [write worst2.txt "${header}corner frequency_ghz s11_db\ntypical 12 -9.5\ntypical 8 -14.8\n"]]
    list [records::worst_row $first s11_db max] [records::worst_row $second s11_db max]
} -result {{typical 12 -9.5} {typical 12 -9.5}}

test worst-min-both-orders {the least gain is found whichever row comes first, past a failed run} -body {
    set first [records::read_table [write worst3.txt "${header}corner rf_ghz gain_db\ntypical 8 9.1\ntypical 12 7.2\ntypical 10 -\n"]]
    set second [records::read_table [write worst4.txt "${header}corner rf_ghz gain_db\ntypical 10 -\ntypical 12 7.2\ntypical 8 9.1\n"]]
    list [records::worst_row $first gain_db min] [records::worst_row $second gain_db min]
} -result {{typical 12 7.2} {typical 12 7.2}}

test select-numbers {a swept value matches as a number} -body {
    set table [records::read_table [write select.txt "${header}corner tone_dbm\ntypical -24.0\ntypical -21\n"]]
    dict get [records::select $table tone_dbm -24] rows
} -result {{typical -24.0}}

# run folders
test corner-longest {a folder goes to the longest corner name that starts it} -body {
    list [records::run_corner /x/slow_cold_rf_ghz_8.0 {slow slow_cold}] \
        [records::run_corner /x/slow_cold_rf_ghz_8.0 {slow_cold slow}] \
        [records::run_corner /x/typical {typical slow_cold}]
} -result {slow_cold slow_cold typical}

test corner-none {a folder of no configured corner fails} -body {
    records::run_corner /x/fast_cold_rf_ghz_8.0 {typical slow_cold fast_hot}
} -returnCodes error -match glob -result {run folder * is of none of the corners*}

test parameter-last {the last .param of the swept name is the one in force} -body {
    set folder [file join $::scratch run_parameter]
    write run_parameter/run.sp ".param rf_ghz=8.5\n.param rf_ghz = 10\nvrf a 0 sin(0 20m {rf_ghz*1e9})\n.param rf_ghz_other=3\n.param rf_ghz=8.5\n.end\n"
    records::run_parameter $folder rf_ghz
} -result 8.5

test parameter-missing {a deck without the swept parameter fails} -body {
    set folder [file join $::scratch run_noparameter]
    write run_noparameter/run.sp ".param lo_dbm=0\n.end\n"
    records::run_parameter $folder rf_ghz
} -returnCodes error -match glob -result {*sets no number as parameter rf_ghz}

test figures-known {figures come from the deck's log and the post script's} -body {
    set folder [file join $::scratch run_figures]
    write run_figures/run.log "Circuit: x\nlocm_source_margin_v = 0.26884\n"
    write run_figures/post.log "gain_db = 10.3211\nsupply_ma = 10.2457\n"
    records::run_figures $folder {gain_db locm_source_margin_v}
} -result {10.3211 0.26884}

test figures-error {an ngspice error fails the run even where figures were printed} -body {
    set folder [file join $::scratch run_error]
    write run_error/run.log "Error: The operating point could not be simulated successfully.\n"
    write run_error/post.log "gain_db = 10.3\n"
    records::run_figures $folder {gain_db}
} -returnCodes error -match glob -result {*ngspice reported 'Error: The operating point*}

test figures-missing {a figure that was not printed fails} -body {
    set folder [file join $::scratch run_short]
    write run_short/run.log "Circuit: x\n"
    records::run_figures $folder {gain_db}
} -returnCodes error -match glob -result {*has no figure gain_db}

# compression
# 10 dB of gain that falls 0.5 dB every 2 dB above -20 dBm, so -1 dB is reached at -16 dBm
proc compressing {level} {
    expr {$level <= -20 ? 10.0 : 10.0 - 0.25 * ($level + 20)}
}

test compression-known {the 1 dB point of a known sweep} -body {
    set levels {-30 -26 -22 -18 -14 -10}
    near [records::compression_point $levels [lmap level $levels {compressing $level}]] -16.0 1e-9
} -result 1

test compression-order {the same sweep given from the top down} -body {
    set levels {-10 -14 -18 -22 -26 -30}
    near [records::compression_point $levels [lmap level $levels {compressing $level}]] -16.0 1e-9
} -result 1

test compression-none {a sweep that never compresses fails} -body {
    records::compression_point {-30 -20 -10} {10 10 9.5}
} -returnCodes error -match glob -result {the gain stays within 1.0 dB of 10 dB up to -10 dBm}

test compression-garbled {a level without its gain fails} -body {
    records::compression_point {-30 -20 -10} {10 10}
} -returnCodes error -match glob -result {a compression point needs*}

# draws
test normals-spread {20000 draws have the asked mean and spread} -body {
    set values [records::normals 20000 11 1.4 2.7]
    set mean [expr {[tcl::mathop::+ {*}$values] / 20000.0}]
    set variance [expr {[tcl::mathop::+ {*}[lmap v $values {expr {($v - $mean) ** 2}}]] / 19999.0}]
    list [llength $values] [near $mean 1.4 0.06] [near [expr {sqrt($variance)}] 2.7 0.05]
} -result {20000 1 1}

test normals-seed {a seed gives its draws again and another seed others} -body {
    set first [records::normals 5 3 0 1]
    set again [records::normals 5 3 0 1]
    set other [records::normals 5 4 0 1]
    list [expr {$first eq $again}] [expr {$first eq $other}]
} -result {1 0}

test normals-bad-seed {a seed that is not an integer fails} -body {
    records::normals 5 seven 0 1
} -returnCodes error -match glob -result {seed seven is not an integer}

file delete -force $scratch
cleanupTests
