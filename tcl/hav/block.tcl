# hav::block: the pulser's tiles, each rows of hav cells about a routing channel

namespace eval hav {
    # Tile layout values in internal units (5 nm). The gap keeps the 5 V
    # n-wells of neighbouring rings 2.3 um apart, above the kit's spacing for
    # n-wells at different potentials. Two cells in p-tap rings alone need
    # only tapgap, which keeps the HVI that each cell's GDS carries 0.215 um
    # past its ring 0.7 um from the next, and a tile asks for it with its
    # tight option. Stubs run on met3 and tracks on met4. A wide net's stubs
    # and track take lanes places on the pitch, drawn as one wire with an
    # array of vias.
    variable tilerules {
        gap 600
        tapgap 240
        margin 200
        pitch 160
        wire 80
        via1 52
        via 64
        jog 140
        platespace 60
        shortest 160
        nudge 10
        lanes 2
    }

    # tile -> procedure that draws it, in the order hav::block builds them
    variable tiles {
        pl_lcs hav::tile_lcs
        pl_lc hav::tile_lc
        pl_slsl hav::tile_slsl
        pl_omt hav::tile_omt
        pl_samt hav::tile_samt
        cap_m3_r11_c11_k2 hav::tile_dec
        pl_ldo hav::tile_ldo
    }
}

proc hav::block {args} {
    set command hav::block
    set usage "pulser -coarse 1|2|3"
    if {$args eq "-help"} {
        puts "usage: $command $usage"
        return
    }
    set design [lindex $args 0]
    if {$design ne "pulser"} {
        fail $command "unknown design [shown $design]; usage: $command $usage"
    }
    set options [options $command $usage {-coarse required} [lrange $args 1 end]]
    set coarse [dict get $options -coarse]
    if {![regexp {^[1-3]$} $coarse]} {
        fail $command "coarse setting count [shown $coarse] must be 1, 2 or 3"
    }

    variable tiles
    set made {}
    dict for {tile procedure} $tiles {
        if {$tile eq "pl_samt" && $coarse < 2} {
            continue
        }
        lappend made [$procedure]
    }
    return $made
}

# bounding box of a cell in its own coordinates
proc hav::cellbox {cell} {
    load $cell -silent
    return [around 0]
}

