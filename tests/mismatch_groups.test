package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools mismatch_groups.tcl]

set cell {.subckt pair a b c gnd
xq1 a b e gnd npn13G2 Nx=1 ; kept
xq2 c b e gnd npn13G2 Nx=1 ; masked
xr1 e gnd gnd rsil w=1u
+ l=9u
xm1 e bias gnd gnd sg13_hv_nmos w=4u l=1u ng=1
xsub a b pair_inner
.ends pair}

test groups-mask {every kit instance but the kept ones gets mm_ok=0, subcircuits none} -body {
    lassign [groups::mask $cell {pair:xq1}] text kept
    list $kept [regexp -all {mm_ok=0} $text] \
        [regexp -line {^xq1 a b e gnd npn13G2 Nx=1 ; kept$} $text] \
        [regexp -line {^xq2 c b e gnd npn13G2 Nx=1 mm_ok=0 ; masked$} $text] \
        [regexp -line {^\+ l=9u mm_ok=0$} $text] \
        [regexp -line {^xm1 .* ng=1 mm_ok=0$} $text] \
        [regexp -line {^xsub a b pair_inner$} $text]
} -result {pair:xq1 3 1 1 1 1 1}

test groups-mask-other-cell {a pattern of another cell keeps nothing here} -body {
    lassign [groups::mask $cell {other:xq*}] text kept
    list [llength $kept] [regexp -all {mm_ok=0} $text]
} -result {0 4}

set config {kind = "models"
[library]
schematic = "cells/{cell}.spice"

[[spec]]
name = "one"
max = 1

[[spec]]
name = "two"
samples = 2
max = 1

[[fault]]
patch = "tests/faults/x.patch"
fails = "spec:one"
}

test groups-configuration {cells from the copy, samples on every row, no faults} -body {
    set text [groups::configuration $config /tmp/copy 10]
    list [regexp -line {^schematic = "/tmp/copy/\{cell\}\.spice"$} $text] \
        [regexp -all -line {^samples = 10$} $text] [regexp -all {samples = 2|fault} $text]
} -result {1 2 0}

test groups-decks {a deck named in the map is taken from the copy, others stay} -body {
    set text [groups::configuration "\[\[bench\]\]\ndeck = \"benches/a.sp\"\n\[\[bench\]\]\ndeck = \"benches/b.sp\"\n" \
        /tmp/copy 10 {benches/a.sp /tmp/copy/benches/a.sp}]
    list [regexp -line {^deck = "/tmp/copy/benches/a\.sp"$} $text] [regexp -line {^deck = "benches/b\.sp"$} $text]
} -result {1 1}

test groups-no-match {a keep pattern that matches no instance fails} -body {
    set folder [file join [temporaryDirectory] groups_cells]
    file mkdir $folder
    set channel [open [file join $folder pair.spice] w]
    puts $channel $cell
    close $channel
    set channel [open [file join $folder config.toml] w]
    puts $channel $config
    close $channel
    groups::main [list -cells $folder -config [file join $folder config.toml] \
        -keep {pair:xnone} -out [file join [temporaryDirectory] groups_out]]
} -returnCodes error -result {no instance matches pair:xnone}

test groups-no-cells {a folder without cells fails} -body {
    groups::main [list -cells [file join [temporaryDirectory] nowhere] -out [file join [temporaryDirectory] groups_out]]
} -returnCodes error -match glob -result {no cells in *}

cleanupTests
