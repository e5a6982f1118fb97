# ------------------------------------------------------------
# tia_fb.tcl  layout of the feedback strings, Cf and switches
# ------------------------------------------------------------

# ------------------------------------------------------------
# rows, tracks and outline
# ------------------------------------------------------------
namespace eval tia_fb {
    variable left  -108.0
    variable right  108.0
    variable top    270.0
    variable ys      31.34
    variable yra     66.0
    variable yrb     76.5
    variable yt      97.0
    variable yg     102.4
    variable yl1     43.0
    variable yl2     61.8
    variable pitchx  25.22
    variable pitchy  23.76
    variable unit    22.16

    # bus between the switch rows and the Cf switches
    variable track
    array set track {
        r_s2 83.6  r_s5 84.4  r_s10 85.2  inn 86.0  inp 86.8
        s2   87.6  s2b  88.4  s5    89.2  s5b 90.0  s10 90.8  s10b 91.6
        fb_p 92.4  fb_n 93.2
    }

    # channel tracks of the two logic rows, bottom first
    variable ltrack
    set ltrack(1) {
        refb {0 12} refd {1 11} ref 2 rng1 3 rng0 4
        n45 5 n46 6 n47 7 n48 8 q1 9 q1b 10
        n49 5 n50 6 n51 7 n52 8 q0 9 q0b 10
    }
    set ltrack(2) {
        trimb 0 rst 1 run 2 vtie 2 mid2 3 mid5 3 mid10 3 mid57 3 fb_n 3
        s2b 4 s5b 4 s10b 4 fb_p 4 n56 5 inp 5 trimmed 6 inn 6
        q1 7 q1b 8 q0 9 q0b 10 rstb 11 trimd 12 s2 {} s5 {} s10 {}
    }
    variable lspan
}

# ------------------------------------------------------------
# drawing helpers
# ------------------------------------------------------------
proc tia_fb::um {value} {
    return [format %.3fum $value]
}

proc tia_fb::rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# via of one level, centred on a point
proc tia_fb::via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::via${level}_draw
}

# via1 with its enclosures stretched along y, for close stripes
proc tia_fb::vvia {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# metal1 up to metal3 at one point
proc tia_fb::stack {x y} {
    via 1 $x $y
    via 2 $x $y
}

# metal2 runs horizontally and metal3 vertically, except in the
# logic channels, where the two swap
proc tia_fb::hwire {y x1 x2} {
    rect m2 [expr {min($x1, $x2) - 0.13}] [expr {$y - 0.18}] \
            [expr {max($x1, $x2) + 0.13}] [expr {$y + 0.18}]
}

proc tia_fb::vwire {x y1 y2} {
    rect m3 [expr {$x - 0.19}] [expr {min($y1, $y2) - 0.19}] \
            [expr {$x + 0.19}] [expr {max($y1, $y2) + 0.19}]
}

proc tia_fb::vjog {x y1 y2} {
    rect m2 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.18}] \
            [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.18}]
}

proc tia_fb::hjog {y x1 x2} {
    rect m3 [expr {min($x1, $x2) - 0.19}] [expr {$y - 0.19}] \
            [expr {max($x1, $x2) + 0.19}] [expr {$y + 0.19}]
}

# kit device centred on a point, mirrored left to right on request
proc tia_fb::place {name model x y mirror args} {
    box 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    if {$mirror} {sideways}
    set width  [magic::i2u [box width]]
    set height [magic::i2u [box height]]
    move to [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]]
    select clear
}

# x of stripe k of an L 0.15 finger array centred on x
proc tia_fb::sx {x nf k} {
    return [expr {$x + ($k - $nf / 2.0) * 0.48}]
}

# gate contacts of a finger array, top and bottom rows joined at xg
proc tia_fb::gates {x y w nf xg} {
    foreach side {-1 1} {
        set yc [expr {$y + $side * ($w / 2.0 + 0.32)}]
        rect m1 [expr {min([sx $x $nf 0.5], $xg) - 0.145}] [expr {$yc - 0.115}] \
                [expr {max([sx $x $nf [expr {$nf - 0.5}]], $xg) + 0.145}] \
                [expr {$yc + 0.115}]
        stack $xg $yc
    }
}