# Ports of a generated cell from its .mag file, each {name layer x0 y0 x1
# y1}. A label is grown to the largest rectangle of its layer drawn in the
# cell itself that contains it, which is the bus or plate it sits on. Magic
# saves a bus as pieces between its vias, so pieces of one strip are joined
# first. A label on a layer in kept stays as it is. That is met4 for a
# sub-tile, whose port is the one place on its track where its own stub
# ends.
proc hav::cellpins {cell {kept metal4}} {
    set path [file join $hav::build mag $cell.mag]
    set rects [magrects $path]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set scale [magscale $text]
    set pins {}
    foreach {- layer x0 y0 x1 y1 name} [regexp -all -inline -line {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        lassign [lmap value [list $x0 $y0 $x1 $y1] {expr {$value * $scale}}] x0 y0 x1 y1
        set best [list $x0 $y0 $x1 $y1]
        set area 0
        foreach rect [expr {$layer ni $kept ? [strips $rects $layer] : {}}] {
            lassign $rect rx0 ry0 rx1 ry1
            if {$rx0 <= $x0 && $ry0 <= $y0 && $rx1 >= $x1 && $ry1 >= $y1 && ($rx1 - $rx0) * ($ry1 - $ry0) > $area} {
                set best $rect
                set area [expr {($rx1 - $rx0) * ($ry1 - $ry0)}]
            }
        }
        dict set pins $name [list $layer {*}$best]
    }
    return $pins
}

# a layer's rectangles with the vias that carry it, joined along each strip
proc hav::strips {rects layer} {
    set carriers {metal1 {metal1 viali via1} metal2 {metal2 via1 via2} metal3 {metal3 via2 via3}}
    set pieces {}
    foreach section [expr {[dict exists $carriers $layer] ? [dict get $carriers $layer] : [list $layer]}] {
        if {[dict exists $rects $section]} {
            lappend pieces {*}[dict get $rects $section]
        }
    }
    # pieces sorted by their left edge, each joined to the open strip of
    # its own height when they touch
    set open {}
    set joined {}
    foreach rect [lsort -integer -index 0 $pieces] {
        lassign $rect x0 y0 x1 y1
        set key "$y0 $y1"
        if {[dict exists $open $key] && [lindex [dict get $open $key] 2] >= $x0} {
            lassign [dict get $open $key] sx0 - sx1
            dict set open $key [list $sx0 $y0 [expr {max($sx1, $x1)}] $y1]
            continue
        }
        if {[dict exists $open $key]} {
            lappend joined [dict get $open $key]
        }
        dict set open $key $rect
    }
    return [concat $joined [dict values $open]]
}

# Draw a tile: the devices in a row, the capacitors in a row above, and
# between them a channel of met4 tracks, one per net or shared where the
# nets' spans allow. Each entry is {instance command {pin net ...}}, where
# command makes the cell. The word row among the devices starts another
# device row above the last, whose cells the stubs of the rows below cross
# on met3. Above the channel the word row starts a row whose cells rest on
# those below them, and any cell may stand there. Rails names two nets
# whose met1 pins in the device rows strap on met2 to rails beside their
# row instead, the first's to a rail below and the second's to a rail
# above, and the rails rise to the channel left of the rows. Options are
# wide, nets that get wide tracks and wide stubs where their pins have room,
# and tight, which sets cells in p-tap rings alone tapgap apart in a device
# row. Ports are labelled on their tracks in the order given. Returns the
# tile's name.
proc hav::tile {name ports devices {capacitors {}} {rails {}} {options {}}} {
    variable tilerules
    dict with tilerules {}
    set wide [expr {[dict exists $options wide] ? [dict get $options wide] : {}}]
    set tight [expr {[dict exists $options tight] && [dict get $options tight]}]
    setup
    if {[done $name]} {
        return $name
    }

    # cells first, so that the tile is drawn in one go
    set entries {}
    foreach group {devices capacitors} row {0 1} {
        set level 0
        foreach entry [set $group] {
            if {$entry eq "row"} {
                incr level
                continue
            }
            lassign $entry instance make connections
            set cell [uplevel #0 $make]
            # a capacitor's top plate can be met anywhere along its edge
            set pins [expr {$row ? [cellpins $cell {}] : [cellpins $cell]}]
            lappend entries [list $row $instance $cell $connections [cellbox $cell] $pins $level]
        }
        if {!$row} {
            set levels $level
        }
    }
    lassign $rails sink source

    # met1 pins that strap to a rail, only in cells with no met2 of their own
    set straps {}
    set strapnets {}
    foreach entry $entries {
        lassign $entry row instance cell connections bounds pins level
        if {$row || [regexp {<< metal2 >>} [magtext $cell]]} {
            continue
        }
        dict for {pin net} $connections {
            if {[dict exists $pins $pin] && [lindex [dict get $pins $pin] 0] eq "metal1"
                    && (($net eq $sink && $level > 0) || $net eq $source)} {
                dict set straps $instance $pin [expr {$net eq $sink ? "below" : "above"}]
                dict set strapnets $net 1
            }
        }
    }
    fresh $name

    # device rows from y = 0 up, each left to right
    set y 0
    set top 0
    set placed {}
    set taken {}
    set bases {}
    set broad {}
    for {set row 0} {$row <= $levels} {incr row} {
        set x 0
        set height 0
        set rowtaken {}
        set last {}
        lappend bases $y
        foreach entry $entries {
            lassign $entry device instance cell connections bounds pins at
            if {$device || $at != $row} {
                continue
            }
            lassign $bounds bx0 by0 bx1 by1
            set ptap [ptaponly $cell]
            if {$last ne ""} {
                incr x [expr {$tight && $last && $ptap ? $tapgap : $gap}]
            }
            set last $ptap
            set strapped [expr {[dict exists $straps $instance] ? [dict get $straps $instance] : {}}]
            set widths [widepins $connections $pins $wide $strapped]

            # A cell with met3 of its own, such as a sub-tile, would meet the
            # stubs that cross its row from below, so it moves right until
            # none of them does.
            set clear [expr {$row > 0 && [regexp {<< metal3 >>} [magtext $cell]]}]
            set crossing $taken
            while {1} {
                if {$clear} {
                    set x [clearance $x [expr {$bx1 - $bx0}] $crossing]
                }
                set before [list $taken $rowtaken]
                lassign [slots $name $x $bx0 $instance $connections $pins taken rowtaken $strapped $widths] found places widened
                if {!$clear || [clearance $found [expr {$bx1 - $bx0}] $crossing] == $found} {
                    break
                }
                lassign $before taken rowtaken
                set x $found
            }
            set x $found
            dict set broad $instance $widened
            place $cell $x $y 0 $instance $bx0 $by0
            lappend placed [list $instance $cell [expr {$x - $bx0}] [expr {$y - $by0}] $places]
            set height [expr {max($height, $by1 - $by0)}]
            set x [expr {$x + $bx1 - $bx0}]
        }
        if {$height} {
            set top [expr {$y + $height}]
            set y [expr {$top + $gap}]
        }
    }

    # every net and its pins
    set nets {}
    foreach entry $entries {
        dict for {pin net} [lindex $entry 3] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    foreach port $ports {
        if {$port ni $nets} {
            fail hav::tile "$name: port $port reaches no pin"
        }
    }

    # Places above the channel, drawn once the channel is known. Each row
    # there starts from the left again, and a cell rests on the highest
    # cell below it, so short cells can stack beside a tall one.
    set rowtaken {}
    set above {}
    set skyline {}
    set current -1
    foreach entry $entries {
        lassign $entry row instance cell connections bounds pins level
        if {!$row} {
            continue
        }
        if {$level != $current} {
            set x 0
            set current $level
        }
        lassign $bounds bx0 by0 bx1 by1
        lassign [slots $name $x $bx0 $instance $connections $pins taken rowtaken {} [widepins $connections $pins $wide {} 1]] x places widened
        dict set broad $instance $widened
        set width [expr {$bx1 - $bx0}]
        set lift 0
        foreach {x0 x1 y1} $skyline {
            if {$x0 < $x + $width + $gap && $x < $x1 + $gap} {
                set lift [expr {max($lift, $y1 + $gap)}]
            }
        }
        lappend skyline $x [expr {$x + $width}] [expr {$lift + $by1 - $by0}]
        lappend above [list $x $places $lift]
        set x [expr {$x + $width + $gap}]
    }

    # a met3 riser left of the rows for each net with rails
    set risers {}
    foreach net [list $sink $source] {
        if {[dict exists $strapnets $net]} {
            dict set risers $net [expr {-([dict size $risers] + 1) * $pitch}]
        }
    }

    # Each net's track runs between its outermost stubs, at least as long
    # as met4's minimum area asks. Nets share a track where their spans
    # leave the pitch between them, lowest start first.
    set spans {}
    foreach entry $entries places [concat [lmap where $placed {lindex $where 4}] [lmap where $above {lindex $where 1}]] {
        dict for {pin net} [lindex $entry 3] {
            if {[dict exists $straps [lindex $entry 1] $pin]} {
                continue
            }
            set at [dict get $places $pin]
            set end [expr {$at + [reach $broad [lindex $entry 1] $pin]}]
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] low high
                dict set spans $net [list [expr {min($low, $at)}] [expr {max($high, $end)}]]
            } else {
                dict set spans $net [list $at $end]
            }
        }
    }
    dict for {net riser} $risers {
        lassign [expr {[dict exists $spans $net] ? [dict get $spans $net] : [list $riser $riser]}] low high
        dict set spans $net [list [expr {min($low, $riser)}] [expr {max($high, $riser)}]]
    }
    dict for {net span} $spans {
        lassign $span low high
        dict set spans $net [list $low [expr {max($high, $low + $shortest - $wire)}]]
    }
    set ends {}
    set assigned {}
    set thickness {}
    set order [lsort -integer -index 1 [lmap net $nets {list $net [lindex [dict get $spans $net] 0]}]]
    foreach pair $order {
        set net [lindex $pair 0]
        lassign [dict get $spans $net] low high
        set count [expr {$net in $wide ? $lanes : 1}]
        set index 0
        while {[lsearch -exact [lmap end [lrange $ends $index [expr {$index + $count - 1}]] {expr {$low < $end + $pitch}}] 1] >= 0} {
            incr index
        }
        for {set lane $index} {$lane < $index + $count} {incr lane} {
            if {$lane == [llength $ends]} {
                lappend ends $high
            } else {
                lset ends $lane $high
            }
        }
        dict set assigned $net $index
        dict set thickness $net [expr {($count - 1) * $pitch + $wire}]
    }
    set bottom [expr {$top + $margin}]
    set tracks {}
    foreach net $nets {
        dict set tracks $net [expr {$bottom + [dict get $assigned $net] * $pitch + [dict get $thickness $net] / 2}]
    }
    set ceiling [expr {$bottom + [llength $ends] * $pitch}]

    # cells above the channel
    set base [expr {$ceiling + $margin}]
    foreach entry [lmap entry $entries {expr {[lindex $entry 0] ? $entry : [continue]}}] where $above {
        lassign $entry row instance cell connections bounds pins
        lassign $bounds bx0 by0 bx1 by1
        lassign $where x places lift
        place $cell $x [expr {$base + $lift}] 0 $instance $bx0 $by0
        lappend placed [list $instance $cell [expr {$x - $bx0}] [expr {$base + $lift - $by0}] $places]
    }

    # every pin's stub or strap at its place
    set stubs {}
    set railspans {}
    foreach entry $entries where $placed {
        lassign $entry row instance cell connections bounds pins level
        lassign $where - - dx dy places
        dict for {pin net} $connections {
            lassign [dict get $pins $pin] layer x0 y0 x1 y1
            set rect [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
            set at [dict get $places $pin]
            if {![dict exists $straps $instance $pin]} {
                lappend stubs [list $at $row $layer $rect $net [expr {$dy + [lindex $bounds 1]}] [reach $broad $instance $pin]]
                continue
            }

            # the rail in the gap below the row, or above it, where the
            # top row's rail runs in the margin under the channel
            set middle [expr {($y0 + $y1) / 2 + $dy}]
            if {[dict get $straps $instance $pin] eq "below"} {
                set rail [expr {[lindex $bases $level] - $gap / 2 + $pitch / 2}]
            } elseif {$level < [llength $bases] - 1} {
                set rail [expr {[lindex $bases [expr {$level + 1}]] - $gap / 2 - $pitch / 2}]
            } else {
                set rail [expr {$top + $margin / 2}]
            }
            rect metal1 [expr {$at - $wire / 2}] [expr {$middle - $wire / 2}] [expr {$at + $wire / 2}] [expr {$middle + $wire / 2}]
            rect via1 [expr {$at - $via1 / 2}] [expr {$middle - $via1 / 2}] [expr {$at + $via1 / 2}] [expr {$middle + $via1 / 2}]
            rect metal2 [expr {$at - $wire / 2}] [expr {min($middle, $rail) - $wire / 2}] [expr {$at + $wire / 2}] [expr {max($middle, $rail) + $wire / 2}]
            dict lappend railspans [list $net $rail] $at
        }
    }

    # rails from their riser to the last strap
    dict for {key places} $railspans {
        lassign $key net rail
        set riser [dict get $risers $net]
        rect metal2 [expr {$riser - $wire / 2}] [expr {$rail - $wire / 2}] [expr {[tcl::mathfunc::max {*}$places] + $wire / 2}] [expr {$rail + $wire / 2}]
        rect via2 [expr {$riser - $via / 2}] [expr {$rail - $via / 2}] [expr {$riser + $via / 2}] [expr {$rail + $via / 2}]
    }
    dict for {net riser} $risers {
        set lowest [tcl::mathfunc::min {*}[lmap key [dict keys $railspans] {expr {[lindex $key 0] eq $net ? [lindex $key 1] : [continue]}}]]
        lappend stubs [list $riser 0 metal2 [list $riser $lowest $riser $lowest] $net {} 0]
    }

    # stubs, vias and tracks, a wide stub reaching right of its place
    foreach stub $stubs {
        lassign $stub at row layer rect net floor reach
        set track [dict get $tracks $net]
        set half [expr {[dict get $thickness $net] / 2}]
        lassign $rect x0 y0 x1 y1
        set left [expr {$at - $wire / 2}]
        set right1 [expr {$at + $reach + $wire / 2}]
        set viaright [expr {$at + $reach + $via / 2}]
        set middle [expr {($y0 + $y1) / 2}]
        if {$layer in {metal1 metal2}} {
            # toward the channel: up from a device row, down from the row above
            set from $middle
            if {$layer eq "metal1"} {
                set from [expr {$row ? $middle - $jog : $middle + $jog}]
                rect metal1 $left [expr {$middle - $wire / 2}] $right1 [expr {$middle + $wire / 2}]
                rect via1 [expr {$at - $via1 / 2}] [expr {$middle - $via1 / 2}] [expr {$at + $reach + $via1 / 2}] [expr {$middle + $via1 / 2}]
                rect metal2 $left [expr {min($middle, $from) - $wire / 2}] $right1 [expr {max($middle, $from) + $wire / 2}]
            }
            rect via2 [expr {$at - $via / 2}] [expr {$from - $via / 2}] $viaright [expr {$from + $via / 2}]
            rect metal3 $left [expr {min($from - $wire / 2, $track - $half)}] $right1 [expr {max($from + $wire / 2, $track + $half)}]
        } elseif {$row == 0} {
            # a tile's port sits on its own track over a stub of the same
            # net, which now goes on up to this channel
            if {$layer ne "metal4"} {
                fail hav::tile "$name: a device pin on $layer is not routed"
            }
            rect via3 [expr {$at - $via / 2}] [expr {$middle - $via / 2}] $viaright [expr {$middle + $via / 2}]
            rect metal3 $left [expr {$middle - $wire / 2}] $right1 [expr {$track + $half}]
        } else {
            ::switch -- $layer {
                metal3 {
                    rect metal3 $left [expr {$track - $half}] $right1 [expr {$y0 + $wire / 2}]
                }
                metal4 {
                    # Leave the top plate on met4 past the bottom plate's
                    # edge, then go down to met3 clear of the plate.
                    set plate [platebottom $rect $floor]
                    set down [expr {$plate - $platespace - $via / 2 - $wire / 2}]
                    rect metal4 $left [expr {$down - $wire / 2}] $right1 [expr {$y0 + $wire / 2}]
                    rect via3 [expr {$at - $via / 2}] [expr {$down - $via / 2}] $viaright [expr {$down + $via / 2}]
                    rect metal3 $left [expr {$track - $half}] $right1 [expr {$down + $wire / 2}]
                }
                default {
                    fail hav::tile "$name: a capacitor pin on $layer is not routed"
                }
            }
        }
        set cover [expr {$half - $wire / 2 + $via / 2}]
        rect via3 [expr {$at - $via / 2}] [expr {$track - $cover}] $viaright [expr {$track + $cover}]
    }
    dict for {net span} $spans {
        lassign $span low high
        set track [dict get $tracks $net]
        set half [expr {[dict get $thickness $net] / 2}]
        rect metal4 [expr {$low - $wire / 2}] [expr {$track - $half}] [expr {$high + $wire / 2}] [expr {$track + $half}]
    }

    # ports at the left end of their tracks
    foreach port $ports {
        set track [dict get $tracks $port]
        set low [lindex [dict get $spans $port] 0]
        set half [expr {[dict get $thickness $port] / 2}]
        pin $port metal4 [expr {$low - $wire / 2}] [expr {$track - $half}] [expr {$low + $wire / 2}] [expr {$track + $half}]
    }
    store $name
    return $name
}

# Stubs all reach the channel, so no two may share an x, and in a row no
# two met2 jogs or straps may. A cell goes to the lowest x from x up at
# which each of its pins, earliest end first, finds a place on the pitch
# from every place taken before. A pin in wide takes lanes places in a row
# where its pin has room for them, and one place where it has not. Returns
# that x, the pins' places and the pins placed wide, and adds the places to
# the caller's lists.
proc hav::slots {name x bx0 instance connections pins listname rowlistname strapped {wide {}}} {
    variable tilerules
    upvar $listname taken $rowlistname rowtaken
    set pitch [dict get $tilerules pitch]
    set half [expr {[dict get $tilerules wire] / 2}]
    set ranges {}
    dict for {pin net} $connections {
        if {![dict exists $pins $pin]} {
            fail hav::tile "$name: $instance has no pin $pin"
        }
        lassign [dict get $pins $pin] layer x0 y0 x1 y1
        set low [expr {$x0 - $bx0 + $half}]
        set high [expr {$x1 - $bx0 - $half}]
        if {$low > $high} {
            set low [expr {($low + $high) / 2}]
            set high $low
        }
        set lists [expr {[dict exists $strapped $pin] ? {row} : $layer eq "metal1" ? {all row} : {all}}]
        set reach [expr {$pin in $wide ? ([dict get $tilerules lanes] - 1) * $pitch : 0}]
        lappend ranges [list $pin $low $high $lists $reach]
    }
    set ranges [lsort -integer -index 2 [lsort -integer -index 1 $ranges]]
    while {1} {
        set used [dict create all $taken row $rowtaken]
        set places {}
        set widened {}
        foreach range $ranges {
            lassign $range pin low high lists reach
            foreach span [lsort -unique -integer -decreasing [list $reach 0]] {
                set at [expr {$x + $low}]
                foreach other [lsort -integer [concat {*}[lmap list $lists {dict get $used $list}]]] {
                    if {$other > $at - $pitch && $other < $at + $span + $pitch} {
                        set at [expr {$other + $pitch}]
                    }
                }
                if {$at + $span <= $x + $high} {
                    break
                }
            }
            if {$at + $span > $x + $high} {
                break
            }
            dict set places $pin $at
            for {set step 0} {$step <= $span} {incr step $pitch} {
                foreach list $lists {
                    dict lappend used $list [expr {$at + $step}]
                }
            }
            if {$span} {
                lappend widened $pin
            }
        }
        if {[dict size $places] == [llength $ranges]} {
            set taken [dict get $used all]
            set rowtaken [dict get $used row]
            return [list $x $places $widened]
        }

        # past every place taken before, only the cell's own pins are left
        set before [concat $taken $rowtaken]
        if {![llength $before] || $x + [lindex $ranges 0 1] > [tcl::mathfunc::max {*}$before] + $pitch} {
            fail hav::tile "$name: the pins of $instance leave no room for the stub of $pin"
        }
        incr x [dict get $tilerules nudge]
    }
}

# whether a cell is drawn in a p-tap ring of its own with no n-well
proc hav::ptaponly {cell} {
    set text [magtext $cell]
    set uses [lmap {- used} [regexp -all -inline -line {^use (\S+)} $text] {set used}]
    return [expr {"hav_ptap_corner" in $uses && ![regexp {<< nwell >>} $text]
        && [lsearch -not -glob $uses hav_*] < 0 && [lsearch -glob $uses hav_ntap_*] < 0}]
}

# the lowest x from x up at which a cell of this width has no stub place
# within the pitch of its edges
proc hav::clearance {x width places} {
    set pitch [dict get $hav::tilerules pitch]
    foreach place [lsort -integer $places] {
        if {$place > $x - $pitch && $place < $x + $width + $pitch} {
            set x [expr {$place + $pitch}]
        }
    }
    return $x
}

# Pins of a cell that may take a wide stub: those on a wide net, except
# straps and, in a device row, a sub-tile's met4 port, which is a single
# place on its own track.
proc hav::widepins {connections pins wide strapped {above 0}} {
    set chosen {}
    dict for {pin net} $connections {
        if {$net in $wide && ![dict exists $strapped $pin] && [dict exists $pins $pin]
                && ($above || [lindex [dict get $pins $pin] 0] ne "metal4")} {
            lappend chosen $pin
        }
    }
    return $chosen
}

# how far right of its place a pin's stub reaches
proc hav::reach {broad instance pin} {
    variable tilerules
    if {[dict exists $broad $instance] && $pin in [dict get $broad $instance]} {
        return [expr {([dict get $tilerules lanes] - 1) * [dict get $tilerules pitch]}]
    }
    return 0
}

# lowest met3 of a capacitor cell under a point, the bottom plate's edge
proc hav::platebottom {rect floor} {
    return [expr {min([lindex $rect 1], $floor)}]
}

# tiles of the pulser, each against its subcircuit in cells/

proc hav::tile_lcs {} {
    set p {hav::switch -dev pfet_g5v0d10v5}
    set n {hav::switch -dev nfet_g5v0d10v5}
    return [tile pl_lcs {in out outb vddl vddi vss} [list \
        [list xip "$p -w 1 -fingers 1 -ring n" {d inb g in s vddl b vddl}] \
        [list xin "$n -w 0.5 -fingers 1 -ring p" {d inb g in s vss b vss}] \
        [list xna "$n -w 2 -fingers 1 -ring p" {d outb g in s vss b vss}] \
        [list xnb "$n -w 2 -fingers 1 -ring p" {d out g inb s vss b vss}] \
        [list xpa "$p -w 0.5 -fingers 1 -l 1 -ring n" {d outb g out s vddi b vddi}] \
        [list xpb "$p -w 0.5 -fingers 1 -l 1 -ring n" {d out g outb s vddi b vddi}]]]
}

proc hav::tile_lc {} {
    set p {hav::switch -dev pfet_g5v0d10v5}
    set n {hav::switch -dev nfet_g5v0d10v5}
    return [tile pl_lc {in out outb vddl vddi vss} [list \
        [list xip "$p -w 2 -fingers 1 -ring n" {d inb g in s vddl b vddl}] \
        [list xin "$n -w 1 -fingers 1 -ring p" {d inb g in s vss b vss}] \
        [list xna "$n -w 4 -fingers 1 -ring p" {d na g in s vss b vss}] \
        [list xnb "$n -w 4 -fingers 1 -ring p" {d nb g inb s vss b vss}] \
        [list xpa "$p -w 1 -fingers 1 -l 1 -ring n" {d na g nb s vddi b vddi}] \
        [list xpb "$p -w 1 -fingers 1 -l 1 -ring n" {d nb g na s vddi b vddi}] \
        [list xa1p "$p -w 2 -fingers 1 -ring n" {d a1 g na s vddi b vddi}] \
        [list xa1n "$n -w 1 -fingers 1 -ring p" {d a1 g na s vss b vss}] \
        [list xa2p "$p -w 6 -fingers 2 -ring n" {d a2 g a1 s vddi b vddi}] \
        [list xa2n "$n -w 3 -fingers 2 -ring p" {d a2 g a1 s vss b vss}] \
        [list xa3p "$p -w 20 -fingers 4 -ring n" {d out g a2 s vddi b vddi}] \
        [list xa3n "$n -w 10 -fingers 4 -ring p" {d out g a2 s vss b vss}] \
        [list xb1p "$p -w 2 -fingers 1 -ring n" {d b1 g nb s vddi b vddi}] \
        [list xb1n "$n -w 1 -fingers 1 -ring p" {d b1 g nb s vss b vss}] \
        [list xb2p "$p -w 6 -fingers 2 -ring n" {d b2 g b1 s vddi b vddi}] \
        [list xb2n "$n -w 3 -fingers 2 -ring p" {d b2 g b1 s vss b vss}] \
        [list xb3p "$p -w 20 -fingers 4 -ring n" {d outb g b2 s vddi b vddi}] \
        [list xb3n "$n -w 10 -fingers 4 -ring p" {d outb g b2 s vss b vss}]] {} {} {tight 1}]
}

proc hav::tile_slsl {} {
    set p {hav::switch -dev pfet_g5v0d10v5}
    set n {hav::switch -dev nfet_g5v0d10v5}
    return [tile pl_slsl {q rail set reset vss} [list \
        [list xp1 "$p -w 2 -fingers 1 -ring n" {d q g qb s rail b rail}] \
        [list xn1 "$n -w 1 -fingers 1 -ring p" {d q g qb s vss b vss}] \
        [list xp2 "$p -w 1 -fingers 1 -ring n" {d qb g q s rail b rail}] \
        [list xn2 "$n -w 1 -fingers 1 -ring p" {d qb g q s vss b vss}] \
        [list xns "$n -w 10 -fingers 2 -ring p" {d q g set s vss b vss}] \
        [list xnr "$n -w 2 -fingers 1 -ring p" {d qb g reset s vss b vss}] \
        [list xnh "$n -w 2 -fingers 1 -ring p" {d rail g reset s q b vss}]] {} {} {tight 1}]
}

# C_DEC is the stacked array as hav::caparray draws it
proc hav::tile_dec {} {
    return [caparray -unit cap_mim_m3_1 -rows 11 -cols 11 -stack 2]
}
