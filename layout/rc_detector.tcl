drc off
snap internal
load rc_detector
select top cell

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# Device with the lower left corner of its bounding box at x y; returns the box
proc place {name cell x y args} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    magic::gencell sg13g2::$cell $name {*}$args
    return [shift $name $x $y]
}

proc shift {name x y} {
    select cell $name
    move to [on_grid $x]um [on_grid $y]um
    select cell $name
    return [box values]
}

proc at {name label} {
    box -1000um -1000um -1000um -1000um
    findlabel $name/$label
    set b [box values]
    if {[lindex $b 0] < -999} {
        error "no label $label in $name"
    }
    return [lrange $b 0 1]
}

# Via between metal n and n+1 centred on x y, cut area w by h, both metals grown
# for the end rules. Magic keeps 5 nm (TopVia1 100 nm) between the cuts and the
# edge of the contact area.
proc via {n x y {w 0.19} {h 0.19}} {
    set cut [lindex {- via1 via2 via3 via4 via5} $n]
    set x1 [expr {$x - $w / 2.0}]
    set x2 [expr {$x + $w / 2.0}]
    set y1 [expr {$y - $h / 2.0}]
    set y2 [expr {$y + $h / 2.0}]
    if {$n == 5} {
        rect metal5 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
        set m [expr {max(0.42, (1.64 - $w) / 2.0)}]
        rect metal6 [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
        rect via5 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
        return
    }
    rect metal$n [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect metal[expr {$n + 1}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $cut [expr {$x1 - 0.005}] [expr {$y1 - 0.005}] [expr {$x2 + 0.005}] [expr {$y2 + 0.005}]
}

# Vertical wire of width w
proc vwire {layer x y1 y2 {w 0.26}} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# Source and drain strips of a placed MOS, left to right, and the centre height of its diffusion
proc strips {name nf} {
    if {$nf == 1} {
        lassign [at $name D] xd yc
        lassign [at $name S] xs
        return [list [list $xd $xs] $yc]
    }
    lassign [at $name D0] x0 yc
    lassign [at $name S1] x1
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {$x0 + $k * ($x1 - $x0)}]
    }
    return [list $xs $yc]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

set width 90.0
set left 1.5

# VSS STRAP AND LEFT SPINE
rect metal1 0 0 $width 3.0
rect metal2 0 0 $width 3.0
rect metal3 0 0 $width 3.0
rect via1 0.3 0.3 [expr {$width - 0.3}] 2.7
rect via2 0.3 0.3 [expr {$width - 0.3}] 2.7

# RESERVOIR CAPACITOR XCRES
# 46 fingers of 10/10 in six rows under their own guard rings. Gates join on a
# Metal2 runner above each row and go right to the vres trunk; sources and
# drains go to a Metal3 strap over the row and left to the VSS spine.
set trunk1 86.6
set trunk2 89.6
set y 3.5
set row 0
foreach nf {8 8 8 8 7 7} {
    set b [place xcres$row sg13_hv_nmos $left $y w 10 l 10 nf $nf guard 1]
    lassign [strips xcres$row $nf] xs yc
    lassign [at xcres$row G0] xg yg
    foreach x $xs {
        via 2 $x $yc 0.19 4.6
    }
    rect metal3 0 [expr {$yc - 2.5}] [expr {[lindex $xs end] + 0.2}] [expr {$yc + 2.5}]
    set pitch [expr {[lindex $xs 1] - [lindex $xs 0]}]
    rect metal2 [expr {[lindex $xs 0] + $pitch / 2.0 - 0.3}] $yg $trunk2 [expr {$yg + 0.4}]
    via 2 [expr {($trunk1 + $trunk2) / 2.0}] [expr {$yg + 0.2}] 2.6 0.19
    via 3 [expr {($trunk1 + $trunk2) / 2.0}] [expr {$yg + 0.2}] 2.6 0.19
    set y [expr {[lindex $b 3] + 0.4}]
    incr row
}
set cres_top [expr {$y - 0.4}]

# BANK OF RPPD
# Every resistor is a row of equal segments in series, joined by Metal2 at
# alternate ends, so one end is on top and the other at the bottom. The timer
# and lockout resistors are drawn alike side by side.
set bank [expr {$cres_top + 5.0}]
set b [place xre rppd $left $bank w 0.5 l 32 nx 3 bar 0]
set rdet_x [expr {[lindex $b 2] + 0.6}]
set b [place xrdet rppd $rdet_x $bank w 0.5 l 54.94 nx 35 bar 0]
set bank_top [lindex $b 3]
set b [place xrlk rppd [expr {[lindex $b 2] + 0.6}] $bank w 0.5 l 54.94 nx 35 bar 0]
set b [place xrs rppd [expr {[lindex $b 2] + 0.6}] $bank w 0.5 l 38.4 nx 5 bar 0]

proc chain {name n} {
    for {set i 0} {$i < $n - 1} {incr i} {
        set end [expr {$i % 2 == 0 ? "R2" : "R1"}]
        lassign [at $name ${end}_$i] xa ya
        lassign [at $name ${end}_[expr {$i + 1}]] xb
        rect metal2 [expr {$xa - 0.18}] [expr {$ya - 0.225}] [expr {$xb + 0.18}] [expr {$ya + 0.145}]
    }
}
chain xre 3
chain xrdet 35
chain xrlk 35
chain xrs 5

# Grounded ends tie straight to their own ring; the rings join along the bottom
foreach {name last} {xre 2 xrlk 34 xrs 4} {
    lassign [at $name R2_$last] xh yh
    lassign [at $name B] xb yb
    rect metal1 [expr {$xh - 0.23}] [expr {$yb - 0.08}] [expr {$xh + 0.23}] $yh
    rect metal2 [expr {$xh - 0.18}] [expr {$yh - 0.3}] [expr {$xh + 0.18}] [expr {$yh + 0.145}]
}
foreach {a c} {xre xrdet xrdet xrlk xrlk xrs} {
    select cell $a
    set ba [box values]
    select cell $c
    set bc [box values]
    lassign [at $a B] xb yb
    rect metal1 [expr {[lindex $ba 2] - 0.5}] [expr {$yb - 0.08}] [expr {[lindex $bc 0] + 0.5}] [expr {$yb + 0.08}]
}

rect metal1 0 0 [expr {$left + 0.5}] [expr {$bank + 20.0}]
rect metal2 0 0 [expr {$left + 0.5}] [expr {$bank + 20.0}]
rect via1 0.3 0.3 [expr {$left + 0.2}] [expr {$bank + 19.7}]
rect via2 0.3 0.3 [expr {$left + 0.2}] [expr {$bank + 19.7}]

# Timer end of xrdet down to vres, across to the trunk
set vres_low [expr {$cres_top + 2.15}]
lassign [at xrdet R2_34] xh yh
vwire metal2 $xh [expr {$vres_low - 0.25}] $yh
via 2 $xh $vres_low
rect metal3 [expr {$xh - 0.3}] [expr {$vres_low - 0.25}] $trunk2 [expr {$vres_low + 0.25}]
via 3 [expr {($trunk1 + $trunk2) / 2.0}] $vres_low 2.6 0.19
rect metal4 $trunk1 3.5 $trunk2 $vres_low

# CAPACITORS OVER THE BANK
# cap_cmim sits between Metal5 and TopMetal1, clear of the bank's Metal1 and
# Metal2. Row B holds the grounded plates (C_det, C_lk), row A the edge and set
# pulse capacitors. Top plates leave by TopMetal1 tabs and TopVia1.
set row_b [expr {$bank + 0.3}]
set b [place xcdet0 cap_cmim $left $row_b w 25.81 l 25.81]
set b [place xcdet1 cap_cmim [expr {[lindex $b 2] + 1.0}] $row_b w 25.81 l 25.81]
set b [place xclk cap_cmim [expr {[lindex $b 2] + 1.0}] $row_b w 18.3 l 18.3]
set clk_box $b
rect metal5 [expr {$left + 27.01 - 0.3}] $row_b [expr {$left + 28.01 + 0.3}] [expr {$row_b + 27.01}]
rect metal5 [expr {[lindex $b 0] - 1.3}] $row_b [expr {[lindex $b 0] + 0.3}] [lindex $b 3]

# C_det and C_lk bottom plates to the VSS band
set vss_low [expr {$cres_top + 0.9}]
rect metal5 3.0 $vss_low 6.0 [expr {$row_b + 0.3}]
via 4 4.5 $vss_low 2.6 0.5
via 3 4.5 $vss_low 2.6 0.5
rect metal3 0 [expr {$vss_low - 0.5}] 6.0 [expr {$vss_low + 0.5}]

# C_det top plates drop through TopVia1 below row B and join on Metal4
set tm_low [expr {$bank - 0.7}]
set n1_cap_x 11.5
foreach x [list $n1_cap_x 43.5] {
    rect metal6 [expr {$x - 1.0}] [expr {$tm_low - 0.82}] [expr {$x + 1.0}] [expr {$row_b + 2.0}]
    via 5 $x $tm_low 0.42 0.42
    via 4 $x $tm_low 0.42 0.42
}
rect metal4 $n1_cap_x [expr {$tm_low - 0.25}] 43.5 [expr {$tm_low + 0.25}]

# C_lk top plate
set lk_cap_x [expr {([lindex $clk_box 0] + [lindex $clk_box 2]) / 2.0}]
rect metal6 [expr {$lk_cap_x - 1.0}] [expr {$tm_low - 0.82}] [expr {$lk_cap_x + 1.0}] [expr {$row_b + 2.0}]
via 5 $lk_cap_x $tm_low 0.42 0.42
via 4 $lk_cap_x $tm_low 0.42 0.42

set row_a [expr {$row_b + 27.01 + 1.0}]
set b [place xce0 cap_cmim $left $row_a w 25.81 l 25.81]
set b [place xce1 cap_cmim [expr {[lindex $b 2] + 1.0}] $row_a w 25.81 l 25.81]
set ce_box $b
rect metal5 [expr {$left + 27.01 - 0.3}] $row_a [expr {$left + 28.01 + 0.3}] [expr {$row_a + 27.01}]
set b [place xcs cap_cmim [expr {$trunk1 - 0.6 - 12.7}] $row_a w 11.5 l 11.5]
set cs_box $b
set row_a_top [expr {$row_a + 27.01}]

# CHANNEL
# One Metal3 track for each net between the bank and the top row. Device
# terminals come down on Metal2, gates and capacitors on Metal4.
set channel [expr {$bank_top + 0.5}]
set tracks {}
set y $channel
foreach {net h} {s 0.5 lk 0.5 e 0.5 n1 0.6 n3b 0.5 test 0.5 n2 0.5 n3 0.5 vres 1.0 VSS 1.0} {
    dict set tracks $net [list $y [expr {$y + $h}]]
    set y [expr {$y + $h + 0.5}]
}
set top_row [expr {$y + 0.3}]

proc track {net} {
    global tracks
    lassign [dict get $tracks $net] y1 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Taps on the track of net, gathered to size each track at the end
set taps {}
proc tap {net x} {
    global taps
    dict lappend taps $net $x
}

# Metal2 from y down (or up) to the track of net
proc drop {net x y {w 0.26}} {
    set t [track $net]
    vwire metal2 $x $t $y $w
    via 2 $x $t
    tap $net $x
}

# Resistor heads up to the channel
foreach {name net} {xre e xrdet n1 xrlk lk xrs s} {
    lassign [at $name R1_0] xh yh
    drop $net $xh $yh
}

# Capacitor terminals up to the channel
proc rise4 {net x y} {
    set t [track $net]
    vwire metal4 $x $y $t 0.3
    via 3 $x $t
    tap $net $x
}
rise4 n1 $n1_cap_x $tm_low
rise4 lk $lk_cap_x $tm_low

set e_cap_x 15.0
rect metal5 [expr {$e_cap_x - 1.0}] [expr {$row_a_top - 0.3}] [expr {$e_cap_x + 1.0}] [expr {[track e] + 0.3}]
via 4 $e_cap_x [track e] 0.42 0.19
via 3 $e_cap_x [track e]
tap e $e_cap_x

set s_cap_x [expr {[lindex $cs_box 0] + 2.5}]
set cs_top [lindex $cs_box 3]
rect metal5 [expr {$s_cap_x - 1.0}] [expr {$cs_top - 0.3}] [expr {$s_cap_x + 1.0}] [expr {[track s] + 0.3}]
via 4 $s_cap_x [track s] 0.42 0.19
via 3 $s_cap_x [track s]
tap s $s_cap_x

set n3b_cap_x [expr {[lindex $cs_box 2] - 2.5}]
rect metal6 [expr {$n3b_cap_x - 1.0}] [expr {$cs_top - 2.0}] [expr {$n3b_cap_x + 1.0}] [track n3b]
via 5 $n3b_cap_x [track n3b] 0.42 0.42
via 4 $n3b_cap_x [track n3b] 0.42 0.42
via 3 $n3b_cap_x [track n3b]
tap n3b $n3b_cap_x

# TOP ROW
# Test pull-down, set and lockout NMOS, bleed, then the PMOS on vres with the
# reservoir diode next to the trunk. Outer source and drain lines leave
# downwards on Metal2, 0.05 um out from their strips to clear the bottom gate
# contacts; inner strips leave on Metal3.
set x 20.0
set devices {
    xtestpd sg13_hv_nmos 1 {w 0.3 l 10}
    xtest sg13_hv_nmos 1 {w 10 l 0.45}
    xsets sg13_hv_nmos 1 {w 10 l 0.45}
    xset sg13_hv_nmos 2 {w 10 l 0.45}
    xlock sg13_hv_nmos 1 {w 10 l 0.45}
    xbleed sg13_hv_nmos 1 {w 0.3 l 5}
}
foreach {name cell nf params} $devices {
    set b [place $name $cell $x $top_row {*}$params nf $nf guard 1]
    set box($name) $b
    set x [expr {[lindex $b 2] + 0.6}]
}
set x $trunk1
foreach {name params} {
    xdio {w 10 l 0.4 nf 20}
    xreset {w 5.4 l 0.6 nf 1}
    xlkp {w 0.5 l 2 nf 1}
} {
    set b [place $name sg13_hv_pmos 0 $top_row {*}$params guard 1]
    set x [expr {$x - ([lindex $b 2] - [lindex $b 0])}]
    set box($name) [shift $name $x $top_row]
    set x [expr {$x - 1.0}]
}
set dio_x [lindex $box(xdio) 0]

# One n-well for the three PMOS, all on vres
rect nwell [lindex $box(xlkp) 0] $top_row [lindex $box(xdio) 2] [lindex $box(xdio) 3]

set row_top 0
foreach name [array names box] {
    set row_top [expr {max($row_top, [lindex $box($name) 3])}]
}
set stack [expr {$row_top + 0.6}]
set vdd1 [expr {$row_top + 1.5}]
set vdd2 [expr {$vdd1 + 3.0}]

# Gate up to a Metal3/Metal4 stack above the row, then Metal4 down to the track
proc gate {net x y} {
    global stack
    vwire metal2 $x $y [expr {$stack + 0.3}] 0.2
    via 2 $x $stack 0.19 0.45
    via 3 $x $stack 0.19 0.45
    vwire metal4 $x $stack [track $net] 0.3
    via 3 $x [track $net]
    tap $net $x
}

# Guard ring tie at a bottom corner, clear of the bottom gate contacts; returns its place
proc tie {name side} {
    global box
    lassign [at $name B] xb yb
    set inset [expr {$yb - [lindex $box($name) 1]}]
    if {$side eq "left"} {
        set x [expr {[lindex $box($name) 0] + $inset}]
    } else {
        set x [expr {[lindex $box($name) 2] - $inset}]
    }
    via 1 $x $yb
    return [list $x $yb]
}

# Bottom gate contacts grown downwards to the Metal2 area rule
proc bottom_pads {name nf} {
    lassign [strips $name $nf] xs yc
    lassign [at $name [expr {$nf == 1 ? "G" : "G0"}]] xg yg
    set y [expr {2 * $yc - $yg}]
    foreach x [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        set x [expr {($x + $x2) / 2.0}]
        rect metal2 [expr {$x - 0.115}] [expr {$y - 0.545}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    }
}
foreach {name nf} {xtest 1 xsets 1 xset 2 xlock 1 xlkp 1 xreset 1 xdio 20} {
    bottom_pads $name $nf
}

# Contacts of the 0.3 um devices grown outwards to the Metal1 area rule
foreach name {xtestpd xbleed} {
    lassign [at $name D] xd yt
    lassign [at $name S] xs
    rect metal1 [expr {$xd + 0.05}] [expr {$yt - 0.16}] [expr {$xd - 0.245}] [expr {$yt + 0.16}]
    rect metal1 [expr {$xs - 0.05}] [expr {$yt - 0.16}] [expr {$xs + 0.245}] [expr {$yt + 0.16}]
}

foreach {name d gnet} {xtestpd test VDD xtest n1 test xsets n1 s xlock e lk} {
    lassign [strips $name 1] xs yc
    lassign [at $name G] xg yg
    drop $d [expr {[lindex $xs 0] - 0.05}] $yc 0.2
    drop VSS [expr {[lindex $xs 1] + 0.05}] $yc 0.2
    lassign [tie $name right] xt yt
    rect metal2 [lindex $xs 1] [expr {$yt - 0.145}] $xt [expr {$yt + 0.145}]
    if {$gnet eq "VDD"} {
        vwire metal2 $xg $yg [expr {$vdd1 + 0.5}] 0.2
    } else {
        gate $gnet $xg $yg
    }
}

lassign [strips xset 2] xs yc
drop n1 [expr {[lindex $xs 0] - 0.05}] $yc 0.2
drop n1 [expr {[lindex $xs 2] + 0.05}] $yc 0.2
via 2 [lindex $xs 1] [expr {$yc - 2.5}] 0.19 4.0
set t [lindex [dict get $tracks VSS] 1]
rect metal3 [expr {[lindex $xs 1] - 0.145}] [expr {$t - 0.1}] [expr {[lindex $xs 1] + 0.145}] [expr {$yc - 0.5}]
tap VSS [lindex $xs 1]
lassign [tie xset right] xt yt
drop VSS $xt $yt 0.2
set half [expr {([lindex $xs 1] - [lindex $xs 0]) / 2.0}]
lassign [at xset G0] xg yg
rect metal2 [expr {[lindex $xs 0] + $half - 0.1}] $yg [expr {[lindex $xs 1] + $half + 0.1}] [expr {$yg + 0.4}]
gate e [expr {[lindex $xs 0] + $half}] $yg

# Bleed: drain to vres, source up to VDD beside its gate contact, ring to VSS
lassign [strips xbleed 1] xs yc
lassign [at xbleed G] xg yg
drop vres [expr {[lindex $xs 0] - 0.05}] $yc 0.2
set xv [expr {[lindex $xs 1] + 0.6}]
rect metal2 [expr {[lindex $xs 1] - 0.1}] [expr {$yc - 0.145}] [expr {$xv + 0.1}] [expr {$yc + 0.145}]
vwire metal2 $xv $yc [expr {$vdd1 + 0.5}] 0.2
gate n1 $xg $yg
lassign [tie xbleed left] xt yt
drop VSS $xt $yt 0.2

foreach {name d gnet} {xlkp lk n3 xreset n1 n2} {
    lassign [strips $name 1] xs yc
    lassign [at $name G] xg yg
    drop $d [expr {[lindex $xs 0] - 0.05}] $yc 0.2
    drop vres [expr {[lindex $xs 1] + 0.05}] $yc 0.2
    lassign [tie $name right] xt yt
    rect metal2 [lindex $xs 1] [expr {$yt - 0.145}] $xt [expr {$yt + 0.145}]
    gate $gnet $xg $yg
}

# Reservoir diode: drains on a Metal3 sheet over the lower half, down to a
# collector over the bottom of the ring, which also ties the well at both
# corners. Sources go up to VDD on a sheet over the upper half; gates join on
# a runner over the top and go down the left side to the collector.
lassign [strips xdio 20] xs yc
lassign [at xdio G0] xg yg
lassign [at xdio B] xb yb
set half [expr {([lindex $xs 1] - [lindex $xs 0]) / 2.0}]
set u [expr {$dio_x - 0.5}]
rect metal2 [expr {$u - 0.1}] $yg [expr {[lindex $xs end] - $half + 0.1}] [expr {$yg + 0.4}]
vwire metal2 $u $yb [expr {$yg + 0.4}]
via 2 $u $yb
foreach side {left right} {
    lassign [tie xdio $side] xt yt
    via 2 $xt $yt
    rect metal2 [expr {$xt - 0.145}] [expr {$yt - 0.6}] [expr {$xt + 0.145}] $yt
}
set k 0
foreach x $xs {
    if {$k % 2 == 0} {
        via 2 $x [expr {$yc - 2.5}] 0.19 4.0
    } else {
        via 2 $x [expr {$yc + 2.5}] 0.19 4.0
    }
    incr k
}
rect metal3 [expr {$u - 0.145}] [expr {$yb - 0.3}] $trunk2 [expr {$yb + 0.3}]
rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$yb - 0.3}] [expr {[lindex $xs end] + 0.3}] [expr {$yc - 0.3}]
rect metal3 [expr {[lindex $xs 1] - 0.3}] [expr {$yc + 0.3}] [expr {[lindex $xs end-1] + 0.3}] $vdd2
via 3 [expr {($trunk1 + $trunk2) / 2.0}] $yb 2.6 0.19
rect metal4 $trunk1 $vres_low $trunk2 [expr {$yb + 0.2}]
via 3 [expr {($trunk1 + $trunk2) / 2.0}] [track vres] 2.6 0.19
tap vres $trunk2

# VDD STRAP
rect metal2 0 $vdd1 $width $vdd2
rect metal3 0 $vdd1 $width $vdd2
rect via2 0.3 [expr {$vdd1 + 0.3}] [expr {$width - 0.3}] [expr {$vdd2 - 0.3}]

# C_e top plates to VDD: a TopMetal1 strip over row A, then up the free left
# side of the top row to the strap
# TopMetal1 keeps 1.64 um from the plates' own TopMetal1, so the strip rides high.
set tm_high [expr {$row_a_top + 1.85}]
rect metal6 4.0 [expr {$row_a_top - 2.0}] 8.0 $vdd2
rect metal6 4.0 [expr {$tm_high - 0.85}] 45.0 [expr {$tm_high + 0.85}]
rect metal6 42.0 [expr {$row_a_top - 2.0}] 45.0 [expr {$tm_high + 0.85}]
via 5 6.0 [expr {($vdd1 + $vdd2) / 2.0}] 1.26 1.26
via 4 6.0 [expr {($vdd1 + $vdd2) / 2.0}] 1.26 1.26
via 3 6.0 [expr {($vdd1 + $vdd2) / 2.0}] 1.26 1.26

# VSS spine up to its track
rect metal3 0 0 [expr {$left + 0.5}] [lindex [dict get $tracks VSS] 1]
tap VSS 0.13

# TRACKS
foreach net {s lk e n1 n3b test n2 n3 vres VSS} {
    lassign [dict get $tracks $net] y1 y2
    set xs [lsort -real [dict get $taps $net]]
    set x1 [expr {[lindex $xs 0] - 0.3}]
    set x2 [expr {[lindex $xs end] + 0.3}]
    if {$net in {n1 vres test e n2 n3 n3b}} {
        set x2 $width
    }
    rect metal3 [expr {max(0, $x1)}] $y1 $x2 $y2
}

# PORTS
pin VDD metal3 0 $vdd1 $width $vdd2
pin VSS metal3 0 0 $width 3.0
foreach net {n1 vres test e n2 n3 n3b} {
    lassign [dict get $tracks $net] y1 y2
    pin $net metal3 [expr {$width - 1.0}] $y1 $width $y2
}

writeall force
gds write rc_detector.gds
quit -noprompt
