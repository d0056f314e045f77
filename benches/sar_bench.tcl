set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build sar sar_bench]
}
file mkdir $folder

# the logic bench is judged against the typical parameter set alone
set sources [list \
    [file join $root model corners typical.sv] \
    [file join $root model bq_downconverter.sv] \
    [file join $root rtl bq_sar.sv] \
    [file join $root rtl bq_iq_sar.sv]]

proc fail {message} {
    puts stderr $message
    exit 1
}

# compile, run, and return the one figure that the bench prints
proc run {name figure} {
    global root folder sources
    set image [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources \
            [file join $root benches sar $name.sv] 2>@1} message]} {
        fail "$name does not compile: $message"
    }
    if {[catch {exec vvp -n $image > $log 2>@1} message]} {
        fail "$name stopped: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split [string trimright $text] \n] {
        if {![regexp {^\w+ = } $line]} {
            puts $line
        }
    }

    if {![regexp {\$finish called} $text]} {
        fail "$name ended without reaching its end"
    }
    if {[regexp -nocase {\m(fatal|error)\M} $text]} {
        fail "$name reported an error"
    }
    set values [regexp -all -inline -line "^$figure = (.*)\$" $text]
    if {[llength $values] != 2} {
        fail "$name printed [expr {[llength $values] / 2}] lines of $figure, not one"
    }
    set value [string trim [lindex $values 1]]
    if {![string is integer -strict $value] || $value < 0} {
        fail "$name printed $figure as '$value', not a count"
    }
    return $value
}

# the single SAR and the pair of the IQ down-converter
set failures [expr {[run sar_bench failures] + [run iq_sar_bench failures]}]
set unknown [expr {[run reset_test unknown_outputs] + [run iq_reset_test unknown_outputs]}]
puts "failures = $failures"
puts "unknown_outputs = $unknown"
