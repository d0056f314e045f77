package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools deck.tcl]

proc deck {name text} {
    set folder [file join [temporaryDirectory] deck_$name]
    file mkdir $folder
    set channel [open [file join $folder $name.sp] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

test deck-known {a divider's figure comes back as ngspice printed it} -body {
    set folder [deck divider "divider\nv1 a 0 2\nr1 a b 3k\nr2 b 0 1k\n.control\nop\nlet half_v = v(b)\necho \"half_v = \$&half_v\"\n.endc\n.end\n"]
    deck::ngspice $folder divider.sp
} -result {half_v 0.5}

test deck-error {an error that ngspice only prints fails the run} -body {
    set folder [deck broken "broken\nv1 a 0 2\nr1 a 0 1k\n.control\nop\nlet x = v(nowhere)\necho \"x_v = 1\"\n.endc\n.end\n"]
    deck::ngspice $folder broken.sp
} -returnCodes error -match glob -result {ngspice reported 'Error*}

test deck-silent {a run that prints no figure fails} -body {
    set folder [deck silent "silent\nv1 a 0 2\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"]
    deck::ngspice $folder silent.sp
} -returnCodes error -match glob -result {*printed no figure*}

test deck-missing {a deck that is not there fails} -body {
    deck::ngspice [temporaryDirectory] gone.sp
} -returnCodes error -match glob -result {ngspice failed on gone.sp, see *}

cleanupTests
