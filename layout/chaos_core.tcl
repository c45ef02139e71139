# ==============================================================================
# chaos_core.tcl  Magic layout of the map loop core
# ==============================================================================

# ------------------------------------------------------------------------------
# Map cell sizes
# ------------------------------------------------------------------------------
# Widths and lengths in um, as in the map cell schematic. M3's body is either
# tied to its source inside an isolated p-well ("source") or left on the
# substrate ("vss").
set map(m1_w)   1.8
set map(m1_l)   0.15
set map(m2_w)   0.26
set map(m2_l)   4.4
set map(m3_w)   4.2
set map(m3_l)   0.14
set map(m4_w)   0.47
set map(m4_l)   4.4
set map(r1_w)   0.5
set map(r1_l)   31.5
set map(m3_body) source

# ------------------------------------------------------------------------------
# Drawing rules
# ------------------------------------------------------------------------------
set pitch   0.6
set mode    [expr {[info exists env(CORE_MODE)] ? $env(CORE_MODE) : "top"}]

# Height up to which each block's risers run: the top-level tracks of the
# switches and map cells lie below 11.8 um, the comparator's below 3.8 um.
set reach(tg)  11.8
set reach(mc)  11.8
set reach(cmp) 3.8

# ------------------------------------------------------------------------------
# Primitives
# ------------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc pad {layer x y h} { rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }

# Cuts sit in 0.2 um wires, with end caps along each wire's own direction:
# the lower metal runs vertically, the upper one horizontally (Metal4 risers
# the other way round).
proc via {cut x y} {
    array set below {via1 m1 via2 m2 via3 m3 via4 m4}
    array set above {via1 m2 via2 m3 via3 m4 via4 m5}
    if {$cut eq "via1"} {
        rect m1 [expr {$x-0.11}] [expr {$y-0.16}] [expr {$x+0.11}] [expr {$y+0.16}]
        rect m2 [expr {$x-0.11}] [expr {$y-0.16}] [expr {$x+0.11}] [expr {$y+0.16}]
    } elseif {$cut eq "via3"} {
        rect m3 [expr {$x-0.16}] [expr {$y-0.1}] [expr {$x+0.16}] [expr {$y+0.1}]
        rect m4 [expr {$x-0.1}] [expr {$y-0.16}] [expr {$x+0.1}] [expr {$y+0.16}]
    } else {
        rect $below($cut) [expr {$x-0.1}] [expr {$y-0.16}] [expr {$x+0.1}] [expr {$y+0.16}]
        rect $above($cut) [expr {$x-0.16}] [expr {$y-0.1}] [expr {$x+0.16}] [expr {$y+0.1}]
    }
    pad $cut $x $y 0.1
}

proc vwire {layer x y1 y2} { rect $layer [expr {$x-0.1}] $y1 [expr {$x+0.1}] $y2 }
proc hwire {layer y x1 x2} {
    set a [expr {min($x1,$x2) - 0.16}]
    set b [expr {max($x1,$x2) + 0.16}]
    if {$b - $a < 0.8} { set a [expr {($a + $b) / 2.0 - 0.4}]; set b [expr {$a + 0.8}] }
    rect $layer $a [expr {$y-0.1}] $b [expr {$y+0.1}]
}

proc place {gen inst x y orient args} {
    set top [cellname list self]
    box 0 0 0 0
    magic::gencell sg13g2::$gen $inst {*}$args
    set child [lindex [instance list celldef $inst] 0]
    select cell $inst; delete; select clear

    # terminal positions from the generator's port labels
    load $child
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set where [list bbox [list [expr {$x + $bx1}] [expr {$y + $by1}] [expr {$x + $bx2}] [expr {$y + $by2}]]]
    foreach name {D S G B} {
        if {![catch {findlabel $name}]} {
            lassign [box values] lx ly
            lappend where $name [list [expr {$x + $lx}] [expr {$y + $ly}]]
        }
    }
    load $top
    box $x $y $x $y
    if {$orient eq ""} {
        getcell $child child 0 0 parent $x $y
    } else {
        getcell $child $orient child 0 0 parent $x $y
    }
    select clear
    return $where
}