# ------------------------------------------------------------
# Cf grid: 1 pF units, P block left and N block right
# ------------------------------------------------------------
# x of a point dx inside unit column k of side s (dx grows inwards)
proc tia_fb::ux {s k dx} {
    variable pitchx
    return [expr {$s * (16.01 + $k * $pitchx - $dx)}]
}

proc tia_fb::uy {r dy} {
    variable yg
    variable pitchy
    return [expr {$yg + 11.28 + $r * $pitchy + $dy}]
}

# unit owner by column (centre outwards) and row (bottom first)
proc tia_fb::owner {k r} {
    set columns {
        {CF2  CF2  CF1  CF1  CF1  CF1  {}}
        {CF5  CF5  CF5  CF5  CF5  CF5  CF10}
        {CF10 CF10 CF10 CF10 CF10 CF10 CF10}
        {CF10 CF10 CF10 CF10 CF10 CF10 CF10}
    }
    return [lindex $columns $k $r]
}

proc tia_fb::cfgrid {s side} {
    variable unit
    variable yg
    array set count {CF1 0 CF2 0 CF5 0 CF10 0}
    for {set k 0} {$k < 4} {incr k} {
        for {set r 0} {$r < 7} {incr r} {
            set cap [owner $k $r]
            if {$cap eq ""} continue
            place X${cap}${side}_$count($cap) sky130_fd_pr__cap_mim_m3_1 \
                [ux $s $k 0] [uy $r 0] [expr {$s > 0}] w $unit l $unit
            incr count($cap)
        }
    }

    # top plates up each column and along the strap beneath
    for {set k 0} {$k < 4} {incr k} {
        for {set r 0} {$r < 6} {incr r} {
            if {[owner $k [expr {$r + 1}]] eq ""} continue
            rect m4 [ux $s $k -11.615] [uy $r 10.885] \
                    [ux $s $k 10.155] [uy [expr {$r + 1}] -10.885]
        }
        rect m4 [ux $s $k -11.615] [expr {$yg - 2.0}] \
                [ux $s $k 10.155] [uy 0 -10.885]
    }
    rect m4 [ux $s 3 -11.615] [expr {$yg - 2.0}] \
            [ux $s 0 10.155] [expr {$yg - 0.6}]

    # bottom plates up each column, within one capacitor
    for {set k 0} {$k < 4} {incr k} {
        for {set r 0} {$r < 6} {incr r} {
            if {[owner $k $r] ne [owner $k [expr {$r + 1}]]} continue
            rect m3 [ux $s $k -12.01] [uy $r 11.28] \
                    [ux $s $k 12.01] [uy [expr {$r + 1}] -11.28]
        }
    }

    # CF10 bottom plates across its columns
    for {set r 0} {$r < 7} {incr r} {
        rect m3 [ux $s 3 12.01] [uy $r -8.0] [ux $s 2 -12.01] [uy $r 8.0]
    }
    rect m3 [ux $s 2 12.01] [uy 6 -8.0] [ux $s 1 -12.01] [uy 6 8.0]

    # CF1 bottom plates into the centre channel
    rect m3 [ux $s 0 12.01] [uy 2 -11.28] [expr {$s * 1.6}] [uy 5 11.28]
}

# ------------------------------------------------------------
# feedback strings: one row of 0.69 um stripes
# ------------------------------------------------------------
# Blocks of four stripes (P N N P) from the fb end at the right hold
# segments 2b+1 and 2b+2 of each string, so every tap sees the same
# centroid on both strings.
proc tia_fb::px {p} {
    return [expr {(19.5 - $p) * 1.17}]
}

