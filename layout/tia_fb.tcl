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
    variable yg     102.4
    variable yt      97.0
    variable pitchx  25.22
    variable pitchy  23.76
    variable unit    22.16
    variable ys      31.34
    variable yra     66.0
    variable yrb     76.5
    variable track
    array set track {
        r_s2 83.6  r_s5 84.4  r_s10 85.2  inn 86.0  inp 86.8
        s2   87.6  s2b  88.4  s5    89.2  s5b 90.0  s10 90.8  s10b 91.6
        fb_p 92.4  fb_n 93.2
    }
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

# metal1 up to metal3 at one point
proc tia_fb::stack {x y} {
    via 1 $x $y
    via 2 $x $y
}

# metal2 runs horizontally, metal3 vertically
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

# unit owner by column and row, bottom row first
proc tia_fb::owner {k r} {
    set columns {
        {CF2 CF2 CF1 CF1 CF1 CF1 {}}
        {CF5 CF5 CF5 CF5 CF5 CF5 CF10}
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

    # top plates joined up each column and along the bottom strap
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

    # bottom plates joined up each column within one capacitor
    for {set k 0} {$k < 4} {incr k} {
        for {set r 0} {$r < 6} {incr r} {
            set cap [owner $k $r]
            if {$cap ne [owner $k [expr {$r + 1}]]} continue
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
    set ytop [expr {$ys + 26.98}]

    # links at the bottom: P over m2, N by bridging the heads
    for {set b 0} {$b < 10} {incr b} {
        set p [expr {4 * $b}]
        via 1 [px $p] $ybot
        via 1 [px [expr {$p + 3}]] $ybot
        hwire $ybot [px $p] [px [expr {$p + 3}]]
        rect m1 [px [expr {$p + 2}]] [expr {$ys - 28.035}] \
                [px [expr {$p + 1}]] [expr {$ys - 25.93}]
    }

    # links at the top: P by bridging, N over m2
    for {set b 0} {$b < 9} {incr b} {
        set p [expr {4 * $b}]
        rect m1 [px [expr {$p + 4}]] [expr {$ys + 25.93}] \
                [px [expr {$p + 3}]] [expr {$ys + 28.035}]
        via 1 [px [expr {$p + 2}]] [expr {$ys + 27.5}]
        via 1 [px [expr {$p + 5}]] [expr {$ys + 27.5}]
        hwire [expr {$ys + 27.5}] [px [expr {$p + 2}]] [px [expr {$p + 5}]]
    }

    # dummies at both ends tied to the ring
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
# x of stripe k of a finger array centred on x
proc tia_fb::sx {x nf k} {
    return [expr {$x + ($k - $nf / 2.0) * 0.48}]
}

# lvt switch with sources on the even stripes at ysrc, drains on the
# odd stripes along its centre, gates brought out to x = xg
proc tia_fb::rswitch {name x y w nf ysrc xg ygate} {
    place $name sky130_fd_pr__nfet_01v8_lvt $x $y 0 \
        w $w l 0.15 nf $nf m 1 viagb 100 viagt 100
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} {
            via 1 [sx $x $nf $k] $ysrc
        } else {
            via 1 [sx $x $nf $k] $y
        }
    }
    hwire $y [sx $x $nf 1] [sx $x $nf [expr {$nf - 1}]]
    foreach side {-1 1} {
        set yc [expr {$y + $side * ($w / 2.0 + 0.275)}]
        rect m1 [expr {min([sx $x $nf 0.5], $xg) - 0.145}] [expr {$yc - 0.115}] \
                [expr {max([sx $x $nf [expr {$nf - 0.5}]], $xg) + 0.145}] \
                [expr {$yc + 0.115}]
        stack $xg $yc
    }
    vwire $xg [expr {$y - $w / 2.0 - 0.275}] $ygate
    via 2 $xg $ygate
}

proc tia_fb::rpair {range xc y w nf gate} {
    variable ys
    variable track
    set ylo [expr {$y - 2.5}]
    set yhi [expr {$y + 2.5}]
    set half [expr {$nf * 0.24 + 0.78}]
    foreach {s side ysrc} [list -1 p $ylo 1 n $yhi] {
        set x [expr {$xc + $s * ($half + 0.9)}]
        rswitch MNS$range$side $x $y $w $nf $ysrc \
            [expr {$xc + $s * (2.0 * $half + 1.4)}] $track($gate)
        # tap down to the string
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


# ------------------------------------------------------------
# Cf switches: one row under each block
# ------------------------------------------------------------
# Each group holds the select pair (plate to the input) and the hold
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

    # select pair, inputs on the even stripes, plate on the odd ones
    foreach {dev model gate} [list seln nfet_01v8 s$range selp pfet_01v8 s${range}b] {
        set ring [expr {$dev eq "seln" ? "viagb" : "viagt"}]
        place MC$range$side$dev sky130_fd_pr__$model $x($dev) $yt 0 \
            w 3 l 0.15 nf $nf m 1 $ring 100
        for {set k 0} {$k <= $nf} {incr k} {
            via 1 [sx $x($dev) $nf $k] [expr {$k % 2 ? $yx : $yin}]
        }
        foreach sign {-1 1} {
            set yc [expr {$yt + $sign * 1.82}]
            rect m1 [expr {min([sx $x($dev) $nf 0.5], $x(g$dev)) - 0.145}] \
                    [expr {$yc - 0.115}] \
                    [expr {max([sx $x($dev) $nf [expr {$nf - 0.5}]], $x(g$dev)) + 0.145}] \
                    [expr {$yc + 0.115}]
            stack $x(g$dev) $yc
        }
        vwire $x(g$dev) $track($gate) [expr {$yt + 1.82}]
        via 2 $x(g$dev) $track($gate)
    }
    hwire $yin $x(in) [sx $x(selp) $nf [expr {$s < 0 ? 0 : $nf}]]
    via 2 $x(in) $yin
    vwire $x(in) $track($in) $yin
    via 2 $x(in) $track($in)

    # hold pair, fb on the outer stripe, plate on the inner one
    foreach {dev model gate dy ring} [list holdn nfet_01v8 s${range}b 0.155 viagb \
                                           holdp pfet_01v8 s$range 0.18 viagt] {
        place MH$range$side$dev sky130_fd_pr__$model $x($dev) [expr {$yt - $dy}] 0 \
            w 1 l 0.15 nf 1 m 1 topc 0 botc 1 $ring 100
        via 1 [expr {$x($dev) - $s * 0.22}] $yx
        via 1 [expr {$x($dev) + $s * 0.22}] $yfb
        set yc [expr {$yt - $dy - 0.62 - ($dev eq "holdp" ? 0.02 : 0)}]
        stack $x($dev) $yc
        vwire $x($dev) $track($gate) $yc
        via 2 $x($dev) $track($gate)
    }
    rect m1 [expr {$x(holdp) - 0.765}] [expr {$yt + 0.86}] \
            [expr {$x(holdp) + 0.765}] [expr {$yt + 2.445}]
    rect m1 [expr {$x(holdn) - 0.765}] [expr {$yt - 2.445}] \
            [expr {$x(holdn) + 0.765}] [expr {$yt - 1.4}]
    hwire $yfb [expr {$x(holdn) + $s * 0.22}] $x(fb)

    # plate up to the Cf, fb between the strap and its track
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
# Within a row, device pins drop on metal2 (at +-0.7 of the slot) or
# on the gate's metal1 to metal3 tracks in the channel.
proc tia_fb::lx {k} {
    return [expr {-102.2 + 2.6 * $k}]
}

proc tia_fb::ly {y0 i} {
    return [expr {$y0 + 4.4 + 0.8 * $i}]
}

# via1 with its enclosures stretched along y, for close stripes
proc tia_fb::vvia {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# note a track contact so that the track spans all of them
proc tia_fb::tpoint {y0 net x} {
    variable lspan
    variable ltrack
    foreach i [dict get $ltrack $net] {
        set key "$y0 $i $net"
        if {[info exists lspan($key)]} {
            lassign $lspan($key) x1 x2
            set lspan($key) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
        } else {
            set lspan($key) [list $x $x]
        }
    }
}

# metal2 drop at x onto every track of a net
proc tia_fb::tdrop {y0 net x} {
    variable ltrack
    foreach i [dict get $ltrack $net] {
        via 2 $x [ly $y0 $i]
    }
    tpoint $y0 $net $x
}

# gate contact onto the nearest track of a net, from below or above
proc tia_fb::tgate {y0 net x yc from} {
    variable ltrack
    set list [lsort -real [dict get $ltrack $net]]
    set i [expr {$from eq "below" ? [lindex $list 0] : [lindex $list end]}]
    set y [ly $y0 $i]
    rect m1 [expr {$x - 0.115}] [expr {min($y, $yc)}] [expr {$x + 0.115}] [expr {max($y, $yc)}]
    stack $x $y
    set key "$y0 $i $net"
    variable lspan
    if {[info exists lspan($key)]} {
        lassign $lspan($key) x1 x2
        set lspan($key) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        set lspan($key) [list $x $x]
    }
}

# one slot: type inv {in out}, tg {a b gp gn}, nanda {in out mid},
# nandb {in out mid}; widths of the pfet and nfet and the pfet length
proc tia_fb::lslot {y0 k type pw nw pl nets} {
    set x   [lx $k]
    set ynd [expr {$y0 + 1.2}]
    set ypd [expr {$y0 + 15.2}]
    set dp  [expr {$pl > 0.2 ? 0.32 : 0.22}]
    place MNL[expr {int($y0)}]_$k sky130_fd_pr__nfet_01v8 $x \
        [expr {$ynd + $nw / 2.0 + 0.155}] 0 \
        w $nw l 0.15 nf 1 m 1 topc 1 botc 0 viagb 100
    place MPL[expr {int($y0)}]_$k sky130_fd_pr__pfet_01v8 $x \
        [expr {$ypd + $pw / 2.0 - 0.18}] 0 \
        w $pw l $pl nf 1 m 1 topc 0 botc 1 viagt 100
    if {$pw < 1.5} {
        rect m1 [expr {$x - 0.765}] [expr {$ypd + 1.36}] \
                [expr {$x + 0.765}] [expr {$y0 + 17.6}]
    }
    set yvn [expr {$ynd + $nw / 2.0}]
    set yvp [expr {$ypd + 0.5}]
    set ygn [expr {$ynd + $nw + 0.275}]
    set ygp [expr {$ypd - 0.32}]

    # stripe helpers: to a rail, or out to the metal2 column at side
    set tovdd {set xs [expr {$x + $side * $dp}]
        rect m1 [expr {$xs - 0.115}] [expr {$ypd + $pw - 0.05}] \
                [expr {$xs + 0.115}] [expr {$ypd + $pw + 0.59}]}
    set tovss {set xs [expr {$x + $side * 0.22}]
        rect m1 [expr {$xs - 0.115}] [expr {$ynd - 0.59}] \
                [expr {$xs + 0.115}] [expr {$ynd + 0.05}]}
    set pout {set xs [expr {$x + $side * $dp}]
        vvia $xs $yvp
        hwire $yvp $xs [expr {$x + $side * 0.7}]}
    set nout {set xs [expr {$x + $side * 0.22}]
        vvia $xs $yvn
        hwire $yvn $xs [expr {$x + $side * 0.7}]}

    switch $type {
        inv {
            lassign $nets in out
            set side -1; eval $tovdd; eval $tovss
            set side 1;  eval $pout;  eval $nout
            vjog [expr {$x + 0.7}] $yvn $yvp
            rect m1 [expr {$x - 0.115}] $ygn [expr {$x + 0.115}] $ygp
            tgate $y0 $in $x $ygn below
            tdrop $y0 $out [expr {$x + 0.7}]
        }
        tg {
            lassign $nets a b gp gn
            foreach side {-1 1} net [list $a $b] {
                eval $pout; eval $nout
                vjog [expr {$x + $side * 0.7}] $yvn $yvp
                tdrop $y0 $net [expr {$x + $side * 0.7}]
            }
            tgate $y0 $gp $x $ygp above
            tgate $y0 $gn $x $ygn below
        }
        nanda {
            lassign $nets in out mid
            set side -1; eval $tovdd; eval $nout
            set side 1;  eval $pout;  eval $nout
            vjog [expr {$x + 0.7}] $yvn $yvp
            tdrop $y0 $out [expr {$x + 0.7}]
            set ym [ly $y0 [lindex [dict get $tia_fb::ltrack $mid] 0]]
            vjog [expr {$x - 0.7}] $yvn $ym
            tdrop $y0 $mid [expr {$x - 0.7}]
            rect m1 [expr {$x - 0.115}] $ygn [expr {$x + 0.115}] $ygp
            tgate $y0 $in $x $ygn below
        }
        nandb {
            lassign $nets in out mid
            set side -1; eval $tovdd; eval $tovss
            set side 1;  eval $pout;  eval $nout
            set yo [ly $y0 [lindex [dict get $tia_fb::ltrack $out] 0]]
            set ym [ly $y0 [lindex [dict get $tia_fb::ltrack $mid] 0]]
            vjog [expr {$x + 0.7}] $yo $yvp
            vjog [expr {$x + 0.7}] $yvn $ym
            tdrop $y0 $out [expr {$x + 0.7}]
            tdrop $y0 $mid [expr {$x + 0.7}]
            rect m1 [expr {$x - 0.115}] $ygn [expr {$x + 0.115}] $ygp
            tgate $y0 $in $x $ygn below
        }
    }
}

# rails and the tracks of a finished row
proc tia_fb::lrails {y0 k1 k2} {
    variable lspan
    set x1 [expr {[lx $k1] - 1.3}]
    set x2 [expr {[lx $k2] + 1.3}]
    rect nwell [expr {[lx $k1] - 1.155}] [expr {$y0 + 14.1}] \
               [expr {[lx $k2] + 1.155}] [expr {$y0 + 17.94}]
    rect m1 -106.0 $y0 $x2 [expr {$y0 + 0.8}]
    rect m1 -107.8 [expr {$y0 + 17.56}] $x2 [expr {$y0 + 18.36}]
    foreach key [array names lspan "$y0 *"] {
        if {[lindex $key 1] eq ""} continue
        lassign $lspan($key) xa xb
        hjog [ly $y0 [lindex $key 1]] $xa $xb
    }
}

proc tia_fb::logic {} {
    variable ltrack
    variable lspan
    array unset lspan

    # row 1: clock phases and the two range flip-flops
    set y1 43.0
    set ltrack [dict create refb {0 12} refd {1 11} ref 2 rng1 3 rng0 4 \
        n45 5 n46 6 n47 7 n48 8 q1 9 q1b 10 \
        n49 5 n50 6 n51 7 n52 8 q0 9 q0b 10]
    set k 0
    foreach {type nets} {
        inv {ref refb}   inv {refb refd}
        tg {rng1 n45 refd refb}  inv {n45 n46}  inv {n46 n47}  tg {n47 n45 refb refd}
        tg {n46 n48 refb refd}   inv {n48 q1}   inv {q1 q1b}   tg {q1b n48 refd refb}
        tg {rng0 n49 refd refb}  inv {n49 n50}  inv {n50 n51}  tg {n51 n49 refb refd}
        tg {n50 n52 refb refd}   inv {n52 q0}   inv {q0 q0b}   tg {q0b n52 refd refb}
    } {
        lslot $y1 $k $type 1 0.5 0.35 $nets
        incr k
    }
    foreach net {ref rng1 rng0} {
        tpoint $y1 $net -107.81
    }
    set transfer [list q1 [expr {[lx 8] + 1.3}] q1b [expr {[lx 9] + 1.3}] \
                       q0 [expr {[lx 16] + 1.3}] q0b [expr {[lx 17] + 1.3}]]
    foreach {net x} $transfer {
        tdrop $y1 $net $x
    }
    lrails $y1 0 17
    set yq1 [ly $y1 [dict get $ltrack q1]]
    set yqb1 [ly $y1 [dict get $ltrack q1b]]

    # row 2: decoder, wake logic and the photodiode short and reset
    array unset lspan
    set y2 61.8
    set ltrack [dict create trimb 0 rst 1 run 2 vtie 2 \
        mid2 3 mid5 3 mid10 3 mid57 3 fb_n 3 \
        s2b 4 s5b 4 s10b 4 fb_p 4 n56 5 inp 5 trimmed 6 inn 6 \
        q1 7 q1b 8 q0 9 q0b 10 rstb 11 trimd 12 s2 {} s5 {} s10 {}]
    set k 0
    foreach {type pw nw pl nets} {
        nanda 1 1 0.35 {q1b s2b mid2}  nandb 1 1 0.35 {q0 s2b mid2}   inv 2 1 0.35 {s2b s2}
        nanda 1 1 0.35 {q1 s5b mid5}   nandb 1 1 0.35 {q0b s5b mid5}  inv 2 1 0.35 {s5b s5}
        nanda 1 1 0.35 {q1 s10b mid10} nandb 1 1 0.35 {q0 s10b mid10} inv 2 1 0.35 {s10b s10}
        inv 1 0.5 0.35 {trimmed trimb} inv 1 0.5 0.35 {trimb trimd}  inv 1 0.5 0.35 {run n56}
        nanda 1 1 0.35 {trimd rstb mid57} nandb 1 1 0.35 {n56 rstb mid57} inv 1 0.5 0.35 {rstb rst}
        tg 2 2 0.15 {fb_p inn rstb rst}  tg 2 2 0.15 {inn vtie trimd trimb}
        tg 2 2 0.15 {inn inp trimd trimb} tg 2 2 0.15 {vtie inp trimd trimb}
        tg 2 2 0.15 {inp fb_n rstb rst}
    } {
        lslot $y2 $k $type $pw $nw $pl $nets
        incr k
    }
    foreach net {trimmed run} {
        tpoint $y2 $net -107.81
    }
    foreach {net x} $transfer {
        tdrop $y2 $net $x
        vjog $x [ly $y1 [dict get {q1 9 q1b 10 q0 9 q0b 10} $net]] [ly $y2 [dict get $ltrack $net]]
    }
    foreach {net x} {inn -51.3 inp -50.6 vtie -49.9 fb_p -48.63 fb_n -45.25} {
        tdrop $y2 $net $x
    }
    lrails $y2 0 19
}

proc draw_tia_fb {} {
    namespace eval tia_fb {
        load tia_fb
        box values 0 0 0 0

        cfgrid -1 p
        cfgrid  1 n
        strings
        tgrow -1
        tgrow  1
        logic

        # ------------------------------------------------------------
        # bus between the switch rows and the Cf switches
        # ------------------------------------------------------------
        foreach {net x1 x2} {
            r_s2 -96.3 3.92    r_s5 -88.5 18.92    r_s10 -80.7 25.52
            inn  -55.9 -1.9    inp  -50.6 55.9
            s2   -96.3 19.99   s2b  -101.5 16.535  s5  -88.5 46.975
            s5b  -93.7 43.52   s10  -80.7 76.315   s10b -86.1 72.86
            fb_p -77.97 98.0   fb_n -45.25 100.0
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
        foreach {net x} {inn -51.3 inp -50.6 fb_p -48.63 fb_n -45.25} {
            vwire $x [ly 61.8 [dict get $ltrack $net]] $track($net)
            via 2 $x $track($net)
        }
        vwire -49.9 0.19 [ly 61.8 [dict get $ltrack vtie]]

        # Cf1 plates down the centre channel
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

        # input and fb pins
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

        # ------------------------------------------------------------
        # supplies
        # ------------------------------------------------------------
        rect m1 $left 0.0 $right 2.0
        rect m1 $left [expr {$top - 2.0}] $right $top
        foreach s {-1 1} {
            # vss up each side to the Cf switch rail, vdd down to it
            rect m2 [expr {$s * 104.6}] 0.0 [expr {$s * 106.0}] [expr {$yt - 2.215}]
            set ylow [expr {$s < 0 ? 60.56 : $yt + 2.215}]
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
        foreach y0 {43.0 61.8} {
            via 1 -104.95 [expr {$y0 + 0.4}]
            via 1 -105.65 [expr {$y0 + 0.4}]
            via 1 -106.7 [expr {$y0 + 17.96}]
            via 1 -107.4 [expr {$y0 + 17.96}]
        }

        # range switch rings onto the string ring
        rect m1 -4.5 59.9 26.0 61.3
        rect m1 -4.5 70.67 26.0 71.83
        foreach s {-1 1} {
            rect m1 [expr {$s * 1.135}] 61.3 [expr {$s * 3.185}] 61.95
            rect m1 [expr {$s * 1.135}] 70.0 [expr {$s * 3.185}] 70.67
        }

        # ------------------------------------------------------------
        # pins
        # ------------------------------------------------------------
        set pins [list \
            inp   m3 -100.19 0.0 -99.81 0.5 \
            inn   m3 -98.19  0.0 -97.81 0.5 \
            vtie  m3 -50.09  0.0 -49.71 0.5 \
            fb_p  m3  97.81  0.0  98.19 0.5 \
            fb_n  m3  99.81  0.0 100.19 0.5 \
            vdd   m1 $left [expr {$top - 2.0}] $right $top \
            vss   m1 $left 0.0 $right 2.0]
        foreach {net y0} {ref 43.0 rng1 43.0 rng0 43.0 trimmed 61.8 run 61.8} {
            set i [dict get {ref 2 rng1 3 rng0 4 trimmed 6 run 2} $net]
            set y [ly $y0 $i]
            lappend pins $net m3 $left [expr {$y - 0.19}] [expr {$left + 0.5}] [expr {$y + 0.19}]
        }
        foreach {name layer x1 y1 x2 y2} $pins {
            rect $layer $x1 $y1 $x2 $y2
            label $name c $layer
            port make
        }
        select clear

        rpair 250 0.0   $yra 6.5 2 r_s2
        rpair 50  18.72 $yra 8   8 r_s10
        rpair 100 14.04 $yrb 8   4 r_s5

        # in ends of the strings up to the switch rows
        foreach {x net y} [list -22.815 inn -2.5 -21.645 inp 2.5] {
            stack $x [expr {$ys + 26.98}]
            vwire $x [expr {$ys + 26.98}] $track($net)
            via 2 $x $track($net)
            foreach yr [list $yra $yrb] {
                via 2 $x [expr {$yr + $y}]
                hwire [expr {$yr + $y}] $x 28.0
            }
        }
    }
}