# Magic's load reads a saved cell back from the run folder, so a rerun would
# paint over the last run's shapes: the old file is removed first.
proc fresh {name} {
    file delete -force $name.mag
    load $name
}

proc label_pin {name layer x y} {
    box [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    label $name c $layer
    select area label; port make; select clear
}

# ------------------------------------------------------------------------------
# Pins, channels and risers
# ------------------------------------------------------------------------------
# A pin is a Metal2 point {x y}, or a Metal1 point marked m1 that gets a via1.
# Every pin runs straight up or down on Metal2 to its net's Metal3 track in a
# channel, and nets that span channels meet on a Metal4 riser.
proc pin {net chan x y {layer m2}} {
    global pins
    lappend pins($chan,$net) [list $x $y $layer]
}

proc channel {chan y0 nets} {
    global track pitch
    set y $y0
    foreach net $nets {
        set track($chan,$net) $y
        set y [expr {$y + $pitch}]
    }
    return $y
}

# A tie pin gives way to any other pin of its track within 0.6 um, because
# their vias would break V2.b; the tie keeps its other pins.
proc crowded {x list} {
    foreach p $list {
        lassign $p px py layer
        if {$layer ne "m1" && abs($px - $x) < 0.6} { return 1 }
    }
    return 0
}

proc draw_channels {risers} {
    global pins track riser_top riser_bottom extent
    array set col $risers
    foreach key [array names track] {
        lassign [split $key ,] chan net
        set y $track($key)
        set xs {}
        if {[info exists pins($key)]} {
            foreach p $pins($key) {
                lassign $p x py layer
                if {$layer eq "m1" && [crowded $x $pins($key)]} { continue }
                if {$layer eq "m1"} { via via1 $x $py }
                vwire m2 $x $py $y
                via via2 $x $y
                lappend xs $x
            }
        }
        # a track with no pins of its own (M3 on the substrate leaves one)
        # takes no via, which would be a lone Metal3 pad under M3.d
        if {[info exists col($net)] && [llength $xs] > 0} {
            via via3 $col($net) $y
            if {![info exists riser_top($net)] || $riser_top($net) < $y} { set riser_top($net) $y }
            if {![info exists riser_bottom($net)] || $riser_bottom($net) > $y} { set riser_bottom($net) $y }
            lappend xs $col($net)
        }
        if {[info exists extent($key)] && [llength $xs] > 0} { lappend xs {*}$extent($key) }
        if {[llength $xs] > 1} {
            hwire m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        }
    }
}

# A riser ends at its top via or at the block's reach, whichever is higher,
# because the unused length above only adds coupling to its neighbours. A net
# that stays inside the block runs only between its own tracks.
proc draw_risers {risers y1 reach {inner {}}} {
    global riser_top riser_bottom
    set ends {}
    foreach {net x} $risers {
        if {$net in $inner} {
            vwire m4 $x [expr {$riser_bottom($net) - 0.16}] [expr {$riser_top($net) + 0.16}]
            lappend ends $net [expr {$riser_top($net) + 0.16}]
            continue
        }
        set y2 $reach
        if {[info exists riser_top($net)]} { set y2 [expr {max($y2, $riser_top($net) + 0.16)}] }
        vwire m4 $x $y1 $y2
        lappend ends $net $y2
    }
    return $ends
}

# Track stretch: extra x positions that a track is drawn out to, with no via
proc stretch {net chan args} {
    global extent
    lappend extent($chan,$net) {*}$args
}

proc reset_nets {} {
    global pins track extent
    array unset pins
    array unset track
    array unset extent
}

# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------
# NMOS gates face down, PMOS gates face up, so source and drain pins of both
# rows meet in the channel between them. A row entry is {name w l d g s}, and
# an NMOS entry {- 0 gap} leaves an empty gap in the row.
proc half {w l} { expr {$l / 2.0 + 0.19 + 0.31} }

# Own vias on the generator's contacts: the source and drain strips are
# lengthened away from the gate and take their via there, because the kit's
# vias on narrow devices break V1.b. Side is 1 for gates below, -1 above.
proc terminals {where side d g s} {
    lassign [dict get $where D] xd yd
    lassign [dict get $where S] xs ys
    lassign [dict get $where G] xg yg
    foreach {net x y} [list $d $xd $yd $s $xs $ys] {
        set y2 [expr {$y + $side * 0.46}]
        rect m1 [expr {$x-0.13}] $y [expr {$x+0.13}] $y2
        set yv [expr {$y + $side * 0.3}]
        via via1 $x $yv
        pin $net [expr {$side > 0 ? "nu" : "pd"}] $x $yv
    }
    set yv [expr {$yg - $side * 0.06}]
    rect m1 [expr {$xg-0.215}] [expr {$yg + $side * 0.105}] [expr {$xg+0.215}] [expr {$yg - $side * 0.25}]
    via via1 $xg $yv
    pin $g [expr {$side > 0 ? "nd" : "pu"}] $xg $yv
}

proc nrow {tag x0 ybot devs} {
    set x $x0
    set first 1
    foreach dev $devs {
        lassign $dev name w l d g s body
        if {$name eq "-"} {
            set x [expr {$x + $l}]
            continue
        }
        if {$body ne ""} {
            set x [expr {$x + ($first ? 2.0 : 3.8)}]
            set first 0
            iso $tag $name $w $l $d $g $s $body $x $ybot
            set x [expr {$x + 3.9}]
            continue
        }
        set x [expr {$x + [half $w $l] - ($first ? 0.5 : 0.0)}]
        set first 0
        set yc [expr {$ybot + $w / 2.0}]
        set where [place sg13_lv_nmos ${tag}_$name $x [expr {$yc - 0.095}] "" w $w l $l nf 1 \
            guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 doports 1]
        terminals $where 1 $d $g $s
        set x [expr {$x + [half $w $l] + 0.1}]
    }
    return $x
}

proc prow {tag x0 ytop devs} {
    set x $x0
    set first 1
    foreach dev $devs {
        lassign $dev name w l d g s
        set x [expr {$x + [half $w $l] - ($first ? 0.5 : 0.0)}]
        set first 0
        set yc [expr {$ytop - $w / 2.0}]
        set where [place sg13_lv_pmos ${tag}_$name $x [expr {$yc + 0.095}] "" w $w l $l nf 1 \
            guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 1]
        terminals $where -1 $d $g $s
        set x [expr {$x + [half $w $l] + 0.1}]
    }
    return $x
}

# NMOS in an isolated p-well: kit device with its guard ring as the body tap,
# an NWell ring over nBuLay around it, tied to vdd. The well's junction is not
# extracted; python/texalo/junctions.py sizes it to this well and this ring
# width, so change both together.
proc iso {tag name w l d g s body x ybot} {
    set yc [expr {$ybot + $w / 2.0}]
    set where [place sg13_lv_nmos ${tag}_$name $x $yc "" w $w l $l nf 1 guard 1 \
        topc 1 botc 1 viasrc 0 viadrn 0 viagate 0 doports 0]
    lassign [dict get $where bbox] bx1 by1 bx2 by2
    set ix [expr {($bx2 - $bx1) / 2.0 + 0.12}]
    set iy [expr {($by2 - $by1) / 2.0 + 0.1}]
    set dx [expr {$l / 2.0 + 0.19}]
    set yg [expr {$yc - $w / 2.0 - 0.22}]
    rect pwell [expr {$x-$ix}] [expr {$yc-$iy}] [expr {$x+$ix}] [expr {$yc+$iy}]
    foreach {layer margin width} {nwell 0 1.4 ntap 0.5 0.4 ntapc 0.62 0.16 m1 0.5 0.4} {
        set ax [expr {$ix + $margin}]
        set ay [expr {$iy + $margin}]
        set bx [expr {$ax + $width}]
        set by [expr {$ay + $width}]
        rect $layer [expr {$x-$bx}] [expr {$yc-$by}] [expr {$x-$ax}] [expr {$yc+$by}]
        rect $layer [expr {$x+$ax}] [expr {$yc-$by}] [expr {$x+$bx}] [expr {$yc+$by}]
        rect $layer [expr {$x-$bx}] [expr {$yc-$by}] [expr {$x+$bx}] [expr {$yc-$ay}]
        rect $layer [expr {$x-$bx}] [expr {$yc+$ay}] [expr {$x+$bx}] [expr {$yc+$by}]
    }
    rect dnwell [expr {$x-$ix-1.0}] [expr {$yc-$iy-1.0}] [expr {$x+$ix+1.0}] [expr {$yc+$iy+1.0}]

    # gate via below the drain, clear of the drain and the guard ring
    rect m1 [expr {$x-0.495}] [expr {$yg-0.105}] [expr {$x+0.13}] [expr {$yg+0.105}]
    rect via1 [expr {$x-0.45}] [expr {$yg-0.1}] [expr {$x-0.25}] [expr {$yg+0.1}]
    rect m2 [expr {$x-0.45}] [expr {$yg-0.15}] [expr {$x-0.25}] [expr {$yg+0.15}]
    pin $g nd [expr {$x-0.35}] $yg

    # body strap from the source to the well's guard ring
    rect m1 [expr {$x+0.13}] [expr {$yc-0.5}] [expr {$x+$ix-0.5}] [expr {$yc+0.5}]
    set yt [expr {$yc + $w / 2.0 + 0.22}]
    rect m1 [expr {$x-0.3}] [expr {$yt-0.08}] [expr {$x+0.3}] [expr {$yt+0.08}]
    foreach {net sx} [list $d -$dx $s $dx] {
        via via1 [expr {$x + $sx}] [expr {$yc + 0.3}]
        pin $net nu [expr {$x + $sx}] [expr {$yc + 0.3}]
    }
    pin vdd nu [expr {$x - 1.5}] [expr {$yc + $iy + 0.7}] m1
}

# Substrate or well tie strip on Metal1, with pins every 2 um
proc tie {kind net chan x1 x2 y} {
    if {$kind eq "ptap"} { set contact ptapc } else { set contact ntapc }
    rect $kind $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
    rect $contact [expr {$x1+0.12}] [expr {$y-0.08}] [expr {$x2-0.12}] [expr {$y+0.08}]
    rect m1 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.3} {set x [expr {$x + 2.0}]} {
        pin $net $chan $x $y m1
    }
}

