package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools crossing.tcl]

proc write {name text} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test crossing-header {MOS sections on one corner, res, cap and hbt on the other} -body {
    set text [crossing::header ss bcs -40 2.375 1.14]
    list [regexp -all -line {^\.lib \S+/cornerMOS[lh]v\.lib mos_ss$} $text] \
        [regexp -line {^\.lib \S+/cornerRES\.lib res_bcs$} $text] \
        [regexp -line {^\.lib \S+/cornerCAP\.lib cap_bcs$} $text] \
        [regexp -line {^\.lib \S+/cornerHBT\.lib hbt_bcs$} $text] \
        [regexp -line {^\.lib \S+/cornerDIO\.lib dio_ss$} $text] \
        [regexp -line {^\.temp -40$} $text] \
        [regexp -line {^\.param vdd=2\.375$} $text] \
        [regexp -line {^\.param vlogic=1\.14$} $text]
} -result {2 1 1 1 1 1 1 1}

test crossing-swapped {the other crossing does not keep the first one's sections} -body {
    set text [crossing::header ff wcs 85 2.625 1.26]
    list [regexp -all {mos_ff} $text] [regexp -all {_bcs|mos_ss} $text] [regexp -all {_wcs} $text]
} -result {2 0 3}

test crossing-bad-mos {a MOS corner that the kit has not fails} -body {
    crossing::header nokit bcs 27 2.5 1.2
} -returnCodes error -match glob -result {MOS corner nokit is not one of*}

test crossing-bad-passives {a passive corner that the kit has not fails} -body {
    crossing::header tt worst 27 2.5 1.2
} -returnCodes error -match glob -result {passive corner worst is not one of*}

test crossing-bad-number {a supply that is not a number fails} -body {
    crossing::header tt typ 27 2.5V 1.2
} -returnCodes error -result {vdd 2.5V is not a number}

test crossing-body {cells come from the project, an include of the project is inlined with its paths} -setup {
    set project [file join [temporaryDirectory] project]
    file mkdir [file join $project cells] [file join $project benches]
    write project/cells/one.spice ".subckt one a b\nr1 a b 1k\n.ends one\n"
    write project/benches/part.inc "* from \$ROOT\nvpart p 0 1\n"
    set bench [write project/benches/deck.sp "title of the deck\n.include \$ROOT/cells/one.spice\n.include \$PDK_ROOT/some/stdcells.spice\n.include \$ROOT/benches/part.inc\nx1 p 0 one\n.end\n"]
} -body {
    set text [crossing::body $bench $project]
    list [lindex [split $text \n] 0] \
        [regexp -all -line {^\.include .*/project/cells/one\.spice$} $text] \
        [regexp -all {\$ROOT|\$PDK_ROOT} $text] \
        [regexp -line "^\\* from [string map {/ \\/} $project]$" $text] \
        [regexp -line {^vpart p 0 1$} $text] \
        [regexp -all -line {^\.include .*some/stdcells} $text]
} -cleanup {
    file delete -force $project
} -result {{title of the deck} 1 0 1 1 0}

test crossing-netlist {an extracted netlist stands in for its cell's schematic} -setup {
    set project [file join [temporaryDirectory] standin]
    file mkdir [file join $project cells]
    write standin/cells/one.spice ".subckt one a b\n.ends one\n"
    write standin/cells/two.spice ".subckt two a b\n.ends two\n"
    set extracted [write standin/one_extracted.spice ".subckt one a b\n.ends one\n"]
    set bench [write standin/deck.sp "title\n.end\n"]
} -body {
    set text [crossing::body $bench $project [dict create one $extracted]]
    list [regexp -all -line {^\.include .*/one_extracted\.spice$} $text] \
        [regexp -all -line {^\.include .*/cells/one\.spice$} $text] \
        [regexp -all -line {^\.include .*/cells/two\.spice$} $text]
} -cleanup {
    file delete -force $project
} -result {1 0 1}

test crossing-netlist-unknown {a stand-in for a cell that has no schematic fails} -setup {
    set project [file join [temporaryDirectory] unknown]
    file mkdir [file join $project cells]
    write unknown/cells/one.spice ".subckt one a b\n.ends one\n"
    set bench [write unknown/deck.sp "title\n.end\n"]
} -body {
    crossing::body $bench $project [dict create nokit [file join $project deck.sp]]
} -cleanup {
    file delete -force $project
} -returnCodes error -match glob -result {cell nokit has no schematic in *}

