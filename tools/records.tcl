package require Tcl 8.6
package require cmdline
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] twotone.tcl]
package provide records 1.0

namespace eval records {
    variable header_keys {record command corner date source status}
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # configuration, bench, swept parameter, mismatch samples and figures of each
    # transistor record
    variable kinds {
        two_tone {config signoff/buckle_quad.toml bench two_tone parameter tone_dbm
            figures {low_in_dbm high_in_dbm low_if_dbm high_if_dbm im3_low_if_dbm im3_high_if_dbm
                iip3_low_dbm iip3_high_dbm iip3_dbm}}
        gain_rf {config signoff/buckle_quad.toml bench conversion parameter rf_ghz
            figures {gain_db supply_ma vce_max_v}}
        gain_lo {config signoff/buckle_quad.toml bench conversion parameter lo_dbm
            figures {gain_db supply_ma vce_max_v}}
        compression {config signoff/buckle_quad.toml bench conversion parameter rf_dbm
            figures {gain_db supply_ma vce_max_v}}
        s11 {config signoff/buckle_quad.toml bench input_match parameter {}
            figures {s11_db s11_worst_ghz quad_ratio}}
        iq_gain_rf {config signoff/bq_iq.toml bench iq_conversion parameter rf_ghz
            figures {gain_i_db gain_q_db ratio_db error_deg irr_db}}
        iq_lo {config signoff/bq_iq.toml bench iq_conversion parameter lo_dbm
            figures {gain_i_db gain_q_db ratio_db error_deg irr_db follower_min_ma}}
        iq_compression {config signoff/bq_iq.toml bench iq_conversion parameter rf_dbm
            figures {gain_i_db gain_q_db ratio_db error_deg irr_db follower_min_ma}}
        iq_mismatch {config signoff/bq_iq.toml bench iq_chain parameter {} samples 20
            figures {irr_db ratio_db error_deg operating_offset_mv offset_mv gain_db supply_ma}}
    }

    # bench and figures of the IQ pair's runs at the crossings of passives against
    # transistors, which signoff sim cannot set
    variable crossings {
        ss_bcs {-mos ss -passives bcs -temp -40 -vdd 2.375 -vlogic 1.14}
        ff_wcs {-mos ff -passives wcs -temp 85 -vdd 2.625 -vlogic 1.26}
    }
    variable crossing_figures {gain_i_db gain_q_db ratio_db error_deg irr_db}
}

# a window must hold whole periods of every product, or each reading takes part of its
# neighbours' power
proc records::whole_periods {frequencies window} {
    if {$window <= 0} {
        error "window $window s is not positive"
    }
    dict for {name frequency} $frequencies {
        set periods [expr {$frequency * $window}]
        if {round($periods) < 1 || abs($periods - round($periods)) > 1e-6} {
            error "the window of $window s holds $periods periods of $name at $frequency Hz, not a whole number"
        }
    }
}

# levels of a two-tone sweep at which the IM3 products follow the cube law
# A level counts when every slope that joins it to a neighbouring level, on both sides
# of the tones, lies within the tolerance of 3 dB per dB.
proc records::cube_law {levels im3_low im3_high {tolerance 0.3}} {
    if {[llength $levels] < 2} {
        error "a cube law needs two tone levels at least, not [llength $levels]"
    }
    if {[llength $im3_low] != [llength $levels] || [llength $im3_high] != [llength $levels]} {
        error "each tone level needs both IM3 products"
    }
    set order [lsort -real -indices $levels]
    set slopes {}
    foreach a [lrange $order 0 end-1] b [lrange $order 1 end] {
        lappend slopes [list \
            [twotone::im3_slope [lindex $levels $a] [lindex $im3_low $a] [lindex $levels $b] [lindex $im3_low $b]] \
            [twotone::im3_slope [lindex $levels $a] [lindex $im3_high $a] [lindex $levels $b] [lindex $im3_high $b]]]
    }
    set following {}
    for {set i 0} {$i < [llength $order]} {incr i} {
        set ok 1
        foreach j [list [expr {$i - 1}] $i] {
            if {$j < 0 || $j >= [llength $slopes]} continue
            foreach slope [lindex $slopes $j] {
                if {abs($slope - 3.0) > $tolerance} {
                    set ok 0
                }
            }
        }
        if {$ok} {
            lappend following [lindex $levels [lindex $order $i]]
        }
    }
    return [dict create levels $following slopes $slopes]
}