proc tia_fb::strings {} {
    variable ys
    place RS sky130_fd_pr__res_high_po_0p69 0.0 $ys 0 \
        l 51.965 nx 42 viagb 100 viagt 100
    set ybot [expr {$ys - 26.98}]
    set ytop [expr {$ys + 27.5}]

    # links at the bottom: P over metal2, N by bridging the heads
    for {set b 0} {$b < 10} {incr b} {
        set p [expr {4 * $b}]
        via 1 [px $p] $ybot
        via 1 [px [expr {$p + 3}]] $ybot
        hwire $ybot [px $p] [px [expr {$p + 3}]]
        rect m1 [px [expr {$p + 2}]] [expr {$ys - 28.035}] \
                [px [expr {$p + 1}]] [expr {$ys - 25.93}]
    }

    # links at the top: P by bridging, N over metal2
    for {set b 0} {$b < 9} {incr b} {
        set p [expr {4 * $b}]
        rect m1 [px [expr {$p + 4}]] [expr {$ys + 25.93}] \
                [px [expr {$p + 3}]] [expr {$ys + 28.035}]
        via 1 [px [expr {$p + 2}]] $ytop
        via 1 [px [expr {$p + 5}]] $ytop
        hwire $ytop [px [expr {$p + 2}]] [px [expr {$p + 5}]]
    }

    # dummies tied to the ring at both ends
    foreach x {-23.985 23.985} {
        rect m1 [expr {$x - 0.295}] [expr {$ys - 28.745}] \
                [expr {$x + 0.295}] [expr {$ys - 25.93}]
        rect m1 [expr {$x - 0.295}] [expr {$ys + 25.93}] \
                [expr {$x + 0.295}] [expr {$ys + 28.745}]
    }

    # ring onto the vss strap
    rect m1 -24.87 1.0 24.87 [expr {$ys - 28.515}]
}

# ------------------------------------------------------------
# range switches: pairs mirrored about their tap
# ------------------------------------------------------------
# lvt switch: sources on the even stripes at ysrc, drains on the odd
# stripes along its centre line, gates out to xg and up to ygate
proc tia_fb::rswitch {name x y w nf ysrc xg ygate} {
    place $name sky130_fd_pr__nfet_01v8_lvt $x $y 0 \
        w $w l 0.15 nf $nf m 1 viagb 100 viagt 100
    for {set k 0} {$k <= $nf} {incr k} {
        via 1 [sx $x $nf $k] [expr {$k % 2 ? $y : $ysrc}]
    }
    hwire $y [sx $x $nf 1] [sx $x $nf [expr {$nf - 1}]]
    gates $x $y [expr {$w - 0.09}] $nf $xg
    vwire $xg [expr {$y - $w / 2.0 - 0.275}] $ygate
    via 2 $xg $ygate
}

# P switch left of the tap on inn, N switch right on inp
proc tia_fb::rpair {range xc y w nf gate} {
    variable ys
    variable track
    set half [expr {$nf * 0.24 + 0.78}]
    foreach {s side dy} {-1 p -2.5 1 n 2.5} {
        set x [expr {$xc + $s * ($half + 0.9)}]
        rswitch MNS$range$side $x $y $w $nf [expr {$y + $dy}] \
            [expr {$xc + $s * (2.0 * $half + 1.4)}] $track($gate)

        # tap up from the string: P from its bridge, N from its link
        set xt [expr {$xc + $s * 0.585}]
        if {$s < 0} {
            set yt [expr {$ys + 26.4}]
            stack $xt $yt
        } else {
            set yt [expr {$ys + 27.5}]
            via 2 $xt $yt
        }
        vwire $xt $yt $y
        via 2 $xt $y
        hwire $y $xt [sx $x $nf [expr {$s < 0 ? $nf - 1 : 1}]]
    }
}

proc tia_fb::rswitches {} {
    variable ys
    variable yra
    variable yrb
    variable track
    rpair 250 0.0   $yra 6.5 2 r_s2
    rpair 50  18.72 $yra 8   8 r_s10
    rpair 100 14.04 $yrb 8   4 r_s5

    # in ends of the strings, along both rows to the sources
    foreach {x net dy} {-22.815 inn -2.5 -21.645 inp 2.5} {
        stack $x [expr {$ys + 26.98}]
        vwire $x [expr {$ys + 26.98}] $track($net)
        via 2 $x $track($net)
        foreach y [list $yra $yrb] {
            via 2 $x [expr {$y + $dy}]
            hwire [expr {$y + $dy}] $x 28.0
        }
    }

    # rings onto the string's ring and to each other
    rect m1 -4.5 [expr {$ys + 28.56}] 26.0 [expr {$yra - 4.7}]
    rect m1 -4.5 [expr {$yra + 4.67}] 26.0 [expr {$yrb - 4.67}]
    foreach s {-1 1} {
        rect m1 [expr {$s * 1.135}] [expr {$yra - 4.7}] \
                [expr {$s * 3.185}] [expr {$yra - 4.05}]
        rect m1 [expr {$s * 1.135}] [expr {$yra + 4.0}] \
                [expr {$s * 3.185}] [expr {$yra + 4.67}]
    }
}