# ------------------------------------------------------------------------------
# Block of one NMOS row and one PMOS row
# ------------------------------------------------------------------------------
# Returns the block's width and height. Channel lists name the nets of each
# channel from the bottom up; risers pair a net with its Metal4 column. Inner
# nets have risers only between their own tracks, and stretches list extra x
# positions per net and channel.
proc block {tag x0 y0 ndevs pdevs nd nu pd pu risers {inner {}} {stretches {}}} {
    global pitch riser_top riser_bottom reach
    reset_nets
    array unset riser_top
    array unset riser_bottom
    foreach {net chan xs} $stretches { stretch $net $chan {*}$xs }
    set nw [lindex [lsort -real -decreasing [lmap d $ndevs {lindex $d 1}]] 0]
    set pw [lindex [lsort -real -decreasing [lmap d $pdevs {lindex $d 1}]] 0]

    set ytie [expr {$y0 + 0.2}]
    set y [channel nd [expr {$y0 + 1.0}] $nd]
    set ybot [expr {$y + 0.5}]
    set y [expr {$ybot + $nw + 0.6}]
    set y [channel nu $y $nu]
    set y [expr {$y + 0.4}]
    set y [channel pd $y $pd]
    set ytop [expr {$y + 0.5 + $pw}]
    set y [channel pu [expr {$ytop + 1.0}] $pu]
    set yntie [expr {$y + 0.4}]

    set xn [nrow $tag [expr {$x0 + 1.0}] $ybot $ndevs]
    set xp [prow $tag [expr {$x0 + 1.0}] $ytop $pdevs]
    set x1 [expr {max($xn, $xp) + 0.5}]
    foreach {net x} $risers { set x1 [expr {max($x1, $x + 0.6)}] }

    tie ptap vss nd [expr {$x0 + 0.4}] [expr {$x1 - 0.4}] $ytie
    set ynw [expr {$ytop - $pw - 0.8}]
    rect nwell $x0 $ynw $x1 [expr {$yntie + 0.6}]
    tie ntap vdd pu [expr {$x0 + 0.4}] [expr {$x1 - 0.4}] $yntie

    draw_channels $risers
    set ends [draw_risers $risers $y0 $reach($tag) $inner]
    global mode
    if {$mode eq "blocks"} {
        foreach {net x} $risers { label_pin $net m4 $x [expr {[dict get $ends $net] - 0.15}] }
    }
    return [list [expr {$x1 - $x0}] [expr {$yntie + 0.6 - $y0}]]
}