# spectrum at multiples of the window's own frequency, dBm into the load
proc records::spectrum {time value start stop count rload} {
    if {$count < 1 || $count != int($count)} {
        error "spectrum needs a whole number of lines, not $count"
    }
    set step [expr {1.0 / ($stop - $start)}]
    set lines {}
    for {set k 1} {$k <= $count} {incr k} {
        set frequency [expr {$k * $step}]
        set amplitude [lindex [wave::tone $time $value $frequency $start $stop] 0]
        set power [expr {$amplitude > 0 ? [twotone::load_dbm $amplitude $rload] : -999.0}]
        lappend lines $frequency $power
    }
    return $lines
}

# histogram on bins of the given width aligned to its multiples
# Returns the lower edge and the count of each bin from the least value to the greatest.
proc records::histogram {values width} {
    if {$width <= 0} {
        error "bin width $width is not positive"
    }
    if {[llength $values] == 0} {
        error "no values to count"
    }
    foreach value $values {
        if {![wave::number $value]} {
            error "value $value is not a number"
        }
    }
    set low [expr {int(floor([tcl::mathfunc::min {*}$values] / $width))}]
    set high [expr {int(floor([tcl::mathfunc::max {*}$values] / $width))}]
    set counts [lrepeat [expr {$high - $low + 1}] 0]
    foreach value $values {
        set bin [expr {int(floor($value / $width)) - $low}]
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    set bins {}
    for {set i 0} {$i <= $high - $low} {incr i} {
        lappend bins [expr {($low + $i) * $width}] [lindex $counts $i]
    }
    return $bins
}

# record tables
# A table starts with "# key: value" lines, then one line of column names and one
# line a row, fields parted by spaces. A figure that a failed run did not give is "-".
proc records::write_table {path header columns rows} {
    variable header_keys
    foreach key $header_keys {
        if {![dict exists $header $key]} {
            error "record $path has no $key in its header"
        }
    }
    set lines {}
    dict for {key value} $header {
        if {[string first \n $value] >= 0} {
            error "header $key of record $path runs over one line"
        }
        lappend lines "# $key: $value"
    }
    lappend lines [join $columns " "]
    foreach row $rows {
        if {[llength $row] != [llength $columns]} {
            error "record $path has a row of [llength $row] fields, not [llength $columns]: $row"
        }
        foreach field $row {
            if {$field eq "" || [regexp {\s} $field]} {
                error "record $path has an empty field or one with spaces in the row: $row"
            }
        }
        lappend lines [join $row " "]
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc records::read_table {path {required {}}} {
    variable header_keys
    if {![file exists $path]} {
        error "record $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set header [dict create]
    set index 0
    foreach line $lines {
        if {![string match "#*" $line]} break
        if {![regexp {^# ([a-z][a-z0-9_]*): (.+)$} $line -> key value]} {
            error "record $path has a header line that is not '# key: value': $line"
        }
        dict set header $key $value
        incr index
    }
    foreach key $header_keys {
        if {![dict exists $header $key]} {
            error "record $path has no $key in its header"
        }
    }

    set columns [lindex $lines $index]
    if {[llength $columns] == 0} {
        error "record $path has no column names"
    }
    if {[llength [lsort -unique $columns]] != [llength $columns]} {
        error "record $path repeats a column name"
    }
    foreach name $required {
        if {$name ni $columns} {
            error "record $path has no column $name"
        }
    }
    set rows {}
    set number $index
    foreach line [lrange $lines $index+1 end] {
        incr number
        if {[llength $line] != [llength $columns]} {
            error "record $path line [expr {$number + 1}] has [llength $line] fields, not [llength $columns]"
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "record $path has no rows"
    }
    return [dict create path $path header $header columns $columns rows $rows]
}

# one column's fields, each checked to be a number unless "-" is allowed for a failed run
proc records::column {table name {missing error}} {
    set index [lsearch -exact [dict get $table columns] $name]
    if {$index < 0} {
        error "record [dict get $table path] has no column $name"
    }
    set values {}
    foreach row [dict get $table rows] {
        set field [lindex $row $index]
        if {$field eq "-" && $missing eq "allow"} {
            lappend values $field
            continue
        }
        if {$name ni {corner status} && ![wave::number $field]} {
            error "record [dict get $table path] has '$field' in column $name, which is not a number"
        }
        lappend values $field
    }
    return $values
}

# rows whose field in a column equals a value, as numbers where both are numbers
proc records::select {table name value} {
    set index [lsearch -exact [dict get $table columns] $name]
    if {$index < 0} {
        error "record [dict get $table path] has no column $name"
    }
    set rows {}
    foreach row [dict get $table rows] {
        set field [lindex $row $index]
        if {$field eq $value || ([wave::number $field] && [wave::number $value] && $field == $value)} {
            lappend rows $row
        }
    }
    set selected $table
    dict set selected rows $rows
    return $selected
}

# worst row of a column, the greatest (max) or the least (min), over the rows that have a figure
proc records::worst_row {table name kind} {
    set values {}
    set rows {}
    foreach value [column $table $name allow] row [dict get $table rows] {
        if {$value eq "-"} continue
        lappend values $value
        lappend rows $row
    }
    if {[llength $values] == 0} {
        error "record [dict get $table path] has no figure in column $name"
    }
    lassign [wave::worst $values $kind] worst where
    return [lindex $rows $where]
}

# signoff run folders
# The corner is the longest configured corner name that starts the folder's name,
# and a swept value is the last .param of that name in the deck that signoff wrote.
proc records::run_corner {folder corners} {
    set name [file tail $folder]
    set found ""
    foreach corner $corners {
        if {($name eq $corner || [string match "${corner}_*" $name])
                && [string length $corner] > [string length $found]} {
            set found $corner
        }
    }
    if {$found eq ""} {
        error "run folder $folder is of none of the corners $corners"
    }
    return $found
}

proc records::run_parameter {folder name} {
    set deck [file join $folder run.sp]
    if {![file exists $deck]} {
        error "run folder $folder has no run.sp"
    }
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    set value ""
    foreach {line found} [regexp -all -inline -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" $text] {
        set value $found
    }
    if {$value eq "" || ![wave::number $value]} {
        error "run folder $folder sets no number as parameter $name"
    }
    return $value
}

# figures that the deck and its post script printed, which fails on an ngspice error
# or on a figure that is not there
proc records::run_figures {folder names} {
    set log [file join $folder run.log]
    if {![file exists $log]} {
        error "run folder $folder has no run.log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set line [deck::failure $text]
    if {$line ne ""} {
        error "run folder $folder: ngspice reported '[string trim $line]'"
    }
    set post [file join $folder post.log]
    if {[file exists $post]} {
        set channel [open $post r]
        append text \n [read $channel]
        close $channel
    }
    set figures [deck::figures $text]
    set values {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "run folder $folder has no figure $name"
        }
        lappend values [dict get $figures $name]
    }
    return $values
}

# minutes from the deck's writing to the last file of the run
proc records::run_minutes {folder} {
    set first [file mtime [file join $folder run.sp]]
    set last $first
    foreach path [glob -nocomplain -directory $folder *] {
        set last [expr {max($last, [file mtime $path])}]
    }
    return [format %.1f [expr {($last - $first) / 60.0}]]
}

# input level of the 1 dB compression point of a power sweep
# The gain at the lowest level is the small-signal gain, and the point is interpolated
# linearly between the last level within the drop and the first beyond it.
proc records::compression_point {levels gains {drop 1.0}} {
    if {[llength $levels] < 2 || [llength $levels] != [llength $gains]} {
        error "a compression point needs two levels at least, each with its gain"
    }
    set order [lsort -real -indices $levels]
    set small [lindex $gains [lindex $order 0]]
    set target [expr {$small - $drop}]
    set previous [lindex $order 0]
    foreach index [lrange $order 1 end] {
        set gain [lindex $gains $index]
        if {$gain <= $target} {
            set l0 [lindex $levels $previous]
            set g0 [lindex $gains $previous]
            set l1 [lindex $levels $index]
            return [expr {$l0 + ($l1 - $l0) * ($g0 - $target) / ($g0 - $gain)}]
        }
        set previous $index
    }
    error "the gain stays within $drop dB of $small dB up to [lindex $levels [lindex $order end]] dBm"
}

# normal draws from Tcl's own generator, seeded so that a record can be run again
proc records::normals {count seed mean sigma} {
    if {![string is integer -strict $seed]} {
        error "seed $seed is not an integer"
    }
    expr {srand($seed)}
    set values {}
    while {[llength $values] < $count} {
        set u1 [expr {1.0 - rand()}]
        set u2 [expr {rand()}]
        set radius [expr {sqrt(-2.0 * log($u1))}]
        lappend values [expr {$mean + $sigma * $radius * cos(2.0 * acos(-1) * $u2)}] \
            [expr {$mean + $sigma * $radius * sin(2.0 * acos(-1) * $u2)}]
    }
    return [lrange $values 0 $count-1]
}

# the signoff command, run from the project's root with its output kept beside the run folder
proc records::simulate {config bench corners at samples jobs out} {
    variable root
    set command [list signoff sim $config $bench --corner [join $corners ,]]
    if {$at ne ""} {
        lappend command --at $at
    }
    if {$samples > 0} {
        lappend command --samples $samples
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
# A mismatch sample N runs in a folder whose name ends in _sample_N, and its value is N.
proc records::run_folders {out bench corners parameter values {samples 0}} {
    variable root
    set folders [glob -nocomplain -type d -directory [file join $root $out spec $bench] *]
    set runs {}
    foreach corner $corners {
        if {$samples > 0} {
            set wanted {}
            for {set sample 1} {$sample <= $samples} {incr sample} {
                lappend wanted $sample
            }
        } else {
            set wanted [expr {$parameter eq "" ? {{}} : $values}]
        }
        foreach value $wanted {
            set found ""
            foreach folder $folders {
                if {[catch {records::run_corner $folder $corners} folder_corner] || $folder_corner ne $corner} {
                    continue
                }
                if {$samples > 0 && ![string match "*_sample_$value" [file tail $folder]]} {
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
# bq_core has no capacitor of its own, while its extraction has every wiring capacitor.
# The IQ pair's core is not drawn, so its runs are schematic throughout.
proc records::netlist_source {folder} {
    set channel [open [file join $folder cells.spice] r]
    set text [read $channel]
    close $channel
    if {[regexp {(?w)^\.subckt bq_core .*?^\.ends} $text core]} {
        if {[regexp -line {^[cC]\S*\s} $core]} {
            return "extracted core"
        }
        return schematic
    }
    if {[regexp {(?w)^\.subckt bq_iq_core } $text]} {
        return schematic
    }
    error "run folder $folder simulated no bq_core and no bq_iq_core"
}

# S11 at every frequency of one input_match run
proc records::s11_curve {folder} {
    set run [wave::read [file join $folder match.txt]]
    set curve {}
    foreach frequency [wave::column $run frequency] re [wave::column $run v(rf)] im [wave::column $run v(rf):im] {
        lappend curve [format %.4g [expr {$frequency / 1e9}]] [format %.3f [measure::s11_db $re $im]]
    }
    return $curve
}

proc records::run_spectrum {folder} {
    set run [wave::read [file join $folder spectrum.txt]]
    set lines {}
    foreach frequency [wave::column $run frequency] power [wave::column $run if_dbm] {
        lappend lines [format %.6g [expr {$frequency / 1e6}]] [format %.2f $power]
    }
    return $lines
}

# rows of one run of a transistor record, with the spectrum of a two-tone run and the
# worst S11 that the bench read. A run that failed keeps its row with "-" for its
# figures and "failed" in its status, and gives its reasons in failures.
proc records::run_rows {kind corner value folder figures} {
    set result [dict create rows {} spectra {} worst {} source {} failures {}]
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
        dict lappend result failures $found
        set found [lrepeat [llength $figures] -]
    } else {
        dict set result source [list $source]
    }
    set minutes [expr {$folder eq "" ? "-" : [records::run_minutes $folder]}]

    switch $kind {
        gain_rf {
            dict lappend result rows [list $corner $value [format %.4g [expr {$value - 0.1}]] {*}$found $minutes $status]
        }
        s11 {
            if {$status eq "ok" && [catch {s11_curve $folder} curve]} {
                dict lappend result failures $curve
                set status failed
            }
            if {$status ne "ok"} {
                dict lappend result rows [list $corner - - $minutes $status]
                return $result
            }
            foreach {ghz s11} $curve {
                dict lappend result rows [list $corner $ghz $s11 $minutes $status]
            }
            dict lappend result worst "$corner [lindex $found 0] dB at [lindex $found 1] GHz"
        }
        two_tone {
            dict lappend result rows [list $corner $value {*}$found $minutes $status]
            if {$status eq "ok"} {
                if {[catch {run_spectrum $folder} lines]} {
                    dict lappend result failures $lines
                } else {
                    foreach {mhz power} $lines {
                        dict lappend result spectra [list $value $mhz $power]
                    }
                }
            }
        }
        default {
            dict lappend result rows [list $corner $value {*}$found $minutes $status]
        }
    }
    return $result
}

# the transistor records
# Each run becomes one row (one row a frequency for S11), and a run that failed fails
# the record.
proc records::transistors {kind corners values jobs out table} {
    variable kinds
    if {![dict exists $kinds $kind]} {
        error "no record named $kind; records are [dict keys $kinds]"
    }
    set samples 0
    dict with kinds $kind {}
    if {($parameter eq "") != ([llength $values] == 0)} {
        error "record $kind takes [expr {$parameter eq "" ? "no sweep" : "a sweep of $parameter"}]"
    }
    set at [expr {$parameter eq "" ? "" : "$parameter=[join $values ,]"}]
    set commit [design_commit]
    set run [simulate $config $bench $corners $at $samples $jobs $out]

    set failures {}
    set sources {}
    set rows {}
    set spectra {}
    set worst {}
    foreach entry [run_folders $out $bench $corners $parameter $values $samples] {
        lassign $entry corner value folder
        set where [string trim "$corner [expr {$samples > 0 ? "sample" : $parameter}] $value"]
        set found [run_rows $kind $corner $value $folder $figures]
        lappend rows {*}[dict get $found rows]
        lappend spectra {*}[dict get $found spectra]
        lappend worst {*}[dict get $found worst]
        lappend sources {*}[dict get $found source]
        foreach failure [dict get $found failures] {
            lappend failures "$where: $failure"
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
        iq_mismatch {list corner sample {*}$figures run_min status}
        default {list corner $parameter {*}$figures run_min status}
    }]
    set header [header $kind [dict get $run command] $corners [dict get $run date] $sources $failures $commit]
    if {[llength $worst]} {
        dict set header worst "[join $worst {, }] (the bench's own s11_db and s11_worst_ghz)"
    }
    if {$kind eq "two_tone"} {
        dict set header iip3 [intercept $rows $figures]
    }
    if {$kind eq "compression"} {
        dict set header p1db [compression $rows]
    }
    if {$kind eq "iq_compression"} {
        set lesser [lesser_path $rows $figures]
        dict set header p1db "[compression $lesser], lesser path"
        if {[catch {compression_level $lesser} point] || [catch {follower_at $rows $figures $point} follower]} {
            set follower "not found"
        }
        dict set header follower_min $follower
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
proc records::intercept {rows figures} {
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

# compression point of the rows that ran, each row its corner, level and gain
proc records::compression_level {rows} {
    set good [lsearch -all -inline -exact -index end $rows ok]
    return [records::compression_point [lmap row $good {lindex $row 1}] [lmap row $good {lindex $row 2}]]
}

proc records::compression {rows} {
    if {[catch {records::compression_level $rows} point]} {
        return "not found: $point"
    }
    set good [lsearch -all -inline -exact -index end $rows ok]
    set small [lindex [lsort -real -index 1 $good] 0]
    return [format "%.2f dBm available at the input, small-signal gain %s dB at %s dBm" $point [lindex $small 2] [lindex $small 1]]
}

# the IQ pair compresses where its lesser path does, so each row becomes its level and
# the lesser of its two gains
proc records::lesser_path {rows figures} {
    set i [lsearch -exact $figures gain_i_db]
    set q [lsearch -exact $figures gain_q_db]
    if {$i < 0 || $q < 0} {
        error "the figures name no gain_i_db and gain_q_db"
    }
    set lesser {}
    foreach row $rows {
        set values [lrange $row 2 end-2]
        set gains [list [lindex $values $i] [lindex $values $q]]
        if {[lindex $row end] ne "ok" || "-" in $gains} {
            lappend lesser [list [lindex $row 0] [lindex $row 1] - failed]
            continue
        }
        lappend lesser [list [lindex $row 0] [lindex $row 1] [tcl::mathfunc::min {*}$gains] ok]
    }
    return $lesser
}

# lowest follower current at the compression point, interpolated between the levels
# around it, beside the lowest of the whole sweep
proc records::follower_at {rows figures point} {
    set column [lsearch -exact $figures follower_min_ma]
    set points {}
    foreach row $rows {
        if {[lindex $row end] ne "ok"} continue
        lappend points [list [lindex $row 1] [lindex $row [expr {$column + 2}]]]
    }
    set points [lsort -real -index 0 $points]
    if {[llength $points] < 2} {
        error "fewer than two levels have a follower current"
    }
    if {$point < [lindex $points 0 0] || $point > [lindex $points end 0]} {
        error "the point $point dBm lies outside the sweep"
    }
    foreach below [lrange $points 0 end-1] above [lrange $points 1 end] {
        lassign $below l0 c0
        lassign $above l1 c1
        if {$point <= $l1} break
    }
    set at [expr {$c0 + ($c1 - $c0) * ($point - $l0) / ($l1 - $l0)}]
    set lowest [lindex [lsort -real -index 1 $points] 0]
    return [format "%.3f mA at the compression point, lowest of the sweep %s mA at %s dBm" $at [lindex $lowest 1] [lindex $lowest 0]]
}

proc records::missed_rows {log} {
    variable root
    set channel [open [file join $root $log] r]
    set text [read $channel]
    close $channel
    return [lmap line [regexp -all -inline -line {^row \S+, missed .*$} $text] {string trim $line}]
}

# commit of the design that a record ran on, marked when its cells or benches differ from it
proc records::design_commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "no git commit for the record: $commit"
    }
    if {[catch {exec git -C $root status --porcelain -- cells benches} changes]} {
        error "git status failed: $changes"
    }
    return [commit_label $commit $changes]
}

proc records::commit_label {commit changes} {
    if {[string trim $changes] ne ""} {
        append commit " with uncommitted changes to cells or benches"
    }
    return $commit
}

proc records::header {kind command corners date sources failures {commit ""}} {
    set kinds [lsort -unique $sources]
    set source [expr {[llength $kinds] == 1 ? [lindex $kinds 0] : [llength $kinds] == 0 ? "none (no run finished)" : "mixed: [join $kinds {, }]"}]
    if {$source eq "extracted core"} {
        set source "extracted core (bq_core as its extracted layout with capacitance only, every other block as its schematic)"
    }
    set status [expr {[llength $failures] ? "failed: [string map {\n " "} [join $failures {; }]]" : "complete"}]
    return [dict create record $kind command $command corner [join $corners ", "] date $date \
        commit [expr {$commit eq "" ? [design_commit] : $commit}] source $source status $status]
}

# model records
proc records::model_sources {corner} {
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
proc records::run_command {log command} {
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
proc records::parameter_set {corner} {
    variable root
    set channel [open [file join $root model corners $corner.sv] r]
    set first [string trim [gets $channel]]
    close $channel
    return "model/corners/$corner.sv, whose first line reads '[string trimleft $first {/ }]'"
}

proc records::now {} {
    clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1
}

# the model's tone testbench compiled with the parameter set of the corner
proc records::tone_image {corner out} {
    variable root
    file mkdir [file join $root $out]
    set image [file join $out tones.vvp]
    set compile [list iverilog -g2012 -o $image {*}[model_sources $corner] benches/model/tones.sv]
    run_command [file join $root $out compile.log] $compile
    return [list $image $compile]
}

# input power sweep
# The model's own tone bench drives the delta port through 50 ohm, and each level's gain
# is read from the IF tone over the last 20 ns of a 40 ns run, as the conversion bench does.
proc records::model_p1db {corner levels out table} {
    variable root
    lassign [tone_image $corner $out] image compile
    set date [now]

    set rows {}
    set failures {}
    foreach level $levels {
        set record [file join $out tone_$level.txt]
        set command [list vvp -n $image +low_hz=10e9 +high_hz=10.05e9 +tone_dbm=$level +lo_hz=9.9e9 \
            +lo_dbm=0 +tones=1 +stop_ns=40 +record_ps=5 +out=$record]
        if {[catch {
            run_command [file join $root $out tone_$level.log] $command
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
proc records::model_two_tone {corner levels out table} {
    variable root
    lassign [tone_image $corner $out] image compile
    set date [now]

    set figures {low_in_dbm high_in_dbm low_if_dbm high_if_dbm im3_low_if_dbm im3_high_if_dbm
        iip3_low_dbm iip3_high_dbm iip3_dbm}
    set rows {}
    set failures {}
    foreach level $levels {
        set record [file join $out two_tone_$level.txt]
        set command [list vvp -n $image +low_hz=10e9 +high_hz=10.05e9 +tone_dbm=$level +lo_hz=9.9e9 \
            +lo_dbm=0 +tones=2 +stop_ns=60 +record_ps=5 +out=$record]
        if {[catch {
            run_command [file join $root $out two_tone_$level.log] $command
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
    dict set header iip3 [intercept $rows $figures]
    dict set header status [expr {[llength $failures] ? "failed: [string map {\n " "} [join $failures {; }]]" : "complete"}]
    records::write_table [file join $root $table] $header \
        [list corner tone_dbm {*}$figures run_min status] $rows
    return $failures
}

# calibration Monte Carlo
# Each sample draws its offset before trim and its comparator offset from normal spreads,
# and all samples run side by side in one Icarus run, each with its own SAR.
proc records::model_samples {path offsets comparators} {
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
proc records::parse_samples {text count} {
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

proc records::calibration_mc {corner count seed offset_mean offset_sigma comparator_sigma limit out table} {
    variable root
    file mkdir [file join $root $out]
    set offsets [records::normals $count $seed $offset_mean $offset_sigma]
    set comparators [records::normals $count [expr {$seed + 1}] 0.0 $comparator_sigma]
    model_samples [file join $root $out calibration_samples.svh] $offsets $comparators

    set image [file join $out calibration_mc.vvp]
    set compile [list iverilog -g2012 -I $out -o $image {*}[model_sources $corner] rtl/bq_sar.sv benches/records/calibration_mc.sv]
    set simulate [list vvp -n $image]
    set date [now]
    set started [clock seconds]
    set failures {}
    set rows {}
    if {[catch {
        run_command [file join $root $out compile.log] $compile
        set text [run_command [file join $root $out calibration_mc.log] $simulate]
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

# the IQ pair's conversion at the crossings of passives against transistors, as plain
# decks through tools/crossing.tcl, one row a crossing
proc records::crossing_runs {out table {values {}}} {
    variable root
    variable crossings
    variable crossing_figures
    set date [now]
    set started [clock seconds]
    set rows {}
    set failures {}
    set commands {}
    # one run a crossing at the bench's own RF, or one a crossing and RF of the sweep
    set points [expr {[llength $values] ? $values : {{}}}]
    foreach name [dict keys $crossings] {
        foreach value $points {
            set folder [expr {$value eq "" ? $name : "${name}_rf_ghz_$value"}]
            set command [list tclsh tools/crossing.tcl {*}[dict get $crossings $name] \
                -bench benches/iq_conversion.sp -post benches/post/iq_conversion.tcl \
                -out [file join $out $folder]]
            if {$value ne ""} {
                lappend command -param rf_ghz=$value
            }
            lappend commands [join $command " "]
            set key [expr {$value eq "" ? [list $name] : [list $name $value]}]
            file mkdir [file join $root $out]
            set run_started [clock seconds]
            if {[catch {
                set text [run_command [file join $root $out $folder.log] $command]
                set figures [deck::figures $text]
                set found [lmap figure $crossing_figures {
                    if {![dict exists $figures $figure]} {
                        error "the run printed no $figure"
                    }
                    dict get $figures $figure
                }]
            } message]} {
                lappend failures "$folder: $message"
                lappend rows [list {*}$key {*}[lrepeat [llength $crossing_figures] -] - failed]
                continue
            }
            set minutes [format %.1f [expr {([clock seconds] - $run_started) / 60.0}]]
            lappend rows [list {*}$key {*}$found $minutes ok]
        }
    }
    set header [dict create record iq_crossing command [join $commands "; "] \
        corner [join [dict keys $crossings] ", "] date $date \
        source "schematic (every block of bq_iq_downconverter as its schematic, plain decks with the kit's corner sections)"]
    dict set header wall_time "[format %.1f [expr {([clock seconds] - $started) / 60.0}]] min"
    dict set header status [expr {[llength $failures] ? "failed: [string map {\n " "} [join $failures {; }]]" : "complete"}]
    set columns [expr {[llength $values] ? [list crossing rf_ghz] : [list crossing]}]
    records::write_table [file join $root $table] $header [list {*}$columns {*}$crossing_figures run_min status] $rows
    return $failures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set options {
        {corners.arg "typical" "corners, with commas between them (one for a model record)"}
        {values.arg "" "values of the record's swept parameter, with commas between them"}
        {levels.arg "" "input levels of a model power sweep, dBm, with commas between them"}
        {jobs.arg "2" "cores for signoff sim, 1 to 8"}
        {samples.arg "1000" "Monte Carlo samples of the model's calibration"}
        {seed.arg "1" "seed of the model's draws"}
        {offset.arg "" "offset before trim, mean and sigma in mV, with a comma between them"}
        {comparator.arg "" "comparator offset sigma, mV"}
        {limit.arg "8" "offset limit to count samples against, mV"}
        {out.arg "" "run folder under build/"}
        {table.arg "" "record table to write"}
    }
    set usage "tclsh tools/records.tcl \[options\] RECORD"
    if {[catch {array set option [cmdline::getoptions ::argv $options $usage]} message]} {
        puts stderr $message
        exit 2
    }
    if {[llength $::argv] != 1 || $option(out) eq "" || $option(table) eq ""} {
        puts stderr "records: one record, -out and -table are required\n$usage"
        exit 2
    }
    if {![string is integer -strict $option(jobs)] || $option(jobs) < 1 || $option(jobs) > 8} {
        puts stderr "records: -jobs must be 1 to 8"
        exit 2
    }
    set kind [lindex $::argv 0]
    set corners [split $option(corners) ,]
    set values [expr {$option(values) eq "" ? {} : [split $option(values) ,]}]
    if {[catch {
        switch $kind {
            model_p1db - model_two_tone {
                if {[llength $corners] != 1 || $option(levels) eq ""} {
                    error "$kind needs one corner and -levels"
                }
                set failures [records::$kind $corners [split $option(levels) ,] $option(out) $option(table)]
            }
            calibration_mc {
                set spread [split $option(offset) ,]
                if {[llength $corners] != 1 || [llength $spread] != 2 || $option(comparator) eq ""} {
                    error "calibration_mc needs one corner, -offset MEAN,SIGMA and -comparator SIGMA"
                }
                foreach value [list {*}$spread $option(comparator) $option(samples) $option(limit)] {
                    if {![string is double -strict $value]} {
                        error "'$value' is not a number"
                    }
                }
                set failures [records::calibration_mc $corners $option(samples) $option(seed) \
                    {*}$spread $option(comparator) $option(limit) $option(out) $option(table)]
            }
            iq_crossing {
                set failures [records::crossing_runs $option(out) $option(table) $values]
            }
            default {
                set failures [records::transistors $kind $corners $values $option(jobs) $option(out) $option(table)]
            }
        }
    } message]} {
        puts stderr "record $kind: $message"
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
