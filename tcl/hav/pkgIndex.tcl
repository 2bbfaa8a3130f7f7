package ifneeded hav 0.1 [list apply {{dir} {
    foreach file {hav finger ring switch spice ringcheck caparray matched r2r block tile_module tile_ldo} {
        uplevel #0 [list source [file join $dir $file.tcl]]
    }
}} $dir]
