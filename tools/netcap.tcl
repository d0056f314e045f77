package require Tcl 8.6
package provide netcap 1.0

namespace eval netcap {}

# wiring capacitance of every net of one subcircuit in an extracted netlist, in fF
# A coupling capacitor counts on both of its nets, as it loads each of them.
proc netcap::read {path cell} {
    if {![file exists $path]} {
        error "netlist $path is missing"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set inside 0
    set found 0
    set caps [dict create]
    set row 0
    foreach line $lines {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq $cell}]
            set found [expr {$found || $inside}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match c* $first]} {
            continue
        }
        if {[llength $fields] < 4} {
            error "netlist $path line $row is a capacitor without nodes and value: $line"
        }
        lassign $fields name a b text
        set farad [Value $text]
        if {$farad eq ""} {
            error "netlist $path line $row has a capacitor value that is not a number: $text"
        }
        foreach net [lsort -unique [list $a $b]] {
            if {![dict exists $caps $net]} {
                dict set caps $net 0.0
            }
            dict set caps $net [expr {[dict get $caps $net] + $farad * 1e15}]
        }
    }
    if {!$found} {
        error "netlist $path has no subcircuit $cell"
    }
    if {![dict size $caps]} {
        error "subcircuit $cell in $path has no capacitor, so it was not extracted with capacitance"
    }
    return $caps
}

# a SPICE number with its scale suffix, or "" where the text is none
proc netcap::Value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 meg 1e6 k 1e3 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?f?$} $text -> number suffix]} {
        return ""
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$number * $scale}]
}

proc netcap::of {caps net} {
    if {![dict exists $caps $net]} {
        error "net $net carries no capacitance in the extracted netlist"
    }
    return [dict get $caps $net]
}

# the pair whose two nets differ most, with that difference in fF
proc netcap::worst_pair {caps pairs} {
    if {![llength $pairs]} {
        error "no pair to compare"
    }
    set worst {}
    set most -1.0
    foreach pair $pairs {
        lassign $pair a b
        set difference [expr {abs([of $caps $a] - [of $caps $b])}]
        if {$difference > $most} {
            set most $difference
            set worst $pair
        }
    }
    return [list $most $worst]
}
