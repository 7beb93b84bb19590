# Synthetic pin waveforms for the receiver tests, in the column layout of
# the decks' pin_wave section. The pin D is charged by its source in two
# smooth halves: a cubic from the rail to 50 % of the swing on capacitance
# c1, then a cubic from 50 % to the other rail on c2. Both halves start and
# end with zero slope, so the current is continuous and C1 and C2 are
# exactly c1 and c2. Samples are 0.1 ps apart and shifted by 0.037 ps, so
# neither the crossing nor a window end falls on a sample.

namespace eval pin_wave {}

# Pin voltage and the source's current (A) of one edge at time t (ps). An
# optional tail holds the current at tail_share of its peak from the end of
# the ramp until tail_end.
proc pin_wave::edge {t start ramp vdd c1 c2 rising tail_share tail_end} {
    set half [expr {$ramp / 2.0}]
    set mid [expr {$vdd / 2.0}]
    if {$t < $start + $half} {
        set x [expr {min(max(($t - $start) / $half, 0.0), 1.0)}]
        set cap $c1
    } else {
        set x [expr {min(max(($t - $start - $half) / $half, 0.0), 1.0)}]
        set cap $c2
    }
    set share [expr {3.0 * $x * $x - 2.0 * $x * $x * $x}]
    set slope [expr {6.0 * $x * (1.0 - $x) / $half}]
    set rise [expr {$t < $start + $half ? $mid * $share : $mid + $mid * $share}]
    # Charging current into the pin, fC per ps (mA)
    set current [expr {$cap * $mid * $slope}]
    set peak [expr {max($c1, $c2) * $mid * 1.5 / $half}]
    if {$t > $start + $ramp && $t <= $tail_end} {
        set current [expr {$tail_share * $peak}]
    }
    # The source's current is negative while it charges the pin
    if {$rising} {
        return [list $rise [expr {-$current * 1e-3}]]
    }
    return [list [expr {$vdd - $rise}] [expr {$current * 1e-3}]]
}

# Writes the file: a rising edge from 300 ps and a falling one from 500 ps,
# each 'ramp' ps long, to 'stop' ps. Returns the values that the deck's pin
# section would print for the windows of pin_wave::point.
proc pin_wave::write {path vdd c1 c2 ramp {stop 701.0} {tail_share 0.0} {tail_end 0.0}} {
    set handle [open $path w]
    for {set k 0} {$k * 0.1 + 0.037 <= $stop} {incr k} {
        set t [expr {$k * 0.1 + 0.037}]
        if {$t < 500.0} {
            lassign [edge $t 300.0 $ramp $vdd $c1 $c2 1 $tail_share $tail_end] v i
        } else {
            lassign [edge $t 500.0 $ramp $vdd $c1 $c2 0 $tail_share [expr {$tail_end + 200.0}]] v i
        }
        set s [expr {$t * 1e-12}]
        puts $handle [format "%.9e 0 %.9e 0 %.9e %.9e %.9e %.9e" $s $s $s $i $s $v]
    }
    close $handle
    return [dict create \
        in_rise [expr {(300.0 + $ramp / 2.0) * 1e-12}] v1_rise $vdd \
        in_fall [expr {(500.0 + $ramp / 2.0) * 1e-12}] v1_fall 0]
}

proc pin_wave::point {vdd} {
    return [dict create vdd $vdd pin D source vd columns {i(vclk) v(CLK) i(vd) v(D)} \
        vmid_rise [expr {$vdd / 2.0}] vmid_fall [expr {$vdd / 2.0}] \
        windows {rise {300.0 500.0} fall {500.0 700.0}} settle 100.0]
}