# ------------------------------------------------------------------------------
# Transmission gate
# ------------------------------------------------------------------------------
proc draw_tgate {} {
    fresh tgate
    set risers {a 1.0 en 1.6 enb 2.2 vdd 2.8 b 3.4 vss 4.0}
    set size [block tg 0 0 \
        {{mn 0.6 0.13 b en a} {mnd 0.3 0.13 b enb b}} \
        {{mp 0.6 0.13 b enb a} {mpd 0.3 0.13 b en b}} \
        {vss en enb} {a b} {a b} {en enb vdd} $risers]
    save tgate
    return [list $risers $size]
}

# ------------------------------------------------------------------------------
# Map cell
# ------------------------------------------------------------------------------
proc draw_map {} {
    global map
    fresh map_cell
    switch $map(m3_body) {
        source  { set m3_well source }
        vss     { set m3_well "" }
        default { error "map(m3_body) must be source or vss" }
    }
    set risers {vin 0.8 vout 1.4 vb 2.0 vdd 2.6 vss 3.2 source1 3.8 limited 4.4}
    set size [block mc 0 2.4 \
        [list [list m1 $map(m1_w) $map(m1_l) vout vin source1] \
              [list m3 $map(m3_w) $map(m3_l) limited vin vout $m3_well]] \
        [list [list m2 $map(m2_w) $map(m2_l) vout vb vdd] \
              [list m4 $map(m4_w) $map(m4_l) limited vb vdd]] \
        {vss vin source1 - - -} {vdd vout limited source1} {vout limited vdd} {vb vdd} $risers]

    # load resistor below the rows, body on its own guard ring
    lassign $size width height
    # terminals fall between the tie strip's pins
    set rx [expr {17.9 + 2.0 * ceil(max(0.0, $width / 2.0 - 17.9) / 2.0)}]
    set ry 1.0
    place rhigh mc_r1 $rx $ry 90 w $map(r1_w) l $map(r1_l) bar 0 guard 1 doports 0
    set half [expr {$map(r1_l) / 2.0 + 0.25}]
    global pins track
    reset_nets
    set track(nd,vss) 3.4
    set track(nd,source1) 4.6
    pin source1 nd [expr {$rx - $half}] $ry
    pin vss nd [expr {$rx + $half}] $ry
    pin vss nd [expr {$rx + 1.0}] [expr {$ry + 0.81}] m1
    draw_channels {source1 3.8 vss 3.2}
    save map_cell
    set width [expr {max($width, 2 * $rx)}]
    return [list $risers [list $width [expr {$height + 2.4}]]]
}

# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------
# The input pair, the latch NMOS and the latch PMOS are each split in two and
# placed ABBA between dummies of the same size. Apart from the clock buffers,
# the input pair and the tail switch, both rows are mirror images about the
# latch's centre (x = 12.96), and each latch net has its tracks and riser at
# the mirror image of its twin's. Stretches draw a track out to its twin's
# length where the ABBA order leaves it short.
proc draw_comparator {} {
    fresh comparator
    set risers {clk 0.8 clkb 1.4 strobe 2.0 vss 2.6 vdd 3.2 out 3.8 setb 6.72
                q 8.79 yn 12.66 xn 13.26 p 16.62 seta 19.2 outb 21.52
                inp 25.05 inn 25.65}
    set inner {clkb strobe setb seta p q xn yn outb}

    # The row gap centres the NMOS latch under the PMOS latch. mn4a, mn4b,
    # mi1a and mi1b have drain and source swapped, so that p faces q in both
    # quads instead of yn or tail.
    set ndevs {
        {mb1n 0.3 0.13 clkb clk vss}   {mb2n 0.6 0.13 strobe clkb vss}
        {- 0 2.46}
        {ms2n 0.3 0.13 out outb vss}   {ms1n 0.3 0.13 out setb vss}
        {mv2n 0.6 0.13 setb yn vss}
        {dl1 0.5 0.2 vss vss vss}      {mn3a 0.5 0.2 xn yn p}
        {mn4a 0.5 0.2 q xn yn}         {mn4b 0.5 0.2 yn xn q}
        {mn3b 0.5 0.2 p yn xn}         {dl2 0.5 0.2 vss vss vss}
        {mv1n 0.6 0.13 seta xn vss}
        {ms3n 0.3 0.13 outb seta vss}  {ms4n 0.3 0.13 outb out vss}
        {di1 1.0 0.5 vss vss vss}      {mi1a 1.0 0.5 tail inp p}
        {mi2a 1.0 0.5 q inn tail}      {mi2b 1.0 0.5 tail inn q}
        {mi1b 1.0 0.5 p inp tail}      {di2 1.0 0.5 vss vss vss}
        {mt 2.0 0.13 tail strobe vss}
    }
    set pdevs {
        {mb1p 0.6 0.13 clkb clk vdd}   {mb2p 1.2 0.13 strobe clkb vdd}
        {ms1p 0.6 0.13 s1 setb vdd}    {ms2p 0.6 0.13 out outb s1}
        {mv2p 0.15 0.13 setb yn vdd}
        {mr2 0.3 0.13 yn strobe vdd}   {mr4 0.3 0.13 q strobe vdd}
        {dp1 0.5 0.2 vdd vdd vdd}      {mp5a 0.5 0.2 xn yn vdd}
        {mp6a 0.5 0.2 yn xn vdd}       {mp6b 0.5 0.2 vdd xn yn}
        {mp5b 0.5 0.2 vdd yn xn}       {dp2 0.5 0.2 vdd vdd vdd}
        {mr3 0.3 0.13 p strobe vdd}    {mr1 0.3 0.13 xn strobe vdd}
        {mv1p 0.15 0.13 seta xn vdd}
        {ms4p 0.6 0.13 outb out s2}    {ms3p 0.6 0.13 s2 seta vdd}
    }
    set stretches {
        xn nd 11.01     xn pd 18.96     xn pu 11.01
        yn nu {10.72 15.20}             yn pd 15.20
        p nu 8.79       q nu 27.31
        setb nu 8.70    seta pd 20.19
        out nu 7.47     out pd 5.01
    }

    # The inputs sit on the top tracks of the gate channel, where no track
    # that moves runs beside them. Only vss and strobe cross under their risers.
    set size [block cmp 0 0 $ndevs $pdevs \
        {vss strobe clk clkb out outb setb seta yn xn inp inn} \
        {vss tail clkb strobe out outb setb seta - p xn yn q -} \
        {clkb strobe s1 out setb seta outb s2 p xn yn q - vdd} \
        {clk clkb setb outb out seta - yn - strobe - xn - vdd} \
        $risers $inner $stretches]
    save comparator
    return [list $risers $size]
}

