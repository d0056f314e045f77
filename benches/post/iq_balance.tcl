source [file join [file dirname [info script]] .. .. tools measure.tcl]

set run [wave::read [file join $env(SIGNOFF_DIR) balance.txt]]
set frequency [wave::column $run frequency]
foreach name {ip in qp qn} {
    set re($name) [wave::column $run i(vsense$name)]
    set im($name) [wave::column $run i(vsense$name):im]
}

# gain and phase of q against i
# Each path's rf current is the difference of its two load currents. The phase is read
# against 0 degrees, so a path that takes the other polarity reads near 180.
set degrees [expr {180.0 / acos(-1)}]
set gains {}
set phases {}
foreach ipr $re(ip) ipi $im(ip) inr $re(in) ini $im(in) \
        qpr $re(qp) qpi $im(qp) qnr $re(qn) qni $im(qn) {
    set ir [expr {$ipr - $inr}]
    set ii [expr {$ipi - $ini}]
    set qr [expr {$qpr - $qnr}]
    set qi [expr {$qpi - $qni}]
    set i_magnitude [expr {hypot($ir, $ii)}]
    if {$i_magnitude == 0} {
        error "no rf current on the i path"
    }
    set ratio_re [expr {($qr * $ir + $qi * $ii) / $i_magnitude ** 2}]
    set ratio_im [expr {($qi * $ir - $qr * $ii) / $i_magnitude ** 2}]
    lappend gains [expr {abs([wave::db20 [expr {hypot($ratio_re, $ratio_im)}]])}]
    lappend phases [expr {abs(atan2($ratio_im, $ratio_re) * $degrees)}]
}

lassign [wave::worst $gains max] gain index
measure::report gain_db $gain
measure::report gain_ghz [expr {[lindex $frequency $index] / 1e9}]
lassign [wave::worst $phases max] phase index
measure::report phase_deg $phase
measure::report phase_ghz [expr {[lindex $frequency $index] / 1e9}]
