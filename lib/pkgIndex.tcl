foreach name {kit table netlist corner spice deck numeric vector driver driver_capacitance receiver capture constraint gate gate_runs receiver_gate constraint_gate playback_gate path_gate rc_comparison liberty grid build playback cost movement release} {
    package ifneeded allcorner::$name 1.0 [list source [file join $dir $name.tcl]]
}
package ifneeded allcorner::spef 1.0 [list source [file join $dir spef.tcl]]
package ifneeded allcorner::timing 1.0 [list source [file join $dir timing.tcl]]
