# ==============================================================================
# chaos_core.tcl  Magic layout of the map loop core
# ==============================================================================

# ------------------------------------------------------------------------------
# Map cell sizes
# ------------------------------------------------------------------------------
# Every width and length comes at run time from the netlist that make netlist
# writes from the map cell's schematic, in um.
set root        [file dirname [file dirname [file normalize [info script]]]]
set map_netlist [file join $root build netlist map_cell.spice]
set map_devices {m1 m2 m3 m4 m5 m6 m7 r1 r2}

proc spice_um {value} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*$} $value -> number unit]} {
        error "unreadable size '$value'"
    }
    set factor [expr {$unit eq "" ? 1.0 : $scale([string tolower $unit])}]
    return [expr {round($number * $factor * 1e9) / 1000.0}]
}

proc read_sizes {netlist} {
    global map map_devices
    if {![file exists $netlist]} { error "$netlist is missing: run make netlist" }
    set file [open $netlist]
    set text [string map [list "\n+" " "] [read $file]]
    close $file
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![regexp {^x([mr][0-9]+)$} [lindex $words 0] -> device] || $device ni $map_devices} {
            continue
        }
        array unset param
        foreach word [lrange $words 1 end] {
            if {[regexp {^([a-z]+)=(.+)$} $word -> key value]} { set param($key) $value }
        }
        # one finger, one copy and no bend is all that draw_map draws
        foreach {key plain} {ng 1 m 1 b 0} {
            if {[info exists param($key)] && $param($key) != $plain} {
                error "[lindex $words 0] has $key=$param($key), the layout draws $key=$plain"
            }
        }
        foreach key {w l} {
            if {![info exists param($key)]} { error "[lindex $words 0] has no $key" }
            set map(${device}_$key) [spice_um $param($key)]
        }
    }
    foreach device $map_devices {
        if {![info exists map(${device}_w)]} { error "$netlist has no X[string toupper $device]" }
    }
}

# ------------------------------------------------------------------------------
# Drawing rules
# ------------------------------------------------------------------------------
set pitch   0.6
set mode    [expr {[info exists env(CORE_MODE)] ? $env(CORE_MODE) : "top"}]

# Height up to which a block's risers run where the band gives no span: the
# switches' b and vss risers meet the hold capacitors at 11.8 um, and the
# comparator's tracks lie below 3.8 um.
set reach(tg)  11.8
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
        # a track with no pins of its own takes no via, which would leave a
        # lone Metal3 pad on the riser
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

