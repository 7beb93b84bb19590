# Synthetic pin waveforms for the receiver tests: a 1 fF linear capacitor on
# pin D charged by a smooth (cubic) ramp of its source, so the charge before
# and after the 50 % crossing is C * VDD / 2 exactly and the current is
# continuous. Written in the column layout of the decks' pin_wave section.

namespace eval pin_wave {}

# Pin voltage and source current of one smooth edge at time t (ps)
proc pin_wave::edge {t start ramp vdd cap rising} {
    set x [expr {min(max(($t - $start) / $ramp, 0.0), 1.0)}]
    set share [expr {3.0 * $x * $x - 2.0 * $x * $x * $x}]
    set slope [expr {6.0 * $x * (1.0 - $x) / $ramp}]
    if {$rising} {
        return [list [expr {$vdd * $share}] [expr {-$cap * 1e-15 * $vdd * $slope * 1e12}]]
    }
    return [list [expr {$vdd * (1.0 - $share)}] [expr {$cap * 1e-15 * $vdd * $slope * 1e12}]]
}

# Writes the file; rising edge from 300 ps, falling from 500 ps, each
# 'ramp' ps long, sampled every 0.1 ps to 'stop' ps. Returns the values the
# deck's pin section would print for windows {rise {300 500} fall {500 700}}.
proc pin_wave::write {path vdd cap ramp {stop 701.0}} {
    set handle [open $path w]
    for {set k 0} {$k * 0.1 <= $stop + 1e-9} {incr k} {
        set t [expr {$k * 0.1}]
        if {$t < 500.0} {
            lassign [edge $t 300.0 $ramp $vdd $cap 1] v i
        } else {
            lassign [edge $t 500.0 $ramp $vdd $cap 0] v i
        }
        set s [expr {$t * 1e-12}]
        puts $handle [format "%.6e 0 %.6e 0 %.6e %.9e %.6e %.9e" $s $s $s $i $s $v]
    }
    close $handle
    set q [expr {$cap * 1e-15 * $vdd}]
    return [dict create \
        in_rise [expr {(300.0 + $ramp / 2.0) * 1e-12}] q_rise [expr {-$q}] i1_rise 0 i2_rise 0 v1_rise $vdd \
        in_fall [expr {(500.0 + $ramp / 2.0) * 1e-12}] q_fall $q i1_fall 0 i2_fall 0 v1_fall 0]
}

proc pin_wave::point {vdd} {
    return [dict create vdd $vdd pin D source vd columns {i(vclk) v(CLK) i(vd) v(D)} \
        vmid_fall [expr {$vdd / 2.0}] \
        vmid_rise [expr {$vdd / 2.0}] windows {rise {300.0 500.0} fall {500.0 700.0}}]
}
