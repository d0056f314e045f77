package require Tcl 8.6
source [file join [file dirname [info script]] wave.tcl]
package provide twotone 1.0

namespace eval twotone {}

# power available from a generator of this open-circuit amplitude behind rsource
proc twotone::available_dbm {amplitude rsource} {
    if {$amplitude <= 0 || $rsource <= 0} {
        error "generator amplitude $amplitude and resistance $rsource must be positive"
    }
    return [expr {[wave::db10 [expr {$amplitude ** 2 / (8.0 * $rsource)}]] + 30.0}]
}

# power of a tone of this differential amplitude into rload
proc twotone::load_dbm {amplitude rload} {
    return [expr {[wave::db10 [expr {$amplitude ** 2 / (2.0 * $rload)}]] + 30.0}]
}

proc twotone::Difference {ifp ifn} {
    if {[llength $ifp] != [llength $ifn]} {
        error "ifp and ifn have unequal lengths ([llength $ifp] and [llength $ifn])"
    }
    return [lmap a $ifp b $ifn {expr {$a - $b}}]
}

# conversion gain of a single tone, IF power into rload over the available input power
proc twotone::gain_db {time ifp ifn if_hz start stop input_dbm rload} {
    set amplitude [lindex [wave::tone $time [Difference $ifp $ifn] $if_hz $start $stop] 0]
    return [expr {[load_dbm $amplitude $rload] - $input_dbm}]
}

# IF frequencies of the two tones and of their third-order products 2f1 - f2 and 2f2 - f1
proc twotone::products {low_hz high_hz lo_hz} {
    if {$low_hz <= 0 || $high_hz <= $low_hz || $lo_hz <= 0} {
        error "tones $low_hz and $high_hz Hz must be positive and rising, and the LO $lo_hz Hz positive"
    }
    set result [dict create \
        low [expr {abs($low_hz - $lo_hz)}] \
        high [expr {abs($high_hz - $lo_hz)}] \
        im3_low [expr {abs(2.0 * $low_hz - $high_hz - $lo_hz)}] \
        im3_high [expr {abs(2.0 * $high_hz - $low_hz - $lo_hz)}]]
    set seen {}
    dict for {name frequency} $result {
        if {$frequency == 0} {
            error "the $name product falls at DC"
        }
        if {$frequency in $seen} {
            error "two products fall at $frequency Hz"
        }
        lappend seen $frequency
    }
    return $result
}

# intercept of one side from the tone level, the fundamental and the IM3 product at the output
proc twotone::intercept_dbm {tone_dbm fundamental_dbm im3_dbm} {
    return [expr {$tone_dbm + ($fundamental_dbm - $im3_dbm) / 2.0}]
}

# the lower of two intercepts and the side it comes from
proc twotone::worst {low high} {
    lassign [wave::worst [list $low $high] min] value index
    return [list $value [lindex {low high} $index]]
}

# IIP3 from a two-tone record
# Each side pairs a fundamental with the IM3 product beside it, and the lower intercept
# is the IIP3. tone_dbm is the available power of each tone at the input.
proc twotone::iip3 {time ifp ifn low_hz high_hz lo_hz start stop tone_dbm rload} {
    set frequencies [products $low_hz $high_hz $lo_hz]
    set difference [Difference $ifp $ifn]
    set levels [dict create]
    dict for {name frequency} $frequencies {
        set amplitude [lindex [wave::tone $time $difference $frequency $start $stop] 0]
        if {$amplitude <= 0} {
            error "no $name product at $frequency Hz"
        }
        dict set levels $name [load_dbm $amplitude $rload]
    }
    dict with levels {
        set low_dbm [intercept_dbm $tone_dbm $low $im3_low]
        set high_dbm [intercept_dbm $tone_dbm $high $im3_high]
    }
    lassign [worst $low_dbm $high_dbm] iip3 side
    return [dict create iip3_dbm $iip3 side $side low_dbm $low_dbm high_dbm $high_dbm levels $levels]
}

# growth of the IM3 product in dB per dB of input between two runs, 3 where the cube law holds
proc twotone::im3_slope {tone1_dbm im3_1_dbm tone2_dbm im3_2_dbm} {
    if {$tone1_dbm == $tone2_dbm} {
        error "the two runs have the same tone level"
    }
    return [expr {($im3_2_dbm - $im3_1_dbm) / ($tone2_dbm - $tone1_dbm)}]
}
