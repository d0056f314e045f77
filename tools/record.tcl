package require Tcl 8.6
package require cmdline
source [file join [file dirname [info script]] records.tcl]

namespace eval record {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable config signoff/buckle_quad.toml

    # bench, swept parameter and figures of each transistor record
    variable kinds {
        two_tone {bench two_tone parameter tone_dbm
            figures {low_in_dbm high_in_dbm low_if_dbm high_if_dbm im3_low_if_dbm im3_high_if_dbm
                iip3_low_dbm iip3_high_dbm iip3_dbm}}
        gain_rf {bench conversion parameter rf_ghz figures {gain_db supply_ma vce_max_v}}
        gain_lo {bench conversion parameter lo_dbm figures {gain_db supply_ma vce_max_v}}
        compression {bench conversion parameter rf_dbm figures {gain_db supply_ma vce_max_v}}
        s11 {bench input_match parameter {} figures {s11_db s11_worst_ghz quad_ratio}}
    }
}

# the signoff command, run from the project's root with its output kept beside the run folder
proc record::simulate {bench corners at jobs out} {
    variable root
    variable config
    set command [list signoff sim $config $bench --corner [join $corners ,]]
    if {$at ne ""} {
        lappend command --at $at
    }
    lappend command -j $jobs --out $out
    set log [file join [file dirname $out] [file tail $out].log]
    file mkdir [file join $root [file dirname $log]]
    set started [clock seconds]
    set failed [catch {exec sh -c "cd [list $root] && [join [lmap word $command {list $word}] " "] > [list [file join $root $log]] 2>&1"}]
    set seconds [expr {[clock seconds] - $started}]
    return [dict create command [join $command " "] failed $failed log $log \
        date [clock format $started -format "%Y-%m-%d %H:%M UTC" -gmt 1] minutes [format %.1f [expr {$seconds / 60.0}]]]
}

# every combination asked for, each with its run folder or the reason that it has none
proc record::runs {out bench corners parameter values} {
    variable root
    set folders [glob -nocomplain -type d -directory [file join $root $out spec $bench] *]
    set runs {}
    foreach corner $corners {
        foreach value [expr {$parameter eq "" ? {{}} : $values}] {
            set found ""
            foreach folder $folders {
                if {[catch {records::run_corner $folder $corners} folder_corner] || $folder_corner ne $corner} {
                    continue
                }
                if {$parameter ne "" && ([catch {records::run_parameter $folder $parameter} folder_value]
                        || $folder_value != $value)} {
                    continue
                }
                set found $folder
            }
            lappend runs [list $corner $value $found]
        }
    }
    return $runs
}

# the source of a run, read from the netlist that signoff simulated: the schematic of
# bq_core has no capacitor of its own, while its extraction has every wiring capacitor
proc record::netlist_source {folder} {
    set channel [open [file join $folder cells.spice] r]
    set text [read $channel]
    close $channel
    if {![regexp {(?w)^\.subckt bq_core .*?^\.ends} $text core]} {
        error "run folder $folder simulated no bq_core"
    }
    if {[regexp -line {^[cC]\S*\s} $core]} {
        return "extracted core"
    }
    return schematic
}

# S11 at every frequency of one input_match run
proc record::s11_curve {folder} {
    set run [wave::read [file join $folder match.txt]]
    set curve {}
    foreach frequency [wave::column $run frequency] re [wave::column $run v(rf)] im [wave::column $run v(rf):im] {
        lappend curve [format %.4g [expr {$frequency / 1e9}]] [format %.3f [measure::s11_db $re $im]]
    }
    return $curve
}

proc record::spectrum {folder} {
    set run [wave::read [file join $folder spectrum.txt]]
    set lines {}
    foreach frequency [wave::column $run frequency] power [wave::column $run if_dbm] {
        lappend lines [format %.6g [expr {$frequency / 1e6}]] [format %.2f $power]
    }
    return $lines
}

