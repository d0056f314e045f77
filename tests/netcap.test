package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools netcap.tcl]

proc netlist {name text} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set known [netlist known.spice {* two cells, the second one extracted
.subckt other a b
C9 a b 100f
.ends other
.subckt core a b c d gnd
X1 a b gnd rsil w=2u l=9u
Cw0 a b 1.0e-15
Cw1 a gnd 2e-15
Cw2 b gnd 0.5f
c3 c gnd 4.5e-15
Cw4 d gnd 0.0025p
.ends core
}]

test netcap-known {a coupling capacitor loads both of its nets, other cells are left out} -body {
    set caps [netcap::read $known core]
    lmap net {a b c d gnd} {format %.4g [netcap::of $caps $net]}
} -result {3 1.5 4.5 2.5 9.5}

test netcap-worst-pair {the larger difference wins whichever pair comes first} -body {
    set caps [netcap::read $known core]
    list [netcap::worst_pair $caps {{a b} {c d}}] [netcap::worst_pair $caps {{c d} {a b}}] \
        [netcap::worst_pair $caps {{b a}}]
} -result {{2.0 {c d}} {2.0 {c d}} {1.5 {b a}}}

test netcap-missing-file {a netlist that is not there fails} -body {
    netcap::read [file join [temporaryDirectory] none.spice] core
} -returnCodes error -match glob -result {netlist * is missing}

test netcap-missing-cell {a netlist without the cell fails} -body {
    netcap::read $known bq_core
} -returnCodes error -match glob -result {netlist * has no subcircuit bq_core}

test netcap-garbled {a capacitor value that is no number fails} -body {
    netcap::read [netlist garbled.spice ".subckt core a b\nCw0 a b 1.2q\n.ends core\n"] core
} -returnCodes error -match glob -result {* line 2 has a capacitor value that is not a number: 1.2q}

test netcap-short-line {a capacitor line without its value fails} -body {
    netcap::read [netlist short.spice ".subckt core a b\nCw0 a b\n.ends core\n"] core
} -returnCodes error -match glob -result {* line 2 is a capacitor without nodes and value*}

test netcap-not-extracted {a cell with no capacitor was not extracted with capacitance and fails} -body {
    netcap::read [netlist bare.spice ".subckt core a b\nX1 a b gnd rsil w=2u l=9u\n.ends core\n"] core
} -returnCodes error -match glob -result {subcircuit core in * has no capacitor*}

test netcap-missing-net {a matched net that carries nothing fails} -body {
    netcap::worst_pair [netcap::read $known core] {{a e}}
} -returnCodes error -result {net e carries no capacitance in the extracted netlist}

cleanupTests
