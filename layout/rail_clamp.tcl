drc off
snap internal
gds readonly true
gds read ../clamp_array.gds
gds read ../trigger_driver.gds
gds read ../rc_detector.gds
load rail_clamp -silent
select top cell

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# Leaf with its origin at x y, flipped left to right when asked
proc leaf {cell x y {flip ""}} {
    box 0um 0um 0um 0um
    if {$flip eq ""} {
        getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
    } else {
        getcell $cell h child 0 0 parent [on_grid $x]um [on_grid $y]um
    }
    return [instance list self]
}

# Centre of a leaf's label in um
proc label_at {instance name} {
    box -1000um -1000um -1000um -1000um
    findlabel $instance/$name
    box units microns
    lassign [box values] x1 y1 x2 y2
    if {$x1 < -999} {
        error "no label $name in $instance"
    }
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Single cut between metal n and n+1 centred on x y, 0.5 um pads
proc cut {n x y} {
    set name [lindex {- via1 via2 via3 via4} $n]
    rect metal$n [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal[expr {$n + 1}] [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect $name [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Cuts from metal n up to metal m at one point
proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {
        cut $n $x $y
    }
}

proc port_label {name layer x y} {
    box [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    paint $layer
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

proc um {value} {
    return [on_grid $value]um
}

# FLOORPLAN
# Pin edge on the left: the VDD and VSS landings, then the array, the driver
# and the detector, which is flipped so that its pins face the driver. The
# array sits 8 um up to leave room under it for the trig band.
set height 176.0
set vdd_land {0.0 10.0}
set vss_land {15.0 25.0}
set array_x 90.7                     ;# array centre
set array_y 92.0
set driver_x 162.4                   ;# 8 um from the array, room for the VSS stack and four tracks
set detector_right 329.9             ;# 8 um from the driver, room for three tracks and four stacks
set width 332.9                      ;# en_n and test stacks beyond the detector

set array [leaf clamp_array $array_x $array_y]
leaf trigger_driver $driver_x 0
leaf rc_detector $detector_right 0 flip

# Array geometry in macro coordinates
set array_left [expr {$array_x - 63.7}]
set array_right [expr {$array_x + 63.7}]
set array_bottom [expr {$array_y - 84.0}]
set spine_low [expr {$array_y - 77.4}]
set spine_high [expr {$array_y + 77.4}]
set vdd_spine_left [expr {$array_left + 6.0}]
set vss_straps {}
set vdd_straps {}
foreach row {-63.9 -21.3 21.3 63.9} {
    lappend vss_straps [list [expr {$array_y + $row - 13.5}] [expr {$array_y + $row - 5.1}]]
    lappend vdd_straps [list [expr {$array_y + $row + 5.1}] [expr {$array_y + $row + 13.5}]]
}

# VDD LANDING
# Fed along its whole length through TopVia2 into a TopMetal1 plate that runs
# under the VSS landing into the array's outer spine, so the spine carries
# almost no current along its length. The plate stays under 30 um wide, where
# the kit would ask for slits.
lassign $vdd_land x1 x2
set plate_left [expr {$vdd_spine_left - 29.0}]
rect metal7 $x1 0 $x2 $height
rect metal6 $plate_left $spine_low $vdd_spine_left $spine_high
rect via6 $plate_left $spine_low $x2 $spine_high

# VSS LANDING
# The array's VSS straps run on into it.
lassign $vss_land x1 x2
rect metal7 $x1 0 $x2 $height
foreach strap $vss_straps {
    lassign $strap y1 y2
    rect metal7 $x2 $y1 $array_left $y2
}

# TRIG BAND
# TopMetal1 and TopMetal2 in parallel under the array from the driver's trig
# bus to a TopMetal1 column, which rises at the array's centre into the bottom
# pad of the trigger trunk. The band keeps 1.7 um of TopMetal1 from the
# array's feet and 5.1 um of TopMetal2 from its lowest strap, which the
# kit's wide-metal rule asks for.
set column {84.7 96.7}
set trunk_pad_top [expr {$array_y - 45.6 + 1.0}]
set band_tm1_top [expr {$array_bottom - 1.7}]
set band_tm2_top [expr {$array_bottom + 1.5}]
set band_tm2_end [expr {$driver_x - 2.0}]
lassign $column c1 c2
rect metal6 $c1 0 $c2 $trunk_pad_top
rect metal6 $c1 0 $driver_x $band_tm1_top
rect metal6 $driver_x 0 [expr {$driver_x + 10.0}] 5.0
rect metal7 $c1 0 $band_tm2_end $band_tm2_top
rect via6 $c1 0 $band_tm2_end $band_tm1_top

# A TopMetal2 strip 2 um under the driver's VDD plates doubles its trig bus,
# which carries the whole trigger current to the band at its left end.
set bus_end [expr {$driver_x + 68.68}]
rect metal7 $band_tm2_end 0 $bus_end 4.835
rect via6 $band_tm2_end 0 $bus_end 4.835

# DRIVER SUPPLY
# Every VDD strap crosses the gap into the driver's first TopMetal2 plate,
# which goes on over the upper half of the driver, free of top metal, to the
# top strap. The lowest VSS strap runs into the gap and drops to Metal2 onto
# the driver's VSS spine, and on to a Metal2 and Metal3 line along the bottom
# edge to the detector.
set plate_top [lindex $vdd_straps end 0]
rect metal7 $driver_x 87.0 [expr {$driver_x + 27.0}] $plate_top
foreach strap [lrange $vdd_straps 0 2] {
    lassign $strap y1 y2
    rect metal7 $array_right $y1 [expr {$driver_x + 1.0}] $y2
}
lassign [lindex $vss_straps 0] y1 y2
set stack_x1 [expr {$array_right + 1.7}]
set stack_x2 [expr {$driver_x - 2.0}]
rect metal7 $array_right $y1 $stack_x2 $y2
rect metal6 $stack_x1 $y1 $stack_x2 $y2
rect via6 $stack_x1 $y1 $stack_x2 $y2
rect via5 [expr {$stack_x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$stack_x2 - 0.5}] [expr {$y2 - 0.5}]
foreach n {4 3 2} {
    rect metal$n $stack_x1 [expr {$y1 + 0.5}] $stack_x2 [expr {$y2 - 0.5}]
    rect via$n [expr {$stack_x1 + 0.3}] [expr {$y1 + 0.8}] [expr {$stack_x2 - 0.3}] [expr {$y2 - 0.8}]
}
rect metal2 $stack_x1 [expr {$y1 + 0.5}] [expr {$driver_x + 1.0}] [expr {$y2 - 0.5}]
rect metal2 $stack_x1 0.5 [expr {$stack_x1 + 2.0}] [expr {$y1 + 0.5}]
rect metal3 $stack_x1 0.5 [expr {$stack_x1 + 2.0}] [expr {$y1 + 0.5}]
set detector_left [expr {$detector_right - 90.0}]
rect metal2 $stack_x1 0.5 [expr {$detector_left + 1.0}] 4.0
rect metal3 $stack_x1 0.5 [expr {$detector_left + 1.0}] 4.0

# DETECTOR SUPPLY
# The top VDD strap runs over the driver to the detector's TopMetal1 strap at
# its far top corner, and drops through its own stack onto the detector's
# Metal3 VDD band beside it, where the band is free of Metal4 and Metal5.
lassign [lindex $vdd_straps end] y1 y2
set tm1_strap [list [expr {$detector_right - 8.0}] [expr {$detector_right - 4.0}]]
lassign $tm1_strap t1 t2
set drop [list [expr {$detector_right - 32.0}] [expr {$detector_right - 12.0}]]
lassign $drop d1 d2
rect metal7 $array_right $y1 [expr {$t2 + 0.5}] $y2
rect metal6 $d1 $y1 $t2 $y2
rect via6 $d1 $y1 $t2 $y2
rect via5 [expr {$d1 + 0.5}] 167.0 [expr {$d2 - 0.5}] 168.9
foreach n {4 3} {
    rect metal$n $d1 166.6 $d2 169.5
    rect via$n [expr {$d1 + 0.5}] 166.9 [expr {$d2 - 0.5}] 169.2
}
rect metal5 $d1 166.6 $d2 169.5

# DETECTOR TO DRIVER
# Metal4 tracks in the gaps, Metal3 stubs onto the pin lines, Metal5 over the
# driver. Pin lines are at the leaves' own heights.
set pins_left {n3 50.7 n3b 51.9 en_n 53.1 e 68.7}
set pins_right {n2 68.1 vres 69.3 n1 85.4}
set pins_detector {e 143.69 n1 144.74 n3b 145.79 test 146.79 n2 147.79 n3 148.79 vres 150.04}
set crossing {e 143.69 n3b 145.79 n3 148.79 en_n 152.25}
set tracks_left {en_n 156.0 n3b 157.0 n3 158.0 e 159.0}
set tracks_right {n2 232.8 vres 233.8 n1 234.8}
set stack_detector 237.0
set stack_edge 331.0

# driver's left pins up to Metal5 and over the driver
foreach {net y} $pins_left {
    set x [dict get $tracks_left $net]
    set top [dict get $crossing $net]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$driver_x + 0.3}] [expr {$y + 0.15}]
    cut 3 $x $y
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$top + 0.25}]
    cut 4 $x $top
    set end [expr {$net eq "en_n" ? $stack_edge : $stack_detector}]
    rect metal5 [expr {$x - 0.25}] [expr {$top - 0.25}] [expr {$end + 0.25}] [expr {$top + 0.25}]
}

# driver's right pins across the gap
foreach {net y} $pins_right {
    set x [dict get $tracks_right $net]
    set top [dict get $pins_detector $net]
    set half [expr {$net eq "vres" ? 0.5 : 0.25}]
    rect metal3 [expr {$driver_x + 69.2}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    cut 3 $x $y
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$top + 0.25}]
    cut 3 $x $top
    rect metal3 [expr {$x - 0.25}] [expr {$top - $half}] [expr {$detector_left + 0.3}] [expr {$top + $half}]
}

# detector's pins from Metal5
foreach net {e n3b n3 test} {
    set y [dict get $pins_detector $net]
    rect metal3 [expr {$stack_detector - 0.25}] [expr {$y - 0.25}] [expr {$detector_left + 0.3}] [expr {$y + 0.25}]
    stack 3 5 $stack_detector $y
}
set y [dict get $pins_detector test]
rect metal5 [expr {$stack_detector - 0.25}] [expr {$y - 0.25}] [expr {$stack_edge + 0.25}] [expr {$y + 0.25}]

# PINS
# VDD and VSS along the pin edge, en_n and test on Metal2 at the far edge, and
# the bases labelled over the array's own Metal2 for the snapback model.
port_label VDD metal7 [expr {[lindex $vdd_land 0] + 5.0}] [expr {$height / 2}]
port_label VSS metal7 [expr {[lindex $vss_land 0] + 5.0}] [expr {$height / 2}]
foreach net {en_n test} y [list [dict get $crossing en_n] [dict get $pins_detector test]] {
    stack 2 5 $stack_edge $y
    rect metal2 [expr {$stack_edge - 0.25}] [expr {$y - 0.5}] $width [expr {$y + 0.5}]
    port_label $net metal2 [expr {$width - 0.5}] $y
}
for {set k 0} {$k < 16} {incr k} {
    port_label b$k metal2 {*}[label_at $array b$k]
}

select top cell
save rail_clamp
gds write rail_clamp.gds
lef write rail_clamp.lef -hide
quit -noprompt