# the transistor records
# Each run becomes one row (one row a frequency for S11). A run that failed stays in the
# table with "-" for its figures and "failed" in its status, and the record fails.
proc record::transistors {kind corners values jobs out table} {
    variable kinds
    variable config
    if {![dict exists $kinds $kind]} {
        error "no record named $kind; records are [dict keys $kinds]"
    }
    dict with kinds $kind {}
    if {($parameter eq "") != ([llength $values] == 0)} {
        error "record $kind takes [expr {$parameter eq "" ? "no sweep" : "a sweep of $parameter"}]"
    }
    set at [expr {$parameter eq "" ? "" : "$parameter=[join $values ,]"}]
    set run [simulate $bench $corners $at $jobs $out]

    set failures {}
    set sources {}
    set rows {}
    set spectra {}
    set worst {}
    foreach entry [runs $out $bench $corners $parameter $values] {
        lassign $entry corner value folder
        set where [string trim "$corner $parameter $value"]
        set status ok
        if {$folder eq ""} {
            set found "no run folder"
            set status failed
        } elseif {[catch {records::run_figures $folder $figures} found]} {
            set status failed
        } elseif {[catch {netlist_source $folder} source]} {
            set found $source
            set status failed
        }
        if {$status eq "failed"} {
            lappend failures "$where: $found"
            set found [lrepeat [llength $figures] -]
        } else {
            lappend sources $source
        }
        set minutes [expr {$folder eq "" ? "-" : [records::run_minutes $folder]}]

        switch $kind {
            gain_rf {
                lappend rows [list $corner $value [format %.4g [expr {$value - 0.1}]] {*}$found $minutes $status]
            }
            s11 {
                if {$status eq "ok" && [catch {s11_curve $folder} curve]} {
                    lappend failures "$where: $curve"
                    set status failed
                }
                if {$status ne "ok"} {
                    lappend rows [list $corner - - $minutes $status]
                    continue
                }
                foreach {ghz s11} $curve {
                    lappend rows [list $corner $ghz $s11 $minutes $status]
                }
                lappend worst "$corner [lindex $found 0] dB at [lindex $found 1] GHz"
            }
            two_tone {
                lappend rows [list $corner $value {*}$found $minutes $status]
                if {$status eq "ok"} {
                    if {[catch {spectrum $folder} lines]} {
                        lappend failures "$where: $lines"
                    } else {
                        foreach {mhz power} $lines {
                            lappend spectra [list $value $mhz $power]
                        }
                    }
                }
            }
            default {
                lappend rows [list $corner $value {*}$found $minutes $status]
            }
        }
    }

    # signoff sim also exits non-zero when a row of the bench is missed, which a record
    # keeps as a finding, so only an exit that no missed row explains fails the record
    set missed [missed_rows [dict get $run log]]
    if {[dict get $run failed] && ![llength $missed] && ![llength $failures]} {
        lappend failures "signoff sim exited non-zero, see [dict get $run log]"
    }

    set columns [switch $kind {
        gain_rf {list corner rf_ghz lo_ghz {*}$figures run_min status}
        s11 {list corner frequency_ghz s11_db run_min status}
        default {list corner $parameter {*}$figures run_min status}
    }]
    set header [header $kind [dict get $run command] $corners [dict get $run date] $sources $failures]
    if {[llength $worst]} {
        dict set header worst "[join $worst {, }] (the bench's own s11_db and s11_worst_ghz)"
    }
    if {$kind eq "two_tone"} {
        dict set header iip3 [intercept $rows $figures]
    }
    if {$kind eq "compression"} {
        dict set header p1db [compression $rows]
    }
    if {[llength $missed]} {
        dict set header rows_missed [join $missed "; "]
    }
    dict set header wall_time "[dict get $run minutes] min, signoff sim exit [expr {[dict get $run failed] ? "non-zero" : "0"}], log [dict get $run log]"
    records::write_table $table $header $columns $rows
    if {$kind eq "two_tone" && [llength $spectra]} {
        set spectrum_table [file join [file dirname $table] [file rootname [file tail $table]]_spectrum.txt]
        dict set header record ${kind}_spectrum
        records::write_table $spectrum_table $header {tone_dbm frequency_mhz if_dbm} $spectra
    }
    return $failures
}

