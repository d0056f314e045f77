package require Tcl 8.6
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools netcap.tcl]
source [file join $root tools deck.tcl]
source [file join $root tools measure.tcl]

# the core alone on its extracted netlist: input resistance and capacitance of each
# emitter node at 10 GHz, and the wiring of every matched pair
set folder $env(SIGNOFF_DIR)
set netlist $env(SIGNOFF_NETLIST)
set pairs {{inp inn} {lobp lobn} {loadp loadn} {quadp quadn}}

if {[catch {
    set caps [netcap::read $netlist bq_core]
    foreach pair $pairs {
        lassign $pair a b
        measure::report wiring_${a}_ff [netcap::of $caps $a]
        measure::report wiring_${b}_ff [netcap::of $caps $b]
        measure::report pair_ff [expr {abs([netcap::of $caps $a] - [netcap::of $caps $b])}]
    }
    lassign [netcap::worst_pair $caps $pairs] worst pair
    measure::report pair_worst_ff $worst

    # the bias and the followers stay schematic, as in the whole circuit
    set channel [open [file join $root benches core_alone.sp] r]
    set bench [split [read $channel] \n]
    close $channel
    set deck [file join $folder core_alone.sp]
    set channel [open $deck w]
    puts $channel [lindex $bench 0]
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $netlist"
    puts $channel ".include [file join $root cells bq_bias.spice]"
    puts $channel ".include [file join $root cells bq_buffer.spice]"
    puts $channel [join [lrange $bench 1 end] \n]
    close $channel

    set figures [deck::ngspice $folder core_alone.sp]
    foreach {name value} $figures {
        measure::report $name $value
    }
    foreach side {p n} {
        measure::report rin_ohm [dict get $figures rin_${side}_ohm]
        measure::report node_ff [dict get $figures node_${side}_ff]
    }
} message]} {
    puts stderr "core: $message"
    exit 1
}
