package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] twotone.tcl]
package provide records 1.0

namespace eval records {
    variable header_keys {record command corner date source status}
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