# A riser covers its own tracks and the band tracks that its net's instances
# tap (span($tag,$net), low and high), because any length beyond them only
# adds coupling to its neighbours. A net with no span runs from the block's
# foot to its reach, and a net that stays inside the block runs only between
# its own tracks.
proc draw_risers {tag risers y1 {inner {}}} {
    global riser_top riser_bottom reach span
    set ends {}
    foreach {net x} $risers {
        if {$net in $inner} {
            set low  [expr {$riser_bottom($net) - 0.16}]
            set high [expr {$riser_top($net) + 0.16}]
        } elseif {[info exists span($tag,$net)]} {
            lassign $span($tag,$net) low high
            set low  [expr {$low - 0.16}]
            set high [expr {$high + 0.16}]
        } else {
            set low  $y1
            set high $reach($tag)
        }
        if {[info exists riser_top($net)]} {
            set low  [expr {min($low, $riser_bottom($net) - 0.16)}]
            set high [expr {max($high, $riser_top($net) + 0.16)}]
        }
        vwire m4 $x $low $high
        lappend ends $net $high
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
# rows meet in the channel between them. A row entry is {name w l d g s}, d on
# the left, and an NMOS entry {- 0 gap} leaves an empty gap in the row.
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
        lassign $dev name w l d g s
        if {$name eq "-"} {
            set x [expr {$x + $l}]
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
# positions per net and channel. A hook, called with x0, x1 and y0 once the
# rows stand, adds devices, channels and pins of its own and returns the
# block's least right edge.
proc block {tag x0 y0 ndevs pdevs nd nu pd pu risers {inner {}} {stretches {}} {hook {}}} {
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
    if {$hook ne ""} { set x1 [expr {max($x1, [{*}$hook $x0 $x1 $y0])}] }

    tie ptap vss nd [expr {$x0 + 0.4}] [expr {$x1 - 0.4}] $ytie
    set ynw [expr {$ytop - $pw - 0.8}]
    rect nwell $x0 $ynw $x1 [expr {$yntie + 0.6}]
    tie ntap vdd pu [expr {$x0 + 0.4}] [expr {$x1 - 0.4}] $yntie

    draw_channels $risers
    set ends [draw_risers $tag $risers $y0 $inner]
    global mode
    if {$mode eq "blocks"} {
        foreach {net x} $risers { label_pin $net m4 $x [expr {[dict get $ends $net] - 0.15}] }
    }
    return [list [expr {$x1 - $x0}] [expr {$yntie + 0.6 - $y0}]]
}

# Shield track of a channel that carries no pins of its own net, run from the
# block's left edge to that net's riser
proc shield_tracks {chans net x_riser} {
    global track
    foreach chan $chans {
        set y $track($chan,$net)
        hwire m3 $y 0.5 $x_riser
        via via3 $x_riser $y
    }
}

# ------------------------------------------------------------------------------
# Transmission gate
# ------------------------------------------------------------------------------
# The b and vss risers run up to the hold capacitor, the others only to the
# band tracks that the three switches tap. The a side is kept away from b: it
# is the outer end of each row, its riser is the leftmost, and a vss track
# parts the a and b tracks in both channels. An open switch still couples its
# map's output onto the floating hold node of the other map, so every fF
# between a and b moves the next sample.
proc draw_tgate {} {
    global switches span
    fresh tgate
    foreach pin {a en enb vdd} { set span(tg,$pin) [band_span $switches $pin] }
    set risers {a 0.4 en 1.6 enb 2.2 vdd 2.8 b 3.4 vss 4.0}
    set size [block tg 0 0 \
        {{mn 0.6 0.13 a en b} {mnd 0.3 0.13 b enb b}} \
        {{mp 0.6 0.13 a enb b} {mpd 0.3 0.13 b en b}} \
        {vss en enb} {a vss b} {b vss a} {en enb vdd} $risers]
    shield_tracks {nu pd} vss [dict get $risers vss]
    save tgate
    return [list $risers $size]
}

# ------------------------------------------------------------------------------
# Map cell
# ------------------------------------------------------------------------------
# The top-level risers sit at the left edge. vout and vin each have a supply
# or an empty column beside them, and the gap at the start of the NMOS row
# keeps each off the other's pins. The resistors hang below the tie strip as a
# comb of upright rhigh segments in series, an even number for each resistor,
# so that both its ends come out at the top, into a channel of their own.
set comb(pitch)  1.4
set comb(length) 10.0
set comb(x)      1.6

# Segment lengths in 10 nm steps that add up to the resistor's length
proc segments {length} {
    global comb
    set count [expr {2 * int(ceil($length / (2.0 * $comb(length))))}]
    set steps [expr {round($length * 100)}]
    set lengths {}
    for {set i 0} {$i < $count} {incr i} {
        lappend lengths [expr {($steps / $count + ($i < $steps % $count ? 1 : 0)) / 100.0}]
    }
    return $lengths
}

# Comb hook of the map block, R2 from vout to load, then R1 from source1 to
# source2. Heads sit 0.24 um beyond the body, and each turn is a Metal2 strap
# over the two heads' pads, which alone would break M2.d's area.
proc map_resistors {x0 x1 y0} {
    global map comb track pitch

    # resistor channel
    set y [expr {$y0 - 0.4}]
    foreach net {vout load source1 source2} {
        set track(rs,$net) $y
        set y [expr {$y - $pitch}]
    }
    set head [expr {$y - 0.2}]
    set top  [expr {$head - 0.24}]

    # segments, ends and turns
    set x [expr {$x0 + $comb(x)}]
    foreach {name ends} {r2 {vout load} r1 {source1 source2}} {
        set lengths [segments $map(${name}_l)]
        set last [expr {[llength $lengths] - 1}]
        set i 0
        foreach length $lengths {
            place rhigh mc_${name}_$i $x [expr {$top - $length / 2.0}] "" \
                w $map(${name}_w) l $length bar 0 guard 0 doports 0
            if {$i == 0} { pin [lindex $ends 0] rs $x $head }
            if {$i == $last} { pin [lindex $ends 1] rs $x $head }
            if {$i < $last} {
                # odd segments turn at the top, even ones at the bottom
                set next [lindex $lengths [expr {$i + 1}]]
                if {$i % 2} {
                    set y1 $head
                    set y2 $head
                } else {
                    set y1 [expr {$top - $length - 0.24}]
                    set y2 [expr {$top - $next - 0.24}]
                }
                rect m2 [expr {$x - 0.18}] [expr {min($y1, $y2) - 0.185}] \
                    [expr {$x + $comb(pitch) + 0.18}] [expr {max($y1, $y2) + 0.185}]
            }
            set x [expr {$x + $comb(pitch)}]
            incr i
        }
    }
    return [expr {$x - $comb(pitch) + 0.9}]
}

proc draw_map {} {
    global map maps span
    fresh map_cell
    foreach pin {vin vout vb vdd vss} { set span(mc,$pin) [band_span $maps $pin] }
    set risers {vout 0.8 vss 1.4 limited 2.0 vin 3.2 vdd 3.8 vb 4.4
                source1 5.0 source2 5.6 vcap 6.2 load 6.8}
    set inner {limited source1 source2 vcap load}
    set size [block mc 0 2.4 \
        [list {- 0 0.6} \
              [list m3 $map(m3_w) $map(m3_l) limited vin vout] \
              [list m1 $map(m1_w) $map(m1_l) vout vin source1] \
              [list m5 $map(m5_w) $map(m5_l) source2 vcap vss] \
              [list m7 $map(m7_w) $map(m7_l) vss vcap vcap]] \
        [list [list m4 $map(m4_w) $map(m4_l) limited vb vdd] \
              [list m2 $map(m2_w) $map(m2_l) vdd vss load] \
              [list m6 $map(m6_w) $map(m6_l) vcap vb vdd]] \
        {vss vin vcap} {vout source1 source2 vss vcap limited} {limited vcap load vdd} {vb vss vdd} \
        $risers $inner {} map_resistors]
    save map_cell
    lassign $size width height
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
# and map I. map II is mirrored too, so that both its vin and vout face S1.
# The comparator sits above, its inputs dropping on Metal4 between C1 and C3,
# and its supplies reach the band on two Metal4 columns.
set cap(w)    4.08
set cap(size) 5.28
set cap(y)    13.0

# Band tracks from the bottom up. Each hold and output track has a static net
# or a gap on either side, a map's output lies a supply or more away from its
# own input, and a gap parts hold2 from vb. The top track, at 12.0 um, clears
# the hold capacitors' vss tabs by 0.34 um.
set band {ph1 ph1b ph2 ph2b vdd out1 - out2 - vss hold2 - vb vref - hold1}

# Band net of each riser, for every instance
set maps {
    map2  {vin hold2     vout out2 vb vb  vdd vdd vss vss}
    map1  {vin hold1     vout out1 vb vb  vdd vdd vss vss}
    dummy {vin vref_held           vb vss vdd vss vss vss}
}
set switches {
    s1 {a out1 b hold2     en ph1 enb ph1b vdd vdd vss vss}
    s2 {a out2 b hold1     en ph2 enb ph2b vdd vdd vss vss}
    s3 {a vref b vref_held en ph2 enb ph2b vdd vdd vss vss}
}

# vref_held shares hold1's track height, mirrored across the axis
proc band_track {net} {
    global band
    if {$net eq "vref_held"} { set net hold1 }
    return [expr {3.0 + 0.6 * [lsearch -exact $band $net]}]
}

# Lowest and highest band track that a block's riser taps in any instance
proc band_span {instances pin} {
    set ys {}
    foreach {name nets} $instances {
        if {[dict exists $nets $pin]} { lappend ys [band_track [dict get $nets $pin]] }
    }
    return [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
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

proc instance_taps {instances risers origins} {
    foreach {name x0 side} $origins {
        foreach {pin net} [dict get $instances $name] {
            tap $net [expr {$x0 + $side * [dict get $risers $pin]}] [band_track $net]
        }
    }
}

# Riser columns of every placed block
proc riser_columns {risers origins} {
    set columns {}
    foreach {name x0 side} $origins {
        foreach {net x} $risers { lappend columns [expr {$x0 + $side * $x}] }
    }
    return $columns
}

# The rightmost pair of Metal4 columns, 0.6 um apart, that starts 0.8 um left
# of right and keeps 0.6 um from every column in used
proc free_columns {used right} {
    for {set x [expr {$right - 0.8}]} {1} {set x [expr {$x - 0.05}]} {
        set clear 1
        foreach column $used {
            if {abs($column - $x) < 0.6 || abs($column - $x + 0.6) < 0.6} { set clear 0; break }
        }
        if {$clear} { return [list $x [expr {$x - 0.6}]] }
    }
}

proc draw_top {tgate map comparator} {
    global taps maps switches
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
    set x_map2 [expr {$x_s1 - 1.0}]
    set x_s3   [expr {2 * $axis - $x_s2}]
    set x_dum  [expr {2 * $axis - $x_map1}]
    set x_cmp  [expr {$axis - ([dict get $cmp_risers inp] + [dict get $cmp_risers inn]) / 2.0}]
    set y_cmp  [expr {$mch + 1.43}]

    foreach {cell x orient} [list map_cell $x_map2 h tgate $x_s1 "" map_cell $x_map1 "" \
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
    set map_origins    [list map2 $x_map2 -1 map1 $x_map1 1 dummy $x_dum -1]
    set switch_origins [list s1 $x_s1 1 s2 $x_s2 1 s3 $x_s3 -1]
    instance_taps $maps $mc_risers $map_origins
    instance_taps $switches $tg_risers $switch_origins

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
    # The columns run from the band to above the comparator's foot, so they
    # keep left of the comparator and clear of every block's risers, whose
    # places move with the map cell's width.
    set y_top [expr {$y_cmp + 1.6}]
    foreach {pin net k} {clk strobe 0 out bit 1 vss vss 2 vdd vdd 3} {
        set y [expr {$y_top + 0.6 * $k}]
        tap $net [expr {$x_cmp + [dict get $cmp_risers $pin]}] $y
        set level($net) $y
    }
    set used [concat [riser_columns $mc_risers $map_origins] [riser_columns $tg_risers $switch_origins]]
    lassign [free_columns $used $x_cmp] x_vss x_vdd
    foreach {net xd} [list vss $x_vss vdd $x_vdd] {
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
        set y [band_track $net]
        set x [tcl::mathfunc::min {*}$taps($net,$y)]
        box [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
        label $net c m5
    }
    save chaos_core
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
# Magic reports an error in its script and still exits with 0, so the run
# leaves through exit 1 for make to stop.
if {[catch {
    read_sizes $map_netlist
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
} message]} {
    puts stderr "chaos_core.tcl: $message"
    exit 1
}
quit -noprompt