# ------------------------------------------------------------
# Cf switches: one row under each block
# ------------------------------------------------------------
# A group holds the select pair (plate to the input) and the hold
# pair (plate to fb), placed outwards from x0 on side s.
proc tia_fb::tgroup {s x0 range nf} {
    variable yt
    variable yg
    variable track
    set side [expr {$s < 0 ? "p" : "n"}]
    set in   [expr {$s < 0 ? "inn" : "inp"}]
    set fb   fb_$side
    set hn [expr {$nf * 0.24 + 0.78}]
    set hp [expr {$nf * 0.24 + 0.835}]
    set o(in)    0.4
    set o(seln)  [expr {1.3 + $hn}]
    set o(gseln) [expr {$o(seln) + $hn + 0.55}]
    set o(selp)  [expr {$o(gseln) + 1.55 + $hp}]
    set o(gselp) [expr {$o(selp) + $hp + 0.55}]
    set o(x)     [expr {$o(gselp) + 0.8}]
    set o(holdn) [expr {$o(x) + 1.7}]
    set o(holdp) [expr {$o(holdn) + 3.455}]
    set o(fb)    [expr {$o(holdp) + 1.655}]
    foreach key [array names o] {
        set x($key) [expr {$x0 + $s * $o($key)}]
    }
    set yin [expr {$yt - 0.9}]
    set yx  [expr {$yt + 0.25}]
    set yfb [expr {$yt - 0.25}]

    # select pair: input on the even stripes, plate on the odd ones
    foreach {dev model gate ring} [list seln nfet_01v8 s$range viagb \
                                        selp pfet_01v8 s${range}b viagt] {
        place MC$range$side$dev sky130_fd_pr__$model $x($dev) $yt 0 \
            w 3 l 0.15 nf $nf m 1 $ring 100
        for {set k 0} {$k <= $nf} {incr k} {
            via 1 [sx $x($dev) $nf $k] [expr {$k % 2 ? $yx : $yin}]
        }
        gates $x($dev) $yt 3.0 $nf $x(g$dev)
        vwire $x(g$dev) $track($gate) [expr {$yt + 1.82}]
        via 2 $x(g$dev) $track($gate)
    }
    hwire $yin $x(in) [sx $x(selp) $nf [expr {$s < 0 ? 0 : $nf}]]
    via 2 $x(in) $yin
    vwire $x(in) $track($in) $yin
    via 2 $x(in) $track($in)

    # hold pair: fb on the outer stripe, plate on the inner one
    foreach {dev model gate dy ring} [list holdn nfet_01v8 s${range}b 0.155 viagb \
                                           holdp pfet_01v8 s$range  0.18  viagt] {
        place MH$range$side$dev sky130_fd_pr__$model $x($dev) [expr {$yt - $dy}] 0 \
            w 1 l 0.15 nf 1 m 1 topc 0 botc 1 $ring 100
        via 1 [expr {$x($dev) - $s * 0.22}] $yx
        via 1 [expr {$x($dev) + $s * 0.22}] $yfb
        set yc [expr {$yt - $dy - ($dev eq "holdp" ? 0.64 : 0.62)}]
        stack $x($dev) $yc
        vwire $x($dev) $track($gate) $yc
        via 2 $x($dev) $track($gate)
    }
    rect m1 [expr {$x(holdp) - 0.765}] [expr {$yt + 0.86}] \
            [expr {$x(holdp) + 0.765}] [expr {$yt + 2.445}]
    rect m1 [expr {$x(holdn) - 0.765}] [expr {$yt - 2.445}] \
            [expr {$x(holdn) + 0.765}] [expr {$yt - 1.4}]
    hwire $yfb [expr {$x(holdn) + $s * 0.22}] $x(fb)

    # plate up to its Cf, fb from the strap down to the bus
    hwire $yx [sx $x(seln) $nf [expr {$s < 0 ? $nf - 1 : 1}]] \
              [expr {$x(holdp) - $s * 0.22}]
    via 2 $x(x) $yx
    vwire $x(x) $yx [expr {$yg + 1.0}]
    via 2 $x(fb) $yfb
    vwire $x(fb) $track($fb) [expr {$yg - 1.75}]
    via 2 $x(fb) $track($fb)
    via 3 $x(fb) [expr {$yg - 1.75}]
}

