foreach name {kit table netlist corner spice deck driver receiver constraint compare liberty grid build} {
    package ifneeded allcorner::$name 1.0 [list source [file join $dir $name.tcl]]
}
