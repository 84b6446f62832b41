# Sampler layout

units microns
set out build/layout
file mkdir $out
load sampler
set sign 1
set grid 0.005
set spot 0

proc note {text} { puts "layout: $text" }

proc snap {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# paint a rectangle given in the current half's coordinates
proc rect {layer x1 y1 x2 y2} {
    global sign
    set ya [expr {$sign * $y1}]
    set yb [expr {$sign * $y2}]
    box [snap [expr {min($x1, $x2)}]] [snap [expr {min($ya, $yb)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($ya, $yb)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc tag {name layer x y} {
    global sign
    set ys [expr {$sign * $y}]
    box [snap [expr {$x - 0.1}]] [snap [expr {$ys - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$ys + 0.1}]]
    label $name c $layer
}

# make a device and read its terminals, relative to the cell origin
# Each new device starts at its own spot, because Magic refuses to put an instance
# exactly on top of an equal one.
proc make {name kind args} {
    global device spot
    incr spot 100
    box $spot -1000 $spot -1000
    if {$kind eq "cap_cmim"} {
        magic::gencell sg13g2::$kind $name {*}$args
    } else {
        set device($name,narrow) [expr {[dict get $args nf] == 1 && [dict get $args w] < 1}]
        set sides [expr {$device($name,narrow) ? 0 : 1}]
        magic::gencell sg13g2::$kind $name {*}$args guard 1 glc $sides grc $sides full_metal $sides \
            conn_gates 1 viasrc 0 viadrn 0 viagate 0
    }
    select cell $name
    set def [instance list celldef $name]
    load $def
    select top cell
    set device($name,bbox) [box values]
    if {$kind ne "cap_cmim"} {
        set ring [cellname list property $def FIXED_BBOX]
        set device($name,corner) [list [lindex $ring 0] [lindex $ring 3]]
        set strips {}
        foreach label {D S D0 S1} {
            box -999 -999 -999 -999
            findlabel $label
            set b [box values]
            if {[lindex $b 0] != -999} {
                lappend strips [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
                set device($name,stripy) [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
            }
        }
        set pitch [expr {[lindex $strips 1] - [lindex $strips 0]}]
        set count [expr {[dict get $args nf] + 1}]
        set device($name,strips) {}
        for {set k 0} {$k < $count} {incr k} {
            lappend device($name,strips) [expr {[lindex $strips 0] + $k * $pitch}]
        }
        findlabel G
        set b [box values]
        set device($name,gate) [list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]
    }
    load sampler
}

# move a device so that its cell origin lands on x y of the current half
proc put {name x y} {
    global device sign
    lassign $device($name,bbox) left bottom right top
    select cell $name
    if {$sign < 0} {
        upsidedown
        select cell $name
        move to [snap [expr {$x + $left}]] [snap [expr {-$y - $top}]]
    } else {
        move to [snap [expr {$x + $left}]] [snap [expr {$y + $bottom}]]
    }
}

# wire one device to its trunks
# Source and drain stubs rise on Metal3 to Metal4 trunks above the device row, and gate
# stubs fall on Metal2 to Metal3 trunks below it.
# The generator's own vias leave Metal2 spacing errors on narrow devices, and its ring
# sits too close to the gate for the pSD rules unless both gate contacts are drawn. So
# the devices come with both gate contacts and no vias, and every via is added here.
# The gate is taken from its lower contact, and both contacts are widened to the
# generator's own via pad. A narrow device has no ring contacts or ring metal at its
# sides, and its source and drain leave on Metal1 across the ring to vias outside it.
proc wire_device {name x y nets gate body} {
    global device
    lassign $device($name,corner) cx cy
    set stripy [expr {$y + $device($name,stripy)}]
    foreach strip $device($name,strips) net $nets {
        set xs [snap [expr {$x + $strip}]]
        set ys [snap $stripy]
        if {$device($name,narrow)} {
            set side [expr {$strip < 0 ? -1 : 1}]
            set xs [snap [expr {$x + $side * (abs($cx) + 0.45)}]]
            rect metal1 [expr {$x + $strip}] [expr {$ys - 0.08}] $xs [expr {$ys + 0.08}]
            square metal1 $xs $ys 0.36
        }
        square via1 $xs $ys 0.2
        rect metal2 [expr {$xs - 0.1}] [expr {$ys - 0.15}] [expr {$xs + 0.1}] [expr {$ys + 0.6}]
        square via2 $xs [expr {$ys + 0.4}] 0.2
        rise $net $xs [expr {$ys + 0.4}]
    }

    lassign $device($name,gate) gx gy
    set xg [snap [expr {$x + $gx}]]
    set yg [snap [expr {$y - abs($gy)}]]
    set yt [dict get $::bottom $gate]
    foreach pad [list $yg [snap [expr {$y + abs($gy)}]]] {
        rect metal1 [expr {$xg - 0.255}] [expr {$pad - 0.105}] [expr {$xg + 0.255}] [expr {$pad + 0.105}]
    }
    square via1 $xg $yg 0.2
    rect metal2 [expr {$xg - 0.1}] [expr {$yg + 0.15}] [expr {$xg + 0.1}] [expr {$yt - 0.15}]
    square via2 $xg $yt 0.2
    reach $gate $xg

    set yc [snap [expr {$y + $cy}]]
    if {$device($name,narrow)} {
        set xc [snap $x]
        rect metal1 [expr {$xc - 0.18}] [expr {$yc - 0.08}] [expr {$xc + 0.18}] [expr {$yc + 0.3}]
        square via1 $xc [expr {$yc + 0.1}] 0.2
        rect metal2 [expr {$xc - 0.15}] [expr {$yc - 0.05}] [expr {$xc + 0.15}] [expr {$yc + 0.5}]
        square via2 $xc [expr {$yc + 0.35}] 0.2
        rise $body $xc [expr {$yc + 0.35}]
    } else {
        set xc [snap [expr {$x + $cx}]]
        square metal1 $xc $yc 0.36
        square via1 $xc $yc 0.2
        rect metal2 [expr {$xc - 0.15}] [expr {$yc - 0.15}] [expr {$xc + 0.15}] [expr {$yc + 0.4}]
        square via2 $xc [expr {$yc + 0.2}] 0.2
        rise $body $xc [expr {$yc + 0.2}]
    }
}

# rise on Metal3 from a Via2 to the net's Metal4 trunk
proc rise {net x y} {
    global top
    set yt [dict get $top $net]
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
    square via3 $x $yt 0.2
    reach $net $x top
}

# note how far each trunk must run
proc reach {net x {side bottom}} {
    global span
    set key $side,$net
    if {[info exists span($key)]} {
        lassign $span($key) low high
        set span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}

# draw the trunks noted so far
proc trunks {} {
    global span top bottom
    foreach key [array names span] {
        lassign [split $key ,] side net
        lassign $span($key) low high
        if {$side eq "top"} {
            set y [dict get $top $net]
            rect metal4 [expr {$low - 0.3}] [expr {$y - 0.15}] [expr {$high + 0.3}] [expr {$y + 0.15}]
        } else {
            set y [dict get $bottom $net]
            rect metal3 [expr {$low - 0.3}] [expr {$y - 0.15}] [expr {$high + 0.3}] [expr {$y + 0.15}]
        }
    }
    array unset span
}

# join the trunks of one net on a Metal5 riser
proc riser {net x ys} {
    global top bottom
    set low [expr {[tcl::mathfunc::min {*}$ys]}]
    set high [expr {[tcl::mathfunc::max {*}$ys]}]
    rect metal5 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
}

# drop a via from a trunk to a Metal5 riser
proc drop {net x side} {
    global top bottom
    if {$side eq "top"} {
        set y [dict get $top $net]
        square via4 $x $y 0.2
    } else {
        set y [dict get $bottom $net]
        square via3 $x $y 0.2
        square metal4 $x $y 0.4
        square via4 $x $y 0.2
    }
    reach $net $x $side
    return $y
}

# devices of one half, left to right: name, kind, size, strip nets, gate, body
set half {
    M8  sg13_lv_nmos {w 2 l 0.13 nf 4}   {inp busp inp busp inp} vgp       vss
    M9  sg13_lv_nmos {w 2 l 0.13 nf 1}   {inp basep}             vgp       vss
    M10 sg13_lv_nmos {w 2 l 0.13 nf 3}   {basep vss basep vss}   trkb_late vss
    M11 sg13_lv_pmos {w 1 l 0.13 nf 1}   {boostp vdd}            vgp       boostp
    M13 sg13_lv_pmos {w 0.5 l 0.13 nf 1} {passp boostp}          vgp       boostp
    M12 sg13_lv_pmos {w 2 l 0.13 nf 1}   {vgp boostp}            passp     boostp
    M14 sg13_lv_nmos {w 1 l 0.13 nf 1}   {passp basep}           vgp       vss
    M15 sg13_lv_nmos {w 1 l 0.13 nf 1}   {passp basep}           trk       vss
    M16 sg13_lv_nmos {w 2 l 0.13 nf 1}   {vgp cascodep}          vdd       vss
    M17 sg13_lv_nmos {w 1 l 0.13 nf 1}   {cascodep basep}        trkb      vss
    M18 sg13_lv_pmos {w 0.5 l 0.13 nf 1} {cascodep vdd}          trkb      vdd
    M19 sg13_lv_pmos {w 2 l 0.5 nf 1}    {vdd vdd}               cascodep  vdd
}
set clock {
    M1 sg13_lv_pmos {w 2 l 0.13 nf 1}   {trkb vdd}      trk      vdd
    M2 sg13_lv_nmos {w 1 l 0.13 nf 1}   {trkb vss}      trk      vss
    M3 sg13_lv_pmos {w 0.5 l 0.13 nf 1} {trk_late vdd}  trkb     vdd
    M4 sg13_lv_nmos {w 0.3 l 0.13 nf 1} {trk_late vss}  trkb     vss
    M5 sg13_lv_pmos {w 0.3 l 0.5 nf 1}  {trkb_late vdd} trk_late vdd
    M6 sg13_lv_nmos {w 1 l 0.13 nf 1}   {trkb_late vss} trk_late vss
    M7 sg13_lv_nmos {w 2 l 1 nf 1}      {vss vss}       trk_late vss
}
# N half names, and the order of the trunks
# A supply or a slow net lies between trk and trkb, because the trk edge coupled
# onto trkb lifts it above VDD.
set nside {M8 M20 M9 M21 M10 M22 M11 M23 M12 M24 M13 M25 M14 M26 M15 M27 M16 M28 M17 M29 M18 M30 M19 M31}
set nnets {inp inn busp busn vgp vgn basep basen boostp boostn passp passn cascodep cascoden}
set halftop {vss vdd inp busp vgp passp cascodep basep boostp}
set halfbottom {vgp passp cascodep trkb_late trkb vdd trk}
set clocktop {vdd vss trkb trk_late trkb_late}
set clockbottom {trkb trk_late trk}
set globals {trk vdd trkb trkb_late vss}

# generate the devices
note "generating devices"
foreach {name kind size nets gate body} $half {
    make $name $kind {*}$size
    make [dict get $nside $name] $kind {*}$size
}
foreach {name kind size nets gate body} $clock {
    make $name $kind {*}$size
}
make C1 cap_cmim w 26 l 26
make C2 cap_cmim w 26 l 26

# stack the clock trunks about the axis
set gap 1.2
set clocktops {}
set clockbottoms {}
foreach {name kind size nets gate body} $clock {
    lassign $device($name,bbox) left bottom right high
    lappend clocktops $high
    lappend clockbottoms $bottom
}
set y0 [expr {[tcl::mathfunc::max {*}$clocktops] + 0.6}]
set top {}
foreach net $clocktop {
    dict set top $net $y0
    set y0 [expr {$y0 + 0.6}]
}
set clockceiling [expr {$y0 - 0.6 + 0.15}]
set y0 [expr {[tcl::mathfunc::min {*}$clockbottoms] - 0.6}]
set bottom {}
foreach net $clockbottom {
    dict set bottom $net $y0
    set y0 [expr {$y0 - 0.6}]
}
set clocktrunks [list $top $bottom]

# stack the half's gate trunks, device row and channel trunks above them
set tops {}
set bottoms {}
foreach {name kind size nets gate body} $half {
    lassign $device($name,bbox) left low right high
    lappend tops $high
    lappend bottoms $low
}
set y0 [expr {$clockceiling + 0.9}]
set halfbottomy {}
foreach net [lreverse $halfbottom] {
    dict set halfbottomy $net $y0
    set y0 [expr {$y0 + 0.8}]
}
set row [expr {$y0 - [tcl::mathfunc::min {*}$bottoms]}]
set y0 [expr {$row + [tcl::mathfunc::max {*}$tops] + 0.8}]
set halftopy {}
foreach net $halftop {
    dict set halftopy $net $y0
    set y0 [expr {$y0 + 0.8}]
}
set ceiling [expr {$y0 - 0.8}]

# space the half's devices, its risers and the shared nets
set x 0
set placed {}
foreach {name kind size nets gate body} $half {
    lassign $device($name,bbox) left low right high
    set x [expr {$x - $left}]
    lappend placed $name $x
    set x [expr {$x + $right + $gap}]
}
set risers {}
foreach net {vgp passp cascodep} {
    dict set risers $net [expr {$x + 0.5}]
    set x [expr {$x + 1.2}]
}
set x [expr {$x + 1.0}]
set globalx {}
foreach net $globals {
    dict set globalx $net $x
    set x [expr {$x + 1.2}]
}
set x [expr {$x + 1.5}]

# draw each half
# Each half is drawn in its own coordinates, and the N half is the same drawing
# mirrored about y = 0.
proc side {net mirror} {
    global nnets
    if {$mirror && [dict exists $nnets $net]} {
        return [dict get $nnets $net]
    }
    return $net
}

set capx 14.5
set capy [expr {$ceiling + 4.5 + 13.6}]
set basex 5.0
set boostx 22.0
foreach {label s} {P 1 N -1} {
    note "drawing the $label half"
    set sign $s
    set mirror [expr {$s < 0}]
    set top {}
    foreach {net y} $halftopy { dict set top [side $net $mirror] $y }
    set bottom {}
    foreach {net y} $halfbottomy { dict set bottom [side $net $mirror] $y }

    # place and wire the devices
    foreach {name kind size nets gate body} $half {
        set xd [dict get $placed $name]
        if {$mirror} { set name [dict get $nside $name] }
        put $name $xd $row
        set mapped {}
        foreach net $nets { lappend mapped [side $net $mirror] }
        wire_device $name $xd $row $mapped [side $gate $mirror] [side $body $mirror]
    }

    # join gate and channel trunks of the booster's own nets
    foreach net {vgp passp cascodep} {
        set xr [dict get $risers $net]
        set net [side $net $mirror]
        riser $net $xr [list [drop $net $xr top] [drop $net $xr bottom]]
    }

    # place the boot capacitor above the trunks, bottom plate on Metal5, top plate on TopMetal1
    put [expr {$mirror ? "C2" : "C1"}] $capx $capy
    set yb [drop [side basep $mirror] $basex top]
    rect metal5 [expr {$basex - 0.3}] [expr {$yb - 0.2}] [expr {$basex + 0.3}] [expr {$capy - 13.0}]
    set yt [drop [side boostp $mirror] $boostx top]
    set yv [expr {$capy - 13.6 - 2.5}]
    rect metal6 [expr {$boostx - 0.9}] [expr {$yv - 0.9}] [expr {$boostx + 0.9}] [expr {$capy - 11.0}]
    square via5 $boostx $yv 0.8
    square metal5 $boostx $yv 1.2
    rect metal5 [expr {$boostx - 0.3}] [expr {$yt - 0.2}] [expr {$boostx + 0.3}] $yv

    # reach the shared nets on the right
    foreach net $globals {
        set xg [dict get $globalx $net]
        foreach part {top bottom} {
            if {[dict exists [set $part] $net]} {
                lappend globaly($net) [expr {$sign * [drop $net $xg $part]}]
            }
        }
    }

    # label ports and probed nets at the left end of their trunks
    foreach net {inp busp vgp basep boostp passp cascodep} {
        set net [side $net $mirror]
        tag $net metal4 [lindex $span(top,$net) 0] [dict get $top $net]
    }
    trunks
}

# draw the clock row
note "drawing the clock row"
set sign 1
lassign $clocktrunks top bottom
foreach {name kind size nets gate body} $clock {
    lassign $device($name,bbox) left low right high
    set x [expr {$x - $left}]
    put $name $x 0
    wire_device $name $x 0 $nets $gate $body
    set x [expr {$x + $right + $gap}]
}
set xr [expr {$x + 0.5}]
riser trk_late $xr [list [drop trk_late $xr top] [drop trk_late $xr bottom]]
foreach net $globals {
    set xg [dict get $globalx $net]
    foreach part {top bottom} {
        if {[dict exists [set $part] $net]} {
            lappend globaly($net) [drop $net $xg $part]
        }
    }
}
foreach net {trkb trk_late trkb_late} {
    tag $net metal4 [lindex $span(top,$net) 1] [dict get $top $net]
}
trunks

# run the shared nets on Metal5 from the N half to the P half
foreach net $globals {
    set xg [dict get $globalx $net]
    riser $net $xg $globaly($net)
    tag $net metal5 $xg [lindex $globaly($net) 0]
}

note "writing $out/sampler.gds"
select top cell
puts "layout: sampler is [box width] x [box height] um"
gds write $out/sampler.gds
quit -noprompt