proc tia_fb::tgrow {s} {
    variable yt
    tgroup $s [expr {$s * 4.935}] 2  2
    tgroup $s [expr {$s * 30.0}]  5  4
    tgroup $s [expr {$s * 55.5}]  10 8

    # ring rails
    rect m1 [expr {$s * 4.5}] [expr {$yt - 3.0}] [expr {$s * 106.0}] [expr {$yt - 2.215}]
    rect m1 [expr {$s * 4.5}] [expr {$yt + 2.215}] [expr {$s * 107.8}] [expr {$yt + 3.0}]
}

# ------------------------------------------------------------
# logic rows: one pfet over one nfet per 2.6 um slot
# ------------------------------------------------------------
# Device pins reach the metal3 tracks of the channel on metal2 columns
# at +-0.7 of the slot, and gates on their own metal1.
proc tia_fb::lx {k} {
    return [expr {-102.2 + 2.6 * $k}]
}

proc tia_fb::ly {row i} {
    variable yl$row
    return [expr {[set yl$row] + 4.4 + 0.8 * $i}]
}

proc tia_fb::ltracks {row net} {
    variable ltrack
    return [dict get $ltrack($row) $net]
}

# widen a track so that it spans x
proc tia_fb::tpoint {row i net x} {
    variable lspan
    set key [list $row $i $net]
    if {[info exists lspan($key)]} {
        lassign $lspan($key) x1 x2
        set lspan($key) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        set lspan($key) [list $x $x]
    }
}

# metal2 column at x onto every track of a net
proc tia_fb::tdrop {row net x} {
    foreach i [ltracks $row $net] {
        via 2 $x [ly $row $i]
        tpoint $row $i $net $x
    }
}

# gate onto the lowest (from below) or highest track of a net
proc tia_fb::tgate {row net x yc from} {
    set list [lsort -real [ltracks $row $net]]
    set i [lindex $list [expr {$from eq "below" ? 0 : "end"}]]
    set y [ly $row $i]
    rect m1 [expr {$x - 0.115}] [expr {min($y, $yc)}] [expr {$x + 0.115}] [expr {max($y, $yc)}]
    stack $x $y
    tpoint $row $i $net $x
}

# stripe of the pfet or nfet: up or down to its ring, or out to the
# metal2 column on the same side
proc tia_fb::pring {x y w} {
    rect m1 [expr {$x - 0.115}] [expr {$y + $w - 0.05}] [expr {$x + 0.115}] [expr {$y + $w + 0.59}]
}

proc tia_fb::nring {x y} {
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.59}] [expr {$x + 0.115}] [expr {$y + 0.05}]
}

proc tia_fb::column {xs x y} {
    vvia $xs $y
    hwire $y $xs $x
}