# IIP3 of a two-tone sweep, the mean of the lesser intercepts at the levels where both
# IM3 products follow the cube law
proc record::intercept {rows figures} {
    set levels {}
    set low {}
    set high {}
    set intercepts {}
    foreach row $rows {
        if {[lindex $row end] ne "ok"} continue
        set values [lrange $row 2 end-2]
        lappend levels [lindex $row 1]
        lappend low [lindex $values [lsearch -exact $figures im3_low_if_dbm]]
        lappend high [lindex $values [lsearch -exact $figures im3_high_if_dbm]]
        lappend intercepts [lindex $values [lsearch -exact $figures iip3_dbm]]
    }
    if {[llength $levels] < 2} {
        return "not found, fewer than two levels ran"
    }
    set law [records::cube_law $levels $low $high]
    set slopes [join [lmap pair [dict get $law slopes] {format "%.2f/%.2f" {*}$pair}] " "]
    set following [dict get $law levels]
    if {[llength $following] < 2} {
        return "not found, fewer than two levels follow the cube law within 0.3 dB/dB (IM3 slopes low/high side between neighbouring levels: $slopes)"
    }
    set chosen [lmap level $following {lindex $intercepts [lsearch -exact -real $levels $level]}]
    set mean [expr {[tcl::mathop::+ {*}$chosen] / [llength $chosen]}]
    return [format "%.2f dBm, the mean of the lower intercepts at %s dBm a tone, which follow the cube law within 0.3 dB/dB (IM3 slopes low/high side between neighbouring levels: %s)" \
        $mean [join $following ", "] $slopes]
}

proc record::compression {rows} {
    set good [lsearch -all -inline -exact -index end $rows ok]
    if {[catch {records::compression_point [lmap row $good {lindex $row 1}] [lmap row $good {lindex $row 2}]} point]} {
        return "not found: $point"
    }
    set small [lindex [lsort -real -index 1 $good] 0]
    return [format "%.2f dBm available at the input, small-signal gain %s dB at %s dBm" $point [lindex $small 2] [lindex $small 1]]
}

proc record::missed_rows {log} {
    variable root
    set channel [open [file join $root $log] r]
    set text [read $channel]
    close $channel
    return [lmap line [regexp -all -inline -line {^row \S+, missed .*$} $text] {string trim $line}]
}

proc record::header {kind command corners date sources failures} {
    set kinds [lsort -unique $sources]
    set source [expr {[llength $kinds] == 1 ? [lindex $kinds 0] : [llength $kinds] == 0 ? "none (no run finished)" : "mixed: [join $kinds {, }]"}]
    if {$source eq "extracted core"} {
        set source "extracted core (bq_core as its extracted layout with capacitance only, every other block as its schematic)"
    }
    set status [expr {[llength $failures] ? "failed: [string map {\n " "} [join $failures {; }]]" : "complete"}]
    return [dict create record $kind command $command corner [join $corners ", "] date $date \
        source $source status $status]
}

if {[info script] eq $::argv0} {
    set options {
        {corners.arg "typical" "corners, with commas between them"}
        {values.arg "" "values of the record's swept parameter, with commas between them"}
        {jobs.arg "2" "cores for signoff sim, at most 2"}
        {out.arg "" "run folder under build/"}
        {table.arg "" "record table to write"}
    }
    set usage "tclsh tools/record.tcl \[options\] RECORD"
    if {[catch {array set option [cmdline::getoptions ::argv $options $usage]} message]} {
        puts stderr $message
        exit 2
    }
    if {[llength $::argv] != 1 || $option(out) eq "" || $option(table) eq ""} {
        puts stderr "record: one record, -out and -table are required\n$usage"
        exit 2
    }
    if {![string is integer -strict $option(jobs)] || $option(jobs) < 1 || $option(jobs) > 2} {
        puts stderr "record: -jobs must be 1 or 2"
        exit 2
    }
    set kind [lindex $::argv 0]
    set corners [split $option(corners) ,]
    set values [expr {$option(values) eq "" ? {} : [split $option(values) ,]}]
    if {[catch {record::transistors $kind $corners $values $option(jobs) $option(out) $option(table)} failures]} {
        puts stderr "record $kind: $failures"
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