# ------------------------------------------------------------------------------
# Hold capacitor over its switch
# ------------------------------------------------------------------------------
# The switch is at x0 with its own x running along side (1, or -1 when
# mirrored). The bottom plate takes vss from the switch's vss riser through a
# Metal5 tab below the plate, because Via4 must stay 0.81 um from the MIM
# (MIM.i). The top plate leaves on TopMetal1 over the plate's upper edge and
# drops through TopVia1 and Via4 onto the switch's b riser.
proc hold_cap {inst x0 side risers} {
    global cap reach
    set y_riser [expr {$reach(tg) - 0.2}]
    set u0 -0.34
    set y0 $cap(y)
    set x [expr {$side > 0 ? $x0 + $u0 : $x0 - $u0 - $cap(size)}]
    box $x $y0 $x $y0
    magic::gencell sg13g2::cap_cmim $inst w $cap(w) l $cap(w)
    select clear

    # vss on the bottom plate
    set xv [expr {$x0 + $side * [dict get $risers vss]}]
    vwire m4 $xv $y_riser 12.76
    via via4 $xv 12.6
    rect m5 [expr {$xv-0.16}] 12.44 [expr {$xv+0.16}] [expr {$y0+0.2}]

    # b riser to the top plate
    set xb [expr {$x0 + $side * [dict get $risers b]}]
    set yv [expr {$y0 + $cap(size) + 0.52}]
    vwire m4 $xb $y_riser [expr {$yv + 0.96}]
    rect m5 [expr {$xb-0.31}] [expr {$yv-0.31}] [expr {$xb+0.31}] [expr {$yv+0.96}]
    via via4 $xb [expr {$yv + 0.7}]
    pad via5 $xb $yv 0.31
    rect m6 [expr {$xb-0.82}] [expr {$y0+3.0}] [expr {$xb+0.82}] [expr {$yv+0.82}]
}

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------
# The band is a set of Metal5 tracks across every block, each track one net,
# with Via4 onto the blocks' risers. map II, S1, map I and S2 sit left of the
# comparator's axis, S3 and the dummy map right of it as mirror images of S2
# and map I. The comparator sits above, its inputs dropping on Metal4 between
# C1 and C3, and its supplies reach the band on two Metal4 columns.
set cap(w)    4.08
set cap(size) 5.28
set cap(y)    13.0