test crossing-param {a parameter takes the place of the bench's own .param line} -setup {
    set project [file join [temporaryDirectory] swept]
    file mkdir [file join $project cells]
    write swept/cells/one.spice ".subckt one a b\n.ends one\n"
    set bench [write swept/deck.sp "title\n.param rf_ghz = 10\n.param lo_dbm = 0\n.end\n"]
} -body {
    set text [crossing::body $bench $project {} [crossing::params rf_ghz=8]]
    list [regexp -all -line {^\.param rf_ghz = 8$} $text] [regexp -all -line {^\.param rf_ghz = 10$} $text] \
        [regexp -all -line {^\.param lo_dbm = 0$} $text]
} -cleanup {
    file delete -force $project
} -result {1 0 1}

test crossing-param-absent {a parameter that the bench does not set fails} -setup {
    set project [file join [temporaryDirectory] unswept]
    file mkdir [file join $project cells]
    write unswept/cells/one.spice ".subckt one a b\n.ends one\n"
    set bench [write unswept/deck.sp "title\n.param rf_ghz = 10\n.end\n"]
} -body {
    crossing::body $bench $project {} [crossing::params lo_ghz=9.9]
} -cleanup {
    file delete -force $project
} -returnCodes error -match glob -result {bench * has no .param lo_ghz to set}

test crossing-param-garbled {a parameter that is not NAME=VALUE with a number fails} -body {
    list [catch {crossing::params rf_ghz} one] $one [catch {crossing::params rf_ghz=8GHz} two] $two
} -result {1 {parameter 'rf_ghz' is not NAME=VALUE} 1 {parameter rf_ghz takes a number, not 8GHz}}

test crossing-no-title {a bench that starts with an empty line has lost its title and fails} -body {
    crossing::body [write untitled.sp "\nr1 a 0 1k\n.end\n"] [temporaryDirectory]
} -cleanup {
    file delete [file join [temporaryDirectory] untitled.sp]
} -returnCodes error -match glob -result {bench * has no title line}

test crossing-missing-include {a bench whose include is missing fails} -setup {
    set project [file join [temporaryDirectory] lacking]
    file mkdir [file join $project cells]
    write lacking/cells/one.spice ".subckt one a b\n.ends one\n"
    set bench [write lacking/deck.sp "title\n.include \$ROOT/benches/gone.inc\n.end\n"]
} -body {
    crossing::body $bench $project
} -cleanup {
    file delete -force $project
} -returnCodes error -match glob -result {couldn't open*gone.inc*}

test crossing-post {the post script runs in the run folder, and its figures follow the deck's} -setup {
    set project [file join [temporaryDirectory] posted]
    file mkdir [file join $project cells]
    write posted/cells/one.spice "* no cell\n"
    set bench [write posted/deck.sp "divider\nv1 a 0 2\nr1 a b 3k\nr2 b 0 1k\n.control\nop\nlet half_v = v(b)\necho \"half_v = \$&half_v\"\necho \"written\" > mark.txt\n.endc\n.end\n"]
    set post [write posted/post.tcl "set channel \[open \[file join \$env(SIGNOFF_DIR) mark.txt\] r\]\nputs \"mark_found = \[llength \[read \$channel\]\]\"\n"]
} -body {
    crossing::run $bench [file join $project run] [crossing::header tt typ 27 2.5 1.2] $project {} $post
} -cleanup {
    file delete -force $project
} -result {half_v 0.5 mark_found 1}

test crossing-post-fails {a post script that fails fails the run} -setup {
    set project [file join [temporaryDirectory] unposted]
    file mkdir [file join $project cells]
    write unposted/cells/one.spice "* no cell\n"
    set bench [write unposted/deck.sp "divider\nv1 a 0 2\nr1 a 0 1k\n.control\nop\necho \"one_v = 1\"\n.endc\n.end\n"]
    set post [write unposted/post.tcl "error {no waveform}\n"]
} -body {
    crossing::run $bench [file join $project run] [crossing::header tt typ 27 2.5 1.2] $project {} $post
} -cleanup {
    file delete -force $project
} -returnCodes error -match glob -result {post script * failed: no waveform*}

test deck-figures {figures as echo and meas print them, other lines ignored} -body {
    deck::figures "gain_db = 10.2\nsupply_a            =  6.46e-03 from=  2.0e-08 to=  6.0e-08\nxdut.node 1.2\nnote = high\nquad_ratio = 1.6E+09\n"
} -result {gain_db 10.2 supply_a 6.46e-03 quad_ratio 1.6E+09}

test deck-no-figures {a log with no figure gives none, which a run takes as a failure} -body {
    deck::figures "Circuit: title\nNote: Simulation executed\n"
} -result {}

cleanupTests
