package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set generator [file join $root tools hbt_probes.tcl]
set cases [file join $root tests cases probe_cells]

proc generate {args} {
    set output [file join [temporaryDirectory] probes.inc]
    file delete $output
    exec tclsh $::generator {*}$args -output $output
    set channel [open $output r]
    set text [read $channel]
    close $channel
    return $text
}

test probes-known {every unit below the top, with ports mapped through both levels} -body {
    set text [generate -top top -instance xdut -cells $cases]
    list [regexp -all -line {^let vce_} $text] \
        [regexp -line {^let vce_1 = v\(a\) - v\(xdut.node\)$} $text] \
        [regexp -line {^let vce_2 = v\(xdut.xleft.supply\) - v\(xdut.node\)$} $text] \
        [regexp -line {^let vce_3 = v\(b\) - v\(xdut.node\)$} $text] \
        [regexp -line {^let vce_5 = v\(vdd\) - 0$} $text]
} -result {5 1 1 1 1}

test probes-saves {each collector and emitter is saved once, ground never} -body {
    set text [generate -top top -instance xdut -cells $cases]
    list [regexp -all -line {^\.save v\(xdut.node\)$} $text] [regexp -all {v\(0\)} $text]
} -result {1 0}

test probes-committed {the committed probe file is what the generator writes from cells/} -body {
    set fresh [generate -top bq_downconverter -instance xdut -cells [file join $::root cells]]
    set channel [open [file join $::root benches hbt_probes.inc] r]
    set committed [read $channel]
    close $channel
    expr {$fresh eq $committed}
} -result 1

test probes-missing-cell {a top that is not in the folder fails} -body {
    generate -top nothing -cells $cases
} -returnCodes error -match glob -result {*no cell nothing*}

test probes-unknown-option {an unknown option fails} -body {
    generate -top top -cells $cases -depth 2
} -returnCodes error -match glob -result {*unknown option -depth*}

test probes-wrong-count {an instance with the wrong number of nodes fails} -setup {
    set folder [makeDirectory bad_cells]
    file copy -force [file join $cases pair.spice] $folder
    set channel [open [file join $folder top.spice] w]
    puts $channel ".subckt top a b gnd\nxleft a b gnd pair\n.ends top"
    close $channel
} -body {
    generate -top top -cells $folder
} -returnCodes error -match glob -result {*gives 3 nodes to pair, which has 4 ports*}

file delete [file join [temporaryDirectory] probes.inc]
cleanupTests
