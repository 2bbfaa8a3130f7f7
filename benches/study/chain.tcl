# writes 5 V inverter chain decks for the simulator cost probe
# usage: tclsh chain.tcl OUTDIR

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh chain.tcl OUTDIR"
    exit 1
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "chain.tcl: PDK_ROOT is not set"
    exit 1
}
set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file readable $library]} {
    puts stderr "chain.tcl: cannot read $library"
    exit 1
}
set outdir [lindex $argv 0]
file mkdir $outdir

proc write_deck {path devices options analysis} {
    global library
    set stages [expr {$devices / 2}]
    set deck [open $path w]
    puts $deck "* 5 V inverter chain, $devices devices"
    puts $deck ".lib $library tt"
    puts $deck ""
    puts $deck "vdd vdd 0 3.3"
    puts $deck "vin n0 0 pulse(0 3.3 5n 1n 1n 49n 100n)"
    puts $deck ""
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set in n[expr {$stage - 1}]
        set out n$stage
        puts $deck "xn$stage $out $in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5"
        puts $deck "xp$stage $out $in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5"
        puts $deck "c$stage $out 0 20f"
    }
    puts $deck ""
    puts $deck ".control"
    puts $deck "set num_threads=1"
    foreach option $options {
        puts $deck "option $option"
    }
    puts $deck $analysis
    puts $deck "meas tran swing pp v(n$stages) from=1.8u to=2u"
    puts $deck "meas tran delay trig v(n0) val=1.65 fall=19 targ v(n$stages) val=1.65 td=1.8555u cross=1"
    puts $deck "rusage all"
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
}

# device count sweep
foreach devices {12 60 120 280 530} {
    write_deck [file join $outdir chain_$devices.sp] $devices {} "tran 1n 2u"
}

# simulator levers on the 280-device chain
set levers {
    reltol3   {reltol=1e-3}   {tran 1n 2u}
    reltol2   {reltol=1e-2}   {tran 1n 2u}
    tmax100p  {}              {tran 1n 2u 0 0.1n}
    tmax10n   {}              {tran 1n 2u 0 10n}
    tstep100p {}              {tran 0.1n 2u}
}
foreach {name options analysis} $levers {
    write_deck [file join $outdir chain_280_$name.sp] 280 $options $analysis
}
