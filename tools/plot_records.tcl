package require Tcl 8.6
package require cmdline
source [file join [file dirname [info script]] records.tcl]

namespace eval plot {
    variable generator tools/plot_records.tcl
    variable corners {typical slow_cold fast_hot}
    variable colours {typical #1f5fa8 slow_cold #2e8b3a fast_hot #c0392b}
    variable limit_bytes 60000
}

# what a record's figures come from, in the words of the datasheet
proc plot::source_kind {table} {
    set source [dict get $table header source]
    foreach kind {"extracted core" model schematic} {
        if {[string match "$kind*" $source]} {
            return $kind
        }
    }
    error "record [dict get $table path] has a source that is neither extracted core, model nor schematic: $source"
}

proc plot::caption {table} {
    variable generator
    set header [dict get $table header]
    set text "$generator from [dict get $table path], [source_kind $table], [dict get $header date]"
    if {![string match complete* [dict get $header status]]} {
        append text ", failed runs left out"
    }
    return $text
}

proc plot::preamble {table title xlabel ylabel} {
    return [join [list \
        "set terminal pngcairo size 640,400 font 'sans,9' noenhanced" \
        "set title [Quote $title]" \
        "set xlabel [Quote $xlabel]" \
        "set ylabel [Quote $ylabel]" \
        "set grid" \
        "set key bottom right" \
        "set bmargin 5" \
        "set label 1 [Quote [caption $table]] at screen 0.01, screen 0.02 font 'sans,7'"] \n]
}

proc plot::Quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# x and y of the rows of one corner that have figures, in rising x
proc plot::series {table corner x y} {
    set points {}
    set selected [records::select $table corner $corner]
    foreach xv [records::column $selected $x allow] yv [records::column $selected $y allow] {
        if {$xv eq "-" || $yv eq "-"} continue
        lappend points [list $xv $yv]
    }
    return [lsort -real -index 0 $points]
}

proc plot::block {name points} {
    set lines [list "\$$name << EOD"]
    foreach point $points {
        lappend lines [join $point " "]
    }
    lappend lines EOD
    return [join $lines \n]
}

# one line a corner, with the specification's limit where it has one
proc plot::corner_lines {table x y limit limit_label} {
    variable corners
    variable colours
    set blocks {}
    set curves {}
    foreach corner $corners {
        set points [series $table $corner $x $y]
        if {![llength $points]} continue
        lappend blocks [block $corner $points]
        lappend curves "\$$corner with linespoints lw 2 pt 7 ps 0.6 lc rgb '[dict get $colours $corner]' title '$corner'"
    }
    if {![llength $curves]} {
        error "record [dict get $table path] has no figure in column $y"
    }
    if {$limit ne ""} {
        lappend curves "$limit with lines dt 2 lw 1.5 lc rgb '#555555' title [Quote $limit_label]"
    }
    return [join [list {*}$blocks "plot [join $curves {, }]"] \n]
}

proc plot::gain_rf {table} {
    set text [preamble $table "Conversion gain against RF, LO 100 MHz below" "RF, GHz" "conversion gain, dB"]
    append text \n "set yrange \[0:*\]" \n "set key bottom center horizontal" \n [corner_lines $table rf_ghz gain_db 6 "specification, at least 6 dB at 10 GHz"]
}

proc plot::gain_lo {table} {
    set text [preamble $table "Conversion gain against LO drive, 10 GHz RF, 9.9 GHz LO" \
        "LO power available into 100 ohm differential, dBm" "conversion gain, dB"]
    append text \n "set yrange \[0:*\]" \n "set key bottom center horizontal" \n [corner_lines $table lo_dbm gain_db 6 "specification, at least 6 dB"]
}

proc plot::s11 {table} {
    set text [preamble $table "Delta-port S11, LO held in one switch state" "frequency, GHz" "S11, dB"]
    append text \n "set yrange \[*:-5\]" \n "set key top center horizontal" \n [corner_lines $table frequency_ghz s11_db -9 "specification, at most -9 dB"]
}

# the IF spectrum of one tone level, with the tones and third-order products named
proc plot::spectrum {table level} {
    set points {}
    set selected [records::select $table tone_dbm $level]
    foreach mhz [records::column $selected frequency_mhz] power [records::column $selected if_dbm] {
        lappend points [list $mhz $power]
    }
    if {![llength $points]} {
        error "record [dict get $table path] has no spectrum at $level dBm a tone"
    }
    set floor [expr {10 * floor(([tcl::mathfunc::min {*}[lmap p $points {lindex $p 1}]] - 5) / 10.0)}]
    set text [preamble $table "IF output spectrum, two tones at 10.00 and 10.05 GHz of $level dBm each, LO 9.9 GHz" \
        "IF, MHz" "power into 100 ohm differential, dBm"]
    append text \n "set yrange \[$floor:10\]" \n "set key top right" \n [block spectrum $points] \n
    foreach {mhz name} {50 IM3 100 tone 150 tone 200 IM3} {
        set power [lindex [lsearch -inline -exact -real -index 0 $points $mhz] 1]
        if {$power eq ""} {
            error "record [dict get $table path] has no line at $mhz MHz"
        }
        append text "set label [Quote $name] at $mhz, [expr {$power + 3}] center\n"
    }
    set right [expr {[tcl::mathfunc::max {*}[lmap p $points {lindex $p 0}]] + [lindex $points 0 0]}]
    append text "set xrange \[0:$right\]\n"
    append text "plot \$spectrum using 1:($floor):(0):(\$2 - $floor) with vectors nohead lw 3 lc rgb '#1f5fa8' title 'output lines', \\\n"
    append text "    \$spectrum using 1:2 with points pt 7 ps 0.6 lc rgb '#1f5fa8' notitle"
}

# gain against input power, transistors beside the model, each record named in the caption
proc plot::compression {transistor model} {
    set series {}
    foreach {table x name colour} [list $transistor rf_dbm "transistors ([source_kind $transistor])" #1f5fa8 \
            $model input_dbm [source_kind $model] #c0392b] {
        set points [series $table [lindex [records::column $table corner] 0] $x gain_db]
        if {![llength $points]} {
            error "record [dict get $table path] has no figure in column gain_db"
        }
        lappend series $points $name $colour
    }
    set corner [lindex [records::column $transistor corner] 0]
    set text [preamble $transistor "Conversion gain against RF power, 10 GHz RF, 9.9 GHz LO, $corner" \
        "RF power available at the delta port, dBm" "conversion gain, dB"]
    variable generator
    append text \n "set bmargin 6"
    append text \n "set label 1 [Quote "$generator from [dict get $transistor path], [source_kind $transistor], [dict get $transistor header date]"] at screen 0.01, screen 0.05 font 'sans,7'"
    append text \n "set label 2 [Quote "and from [dict get $model path], [source_kind $model], [dict get $model header date]"] at screen 0.01, screen 0.02 font 'sans,7'"
    append text \n "set key bottom left"
    set curves {}
    set index 0
    foreach {points name colour} $series {
        append text \n [block series$index $points]
        lappend curves "\$series$index with linespoints lw 2 pt 7 ps 0.6 lc rgb '$colour' title [Quote $name]"
        incr index
    }
    append text \n "plot [join $curves {, }]"
}

# the IQ pair
proc plot::iq_irr_rf {table} {
    set text [preamble $table "IQ image rejection against RF, LO 100 MHz below, ideal 90 degree combiner" \
        "RF, GHz" "image rejection, dB"]
    append text \n "set yrange \[0:*\]" \n "set key bottom center horizontal" \n \
        [corner_lines $table rf_ghz irr_db 30 "at least 30 dB at 10 GHz"]
}

# I path solid, Q path dashed, one colour a corner
proc plot::iq_gain_rf {table} {
    variable corners
    variable colours
    set text [preamble $table "IQ conversion gain of each path against RF, LO 100 MHz below" \
        "RF, GHz" "conversion gain, dB"]
    append text \n "set yrange \[0:*\]" \n "set key bottom center horizontal"
    set curves {}
    foreach corner $corners {
        foreach {column path dash} {gain_i_db I 1 gain_q_db Q 2} {
            set points [series $table $corner rf_ghz $column]
            if {![llength $points]} continue
            append text \n [block ${corner}_$path $points]
            lappend curves "\$${corner}_$path with linespoints dt $dash lw 2 pt 7 ps 0.6 lc rgb '[dict get $colours $corner]' title '$corner $path'"
        }
    }
    if {![llength $curves]} {
        error "record [dict get $table path] has no gain of either path"
    }
    lappend curves "6 with lines dt 3 lw 1.5 lc rgb '#555555' title 'at least 6 dB at 10 GHz'"
    append text \n "plot [join $curves {, }]"
}

proc plot::iq_irr_lo {table} {
    set text [preamble $table "IQ image rejection against LO drive, 10 GHz RF, 9.9 GHz LO" \
        "LO power available into 100 ohm differential, dBm" "image rejection, dB"]
    append text \n "set yrange \[0:*\]" \n "set key bottom center horizontal" \n \
        [corner_lines $table lo_dbm irr_db 30 "at least 30 dB"]
}

# x and the lesser of the two paths' gains, for the rows of one corner that have both
proc plot::lesser_series {table corner x} {
    set points {}
    set selected [records::select $table corner $corner]
    foreach xv [records::column $selected $x allow] i [records::column $selected gain_i_db allow] \
            q [records::column $selected gain_q_db allow] {
        if {"-" in [list $xv $i $q]} continue
        lappend points [list $xv [expr {min($i, $q)}]]
    }
    return [lsort -real -index 0 $points]
}

# the single converter beside the IQ pair's lesser path, one caption line a record
proc plot::gain_lo_variants {single iq_tables} {
    variable colours
    variable generator
    set series {}
    foreach corner [lsort -unique [records::column $single corner]] {
        lappend series $single [series $single $corner lo_dbm gain_db] "bq_downconverter, $corner" 1 $corner
    }
    foreach table $iq_tables {
        foreach corner [lsort -unique [records::column $table corner]] {
            lappend series $table [lesser_series $table $corner lo_dbm] "IQ pair, lesser path, $corner" 2 $corner
        }
    }
    set tables [list $single {*}$iq_tables]
    set lines [llength $tables]
    set text [preamble $single "Conversion gain against LO drive, both variants, 10 GHz RF, 9.9 GHz LO" \
        "LO power available into 100 ohm differential, dBm" "conversion gain, dB"]
    append text \n "set bmargin [expr {4 + $lines}]" \n "set key bottom right" \n "set yrange \[0:*\]"
    set index 0
    foreach table $tables {
        set words [caption $table]
        if {$index} {
            set words "and from [string range $words [string length "$generator from "] end]"
        }
        set y [format %.3f [expr {0.02 + 0.03 * ($lines - 1 - $index)}]]
        append text \n "set label [expr {$index + 1}] [Quote $words] at screen 0.01, screen $y font 'sans,7'"
        incr index
    }
    set curves {}
    set index 0
    foreach {table points name dash corner} $series {
        if {![llength $points]} {
            error "record [dict get $table path] has no gain at $corner"
        }
        append text \n [block series$index $points]
        lappend curves "\$series$index with linespoints dt $dash lw 2 pt 7 ps 0.6 lc rgb '[dict get $colours $corner]' title [Quote $name]"
        incr index
    }
    lappend curves "6 with lines dt 3 lw 1.5 lc rgb '#555555' title 'specification, at least 6 dB'"
    append text \n "plot [join $curves {, }]"
}

# a column's values from the runs that gave one, and their bins at the bins' middles
proc plot::bins {table column width} {
    set values [lsearch -all -inline -not -exact [records::column $table $column allow] -]
    set bins {}
    foreach {low count} [records::histogram $values $width] {
        lappend bins [list [expr {$low + 0.5 * $width}] $count]
    }
    return [list $values $bins]
}

proc plot::iq_mismatch {table width} {
    lassign [bins $table irr_db $width] values bins
    set corners [lsort -unique [records::column $table corner]]
    set text [preamble $table "IQ image rejection after calibration, [llength $values] mismatch samples, [join $corners {, }]" \
        "image rejection at 10 GHz, dB" "samples"]
    append text \n "set key top right" \n "set boxwidth [expr {0.9 * $width}]" \n "set style fill solid 0.6" \n \
        "set yrange \[0:*\]" \n \
        "set arrow 1 from 30, graph 0 to 30, graph 1 nohead dt 2 lw 1.5 lc rgb '#555555'" \n \
        "set label 1 'at least 30 dB' at 30.5, graph 0.92 font 'sans,8'" \n \
        [block bins $bins] \n \
        "plot \$bins using 1:2 with boxes lc rgb '#1f5fa8' title 'samples a [format %g $width] dB bin'"
}

proc plot::histogram {table width} {
    lassign [bins $table residual_mv $width] values bins
    set text [preamble $table "Residual IF offset after calibration, [llength $values] samples" \
        "ifp - ifn after done, mV" "samples"]
    append text \n "set key top right" \n "set boxwidth [expr {0.9 * $width}]" \n "set style fill solid 0.6" \n \
        [block bins $bins] \n \
        "plot \$bins using 1:2 with boxes lc rgb '#1f5fa8' title 'samples a [format %g $width] mV bin'"
}

# gnuplot from a script file beside the run folders, and a check of the picture
proc plot::render {script png workdir} {
    variable limit_bytes
    file mkdir $workdir
    set path [file join $workdir [file rootname [file tail $png]].gp]
    set channel [open $path w]
    puts $channel "set output [Quote [file normalize $png]]"
    puts $channel $script
    close $channel
    file delete $png
    if {[catch {exec gnuplot $path 2>@1} message]} {
        error "gnuplot failed on $path: $message"
    }
    if {![file exists $png]} {
        error "gnuplot wrote no $png"
    }
    if {[file size $png] > $limit_bytes} {
        error "$png is [file size $png] bytes, over $limit_bytes"
    }
}

if {[info script] eq $::argv0} {
    set options {
        {records.arg "doc/records" "folder of the record tables"}
        {iq.arg "doc/records" "folder of the IQ pair's LO records beside the single converter's"}
        {out.arg "doc" "folder for the pictures"}
        {work.arg "build/records/plots" "folder for the gnuplot scripts"}
        {level.arg "-24" "tone level of the spectrum, dBm a tone"}
        {bin.arg "0.25" "bin of the offset histogram, mV"}
    }
    set usage "tclsh tools/plot_records.tcl \[options\]"
    if {[catch {array set option [cmdline::getoptions ::argv $options $usage]} message]} {
        puts stderr $message
        exit 2
    }

    set plots [list \
        gain_rf.txt {corner rf_ghz gain_db} {plot::gain_rf $table} records_gain_rf.png \
        gain_lo.txt {corner lo_dbm gain_db} {plot::gain_lo $table} records_gain_lo.png \
        s11.txt {corner frequency_ghz s11_db} {plot::s11 $table} records_s11.png \
        two_tone_spectrum.txt {tone_dbm frequency_mhz if_dbm} {plot::spectrum $table $option(level)} records_two_tone.png \
        calibration_mc.txt {residual_mv} {plot::histogram $table $option(bin)} records_offset_histogram.png \
        iq_gain_rf.txt {corner rf_ghz irr_db} {plot::iq_irr_rf $table} records_iq_irr_rf.png \
        iq_gain_rf.txt {corner rf_ghz gain_i_db gain_q_db} {plot::iq_gain_rf $table} records_iq_gain_rf.png \
        iq_lo.txt {corner lo_dbm irr_db} {plot::iq_irr_lo $table} records_iq_irr_lo.png \
        iq_mismatch.txt {irr_db} {plot::iq_mismatch $table 1.0} records_iq_irr_histogram.png]
    set failed 0

    # the pictures drawn from two records, transistors beside the model
    foreach {transistor_name model_name png} {
        compression.txt model_p1db.txt records_compression.png
        compression_slow_cold.txt model_p1db_slow_cold.txt records_compression_slow_cold.png
    } {
        set png [file join $option(out) $png]
        if {[catch {
            set transistor [records::read_table [file join $option(records) $transistor_name] {corner rf_dbm gain_db}]
            set model [records::read_table [file join $option(records) $model_name] {corner input_dbm gain_db}]
            plot::render [plot::compression $transistor $model] $png $option(work)
        } message]} {
            puts stderr "plot $png: $message"
            set failed 1
        } else {
            puts "plot $png from $transistor_name and $model_name"
        }
    }

    set png [file join $option(out) records_gain_lo_variants.png]
    set iq_names {iq_lo.txt iq_lo_slow_cold.txt}
    if {[catch {
        set single [records::read_table [file join $option(records) gain_lo.txt] {corner lo_dbm gain_db}]
        set iq_tables [lmap name $iq_names {
            records::read_table [file join $option(iq) $name] {corner lo_dbm gain_i_db gain_q_db}
        }]
        plot::render [plot::gain_lo_variants $single $iq_tables] $png $option(work)
    } message]} {
        puts stderr "plot $png: $message"
        set failed 1
    } else {
        puts "plot $png from [join [list [file join $option(records) gain_lo.txt] {*}[lmap name $iq_names {file join $option(iq) $name}]] { and }]"
    }

    foreach {name columns command png} $plots {
        set path [file join $option(records) $name]
        set png [file join $option(out) $png]
        if {[catch {
            set table [records::read_table $path $columns]
            plot::render [eval $command] $png $option(work)
        } message]} {
            puts stderr "plot $png: $message"
            set failed 1
            continue
        }
        puts "plot $png from $path"
    }
    exit $failed
}