# slot kinds: inv {in out}, tg {a b gp gn}, nanda and nandb {in out mid}
proc tia_fb::lslot {row k kind pw nw pl nets} {
    variable yl$row
    set y0  [set yl$row]
    set x   [lx $k]
    set ynd [expr {$y0 + 1.2}]
    set ypd [expr {$y0 + 15.2}]
    set dp  [expr {$pl > 0.2 ? 0.32 : 0.22}]
    place MNL${row}_$k sky130_fd_pr__nfet_01v8 $x [expr {$ynd + $nw / 2.0 + 0.155}] 0 \
        w $nw l 0.15 nf 1 m 1 topc 1 botc 0 viagb 100
    place MPL${row}_$k sky130_fd_pr__pfet_01v8 $x [expr {$ypd + $pw / 2.0 - 0.18}] 0 \
        w $pw l $pl nf 1 m 1 topc 0 botc 1 viagt 100
    if {$pw < 1.5} {
        rect m1 [expr {$x - 0.765}] [expr {$ypd + 1.36}] [expr {$x + 0.765}] [expr {$y0 + 17.6}]
    }
    set yvn [expr {$ynd + $nw / 2.0}]
    set yvp [expr {$ypd + 0.5}]
    set ygn [expr {$ynd + $nw + 0.275}]
    set ygp [expr {$ypd - 0.32}]
    set xl  [expr {$x - 0.7}]
    set xr  [expr {$x + 0.7}]

    switch $kind {
        inv {
            lassign $nets in out
            pring [expr {$x - $dp}] $ypd $pw
            nring [expr {$x - 0.22}] $ynd
            column [expr {$x + $dp}] $xr $yvp
            column [expr {$x + 0.22}] $xr $yvn
            vjog $xr $yvn $yvp
            tdrop $row $out $xr
        }
        tg {
            lassign $nets a b gp gn
            foreach s {-1 1} net [list $a $b] {
                set xc [expr {$x + $s * 0.7}]
                column [expr {$x + $s * $dp}] $xc $yvp
                column [expr {$x + $s * 0.22}] $xc $yvn
                vjog $xc $yvn $yvp
                tdrop $row $net $xc
            }
            tgate $row $gp $x $ygp above
            tgate $row $gn $x $ygn below
            return
        }
        nanda {
            lassign $nets in out mid
            pring [expr {$x - $dp}] $ypd $pw
            column [expr {$x + $dp}] $xr $yvp
            column [expr {$x + 0.22}] $xr $yvn
            column [expr {$x - 0.22}] $xl $yvn
            vjog $xr $yvn $yvp
            vjog $xl $yvn [ly $row [ltracks $row $mid]]
            tdrop $row $out $xr
            tdrop $row $mid $xl
        }
        nandb {
            lassign $nets in out mid
            pring [expr {$x - $dp}] $ypd $pw
            nring [expr {$x - 0.22}] $ynd
            column [expr {$x + $dp}] $xr $yvp
            column [expr {$x + 0.22}] $xr $yvn
            vjog $xr [ly $row [ltracks $row $out]] $yvp
            vjog $xr $yvn [ly $row [ltracks $row $mid]]
            tdrop $row $out $xr
            tdrop $row $mid $xr
        }
    }
    rect m1 [expr {$x - 0.115}] $ygn [expr {$x + 0.115}] $ygp
    tgate $row $in $x $ygn below
}

# well, rails and tracks of a finished row of slots 0 to k2
proc tia_fb::lrails {row k2} {
    variable lspan
    variable yl$row
    set y0 [set yl$row]
    set x2 [expr {[lx $k2] + 1.3}]
    rect nwell [expr {[lx 0] - 1.155}] [expr {$y0 + 14.1}] \
               [expr {[lx $k2] + 1.155}] [expr {$y0 + 17.94}]
    rect m1 -106.0 $y0 $x2 [expr {$y0 + 0.8}]
    rect m1 -107.8 [expr {$y0 + 17.56}] $x2 [expr {$y0 + 18.36}]
    foreach key [array names lspan [list $row *]] {
        lassign $lspan($key) xa xb
        hjog [ly $row [lindex $key 1]] $xa $xb
    }
}

