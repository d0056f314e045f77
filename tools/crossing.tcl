package require Tcl 8.6
package require cmdline
source [file join [file dirname [info script]] deck.tcl]

# A crossing of passives against transistors has res, cap and hbt on one corner and
# the MOS on another, which signoff sim cannot set. This writes the plain ngspice deck
# for such a run from a bench of the project, with the kit's corner sections, and runs it.

namespace eval crossing {
    variable mos_corners {tt ss ff sf fs}
    variable passive_corners {typ bcs wcs}
}

proc crossing::header {mos passives temp vdd vlogic} {
    variable mos_corners
    variable passive_corners
    if {$mos ni $mos_corners} {
        error "MOS corner $mos is not one of $mos_corners"
    }
    if {$passives ni $passive_corners} {
        error "passive corner $passives is not one of $passive_corners"
    }
    foreach {name value} [list temp $temp vdd $vdd vlogic $vlogic] {
        if {![string is double -strict $value]} {
            error "$name $value is not a number"
        }
    }

    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set lines [list "* crossing: MOS $mos, res, cap and hbt $passives, $temp C, vdd $vdd V, vlogic $vlogic V"]
    foreach {file section} [list cornerMOSlv.lib mos_$mos cornerMOShv.lib mos_$mos \
            cornerRES.lib res_$passives cornerCAP.lib cap_$passives cornerHBT.lib hbt_$passives \
            cornerDIO.lib dio_$mos] {
        lappend lines ".lib [file join $models $file] $section"
    }
    lappend lines ".include [file join $models sg13g2_bondpad.lib]" ".temp $temp" \
        ".param vdd=$vdd" ".param vlogic=$vlogic"
    return [join $lines \n]
}

# the bench body, with every $ROOT and $PDK_ROOT resolved and every included .inc of
# the project inlined, since ngspice expands neither inside a file it includes
# netlists maps a cell to a netlist that stands in for its schematic, such as its
# extracted layout; params maps a parameter of the bench's own .param lines to the value
# that the run takes in its place
proc crossing::body {bench root {netlists {}} {params {}}} {
    set channel [open $bench r]
    set lines [split [read $channel] \n]
    close $channel
    if {[string trim [lindex $lines 0]] eq ""} {
        error "bench $bench has no title line"
    }

    set body [list [lindex $lines 0]]
    set cells [lsort [glob -directory [file join $root cells] *.spice]]
    dict for {cell netlist} $netlists {
        set schematic [file join $root cells $cell.spice]
        if {$schematic ni $cells} {
            error "cell $cell has no schematic in [file join $root cells]"
        }
        if {![file exists $netlist]} {
            error "netlist $netlist of $cell is missing"
        }
        lset cells [lsearch -exact $cells $schematic] [file normalize $netlist]
    }
    foreach cell $cells {
        lappend body ".include $cell"
    }
    lappend body ".include [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    set replaced {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+\$ROOT/cells/} $line] || [regexp {^\.include\s+\$PDK_ROOT/} $line]} {
            continue
        }
        if {[regexp -nocase {^\.param\s+(\w+)\s*=} $line -> name] && [dict exists $params $name]} {
            lappend body ".param $name = [dict get $params $name]"
            lappend replaced $name
            continue
        }
        if {[regexp {^\.include\s+\$ROOT/(\S+\.inc)\s*$} $line -> name]} {
            set channel [open [file join $root $name] r]
            set text [read $channel]
            close $channel
            lappend body [Resolve $text $root]
            continue
        }
        lappend body [Resolve $line $root]
    }
    foreach name [dict keys $params] {
        if {$name ni $replaced} {
            error "bench $bench has no .param $name to set"
        }
    }
    return [join $body \n]
}

# NAME=VALUE pairs, comma-separated, each value a number
proc crossing::params {text} {
    set params {}
    foreach pair [split $text ,] {
        if {![regexp {^(\w+)=(.+)$} [string trim $pair] -> name value]} {
            error "parameter '$pair' is not NAME=VALUE"
        }
        if {![string is double -strict $value]} {
            error "parameter $name takes a number, not $value"
        }
        dict set params $name $value
    }
    return $params
}

proc crossing::Resolve {text root} {
    string map [list {$ROOT} $root {$PDK_ROOT} $::env(PDK_ROOT)] $text
}

proc crossing::run {bench out header root {netlists {}} {post {}} {params {}}} {
    file mkdir $out
    set deck [file join $out run.sp]
    set channel [open $deck w]
    set body [split [body $bench $root $netlists $params] \n]
    puts $channel [join [linsert $body 1 $header] \n]
    close $channel

    # the kit's osdi models, one thread
    set channel [open [file join $out .spiceinit] w]
    puts $channel "set num_threads=1"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $channel "osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi $model.osdi]"
    }
    close $channel

    set figures [deck::ngspice $out run.sp]

    # the bench's own post script reads what the deck wrote, as it does under signoff
    if {$post ne ""} {
        set previous [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
        set ::env(SIGNOFF_DIR) $out
        set failed [catch {exec tclsh $post 2>@1} text]
        set ::env(SIGNOFF_DIR) $previous
        if {$failed} {
            error "post script $post failed: $text"
        }
        lappend figures {*}[deck::figures $text]
    }
    return $figures
}

if {[info script] eq $::argv0} {
    set options {
        {mos.arg "" "MOS corner (tt ss ff sf fs)"}
        {passives.arg "" "res, cap and hbt corner (typ bcs wcs)"}
        {temp.arg "" "temperature, C"}
        {vdd.arg "" "analog supply, V"}
        {vlogic.arg "" "logic supply, V"}
        {bench.arg "" "bench deck"}
        {out.arg "" "run folder"}
        {netlist.arg "" "CELL=PATH, a netlist that stands in for the cell's schematic"}
        {post.arg "" "the bench's post script, a Tcl file"}
        {param.arg "" "NAME=VALUE\[,NAME=VALUE\], values for the bench's own .param lines"}
    }
    set usage "tclsh tools/crossing.tcl -mos ss -passives bcs -temp -40 -vdd 2.375 -vlogic 1.14\
        -bench DECK -out FOLDER \[-netlist CELL=PATH\] \[-post SCRIPT\] \[-param NAME=VALUE\]"
    if {[catch {array set option [cmdline::getoptions ::argv $options $usage]} message]} {
        puts stderr $message
        exit 2
    }
    foreach name {mos passives temp vdd vlogic bench out} {
        if {$option($name) eq ""} {
            puts stderr "crossing: -$name is required\n$usage"
            exit 2
        }
    }
    set root [file normalize [file join [file dirname [info script]] ..]]
    set netlists {}
    if {$option(netlist) ne ""} {
        if {![regexp {^([^=]+)=(.+)$} $option(netlist) -> cell path]} {
            puts stderr "crossing: -netlist takes CELL=PATH"
            exit 2
        }
        dict set netlists $cell [file normalize $path]
    }
    if {[catch {
        set header [crossing::header $option(mos) $option(passives) $option(temp) $option(vdd) $option(vlogic)]
        set post [expr {$option(post) eq "" ? "" : [file normalize $option(post)]}]
        set params [expr {$option(param) eq "" ? {} : [crossing::params $option(param)]}]
        set figures [crossing::run [file normalize $option(bench)] [file normalize $option(out)] \
            $header $root $netlists $post $params]
    } message]} {
        puts stderr "crossing: $message"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}
