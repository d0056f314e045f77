package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
configure -testdir [file join $root tests] -tmpdir [file join $root build tests] {*}$argv
file mkdir [temporaryDirectory]
exit [runAllTests]