proc tia_fb::logic {} {
    variable lspan
    array unset lspan

    # row 1: clock phases and the two range flip-flops
    set k 0
    foreach {kind nets} {
        inv {ref refb}          inv {refb refd}
        tg  {rng1 n45 refd refb} inv {n45 n46}  inv {n46 n47}  tg {n47 n45 refb refd}
        tg  {n46 n48 refb refd}  inv {n48 q1}   inv {q1 q1b}   tg {q1b n48 refd refb}
        tg  {rng0 n49 refd refb} inv {n49 n50}  inv {n50 n51}  tg {n51 n49 refb refd}
        tg  {n50 n52 refb refd}  inv {n52 q0}   inv {q0 q0b}   tg {q0b n52 refd refb}
    } {
        lslot 1 $k $kind 1 0.5 0.35 $nets
        incr k
    }

    # row 2: decoder, wake logic, photodiode short and reset
    set k 0
    foreach {kind pw nw pl nets} {
        nanda 1 1   0.35 {q1b s2b mid2}    nandb 1 1   0.35 {q0 s2b mid2}
        inv   2 1   0.35 {s2b s2}
        nanda 1 1   0.35 {q1 s5b mid5}     nandb 1 1   0.35 {q0b s5b mid5}
        inv   2 1   0.35 {s5b s5}
        nanda 1 1   0.35 {q1 s10b mid10}   nandb 1 1   0.35 {q0 s10b mid10}
        inv   2 1   0.35 {s10b s10}
        inv   1 0.5 0.35 {trimmed trimb}   inv   1 0.5 0.35 {trimb trimd}
        inv   1 0.5 0.35 {run n56}
        nanda 1 1   0.35 {trimd rstb mid57} nandb 1 1  0.35 {n56 rstb mid57}
        inv   1 0.5 0.35 {rstb rst}
        tg    2 2   0.15 {fb_p inn rstb rst}   tg 2 2 0.15 {inn vtie trimd trimb}
        tg    2 2   0.15 {inn inp trimd trimb} tg 2 2 0.15 {vtie inp trimd trimb}
        tg    2 2   0.15 {inp fb_n rstb rst}
    } {
        lslot 2 $k $kind $pw $nw $pl $nets
        incr k
    }

    # inputs from the left edge
    foreach {row net} {1 ref 1 rng1 1 rng0 2 trimmed 2 run} {
        tpoint $row [ltracks $row $net] $net -107.81
    }

    # flip-flop outputs up to the decoder between slots
    foreach {net k} {q1 8 q1b 9 q0 16 q0b 17} {
        set x [expr {[lx $k] + 1.3}]
        tdrop 1 $net $x
        tdrop 2 $net $x
        vjog $x [ly 1 [ltracks 1 $net]] [ly 2 [ltracks 2 $net]]
    }

    # short and reset nets out past the row end
    foreach {net x} {inn -51.3 inp -50.6 vtie -49.9 fb_p -48.63 fb_n -45.25} {
        tdrop 2 $net $x
    }
    lrails 1 17
    lrails 2 19
}

# ------------------------------------------------------------
# bus between the switch rows and the Cf switches
# ------------------------------------------------------------
proc tia_fb::bus {} {
    variable track
    variable ys
    foreach {net x1 x2} {
        r_s2 -96.3  3.92     r_s5 -88.5  18.92    r_s10 -80.7 25.52
        inn  -55.9  -1.9     inp  -50.6  55.9
        s2   -96.3  19.99    s2b  -101.5 16.535   s5    -88.5 46.975
        s5b  -93.7  43.52    s10  -80.7  76.315   s10b  -86.1 72.86
        fb_p -77.97 98.0     fb_n -45.25 100.0
    } {
        hwire $track($net) $x1 $x2
    }

    # decoder outputs up from the logic
    foreach {k nets} {0 s2b 2 {r_s2 s2} 3 s5b 5 {r_s5 s5} 6 s10b 8 {r_s10 s10}} {
        set x [expr {[lx $k] + 0.7}]
        vjog $x 77.5 81.6
        via 2 $x 81.6
        set yend 0
        foreach net $nets {
            via 2 $x $track($net)
            set yend [expr {max($yend, $track($net))}]
        }
        vwire $x 81.6 $yend
    }

    # photodiode short and reset up to the bus, vtie down to its pin
    foreach net {inn inp fb_p fb_n} x {-51.3 -50.6 -48.63 -45.25} {
        vwire $x [ly 2 [ltracks 2 $net]] $track($net)
        via 2 $x $track($net)
    }
    vwire -49.9 0.19 [ly 2 [ltracks 2 vtie]]

    # CF1 plates down the centre channel
    foreach {s net} {-1 inn 1 inp} {
        vwire [expr {$s * 1.9}] $track($net) [uy 2 -11.0]
        via 2 [expr {$s * 1.9}] $track($net)
    }

    # fb ends of the strings
    foreach {x net} {22.815 fb_p 21.645 fb_n} {
        stack $x [expr {$ys + 26.98}]
        vwire $x [expr {$ys + 26.98}] $track($net)
        via 2 $x $track($net)
    }

    # input and fb pins, the inputs under the logic
    foreach {net x y xp} {inn -27.0 20.0 -98.0 inp -26.3 21.0 -100.0} {
        vwire $x $y $track($net)
        via 2 $x $track($net)
        via 2 $x $y
        hwire $y $x $xp
        via 2 $xp $y
        vwire $xp 0.19 $y
    }
    foreach {net x} {fb_p 98.0 fb_n 100.0} {
        via 2 $x $track($net)
        vwire $x 0.19 $track($net)
    }
}

