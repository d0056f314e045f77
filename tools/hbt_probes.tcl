#!/usr/bin/env tclsh
# Writes the ngspice lines that save the collector and emitter of every npn13G2 below
# an instance of a cell and write their collector-emitter voltages to a waveform.
#   tclsh tools/hbt_probes.tcl -top bq_downconverter -instance xdut -cells cells -output FILE

package require Tcl 8.6

namespace eval probes {}

# subcircuit definitions of every file in the folder
proc probes::read_cells {folder} {
    set cells [dict create]
    foreach path [lsort [glob -nocomplain -directory $folder *.spice]] {
        set channel [open $path r]
        set text [read $channel]
        close $channel

        set lines {}
        foreach line [split $text \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            regsub {\s;.*$} $line {} line
            if {[string index $line 0] eq "+"} {
                if {[llength $lines] == 0} {
                    error "$path starts with a continuation line"
                }
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }

        set current ""
        foreach line $lines {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            switch -glob -- [lindex $words 0] {
                .subckt {
                    if {$current ne ""} {
                        error "$path opens [lindex $words 1] inside $current"
                    }
                    set current [lindex $words 1]
                    set ports [lmap word [lrange $words 2 end] {
                        if {[string first = $word] >= 0 || $word eq "params:"} break
                        set word
                    }]
                    dict set cells $current [dict create ports $ports instances {} file $path]
                }
                .ends {
                    if {$current eq ""} {
                        error "$path closes a subcircuit it never opened"
                    }
                    set current ""
                }
                x* {
                    if {$current eq ""} continue
                    set nodes [lmap word [lrange $words 1 end] {
                        if {[string first = $word] >= 0} break
                        set word
                    }]
                    set master [lindex $nodes end]
                    set nodes [lrange $nodes 0 end-1]
                    dict with cells $current {
                        lappend instances [list [lindex $words 0] $master $nodes]
                    }
                }
            }
        }
        if {$current ne ""} {
            error "$path leaves $current open"
        }
    }
    return $cells
}

# flattened npn13G2 units as lists of path, collector node and emitter node
proc probes::walk {cells cell path map} {
    if {![dict exists $cells $cell]} {
        error "no cell $cell in the cells folder"
    }
    set found {}
    foreach instance [dict get $cells $cell instances] {
        lassign $instance name master nodes
        set outer [lmap node $nodes {
            if {[dict exists $map $node]} {
                dict get $map $node
            } else {
                string cat $path . $node
            }
        }]
        if {$master eq "npn13g2"} {
            lappend found [list $path.$name [lindex $outer 0] [lindex $outer 2]]
        } elseif {[dict exists $cells $master]} {
            set ports [dict get $cells $master ports]
            if {[llength $ports] != [llength $outer]} {
                error "$path.$name gives [llength $outer] nodes to $master, which has [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports node $outer {
                dict set inner $port $node
            }
            lappend found {*}[walk $cells $master $path.$name $inner]
        }
    }
    return $found
}

proc probes::main {argv} {
    set options [dict create -top bq_downconverter -instance xdut -cells cells -output ""]
    if {[llength $argv] % 2} {
        error "options come in pairs: $argv"
    }
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    if {[dict get $options -output] eq ""} {
        error "-output is missing"
    }

    set cells [read_cells [dict get $options -cells]]
    set top [dict get $options -top]
    if {![dict exists $cells $top]} {
        error "no cell $top in [dict get $options -cells]"
    }
    set map [dict create]
    foreach port [dict get $cells $top ports] {
        dict set map $port [expr {$port eq "gnd" ? "0" : $port}]
    }
    set units [walk $cells $top [dict get $options -instance] $map]
    if {[llength $units] == 0} {
        error "no npn13G2 below $top"
    }

    set nodes {}
    foreach unit $units {
        lassign $unit name collector emitter
        foreach node [list $collector $emitter] {
            if {$node ne "0" && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }

    set channel [open [dict get $options -output] w]
    puts $channel "* generated by tools/hbt_probes.tcl from the cells below $top; do not edit"
    foreach node $nodes {
        puts $channel ".save v($node)"
    }
    puts $channel ".control"
    set vectors {}
    set index 0
    foreach unit $units {
        lassign $unit name collector emitter
        incr index
        puts $channel "* $name"
        set difference [lmap node [list $collector $emitter] {
            expr {$node eq "0" ? "0" : "v($node)"}
        }]
        puts $channel "let vce_$index = [join $difference { - }]"
        lappend vectors vce_$index
    }
    puts $channel "wrdata hbt.txt $vectors"
    puts $channel ".endc"
    close $channel
    return [llength $units]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {probes::main $argv} message]} {
        puts stderr "hbt_probes: $message"
        exit 1
    }
    puts "hbt_probes: $message npn13G2 units"
}