proc band_track {net} {
    global band
    return [expr {3.0 + 0.6 * [lsearch $band $net]}]
}

proc tap {net x y} {
    global taps
    via via4 $x $y
    lappend taps($net,$y) $x
}

proc draw_taps {} {
    global taps
    foreach key [array names taps] {
        lassign [split $key ,] net y
        hwire m5 $y [tcl::mathfunc::min {*}$taps($key)] [tcl::mathfunc::max {*}$taps($key)]
    }
}

proc riser_tap {net risers pin x0 side} {
    set x [expr {$x0 + $side * [dict get $risers $pin]}]
    tap $net $x [band_track $net]
    return $x
}

proc draw_top {tgate map comparator} {
    global band taps
    lassign $tgate tg_risers tg_size
    lassign $map mc_risers mc_size
    lassign $comparator cmp_risers cmp_size
    set tgw [lindex $tg_size 0]
    set mcw [lindex $mc_size 0]
    set mch [lindex $mc_size 1]
    fresh chaos_core
    array unset taps

    # block origins, axis between the comparator's input risers
    set axis   [expr {1.0 + 2 * $mcw + 2 * $tgw + 3 * 1.0 + 2.0}]
    set x_s2   [expr {$axis - 2.0 - $tgw}]
    set x_map1 [expr {$x_s2 - 1.0 - $mcw}]
    set x_s1   [expr {$x_map1 - 1.0 - $tgw}]
    set x_map2 [expr {$x_s1 - 1.0 - $mcw}]
    set x_s3   [expr {2 * $axis - $x_s2}]
    set x_dum  [expr {2 * $axis - $x_map1}]
    set x_cmp  [expr {$axis - ([dict get $cmp_risers inp] + [dict get $cmp_risers inn]) / 2.0}]
    set y_cmp  [expr {$mch + 1.43}]

    foreach {cell x orient} [list map_cell $x_map2 "" tgate $x_s1 "" map_cell $x_map1 "" \
            tgate $x_s2 "" tgate $x_s3 h map_cell $x_dum h] {
        box $x 0 $x 0
        if {$orient eq ""} { getcell $cell child 0 0 parent $x 0 } else { getcell $cell $orient child 0 0 parent $x 0 }
        select clear
    }
    box $x_cmp $y_cmp $x_cmp $y_cmp
    getcell comparator child 0 0 parent $x_cmp $y_cmp
    select clear

    # hold capacitors
    hold_cap c2 $x_s1 1 $tg_risers
    hold_cap c1 $x_s2 1 $tg_risers
    hold_cap c3 $x_s3 -1 $tg_risers

    # band
    # Each hold track has a static net or a gap on either side. out2 runs
    # across map I and S1, so it gets gaps too, to keep its load down.
    set band {ph1 ph1b ph2 ph2b out1 vdd - out2 - vss hold2 vb vref - hold1}
    foreach {x side vin vout vb vdd} [list $x_map2 1 hold2 out2 vb vdd $x_map1 1 hold1 out1 vb vdd \
            $x_dum -1 vref_held "" vss vss] {
        if {$vin eq "vref_held"} { set vin_net hold1 } else { set vin_net $vin }
        set xv [expr {$x + $side * [dict get $mc_risers vin]}]
        tap $vin $xv [band_track $vin_net]
        if {$vout ne ""} { riser_tap $vout $mc_risers vout $x $side }
        riser_tap $vb $mc_risers vb $x $side
        riser_tap $vdd $mc_risers vdd $x $side
        riser_tap vss $mc_risers vss $x $side
    }
    foreach {x side a b en enb} [list $x_s1 1 out1 hold2 ph1 ph1b $x_s2 1 out2 hold1 ph2 ph2b \
            $x_s3 -1 vref vref_held ph2 ph2b] {
        foreach {pin net} [list a $a en $en enb $enb vdd vdd vss vss] {
            riser_tap $net $tg_risers $pin $x $side
        }
        # vref_held shares hold1's track height, mirrored across the axis
        set y [band_track [expr {$b eq "vref_held" ? "hold1" : $b}]]
        tap $b [expr {$x + $side * [dict get $tg_risers b]}] $y
    }

    # comparator inputs down to the band, spread apart below the comparator
    set y_hold [band_track hold1]
    set y_jog  [expr {$y_cmp - 1.4}]
    foreach {pin net side} {inp hold1 -1 inn vref_held 1} {
        set xc [expr {$x_cmp + [dict get $cmp_risers $pin]}]
        set xd [expr {$axis + $side * 1.2}]
        vwire m4 $xc [expr {$y_jog - 0.16}] $y_cmp
        tap $net.jog $xc $y_jog
        tap $net.jog $xd $y_jog
        vwire m4 $xd [expr {$y_hold - 0.16}] [expr {$y_jog + 0.16}]
        tap $net $xd $y_hold
    }

    # comparator's own tracks, supplies down two columns to the band
    set y_top [expr {$y_cmp + 1.6}]
    foreach {pin net k} {clk strobe 0 out bit 1 vss vss 2 vdd vdd 3} {
        set y [expr {$y_top + 0.6 * $k}]
        tap $net [expr {$x_cmp + [dict get $cmp_risers $pin]}] $y
        set level($net) $y
    }
    foreach {net dx} {vss 0.8 vdd 1.4} {
        set xd [expr {$x_cmp - $dx}]
        vwire m4 $xd [expr {[band_track $net] - 0.16}] [expr {$level($net) + 0.16}]
        tap $net $xd [band_track $net]
        tap $net $xd $level($net)
    }
    draw_taps

    # ports in the schematic's order, then the probed nets
    foreach net {ph1 ph1b ph2 ph2b strobe vb vref bit vdd vss} {
        if {$net in {strobe bit}} { set y $level($net) } else { set y [band_track $net] }
        set key [lindex [array names taps $net,$y] 0]
        label_pin $net m5 [tcl::mathfunc::min {*}$taps($key)] $y
    }
    foreach net {hold1 hold2 out1 out2 vref_held} {
        set y [band_track [expr {$net eq "vref_held" ? "hold1" : $net}]]
        set x [tcl::mathfunc::min {*}$taps($net,$y)]
        box [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
        label $net c m5
    }
    save chaos_core
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
set tgate      [draw_tgate]
set map_cell   [draw_map]
set comparator [draw_comparator]
if {$mode eq "blocks"} {
    foreach cell {tgate map_cell comparator} {
        puts "SIZE $cell [set $cell]"
        load $cell
        gds write $cell.gds
    }
} else {
    draw_top $tgate $map_cell $comparator
    load chaos_core
    select top cell
    puts "CORE [box values]"
    gds write chaos_core.gds
}
quit -noprompt