# ------------------------------------------------------------
# supplies
# ------------------------------------------------------------
proc tia_fb::supplies {} {
    variable left
    variable right
    variable top
    variable yt
    rect m1 $left 0.0 $right 2.0
    rect m1 $left [expr {$top - 2.0}] $right $top

    # vss up each edge to the Cf switch rail, vdd down to it
    foreach s {-1 1} {
        rect m2 [expr {$s * 104.6}] 0.0 [expr {$s * 106.0}] [expr {$yt - 2.215}]
        set ylow [expr {$s < 0 ? [ly 1 0] - 4.4 + 17.56 : $yt + 2.215}]
        rect m2 [expr {$s * 106.3}] $ylow [expr {$s * 107.8}] $top
        foreach y [list 1.0 [expr {$yt - 2.6}]] {
            via 1 [expr {$s * 104.95}] $y
            via 1 [expr {$s * 105.65}] $y
        }
        foreach y [list [expr {$yt + 2.6}] [expr {$top - 1.0}]] {
            via 1 [expr {$s * 106.7}] $y
            via 1 [expr {$s * 107.4}] $y
        }
    }

    # logic rails onto the left edge
    foreach row {1 2} {
        set y0 [expr {[ly $row 0] - 4.4}]
        via 1 -104.95 [expr {$y0 + 0.4}]
        via 1 -105.65 [expr {$y0 + 0.4}]
        via 1 -106.7  [expr {$y0 + 17.96}]
        via 1 -107.4  [expr {$y0 + 17.96}]
    }
}

# ------------------------------------------------------------
# pins
# ------------------------------------------------------------
proc tia_fb::pins {} {
    variable left
    variable right
    variable top
    set pins [list \
        inp  m3 -100.19 0.0 -99.81 0.5 \
        inn  m3 -98.19  0.0 -97.81 0.5 \
        vtie m3 -50.09  0.0 -49.71 0.5 \
        fb_p m3  97.81  0.0  98.19 0.5 \
        fb_n m3  99.81  0.0 100.19 0.5 \
        vdd  m1 $left [expr {$top - 2.0}] $right $top \
        vss  m1 $left 0.0 $right 2.0]
    foreach {row net} {1 ref 1 rng1 1 rng0 2 trimmed 2 run} {
        set y [ly $row [ltracks $row $net]]
        lappend pins $net m3 $left [expr {$y - 0.19}] [expr {$left + 0.5}] [expr {$y + 0.19}]
    }
    foreach {name layer x1 y1 x2 y2} $pins {
        rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make
    }
    select clear
}

proc draw_tia_fb {} {
    load tia_fb
    box values 0 0 0 0
    tia_fb::cfgrid -1 p
    tia_fb::cfgrid  1 n
    tia_fb::strings
    tia_fb::rswitches
    tia_fb::tgrow -1
    tia_fb::tgrow  1
    tia_fb::logic
    tia_fb::bus
    tia_fb::supplies
    tia_fb::pins
}
