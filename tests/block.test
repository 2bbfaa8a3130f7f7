# hav::block and the tile router: arguments, repeat builds and refused layouts

proc block_refused {args} {
    set before [built]
    set status [catch {hav::block {*}$args} message]
    if {!$status} {
        return "accepted"
    }
    if {[built] ne $before} {
        return "wrote files: $message"
    }
    if {[string first \n $message] >= 0} {
        return "not one line: $message"
    }
    return $message
}

# a .mag file without its timestamps, which change on every write
proc block_magtext {cell} {
    set handle [open [file join $hav::build mag $cell.mag]]
    set text [read $handle]
    close $handle
    return [regsub -all -line {^timestamp \d+$} $text {}]
}

test block-help {-help prints the usage and draws nothing} -body {
    set before [built]
    set printed [catch {hav::block -help} result]
    list $printed $result [expr {[built] eq $before}]
} -output "usage: hav::block pulser -coarse 1|2|3\n" -result {0 {} 1}

test block-coarse-0 {coarse 0 is refused} -body {
    block_refused pulser -coarse 0
} -result {hav::block: coarse setting count 0 must be 1, 2 or 3}

test block-coarse-4 {coarse 4 is refused} -body {
    block_refused pulser -coarse 4
} -result {hav::block: coarse setting count 4 must be 1, 2 or 3}

test block-coarse-word {a word for coarse is refused} -body {
    block_refused pulser -coarse three
} -result {hav::block: coarse setting count three must be 1, 2 or 3}

test block-coarse-missing {coarse is required} -body {
    block_refused pulser
} -result {hav::block: option -coarse is required; usage: hav::block pulser -coarse 1|2|3}

test block-design {an unknown design is refused} -body {
    block_refused nokit -coarse 3
} -result {hav::block: unknown design nokit; usage: hav::block pulser -coarse 1|2|3}

test block-option {an unknown option is refused} -body {
    block_refused pulser -coarse 3 -rows 2
} -result {hav::block: unknown option -rows; usage: hav::block pulser -coarse 1|2|3}

test block-twice {a tile built twice is the same cell} -body {
    set first [hav::tile_lcs]
    set before [block_magtext $first]
    hav::forget $first
    set second [hav::tile_lcs]
    list [expr {$first eq $second}] [expr {[block_magtext $second] eq $before}]
} -result {1 1}

test block-ports {the tile's ports are labelled in the subcircuit's order} -body {
    set handle [open [file join $hav::build mag pl_lcs.mag]]
    set text [read $handle]
    close $handle
    lmap {- name} [regexp -all -inline -line {^rlabel metal4 \S+ \S+ \S+ \S+ \d+ (\S+)$} $text] {set name}
} -result {in out outb vddl vddi vss}

test block-port-unused {a port that reaches no pin is refused} -body {
    catch {hav::tile test_tile_port {a z} {{x1 {hav::switch -dev nfet_g5v0d10v5 -w 1 -fingers 1 -ring p} {d a g a s a b a}}}} message
    set message
} -result {hav::tile: test_tile_port: port z reaches no pin}

test block-pin-unknown {a pin that the cell does not have is refused} -body {
    catch {hav::tile test_tile_pin {a} {{x1 {hav::switch -dev nfet_g5v0d10v5 -w 1 -fingers 1 -ring p} {d a q a}}}} message
    set message
} -result {hav::tile: test_tile_pin: x1 has no pin q}

# A pitch wider than a small switch leaves no room for the stubs of both
# its source and its drain.
test block-no-room {stubs closer than the pitch are refused} -body {
    set rules $hav::tilerules
    dict set hav::tilerules pitch 2000
    set status [catch {hav::tile test_tile_room {a c} {
        {x1 {hav::switch -dev nfet_g5v0d10v5 -w 1 -fingers 1 -ring p} {d a s c}}
    }} message]
    set hav::tilerules $rules
    list $status $message
} -result {1 {hav::tile: test_tile_room: the pins of x1 leave no room for the stub of d}}

# The drain bus of a four-finger switch has room for a wide stub, and the
# ring pin on the same net has room for one place only.
test block-wide {a wide net takes a wide track and stub} -body {
    hav::tile test_tile_wide {a c} {
        {x1 {hav::switch -dev nfet_g5v0d10v5 -w 10 -fingers 4 -ring p} {d a g c s c b a}}
    } {} {} {wide {a}}
    set pitch [dict get $hav::tilerules pitch]
    set wire [dict get $hav::tilerules wire]
    set heights [lmap port {a c} {
        lassign [dict get [hav::cellpins test_tile_wide] $port] - x0 y0 x1 y1
        expr {$y1 - $y0}
    }]
    set vias [lmap rect [dict get [hav::magrects [file join $hav::build mag test_tile_wide.mag]] via3] {
        expr {[lindex $rect 2] - [lindex $rect 0]}
    }]
    list $heights [lsort -integer $vias]
} -result [list [list 240 80] [list 64 64 64 224]]

# Two NMOS switches in p-tap rings, without and with the tight option. The
# second switch's pins find places at the smaller gap too.
test block-tight {cells in p-tap rings alone stand tapgap apart in a tight tile} -body {
    set switch {hav::switch -dev nfet_g5v0d10v5 -w 4 -fingers 2 -ring p}
    set cells [list [list x1 $switch {d a g c s c b c}] [list x2 $switch {d c g a s a b c}]]
    hav::tile test_tile_loose {a c} $cells
    hav::tile test_tile_tight {a c} $cells {} {} {tight 1}
    set widths [lmap tile {test_tile_loose test_tile_tight} {
        lassign [hav::cellbox $tile] x0 - x1
        expr {$x1 - $x0}
    }]
    expr {[lindex $widths 0] - [lindex $widths 1]}
} -result [expr {[dict get $hav::tilerules gap] - [dict get $hav::tilerules tapgap]}]
