#!/usr/bin/env tclsh
# Scratch copy of the cells in which only chosen instances keep their mismatch, and a
# configuration that simulates it with mismatch samples on every row. The kit's nominal
# npn13G2 takes no mm_ok, so the copy serves only runs with samples.
package require Tcl 8.6
package require cmdline

namespace eval groups {
    # kit devices that draw mismatch
    variable devices {npn13G2 sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos rsil rppd rhigh cap_cmim}
}

# instance and device of one logical line, or an empty list for anything else
proc groups::instance {line} {
    set code [string trim [lindex [split $line ";"] 0]]
    if {![string match -nocase x* $code]} {
        return {}
    }
    set words [lsearch -all -inline -not [regexp -all -inline {\S+} $code] *=*]
    variable devices
    set device [lindex $words end]
    if {$device ni $devices} {
        return {}
    }
    return [list [lindex $words 0] $device]
}

proc groups::kept {cell name patterns} {
    foreach pattern $patterns {
        if {[string match -nocase $pattern $cell:$name]} {
            return 1
        }
    }
    return 0
}

# one cell file with mm_ok=0 on every kit instance that no pattern keeps; returns the
# text and the names of the instances kept
proc groups::mask {text patterns} {
    set logical {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $logical]} {
            lset logical end [linsert [lindex $logical end] end $line]
        } else {
            lappend logical [list $line]
        }
    }

    set cell ""
    set out {}
    set kept {}
    foreach group $logical {
        set head [lindex $group 0]
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $head -> name]} {
            set cell $name
        }
        set found [instance [join [lmap part $group {string trimleft $part +}] " "]]
        if {[llength $found]} {
            lassign $found name device
            if {[kept $cell $name $patterns]} {
                lappend kept $cell:$name
            } else {
                set last [lindex $group end]
                set parts [split $last ";"]
                set code [string trimright [lindex $parts 0]]
                set comment [join [lrange $parts 1 end] ";"]
                set last "$code mm_ok=0"
                if {[llength $parts] > 1} {
                    append last " ;$comment"
                }
                lset group end $last
            }
        }
        lappend out {*}$group
    }
    return [list [join $out \n] $kept]
}

# the configuration with its cells taken from the copy, every row with samples and no
# planted faults. A deck that includes a level above the listed cells from $ROOT/cells
# gets a copy in the scratch folder that includes the masked one instead.
proc groups::configuration {text cells samples {decks {}}} {
    set out {}
    set skip 0
    set spec 0
    set has_samples 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\[\[?(\w+)\]?\]\s*$} $line -> table]} {
            if {$spec && !$has_samples} {
                lappend out "samples = $samples"
            }
            set skip [expr {$table eq "fault"}]
            set spec [expr {$table eq "spec"}]
            set has_samples 0
        }
        if {$skip} continue
        if {[regexp {^\s*schematic\s*=} $line]} {
            set line "schematic = \"$cells/{cell}.spice\""
        } elseif {[regexp {^\s*deck\s*=\s*"([^"]+)"} $line -> deck] && [dict exists $decks $deck]} {
            set line "deck = \"[dict get $decks $deck]\""
        } elseif {$spec && [regexp {^\s*samples\s*=} $line]} {
            set line "samples = $samples"
            set has_samples 1
        }
        lappend out $line
    }
    if {$spec && !$has_samples} {
        lappend out "samples = $samples"
    }
    return [join $out \n]
}

proc groups::main {argv} {
    set options {
        {cells.arg cells "folder of the cells"}
        {config.arg signoff/bq_iq.toml "configuration to copy"}
        {keep.arg "" "CELL:INSTANCE globs that keep their mismatch (* keeps all)"}
        {samples.arg 10 "mismatch samples on every row"}
        {out.arg "" "scratch folder"}
    }
    set usage ": tclsh tools/mismatch_groups.tcl -keep {bq_iq_core:xqin*} -out DIR \[options\]"
    array set opt [cmdline::getoptions argv $options $usage]
    if {$opt(out) eq ""} {
        error "-out is required"
    }
    if {![string is integer -strict $opt(samples)] || $opt(samples) < 2} {
        error "-samples must be a whole number of at least 2, not $opt(samples)"
    }
    set files [glob -nocomplain -directory $opt(cells) *.spice]
    if {[llength $files] == 0} {
        error "no cells in $opt(cells)"
    }

    set out [file normalize $opt(out)]
    file mkdir $out/cells
    set kept {}
    foreach path [lsort $files] {
        set channel [open $path]
        set text [read $channel]
        close $channel
        lassign [mask $text $opt(keep)] masked names
        lappend kept {*}$names
        set channel [open $out/cells/[file tail $path] w]
        puts -nonewline $channel $masked
        close $channel
    }
    if {$opt(keep) ne "" && [llength $kept] == 0} {
        error "no instance matches $opt(keep)"
    }

    set channel [open $opt(config)]
    set text [read $channel]
    close $channel
    set decks {}
    file mkdir $out/benches
    foreach {line deck} [regexp -all -inline -line {^\s*deck\s*=\s*"([^"]+)"} $text] {
        if {![file exists $deck]} continue
        set channel [open $deck]
        set deck_text [read $channel]
        close $channel
        if {[string first {$ROOT/cells/} $deck_text] < 0} continue
        set copy $out/benches/[file tail $deck]
        set channel [open $copy w]
        puts -nonewline $channel [string map [list {$ROOT/cells/} $out/cells/] $deck_text]
        close $channel
        dict set decks $deck $copy
    }
    set channel [open $out/config.toml w]
    puts $channel [configuration $text $out/cells $opt(samples) $decks]
    close $channel
    set channel [open $out/kept.txt w]
    puts $channel [join $kept \n]
    close $channel
    puts "[llength $kept] instances keep their mismatch; configuration $out/config.toml"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {groups::main $argv} message]} {
        puts stderr "mismatch_groups: $message"
        exit 1
    }
}
