# ------------------------------------------------------------
# idac.tcl  layout of the 4-bit steered current DAC
# ------------------------------------------------------------

# ------------------------------------------------------------
# rows, tracks and outline
# ------------------------------------------------------------
namespace eval idac {
    variable right  170.0
    variable top    258.0
    variable xc      75.0
    variable yn      80.0
    variable ync    101.5
    variable ysw    110.3
    variable yc     113.3
    variable yswp   116.3
    variable ypc    128.2
    variable ype    135.9
    variable yp     166.3
    variable pitch    7.5

    # first track above the N array and below the P array
    variable ytn     91.0
    variable ytp    138.6

    # array slots by row (1 to 10) on sides A and B; the slots of one
    # bit are point-symmetric about the array's centre (s for XMpsink or
    # XMpref, r for XMnref or a P dummy)
    variable slots
    set slots(n) {
        {u5  u13} {s   u11} {u3  u9}  {u7  s}   {u0  u1}
        {u2  r}   {s   u8}  {u10 u4}  {u12 s}   {u14 u6}
    }
    set slots(p) {
        {s   s}   {u3  u7}  {u9  u5}  {u11 u13} {u1  u0}
        {r   u2}  {u14 u12} {u6  u10} {u8  u4}  {s   s}
    }

    # unit in each column, left to right; units whose slots exit on
    # the left take the left columns
    variable columns
    set columns(n) {5 3 7 0 2 10 12 14 6 4 8 1 9 11 13}
    set columns(p) {3 9 11 1 14 6 8 7 5 13 0 2 12 10 4}
}

# ------------------------------------------------------------
# drawing helpers
# ------------------------------------------------------------
proc idac::um {value} {
    return [format %.3fum $value]
}

proc idac::rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# via of one level, centred on a point
proc idac::via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::via${level}_draw
}

# metal1 up to metal3 at one point
proc idac::stack {x y} {
    via 1 $x $y
    via 2 $x $y
}

# metal2 and metal3 wires of the usual widths
proc idac::hwire {layer y x1 x2} {
    lassign [expr {$layer eq "m2" ? {0.13 0.18} : {0.19 0.19}}] dx dy
    rect $layer [expr {min($x1, $x2) - $dx}] [expr {$y - $dy}] \
                [expr {max($x1, $x2) + $dx}] [expr {$y + $dy}]
}

proc idac::vwire {layer x y1 y2} {
    lassign [expr {$layer eq "m2" ? {0.13 0.18} : {0.19 0.19}}] dx dy
    rect $layer [expr {$x - $dx}] [expr {min($y1, $y2) - $dy}] \
                [expr {$x + $dx}] [expr {max($y1, $y2) + $dy}]
}

# via1 with its enclosures stretched along y, for close stripes
proc idac::vvia {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# kit device centred on a point
proc idac::place {name model x y args} {
    box 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    set width  [magic::i2u [box width]]
    set height [magic::i2u [box height]]
    move to [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]]
    select clear
}

# ------------------------------------------------------------
# matched arrays: twelve rows of six long fingers
# ------------------------------------------------------------
# Fingers 1-2 (side A) and 3-4 (side B) of rows 1 to 10 share a drain
# stripe; the end fingers and rows 0 and 11 are dummies on the rail.
proc idac::array {half} {
    variable xc
    variable slots
    variable yn
    variable yp
    if {$half eq "n"} {
        set model sky130_fd_pr__nfet_01v8
        lassign {0.5 20 0.16 1.59} w l g0 rp
        set y0 $yn
    } else {
        set model sky130_fd_pr__pfet_01v8_lvt
        lassign {2 10 0.205 3.18} w l g0 rp
        set y0 $yp
    }
    set fp [expr {$l + 0.29}]
    for {set k 0} {$k <= 6} {incr k} {
        set x($k) [expr {$xc + ($k - 3) * $fp}]
    }

    # The P array is two blocks of six rows, so that no P diffusion is
    # more than 15 um from an N tap.
    if {$half eq "n"} {
        place XMnarr $model $xc $y0 w $w l $l nf 6 m 12 viagb 100 viagt 100
        for {set r 0} {$r < 12} {incr r} {
            set y($r) [expr {$y0 + ($r - 5.5) * $rp}]
        }
    } else {
        set dy [expr {3.0 * $rp + 0.505}]
        place XMparr0 $model $xc [expr {$y0 - $dy}] w $w l $l nf 6 m 6 viagb 100
        place XMparr1 $model $xc [expr {$y0 + $dy}] w $w l $l nf 6 m 6 viagt 100
        for {set r 0} {$r < 12} {incr r} {
            set y($r) [expr {$y0 + ($r < 6 ? -$dy : $dy) + (($r % 6) - 2.5) * $rp}]
        }
    }
    set s1 [expr {$w / 2.0 + $g0}]
    set s2 [expr {$s1 + 0.23}]

    # finger kinds: a on the held line, g on the reference's own gate
    # (XMnref on tn, XMpref on tp), d for a dummy
    set gate [expr {$half eq "n" ? "r" : "s"}]
    for {set r 0} {$r < 12} {incr r} {
        for {set j 0} {$j < 6} {incr j} {
            set kind($r,$j) d
        }
        if {$r == 0 || $r == 11} continue
        foreach side {0 1} {
            set net [lindex $slots($half) [expr {$r - 1}] $side]
            if {$half eq "p" && $net eq "r"} continue
            set kind($r,[expr {1 + 2 * $side}]) [expr {$net eq $gate ? "g" : "a"}]
            set kind($r,[expr {2 + 2 * $side}]) [expr {$net eq $gate ? "g" : "a"}]
        }
    }

    # Top gate strips are joined across stripes and to the bottom strips
    # of the next row; joining both would close small holes in metal1.
    for {set r 0} {$r < 12} {incr r} {
        for {set k 1} {$k <= 5} {incr k} {
            if {$kind($r,[expr {$k - 1}]) ne $kind($r,$k)} continue
            rect m1 [expr {$x($k) - 0.2}] [expr {$y($r) + $s1}] \
                    [expr {$x($k) + 0.2}] [expr {$y($r) + $s2}]
        }
        if {$r == 11} continue
        for {set j 0} {$j < 6} {incr j} {
            if {$kind($r,$j) ne $kind([expr {$r + 1}],$j)} continue
            rect m1 [expr {$x($j) + 0.165}] [expr {$y($r) + $s1}] \
                    [expr {$x([expr {$j + 1}]) - 0.165}] \
                    [expr {$y([expr {$r + 1}]) - $s1}]
        }
    }

    # gate lines out on metal3 over fingers 2 and 3, where no drain runs
    set xf2 [expr {($x(2) + $x(3)) / 2.0}]
    set xf3 [expr {($x(3) + $x(4)) / 2.0}]
    set ys [expr {($s1 + $s2) / 2.0}]
    if {$half eq "n"} {
        set yout [expr {$y(0) - 2.5}]
        foreach {xf r} [list $xf2 1 $xf3 6] {
            stack $xf [expr {$y($r) + $ys}]
            vwire m3 $xf [expr {$y($r) + $ys}] $yout
        }
    } else {
        set yout [expr {$y(11) + 2.5}]
        foreach {xf r} [list $xf2 9 $xf3 1 $xf3 10] {
            stack $xf [expr {$y($r) + $ys}]
            vwire m3 $xf [expr {$y($r) + $ys}] $yout
        }
    }

    # dummy gates of the outer rows onto the rings, rail columns on
    # metal2 from ring to ring
    foreach r {0 11} sy {-1 1} {
        rect m1 [expr {$x(0) + 0.165}] [expr {$y($r) + $sy * $s1}] \
                [expr {$x(6) - 0.165}] [expr {$y($r) + $sy * ($s2 + 0.35)}]
        set yr($r) [expr {$y($r) + $sy * ($s2 + 0.4)}]
    }
    foreach k {0 1 3 5 6} {
        for {set r 0} {$r < 12} {incr r} {
            via 1 $x($k) $y($r)
        }
        via 1 $x($k) $yr(0)
        via 1 $x($k) $yr(11)
        vwire m2 $x($k) $yr(0) $yr(11)
    }

    # drains of dummy slots onto the rail, live drains out on metal3
    for {set r 0} {$r < 12} {incr r} {
        foreach k {2 4} kr {1 5} {
            set j [expr {$k - 1}]
            if {$kind($r,$j) eq "d"} {
                via 1 $x($k) $y($r)
                hwire m2 $y($r) $x($k) $x($kr)
                continue
            }
            set yg [expr {$y($r) + $rp / 2.0}]
            stack $x($k) $y($r)
            vwire m3 $x($k) $y($r) $yg
            set side [expr {$k == 2 ? 0 : 1}]
            set xv [expr {$k == 2 ? $x(0) - 1.13 - 0.5 * (10 - $r) \
                                  : $x(6) + 1.13 + 0.5 * (10 - $r)}]
            hwire m3 $yg $x($k) $xv
            via 2 $xv $yg
            track $half $r $side $xv $yg
        }
    }
}

# ------------------------------------------------------------
# drains of the array slots to their columns
# ------------------------------------------------------------
# Each slot leaves its side on metal2, runs on its own metal3 track
# and drops on metal2 into its column.
proc idac::track {half r side xv yg} {
    variable slots
    variable columns
    variable ytn
    variable ytp
    variable ync
    variable ype
    set net [lindex $slots($half) [expr {$r - 1}] $side]
    set t [expr {$net eq "s" ? 10 : $r - 1}]
    set yt [expr {($half eq "n" ? $ytn : $ytp) + 0.7 * $t}]
    vwire m2 $xv $yg $yt
    via 2 $xv $yt
    if {$net eq "s"} {
        set x [expr {$half eq "n" ? 15.5 - 0.395 : 15.5}]
    } elseif {$net eq "r"} {
        set x [expr {[ux 14] + 7.5}]
    } else {
        set x [ux [lsearch $columns($half) [string range $net 1 end]]]
    }
    if {$half eq "n"} {
        set ye [expr {$ync - 0.5}]
    } else {
        set x [expr {$x + 0.395}]
        set ye [expr {$ype + 0.5}]
    }
    hwire m3 $yt $xv $x
    via 2 $x $yt
    vwire m2 $x $yt $ye
}

# ------------------------------------------------------------
# reference devices at the ends of the unit rows
# ------------------------------------------------------------
proc idac::refs {} {
    variable ync
    variable ype
    variable ytp

    # N reference cascode: net11 on the outer stripes, tn in the middle
    set x [expr {[ux 14] + 7.5}]
    place XMncref sky130_fd_pr__nfet_01v8 $x $ync w 2 l 1 nf 2
    foreach s {-1 1} {
        via 1 [expr {$x + $s * 1.29}] [expr {$ync - 0.5}]
    }
    hwire m2 [expr {$ync - 0.5}] [expr {$x - 1.29}] [expr {$x + 1.29}]
    rect m1 [expr {$x - 1.125}] [expr {$ync - 1.39}] [expr {$x + 1.125}] [expr {$ync - 1.16}]

    # tn from under the N array round the right side to the drain
    set yt [expr {$ync + 0.5}]
    via 1 $x $yt
    via 2 146.0 $yt
    hwire m2 $yt $x 146.0
    vwire m3 146.0 $yt 68.75
    hwire m3 68.75 85.145 146.0

    # sink of the P reference: net5 on the left stripe
    place XMpsinksw sky130_fd_pr__nfet_01v8 15.5 $ync w 2 l 0.5 nf 1
    via 1 15.105 [expr {$ync - 0.5}]

    # P reference switch: net1 on the right stripe, gate down to the
    # N array's ring
    place XMprefsw sky130_fd_pr__pfet_01v8 15.5 $ype w 8 l 0.5 nf 1
    via 1 15.895 [expr {$ype + 0.5}]
    vwire m2 15.895 [expr {$ype + 0.5}] [expr {$ytp + 7.0}]
    rect m1 15.27 [expr {$ype - 4.435}] 17.3 [expr {$ype - 4.205}]
    via 1 17.0 [expr {$ype - 4.32}]
    vwire m2 17.0 [expr {$ype - 4.32}] 89.9
    via 1 17.0 89.9
}

# ------------------------------------------------------------
# unit columns: cascodes, output and dump switches
# ------------------------------------------------------------
proc idac::bit {u} {
    return [expr {$u == 0 ? 0 : ($u < 3 ? 1 : ($u < 7 ? 2 : 3))}]
}

proc idac::ux {c} {
    variable xc
    variable pitch
    return [expr {$xc + ($c - 7) * $pitch}]
}

# N column: cascode above the array, switches below the channel
proc idac::ncolumn {c u} {
    variable ync
    variable ysw
    variable yc
    set x [ux $c]
    place XMnuc$u sky130_fd_pr__nfet_01v8 $x $ync w 2 l 1 nf 2
    foreach s {-1 1} {
        via 1 [expr {$x + $s * 1.29}] [expr {$ync - 0.5}]
    }
    hwire m2 [expr {$ync - 0.5}] [expr {$x - 1.29}] [expr {$x + 1.29}]
    rect m1 [expr {$x - 1.125}] [expr {$ync - 1.39}] [expr {$x + 1.125}] [expr {$ync - 1.16}]
    via 1 $x [expr {$ync + 0.5}]
    vwire m2 $x [expr {$ync + 0.5}] [expr {$ysw + 0.3}]

    # output (left) and dump (right) switches
    set b [bit $u]
    foreach s {-1 1} name {XMnuo XMnud} bus [list $b [expr {$b + 4}]] net {0 1} {
        set xs [expr {$x + $s * 1.3}]
        place $name$u sky130_fd_pr__nfet_01v8 $xs $ysw w 1 l 0.15 nf 1 topc 0 botc 1
        vvia [expr {$xs - $s * 0.22}] [expr {$ysw + 0.3}]
        vvia [expr {$xs + $s * 0.22}] [expr {$ysw + 0.3}]
        vwire m2 [expr {$xs + $s * 0.22}] [expr {$ysw + 0.3}] [expr {$yc + ($net - 1) * 0.7}]
        via 2 [expr {$xs + $s * 0.22}] [expr {$yc + ($net - 1) * 0.7}]
        set yb [expr {$ync + 2.6 + 0.7 * $bus}]
        via 1 $xs [expr {$ysw - 0.62}]
        vwire m2 $xs [expr {$ysw - 0.62}] $yb
        via 2 $xs $yb
    }
    hwire m2 [expr {$ysw + 0.3}] [expr {$x - 1.08}] [expr {$x + 1.08}]
}

# P column: switches above the channel, cascode, sleep switch
proc idac::pcolumn {c u} {
    variable ypc
    variable ype
    variable yswp
    variable yc
    set x [ux $c]
    place XMpuc$u sky130_fd_pr__pfet_01v8_lvt $x $ypc w 8 l 2 nf 2
    foreach s {-1 1} {
        via 1 [expr {$x + $s * 2.29}] [expr {$ypc + 3.0}]
    }
    hwire m2 [expr {$ypc + 3.0}] [expr {$x - 2.29}] [expr {$x + 2.29}]
    rect m1 [expr {$x - 2.125}] [expr {$ypc + 4.205}] [expr {$x + 2.125}] [expr {$ypc + 4.435}]
    via 1 $x [expr {$ypc - 3.0}]
    vwire m2 $x [expr {$ypc - 3.0}] [expr {$yswp - 0.3}]

    # sleep switch: net18 on the left stripe, net17 on the right
    place XMpue$u sky130_fd_pr__pfet_01v8 $x $ype w 2 l 0.5 nf 1
    vwire m2 $x [expr {$ypc + 3.0}] [expr {$ype - 0.5}]
    via 1 [expr {$x - 0.395}] [expr {$ype - 0.5}]
    hwire m2 [expr {$ype - 0.5}] [expr {$x - 0.395}] $x
    via 1 [expr {$x + 0.395}] [expr {$ype + 0.5}]

    # output (left) and dump (right) switches
    set b [bit $u]
    foreach s {-1 1} name {XMpuo XMpud} bus [list $b [expr {$b + 4}]] net {0 1} {
        set xs [expr {$x + $s * 1.3}]
        place $name$u sky130_fd_pr__pfet_01v8_lvt $xs $yswp w 1 l 0.35 nf 1 topc 1 botc 0
        via 1 [expr {$xs - $s * 0.32}] [expr {$yswp - 0.3}]
        via 1 [expr {$xs + $s * 0.32}] [expr {$yswp - 0.3}]
        vwire m2 [expr {$xs + $s * 0.32}] [expr {$yswp - 0.3}] [expr {$yc + (1 - $net) * 0.7}]
        via 2 [expr {$xs + $s * 0.32}] [expr {$yc + (1 - $net) * 0.7}]
        set yb [expr {$yswp + 1.32 + 0.7 * $bus}]
        via 1 $xs [expr {$yswp + 0.64}]
        vwire m2 $xs [expr {$yswp + 0.64}] $yb
        via 2 $xs $yb
    }
    hwire m2 [expr {$yswp - 0.3}] [expr {$x - 0.98}] [expr {$x + 0.98}]
}

proc idac::units {} {
    variable columns
    variable ync
    variable ysw
    variable yswp
    variable ypc
    variable ype
    variable yc
    for {set c 0} {$c < 15} {incr c} {
        ncolumn $c [lindex $columns(n) $c]
        pcolumn $c [lindex $columns(p) $c]
    }
    set x1 [expr {[ux 0] - 2.5}]
    set x2 [expr {[ux 14] + 2.5}]

    # gate lines of the cascodes and sleep switches
    rect m1 $x1 [expr {$ync - 1.39}] $x2 [expr {$ync - 1.16}]
    rect m1 $x1 [expr {$ypc + 4.205}] $x2 [expr {$ypc + 4.435}]
    rect m1 $x1 [expr {$ype - 1.435}] $x2 [expr {$ype - 1.205}]

    # switch gate buses: out bits 0-3, then dump bits 0-3
    for {set i 0} {$i < 8} {incr i} {
        hwire m3 [expr {$ync + 2.6 + 0.7 * $i}] $x1 $x2
        hwire m3 [expr {$yswp + 1.32 + 0.7 * $i}] $x1 $x2
    }

    # pda, dump and pdk along the channel
    foreach i {-1 0 1} {
        hwire m3 [expr {$yc + 0.7 * $i}] $x1 $x2
    }

    # one well from the P columns up to the P array
    rect nwell 13.0 [expr {$yswp - 1.5}] [expr {[ux 14] + 3.125}] 146.3
}

# ------------------------------------------------------------
# capacitors of the top band
# ------------------------------------------------------------
# 2 x 2 units of side s: bottom plates joined in the gaps, top plate
# columns joined by a metal4 bar below the units
proc idac::quad {name x y s} {
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y w $s l $s nx 2 ny 2
    set half [expr {$s + 1.0}]
    rect m3 [expr {$x - 0.6}] [expr {$y - $half}] [expr {$x + 0.6}] [expr {$y + $half}]
    rect m3 [expr {$x - $s - 2.46}] [expr {$y - 0.6}] [expr {$x + $s + 2.46}] [expr {$y + 0.6}]
    set yb [expr {$y - $s - 2.5}]
    foreach xr [list [expr {$x - $s / 2.0 - 3.0}] [expr {$x + $s / 2.0}]] {
        rect m4 $xr $yb [expr {$xr + 2.0}] [expr {$y - $s}]
    }
    rect m4 [expr {$x - $s / 2.0 - 3.0}] $yb [expr {$x + $s / 2.0 + 2.0}] [expr {$yb + 0.5}]
}

# top plate bar of a quad down to metal3 at x
proc idac::qtap {x y s} {
    set yt [expr {$y - $s - 2.25}]
    via 3 $x $yt
    rect m3 [expr {$x - 0.19}] [expr {$yt - 0.19}] [expr {$x + 0.19}] [expr {$yt + 0.19}]
    return $yt
}

# resistor of n stripes of length l joined end to end on metal1; the
# free ends are stripe 0 at the bottom and stripe n-1
proc idac::snake {name x y l n} {
    place $name sky130_fd_pr__res_high_po_0p35 $x $y l $l nx $n viagb 100 viagt 100
    set x0 [expr {$x - ($n - 1) * 0.415}]
    for {set i 0} {$i < $n - 1} {incr i} {
        set sy [expr {$i % 2 ? -1 : 1}]
        rect m1 [expr {$x0 + 0.83 * $i - 0.125}] [expr {$y + $sy * ($l / 2.0 + 1.5)}] \
                [expr {$x0 + 0.83 * ($i + 1) + 0.125}] [expr {$y + $sy * ($l / 2.0 + 2.05)}]
    }
}

proc idac::caps {} {
    quad XCctrim 32.5 222.5 27.5
    place XCcphold sky130_fd_pr__cap_mim_m3_1 76.0 204.2 w 22 l 22
    quad XCcwdn 82.5 235.0 16
    quad XCcwdly 125.0 214.0 19.5

    # pline up to the hold capacitor on metal2, clear of the tp lead
    via 2 69.855 186.6
    vwire m2 69.855 186.6 191.6
    via 2 69.855 191.6
    via 3 69.855 191.6
    rect m3 69.665 191.1 70.045 191.8
    rect m4 69.555 191.3 70.155 193.6

    # hold capacitor's bottom plate onto the array strap
    rect m3 86.6 188.81 87.4 193.2
    stack 87.0 189.0

    # vtie from the trim capacitor's bottom plate to its pin
    vwire m3 32.5 251.0 253.5
    hwire m3 253.5 32.5 136.0
    vwire m3 136.0 253.5 257.81

    # timer capacitors' bottom plates onto the vss rail
    hwire m3 214.0 146.9 169.4
    hwire m3 245.0 100.9 169.4
    via 2 169.4 214.0
    via 2 169.4 245.0

    # timer resistors under their capacitors
    snake XRwdly 115.0 214.0 32 25
    snake XRwdn  82.5  235.0 30 20
}

# ------------------------------------------------------------
# slot rows: one pfet over one nfet per slot
# ------------------------------------------------------------
# A slot's stripes reach the metal3 tracks of its row on metal2
# columns at the slot's sides, and its gates reach them on metal1 at
# the centre. A slot lists the nets of the pfet's stripes, the nfet's
# stripes and the two gates. Stripes on vdd or vss go to the device's
# own ring, and a device named "-" is left out. Where one column or
# the gate line carries two nets, the nfet's track must lie below the
# pfet's, so the clock and test nets have two tracks each.
proc idac::ty {row i} {
    variable rowy
    return [expr {$rowy($row) + 4.4 + 0.8 * $i}]
}

proc idac::tk {row net} {
    variable tracks
    if {![dict exists $tracks($row) $net]} {
        error "row $row has no track for $net"
    }
    return [dict get $tracks($row) $net]
}

# widen the track of a net so that it spans x
proc idac::tspan {row net x} {
    variable span
    set key [list $row $net]
    if {[info exists span($key)]} {
        lassign $span($key) x1 x2
        set span($key) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}

# metal2 column from y onto every track of a net
proc idac::tdrop {row net x y} {
    set ys [lmap i [tk $row $net] {ty $row $i}]
    set yfar [expr {abs([lindex $ys 0] - $y) > abs([lindex $ys end] - $y) ? [lindex $ys 0] : [lindex $ys end]}]
    vwire m2 $x $y $yfar
    foreach yt $ys {
        via 2 $x $yt
    }
    tspan $row $net $x
}

# metal1 gate line from y onto the nearest track of a net
proc idac::tgate {row net x y} {
    set list [lsort -integer [tk $row $net]]
    set yt [ty $row [lindex $list [expr {$y < [ty $row 0] ? 0 : "end"}]]]
    rect m1 [expr {$x - 0.115}] [expr {min($y, $yt)}] [expr {$x + 0.115}] [expr {max($y, $yt)}]
    stack $x $yt
    tspan $row $net $x
}

# half width of a slot for its two gate lengths
proc idac::swidth {pl nl} {
    return [expr {max(1.3, max($pl, $nl) / 2.0 + 1.225)}]
}

proc idac::slot {row x spec} {
    variable rowy
    lassign $spec pname pmodel pw pl nname nmodel nw nl pa pb na nb gp gn
    set y0 $rowy($row)
    set c [expr {max(0.7, max($pl, $nl) / 2.0 + 0.625)}]

    # stripes as side, offset, y, net and ring
    set pins {}
    if {$nname ne "-"} {
        set yc [expr {$y0 + 0.915 + $nw / 2.0}]
        place $nname sky130_fd_pr__$nmodel $x $yc w $nw l $nl nf 1 topc 1 botc 0 viagb 100
        set yn [expr {$yc - 0.155}]
        set dn [expr {$nl / 2.0 + 0.145}]
        lappend pins -1 $dn $yn $na [expr {$yc - $nw / 2.0 - 0.63}] 1 $dn $yn $nb {}
        set ygn [expr {$yc + $nw / 2.0 + 0.12}]
    }
    if {$pname ne "-"} {
        set yc [expr {$y0 + 17.425 - $pw / 2.0}]
        place $pname sky130_fd_pr__$pmodel $x $yc w $pw l $pl nf 1 topc 0 botc 1 viagt 100
        set yp [expr {$yc + 0.18}]
        set dp [expr {$pl / 2.0 + 0.145}]
        lappend pins -1 $dp $yp $pa [expr {$yp + $pw / 2.0 + 0.475}] 1 $dp $yp $pb {}
        set ygp [expr {$yc - $pw / 2.0 - 0.14}]
    }
    if {$pname ne "-" && $nname ne "-"} {
        foreach top [list $pa $pb] bottom [list $na $nb] {
            if {$top eq $bottom || $top in {vdd vss} || $bottom in {vdd vss}} continue
            if {[tcl::mathfunc::max {*}[tk $row $bottom]] >= [tcl::mathfunc::min {*}[tk $row $top]]} {
                error "$nname: track of $bottom must lie below that of $top"
            }
        }
    }
    foreach {side d y net yr} $pins {
        set xs [expr {$x + $side * $d}]
        if {$net eq "vdd" || $net eq "vss"} {
            rect m1 [expr {$xs - 0.115}] [expr {min($y, $yr)}] [expr {$xs + 0.115}] [expr {max($y, $yr)}]
            continue
        }
        set xc [expr {$x + $side * $c}]
        vvia $xs $y
        hwire m2 $y $xs $xc
        tdrop $row $net $xc $y
    }

    # gates: one line when shared
    if {$pname ne "-" && $nname ne "-" && $gp ne $gn &&
        [tcl::mathfunc::min {*}[tk $row $gn]] >= [tcl::mathfunc::max {*}[tk $row $gp]]} {
        error "$nname: gate track of $gn must lie below that of $gp"
    }
    if {$pname ne "-" && $nname ne "-" && $gp eq $gn} {
        rect m1 [expr {$x - 0.115}] $ygn [expr {$x + 0.115}] $ygp
        tgate $row $gn $x $ygn
        return
    }
    if {$nname ne "-"} {
        tgate $row $gn $x $ygn
    }
    if {$pname ne "-"} {
        tgate $row $gp $x $ygp
    }
}

# slots left to right from x0; returns the slot centres
proc idac::srow {row x0 specs} {
    set centres {}
    set x $x0
    foreach spec $specs {
        set half [swidth [lindex $spec 3] [lindex $spec 7]]
        set x [expr {$x + $half}]
        slot $row $x $spec
        lappend centres $x
        set x [expr {$x + $half}]
    }
    return $centres
}

# well, rails and tracks of a finished row from x1 to x2
proc idac::rails {row x1 x2} {
    variable rowy
    variable span
    set y0 $rowy($row)
    rect nwell $x1 [expr {$y0 + 14.6}] $x2 [expr {$y0 + 18.4}]
    rect m1 $x1 $y0 169.8 [expr {$y0 + 0.56}]
    rect m1 $x1 [expr {$y0 + 17.8}] 169.8 [expr {$y0 + 18.36}]
    via 1 169.4 [expr {$y0 + 0.28}]
    via 1 168.2 [expr {$y0 + 18.08}]
    set used {}
    foreach key [::array names span [list $row *]] {
        lassign $span($key) xa xb
        set xb [expr {max($xb, $xa + 0.3)}]
        foreach i [tk $row [lindex $key 1]] {
            foreach {j x1 x2 other} $used {
                if {$i == $j && $xa < $x2 + 0.8 && $x1 < $xb + 0.8} {
                    error "row $row track $i: [lindex $key 1] meets $other"
                }
            }
            lappend used $i $xa $xb [lindex $key 1]
            hwire m3 [ty $row $i] $xa $xb
        }
    }
}

# ------------------------------------------------------------
# logic gates as slot lists
# ------------------------------------------------------------
proc idac::inv {name in out {l 0.15}} {
    return [list [list XM${name}p pfet_01v8 0.84 $l XM${name}n nfet_01v8 0.42 $l \
        vdd $out vss $out $in $in]]
}

# transmission gate from a to b, nfet gate gn and pfet gate gp
proc idac::tgate2 {nname pname a b gn gp} {
    return [list [list $pname pfet_01v8 0.42 0.15 $nname nfet_01v8 0.42 0.15 \
        $a $b $a $b $gp $gn]]
}

# NAND of the inputs: pfets in parallel, nfets in series from the output
proc idac::nand {name out inputs mids} {
    set specs {}
    set n [llength $inputs]
    for {set i 0} {$i < $n} {incr i} {
        set top [expr {$i == 0 ? $out : [lindex $mids [expr {$i - 1}]]}]
        set bottom [expr {$i == $n - 1 ? "vss" : [lindex $mids $i]}]
        set in [lindex $inputs $i]
        lappend specs [list XM${name}p$i pfet_01v8 0.84 0.15 XM${name}n$i nfet_01v8 0.42 0.15 \
            vdd $out $bottom $top $in $in]
    }
    return $specs
}

# NOR of the inputs: pfets in series from vdd, nfets in parallel
proc idac::nor {name out inputs mids {pw 0.84} {nw 0.42}} {
    set specs {}
    set n [llength $inputs]
    for {set i 0} {$i < $n} {incr i} {
        set top [expr {$i == 0 ? "vdd" : [lindex $mids [expr {$i - 1}]]}]
        set bottom [expr {$i == $n - 1 ? $out : [lindex $mids $i]}]
        set in [lindex $inputs $i]
        lappend specs [list XM${name}p$i pfet_01v8 $pw 0.15 XM${name}n$i nfet_01v8 $nw 0.15 \
            $top $bottom vss $out $in $in]
    }
    return $specs
}

# ------------------------------------------------------------
# logic
# ------------------------------------------------------------
proc idac::logic {} {
    variable rowy
    variable tracks
    variable span
    ::array unset span
    set rowy(1) 3.0
    # A gate pair of opposite nets needs the nfet's net on a track below
    # the pfet's, so one net of each pair has a track on either side.
    set tracks(1) {
        mopen_b {0 2}  mopen 1  test_buf {3 5}  test_b 4  sopen_b {6 8}  sopen 7
        ref 9  pd_n 9  rdy 9  trimmed 9  test_en 9
        ckb 10  ck 11  trim_b 11  asleep 12  awake 13  rdy_b 14
    }
    foreach i {3 2 1 0} {
        foreach {net t} {sel 9 mst 9 slv 9 code 10 tcode 10 mstb 10 q 10 mfb 11 qb 11} {
            dict set tracks(1) $net$i $t
        }
    }

    # row 1: input buffers, then the test mux and code flip-flop of
    # each bit from bit 3 to bit 0
    set specs {}
    foreach {name in out} {
        Iref1 ref ckb  Iref2 ckb ck  Ipd1 pd_n asleep  Ipd2 asleep awake
        Irdy rdy rdy_b  Itrm trimmed trim_b  Ite1 test_en test_b  Ite2 test_b test_buf
    } {
        lappend specs {*}[inv $name $in $out]
    }
    foreach i {3 2 1 0} {
        lappend specs \
            {*}[tgate2 XMmxan_$i XMmxap_$i code$i sel$i test_b test_buf] \
            {*}[tgate2 XMmxbn_$i XMmxbp_$i tcode$i sel$i test_buf test_b] \
            {*}[tgate2 XMmsn_$i XMmsp_$i sel$i mst$i mopen mopen_b] \
            {*}[inv Ims_$i mst$i mstb$i] \
            {*}[inv Imf_$i mstb$i mfb$i] \
            {*}[tgate2 XMmfn_$i XMmfp_$i mfb$i mst$i mopen_b mopen] \
            {*}[tgate2 XMsln_$i XMslp_$i mstb$i slv$i sopen sopen_b] \
            {*}[inv Isl_$i slv$i q$i] \
            {*}[inv Isf_$i q$i qb$i] \
            {*}[tgate2 XMsfn_$i XMsfp_$i qb$i slv$i sopen_b sopen]
    }
    set xs [srow 1 40.0 $specs]

    # inputs straight up from their pins
    foreach {net k} {ref 0 pd_n 2 rdy 4 trimmed 5 test_en 6 code3 8 code2 18 code1 28 code0 38} {
        set x [expr {[lindex $xs $k] - 1.3}]
        tdrop 1 $net $x 0.18
    }

    # test codes from pins right of the row, under its rails
    foreach i {3 2 1 0} k {9 19 29 39} xp {158.0 159.5 161.0 162.5} yb {0.6 1.3 2.0 2.7} {
        set x [expr {[lindex $xs $k] - 1.3}]
        vwire m2 $xp 0.18 $yb
        via 2 $xp $yb
        hwire m3 $yb $x $xp
        via 2 $x $yb
        tdrop 1 tcode$i $x $yb
    }
}

# ------------------------------------------------------------
# supplies and outputs
# ------------------------------------------------------------
proc idac::supplies {} {
    variable right
    variable top
    variable xc
    rect m1 0 0 $right 2.0
    rect m1 0 [expr {$top - 2.0}] $right $top
    rect m1 0 188.0 $right 190.0

    # vdd and vss rails down the right edge
    rect m2 167.8 2.5 168.6 257.0
    rect m2 169.0 0.5 169.8 252.0
    foreach y {189.0 257.0} {
        via 1 168.2 $y
    }
    via 1 169.4 1.0

    # array rails: outer N columns onto a strap under the array, fed
    # down the left side, outer P columns up to vdd
    rect m1 [expr {$xc - 61.5}] 64.0 [expr {$xc + 61.5}] 65.0
    vwire m2 [expr {$xc - 60.87}] 1.0 70.8
    via 1 [expr {$xc - 60.87}] 1.0
    foreach x [list [expr {$xc - 60.87}] [expr {$xc + 60.87}]] {
        vwire m2 $x 64.5 70.8
        via 1 $x 64.5
    }
    foreach x [list [expr {$xc - 30.87}] [expr {$xc + 30.87}]] {
        vwire m2 $x 185.8 189.0
        via 1 $x 189.0
    }
}

# pda and pdk reach the top edge by equal lengths of metal3 and metal2
proc idac::outputs {} {
    variable yc
    variable top
    set x1 [expr {[ux 14] + 2.5}]
    foreach net {pda pdk} dy {-0.7 0.7} x {133.0 134.5} {
        hwire m3 [expr {$yc + $dy}] $x1 $x
        via 2 $x [expr {$yc + $dy}]
        vwire m2 $x [expr {$yc + $dy}] [expr {$top - 0.18}]
    }
}

# ------------------------------------------------------------
# P-side analog: switches, reference, follower
# ------------------------------------------------------------
# metal3 tracks of a slot row outside the logic rows, as in rails
# but without the full-width supply rails
proc idac::ptracks {row} {
    variable span
    set used {}
    foreach key [::array names span [list $row *]] {
        lassign $span($key) xa xb
        set xb [expr {max($xb, $xa + 0.3)}]
        foreach i [tk $row [lindex $key 1]] {
            foreach {j x1 x2 other} $used {
                if {$i == $j && $xa < $x2 + 0.8 && $x1 < $xb + 0.8} {
                    error "row $row track $i: [lindex $key 1] meets $other"
                }
            }
            lappend used $i $xa $xb [lindex $key 1]
            hwire m3 [ty $row $i] $xa $xb
        }
    }
}

# metal2 from a track of a row down or up to y
proc idac::tleave {row net x y} {
    set yt [ty $row [lindex [tk $row $net] 0]]
    via 2 $x $yt
    vwire m2 $x $yt $y
    tspan $row $net $x
}

# switch row under the vdd strap; the gate nets leave on the left
proc idac::pside_switches {} {
    variable rowy
    variable tracks
    variable pedges
    set rowy(pa) 169.64

    # The small devices leave room for two tracks below track 0, so
    # this row has sixteen.
    set tracks(pa) {
        pon     -2   couple   -1   net6    -1   plink    0   pref_on  1
        awake    2   ptrim     3   pline    4   pbuf     5   tp       6
        net22    7   asleep    8   net7     8   pref_off 9   plink_b 10
        net10   10   trimmed  11   net3    11   couple_b 12  net9    12
        pon_b   13
    }
    set specs [list \
        {*}[inv Icpl couple couple_b] \
        {XMcpla   pfet_01v8     0.42 0.5  XMcpln   nfet_01v8     0.84 0.15 pline net22 pline ptrim couple_b couple} \
        {XMcplb   pfet_01v8_lvt 0.42 0.35 -        -             0    0    net22 ptrim -     -     trimmed  -} \
        {XMplinkp pfet_01v8     1    0.5  XMplinkn nfet_01v8_lvt 1    0.5  pline pbuf  pline pbuf  plink_b  plink} \
        {XMcptp   pfet_01v8_lvt 1    0.5  XMcptn   nfet_01v8_lvt 1    0.5  ptrim pbuf  ptrim pbuf  plink_b  plink} \
        {XMpfswp  pfet_01v8_lvt 1    0.35 XMpfswn  nfet_01v8_lvt 1    0.15 net9  pbuf  net9  pbuf  pon_b    pon} \
        {XMprefp  pfet_01v8_lvt 0.42 0.5  XMprefn  nfet_01v8_lvt 0.42 0.5  pbuf  tp    pbuf  tp    pref_off pref_on} \
        {XMpdiodep pfet_01v8    1    0.5  XMpdioden nfet_01v8_lvt 1    0.5 tp    net3  tp    net3  asleep   awake} \
        {XMpfinp  pfet_01v8_lvt 0.42 0.35 XMpfinn  nfet_01v8_lvt 0.42 0.15 tp    net10 tp    net10 pon_b    pon} \
        {XMpfe    pfet_01v8     2    0.15 -        -             0    0    net6  net7  -     -     pon_b    -}]
    set x 8.7
    set pedges [list $x]
    foreach centre [srow pa $x $specs] spec $specs {
        set x [expr {$centre + [swidth [lindex $spec 3] [lindex $spec 7]]}]
        lappend pedges $x
    }
}

# follower's input pair and mirror as two tall slots
proc idac::pside_follower {} {
    variable rowy
    variable tracks
    set rowy(pf) 146.5
    set tracks(pf) {net8 1  net9 2  net10 3  net7 4}
    srow pf 28.1 {
        {XMpfi pfet_01v8_lvt 8 2 XMpfd nfet_01v8_lvt 4 2 net7 net8 vss net8 net10 net8}
        {XMpfo pfet_01v8_lvt 8 2 XMpfm nfet_01v8_lvt 4 2 net7 net9 vss net9 net9  net8}
    }
    rect nwell 28.1 155.0 37.0 164.9
}

# reference cascode and the two resistors under the switch row
proc idac::pside_bias {} {
    variable pedges
    lassign [lrange $pedges 4 6] xdrain xtp xpft
    set xp 13.5
    set yp 155.85
    place XMpcref sky130_fd_pr__pfet_01v8_lvt $xp $yp w 16 l 2 nf 4 viagt 100

    # The well is joined to that of the P columns below, as the gap
    # between them would be under the 1.27 um well spacing.
    rect nwell 13.0 146.2 [expr {$xp + 5.415}] [expr {$yp - 9.0}]

    # gates joined along the bottom onto the tpc end of XRrp
    rect m1 [expr {$xp - 4.415}] [expr {$yp - 8.435}] [expr {$xtp - 2.365}] [expr {$yp - 8.205}]

    # sources (net2) low, drains (net3) high
    for {set k 0} {$k <= 4} {incr k} {
        via 1 [expr {$xp + ($k - 2) * 2.29}] [expr {$k % 2 ? $yp + 6.0 : $yp - 6.0}]
    }
    hwire m2 [expr {$yp - 6.0}] [expr {$xp - 4.58}] [expr {$xp + 4.58}]
    hwire m2 [expr {$yp + 6.0}] [expr {$xp - 2.29}] $xdrain

    # resistors with both ends at the bottom (XRrp tpc and tp, XRpft net6 and vdd)
    snake XRrp  [expr {$xtp - 1.245}]  154.45 10 4
    snake XRpft [expr {$xpft + 0.415}] 152.95 7  2
}

proc idac::pside_nets {} {
    variable pedges
    lassign [lrange $pedges 2 9] xpline xptrim xdrain xtp xpft xnet9 xnet10 xnet7

    # vss up the left edge
    rect m2 0.2 0.5 1.0 146.9
    via 1 0.6 1.0
    via 1 0.6 146.78
    rect m1 0.2 146.5 0.8 170.2

    # rails of the switch row and the bias band
    rect m1    0.2  146.5   37.0  147.06
    rect m1    8.2  164.565 37.0  165.3
    rect m1   28.1  164.3   37.0  164.86
    rect m1    0.2  169.64  37.05 170.2
    rect m1    8.7  187.44  37.05 188.0
    rect nwell 8.7  184.24  37.05 188.04

    # vdd down from the strap
    via 1 8.7 187.72
    via 1 8.7 164.93
    vwire m2 8.7 164.93 187.72
    via 1 [expr {$xpft + 0.83}] 148.4
    via 1 [expr {$xpft + 0.83}] 164.93
    vwire m2 [expr {$xpft + 0.83}] 148.4 164.93

    # tp from the array's gate lead to the port and XRrp
    vwire m3 80.145 186.8 187.6
    hwire m3 187.6 0.45 80.145
    vwire m3 0.45 186.6 187.6
    via 2 0.45 186.6
    via 2 $xtp 187.6
    tleave pa tp $xtp 187.6
    tleave pa tp $xtp 148.4
    via 1 $xtp 148.4

    # tpc from the cascode gate line to XRrp, XMpcref and the port
    set x [expr {$xtp - 2.49}]
    via 1 $x 132.52
    vwire m2 $x 132.52 148.4
    via 1 $x 148.4
    via 2 $x 147.8
    hwire m3 147.8 0.45 $x
    via 2 0.45 147.8

    # net2 up from XMprefsw, net3 and net6 up to the row
    via 1 15.105 136.4
    vwire m2 15.105 136.4 149.85
    tleave pa net3 $xdrain 161.85
    tleave pa net6 $xpft 148.4
    via 1 $xpft 148.4

    # follower nets up to the row, jogging above the vdd line
    foreach {net xlow xhigh y} [list net9 28.1 $xnet9 166.0 net10 32.55 $xnet10 166.8 net7 37.0 $xnet7 167.6] {
        tleave pf $net $xlow $y
        hwire m2 $y $xlow $xhigh
        tleave pa $net $xhigh $y
    }

    # pline from the hold capacitor's lead, ptrim from the trim capacitor
    via 2 69.855 188.4
    hwire m3 188.4 $xpline 69.855
    via 2 $xpline 188.4
    tleave pa pline $xpline 188.4

    # The tap sits at the bar's lower edge with its metal3 running down,
    # because qtap's pad is too small and comes within 1.34 um of the MIM.
    via 3 $xptrim 192.67
    rect m3 [expr {$xptrim - 0.21}] 191.9 [expr {$xptrim + 0.21}] 192.83
    via 2 $xptrim 192.1
    tleave pa ptrim $xptrim 192.1

    # control leads end on metal3 at the region's bottom edge
    set x 1.6
    foreach net {pon couple plink pref_on awake asleep pref_off plink_b trimmed pon_b} {
        tleave pa $net $x 146.45
        via 2 $x 146.45
        rect m3 [expr {$x - 0.19}] 146.0 [expr {$x + 0.19}] 146.7
        set x [expr {$x + 0.7}]
    }
    ptracks pa
    ptracks pf
}

proc idac::pside {} {
    pside_switches
    pside_follower
    pside_bias
    pside_nets
}

# ------------------------------------------------------------
# pins
# ------------------------------------------------------------
proc idac::pins {} {
    variable right
    variable top
    set pins [list \
        pda  m2 132.87 [expr {$top - 0.5}] 133.13 $top \
        pdk  m2 134.37 [expr {$top - 0.5}] 134.63 $top \
        vdd  m1 0 [expr {$top - 2.0}] $right $top \
        vss  m1 0 0 $right 2.0]
    foreach {name x} {
        iref 4.0  tn 6.0  tnc 8.0
        ref 40.0  pd_n 45.2  rdy 50.4  trimmed 53.0  test_en 55.6
        code3 60.8  code2 86.8  code1 112.8  code0 138.8
        tcode3 158.0  tcode2 159.5  tcode1 161.0  tcode0 162.5
    } {
        lappend pins $name m2 [expr {$x - 0.13}] 0.0 [expr {$x + 0.13}] 0.5
    }
    lappend pins tp  m2 0 186.47 0.6 186.73
    lappend pins tpc m2 0 147.67 0.6 147.93
    lappend pins vtie m3 135.81 [expr {$top - 0.7}] 136.19 $top
    lappend pins vcm  m3 [expr {$right - 0.7}] 113.11 $right 113.49
    foreach {name layer x1 y1 x2 y2} $pins {
        rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make
    }
    select clear
}

# ------------------------------------------------------------
# N side: reference filter, hold capacitors and N follower
# ------------------------------------------------------------
# One slot row level with logic row 3, the hold and filter capacitors
# below it, and the three resistors under the hold capacitor.
proc idac::nside {} {
    variable rowy
    variable tracks
    variable span
    set rowy(n) 41.0
    set tracks(n) {
        net16 0 nbuf 0  net13 1 nline 1  net12 2 tn 2
        net14 3 net15 3  tnc 4
        non 5 non_b 6 nref_on 7 nref_off 8
        nlink 9 nlink_b 10 nclink 11 nclink_b 12  tncu 13
    }

    # follower first, so that a slot edge falls on the vss feed at x 14.13
    set follower {
        {XMnfd pfet_01v8_lvt 2 2 XMnfi nfet_01v8_lvt 4 2 vdd net12 net14 net12 net12 net16}
        {XMnfm pfet_01v8_lvt 2 2 XMnfo nfet_01v8_lvt 4 2 vdd net13 net14 net13 net12 net13}
        {- pfet_01v8 0.42 0.15 XMnfe nfet_01v8 1 0.15 - - net14 net15 - non}
    }
    set switches {
        {XMnfinp pfet_01v8 0.42 0.15 XMnfinn nfet_01v8 0.42 0.15 tn net16 tn net16 non_b non}
        {XMnfswp pfet_01v8 0.42 0.15 XMnfswn nfet_01v8 0.42 0.15 net13 nbuf net13 nbuf non_b non}
        {XMnrefp pfet_01v8_lvt 0.42 0.5 XMnrefn nfet_01v8_lvt 0.42 0.5 tn nbuf tn nbuf nref_off nref_on}
        {XMnlinkp pfet_01v8_lvt 0.42 0.5 XMnlinkn nfet_01v8_lvt 0.42 0.5 nline nbuf nline nbuf nlink_b nlink}
        {XMnclinkp pfet_01v8_lvt 0.42 0.5 XMnclinkn nfet_01v8_lvt 0.42 0.5 tncu tnc tncu tnc nclink_b nclink}
    }
    srow n 9.68 [concat $follower $switches]

    # gate leads to the right edge for the logic
    foreach net {non non_b nref_on nref_off nlink nlink_b nclink nclink_b} {
        tspan n $net 38.5
    }

    # hold capacitor with the resistors beneath it
    place XCcnhold sky130_fd_pr__cap_mim_m3_1 26.2 15.5 w 22 l 22
    snake XRrn   19.0  15.5  15   8
    snake XRriso 24.37 13.0  10   2
    snake XRnft  28.08 14.75 13.5 4
    foreach x {16.095 21.905 23.955 24.785 26.835} {
        vvia $x 7.0
    }
    rect m1 21.78 6.885 24.08 7.115

    # resistor rings and XRnft's far end onto the vss strap
    rect m1 22.5 5.24 30.0 5.47
    rect m1 29.2 5.3 29.45 6.2
    vvia 29.325 5.35
    vwire m2 29.325 1.0 5.35
    via 1 29.325 1.0

    # hold capacitor's bottom plate to the vss strap
    via 2 37.0 10.0
    vwire m2 37.0 1.0 10.0
    via 1 37.0 1.0

    # filter and cascode capacitors, bottom plates joined onto the feed
    place XCcnc  sky130_fd_pr__cap_mim_m3_1  8.23 33.1 w 10 l 10
    place XCcncas sky130_fd_pr__cap_mim_m3_1 21.43 33.1 w 10 l 10
    rect m3 14.1 27.9 15.6 38.3
    via 2 14.83 33.1
    rect m2 14.0 32.92 14.97 33.28

    # top plates: nline up the E/F gap, tnc and tncu above the capacitors
    rect m4 31.98 26.0 32.58 31.0
    via 3 32.28 30.7
    via 2 32.28 30.2
    rect m3 32.09 30.0 32.47 30.9
    tdrop n nline 32.28 30.2
    foreach x {10.0 25.0} {
        rect m4 [expr {$x - 0.3}] 37.8 [expr {$x + 0.3}] 40.2
        via 3 $x 40.0
    }
    hwire m3 40.0 10.0 21.905
    hwire m3 40.0 25.0 29.33

    # pins along the bottom edge
    foreach x {4.0 6.0 8.0} y {1.5 2.2 2.9} xr {24.785 16.095 21.905} {
        vwire m2 $x 0.18 $y
        via 2 $x $y
        hwire m3 $y $x $xr
        via 2 $xr $y
        vwire m2 $xr $y 7.0
    }

    # resistor ends into the row
    vwire m2 21.905 7.0 40.0
    via 2 21.905 40.0
    via 2 18.58 40.0
    tdrop n tnc 18.58 40.0
    vwire m2 16.095 7.0 40.8
    via 2 16.095 40.8
    hwire m3 40.8 16.095 23.78
    via 2 23.78 40.8
    tdrop n tn 23.78 40.8
    vwire m2 26.835 7.0 39.5
    hwire m2 39.5 26.835 26.38
    tdrop n net15 26.38 39.5
    via 2 29.33 40.0
    tdrop n tncu 29.33 40.0

    # nets that leave the row upwards
    tdrop n tn    36.8 67.2
    tdrop n tnc   36.0 65.6
    tdrop n nline 32.28 66.4
    tdrop n tncu  19.7 100.225
    foreach {x y} {36.0 65.6 32.28 66.4} {
        via 2 $x $y
    }

    # rails: vss onto the feed, vdd from the end of logic row 1
    set x1 9.68
    rect m1 $x1 41.0 39.05 41.56
    rect m1 $x1 58.8 39.05 59.36
    rect nwell $x1 55.3 35.23 59.4
    via 1 14.13 41.28
    rect m1 38.75 20.8 40.0 21.36
    vwire m2 38.9 21.08 59.08
    via 1 38.9 21.08
    via 1 38.9 59.08
    ptracks n
}

# ------------------------------------------------------------
# N side: leads to the arrays and the reference cascode
# ------------------------------------------------------------
proc idac::nleads {} {
    variable ync

    # nline down the array's gate lead
    hwire m3 66.4 32.28 64.855
    vwire m3 64.855 66.4 68.56

    # tn on metal2 under the nline lead
    hwire m2 67.2 36.8 86.0
    vwire m2 86.0 67.2 68.75
    via 2 86.0 68.75

    # tnc to the gate of XMncref
    set yg [expr {$ync - 1.275}]
    hwire m3 65.6 36.0 143.5
    via 2 143.5 65.6
    vwire m2 143.5 65.6 $yg
    via 1 143.5 $yg
    rect m1 136.0 [expr {$yg - 0.115}] 143.63 [expr {$yg + 0.115}]

    # tncu up to the cascode gate line
    via 1 19.7 $yg
    rect m1 19.5 [expr {$yg - 0.115}] 20.1 [expr {$yg + 0.115}]
}

# ------------------------------------------------------------
# timer: resistors to their capacitors, reset switches
# ------------------------------------------------------------
proc idac::timer {} {
    variable rowy
    variable tracks
    set rowy(t) 192.0
    set tracks(t) {net24 0 net25 1 asleep 2 net23 3}

    # reset switches in a short row against the right rails
    srow t 148.0 {
        {XMwdlyp pfet_01v8 0.84 0.15 XMwdlyn nfet_01v8 0.42 0.15 vdd net23 vss net24 asleep asleep}
        {- pfet_01v8 0.84 0.15 XMwdnn nfet_01v8 0.42 0.15 - - vss net25 - asleep}
    }
    foreach net {net24 net25 asleep} {
        tspan t $net 164.0
    }

    # net24: XRwdly's lower end and XCcwdly's top plate. The plate is
    # tapped 0.6 um below its bar because metal3 at the bar's height
    # would sit closer than 1.34 um to the capacitor.
    foreach x {112.6 136.4} {
        rect m4 [expr {$x - 0.3}] 191.3 [expr {$x + 0.3}] 192.2
        via 3 $x 191.6
    }
    hwire m3 191.6 105.04 112.6
    via 2 105.04 191.6
    vwire m2 105.04 191.6 197.0
    vvia 105.04 197.0
    hwire m3 191.6 136.4 147.6
    via 2 147.6 191.6
    tdrop t net24 147.6 191.6

    # net25: XCcwdn's bar runs right under the bottom plate's contact
    # strip to the gap between the timer capacitors, the one place where
    # metal3 clears XCcwdn, XCcwdly and XCcphold
    rect m4 92.0 216.5 101.9 217.0
    via 3 101.68 216.75
    vvia 90.385 219.0
    hwire m2 219.0 90.385 101.68
    via 2 101.68 219.0
    vwire m3 101.68 216.75 237.0
    hwire m3 237.0 101.68 154.4
    via 2 154.4 237.0
    tdrop t net25 154.4 237.0

    # net23: the two free ends under the capacitors, then to the pfet
    vvia 124.96 231.0
    vvia 74.615 219.0
    hwire m2 231.0 74.615 124.96
    vwire m2 74.615 219.0 231.0
    vwire m2 124.96 231.0 236.2
    via 2 124.96 236.2
    hwire m3 236.2 124.96 153.6
    via 2 153.6 236.2
    tdrop t net23 153.6 236.2

    # resistor rings onto the bottom plates between capacitor units
    stack 125.0 195.35
    rect m3 82.3 251.5 82.7 252.85
    stack 82.5 252.65

    rails t 148.0 153.2
}

# ------------------------------------------------------------
# servo: tie and dump switches at the end of the channel
# ------------------------------------------------------------
# The dump net and vcm share the channel's middle track, dump on the
# left and vcm on the right.
proc idac::servo {} {
    variable rowy
    variable tracks
    variable yc
    set rowy(s) 105.7
    set tracks(s) {awake 0 tie 1 dump 4 vcm 4 vtie 6 asleep 8 untie 9}
    set xs [srow s 137.0 {
        {XMdmpp pfet_01v8_lvt 2 0.35 XMdmpn nfet_01v8_lvt 2 0.15 dump vcm dump vcm asleep awake}
        {XMtiep pfet_01v8_lvt 2 0.35 XMtien nfet_01v8_lvt 2 0.15 vcm vtie vcm vtie untie tie}
    }]

    # channel's dump line, vcm to its pin, gate leads for the logic
    tspan s dump 130.0
    tspan s vcm 169.8
    foreach net {awake tie asleep untie} {
        tspan s $net 165.0
    }

    # vtie down the right side from its top line
    hwire m3 253.5 136.0 166.8
    via 2 166.8 253.5
    tdrop s vtie 166.8 253.5

    set x2 [expr {[lindex $xs end] + 1.4}]
    rect nwell 137.0 [expr {$rowy(s) + 14.2}] $x2 [expr {$rowy(s) + 14.6}]
    rails s 137.0 $x2
}

# ------------------------------------------------------------
# sequencing logic: rows 2 and 3
# ------------------------------------------------------------
# metal2 lane at x onto the tracks of a net in the rows listed, and on
# to y if given. It lands on every track of the net, because a net's
# tracks meet only at its own columns.
proc idac::lane {net x rows {y {}}} {
    set ys [expr {$y eq "" ? {} : [list $y]}]
    foreach row $rows {
        foreach i [tk $row $net] {
            lappend ys [ty $row $i]
        }
        tspan $row $net $x
    }
    foreach yv $ys {
        via 2 $x $yv
    }
    vwire m2 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

proc idac::seq {} {
    variable rowy
    variable tracks
    set rowy(2) 22.0
    set rowy(3) 41.0

    # tracks by index, from the lowest
    set tracks(2) {
        awake      -2  ckb        -2  ref        -2  led_b      -1
        net24      -1  net52      -1  net53      -1  net54      -1
        led         0  tie         0  asleep      1  net26       2
        net39       2  net40       2  net44       2  net45       2
        net55       2  ppre_d      2  rdy         2  trim_d      2
        wake_n      2  mopen_b     3  net43       3  ppre        3
        servo_bd    3  trimmed     4  mopen       5  wake_n_b    5
        wake_slow   5  sopen       6  wake_b      6  net25       7
        sopen_b     7  plink       8  trim_b      8  net50       9
        net51      10  untie      12  net27      13  net28      13
        net58      13  ppre_b     13  servo_b    13
    }
    set tracks(3) {
        asleep     -2  net29      -2  net33      -2  ck         -1
        led        -1  net38      -1  plink      -1  ppre_d     -1
        couple      0  pd_n        0  ppre        0  pref_off    0
        net32       1  net37       1  net41       1  npre        1
        pon         1  pref_on     1  trim_d      1  npre_d      2
        trimmed     3  rdy_b       4  net35       5  non         5
        wake_n      5  net30       6  net36       6  non_b       6
        wake_n_b    6  net31       7  nref_on     7  led_b       8
        nref_off    8  nlink       9  nlink_b    10  nclink     11
        nclink_b   12  net34      13  net42      13  net46      13
        net47      13  net48      13  net49      13  npre_b     13
        plink_b    13  pon_b      13
    }

    # row 2: LED latch and the flip-flop clocks, servo and tie, timer
    # inverters, P precharge delay, trim delay
    srow 2 40.0 [concat \
        [nor Gledb led_b {ref led} net27] \
        [nor Gled led {led_b asleep} net28] \
        [inv Imop1 led_b mopen_b] \
        [inv Imop2 mopen_b mopen] \
        [nor Gsop sopen {ckb mopen} net58] \
        [inv Isop sopen sopen_b] \
        [nand Gsrv servo_b {led rdy trim_b} {net50 net51}] \
        [nand Gtie untie {servo_b servo_bd} net55] \
        [inv Itie untie tie] \
        [inv Isd1 servo_b net52 1] \
        [inv Isd2 net52 net53 1] \
        [inv Isd3 net53 net54 1] \
        [inv Isd4 net54 servo_bd 1] \
        [inv Iwdly net24 net26 1] \
        [inv Iwdly2 net26 wake_slow] \
        [inv Iwake wake_slow wake_b] \
        [inv Iwdn net25 wake_n_b 1] \
        [inv Iwdn2 wake_n_b wake_n] \
        [nand Gppre ppre_b {plink wake_b} net39] \
        [inv Ippre ppre_b ppre] \
        [inv Ipp1 ppre net40 1] \
        [inv Ipp2 net40 ppre_d 1] \
        [inv Itd1 trimmed net43 1] \
        [inv Itd2 net43 net44 1] \
        [inv Itd3 net44 net45 1] \
        [inv Itd4 net45 trim_d 1]]

    # row 3: N-side controls on the tracks of the N-side row, N and P
    # precharge gates, the coupling NOR
    srow 3 40.0 [concat \
        [nand Gnlk nlink_b {ck pd_n} net29] \
        [inv Inlk nlink_b nlink] \
        [nand Gnon non_b {npre npre_d} net33] \
        [inv Inon non_b non] \
        [nor Gnoff nref_on {npre npre_d} net34] \
        [inv Inoff nref_on nref_off] \
        [nand Gnclk nclink_b {ck pd_n wake_n} {net35 net36}] \
        [inv Inclk nclink_b nclink] \
        [nand Gnpre npre_b {ck pd_n wake_n_b} {net30 net31}] \
        [inv Inpre npre_b npre] \
        [inv Ind1 npre net32 1] \
        [inv Ind2 net32 npre_d 1] \
        [nand Gplk plink_b {led pd_n rdy_b} {net37 net38}] \
        [inv Iplk plink_b plink]]

    # The gap puts the boundaries from here on over those of row 2, for
    # the lanes of plink and ppre_d.
    srow 3 102.3 [concat \
        [nand Gpon pon_b {ppre ppre_d} net41] \
        [inv Ipon pon_b pon] \
        [nor Gpoff pref_on {ppre ppre_d} net42] \
        [inv Ipoff pref_on pref_off] \
        [nor Gcpl couple {rdy_b trimmed trim_d led_b asleep} {net46 net47 net48 net49} 2.1 0.84]]
    foreach net {non non_b nref_on nref_off nlink nlink_b nclink nclink_b} {
        tspan 3 $net 38.5
    }

    # the NOR5's wide pfets reach below the row's well
    rect nwell 117.9 55.3 130.9 55.7

    # lanes from row 1, on the slot boundaries that the rows share; the
    # input pins' own columns carry on upwards
    foreach {net x rows} {
        ref      40.0 {1 2}     ckb      42.6 {1 2}     pd_n     45.2 {1 3}
        ck       47.8 {1 3}     rdy      50.4 {1 2}     trimmed  53.0 {1 2 3}
        asleep   55.6 {1 2 3}   awake    58.2 {1 2}     rdy_b    60.8 {1 3}
        trim_b   63.4 {1 2}     mopen_b  66.0 {1 2}     mopen    68.6 {1 2}
        sopen    71.2 {1 2}     sopen_b  73.8 {1 2}
    } {
        lane $net $x $rows
    }

    # lanes from row 2 to row 3
    foreach {net x} {
        led 76.4  led_b 79.0  ppre 96.27  wake_n 98.87  wake_n_b 101.47
        plink 104.9  ppre_d 125.67  trim_d 136.4
    } {
        lane $net $x {2 3}
    }
}

proc idac::seq_wires {} {
    variable tracks

    # P-side controls: up from row 3 into a band of metal3 above it,
    # west to the stub columns and up the left edge to the stubs
    set y 56.9
    foreach {net x xstub} {
        trimmed   53.0  7.2    asleep    55.6  5.1    awake     58.2  4.4
        plink_b   93.1  6.5    plink    100.9  3.0    pon_b    104.3  7.9
        pon      109.5  1.6    pref_on  114.7  3.7    pref_off 117.3  5.8
        couple   130.3  2.3
    } {
        set row [expr {[dict exists $tracks(3) $net] ? 3 : 2}]
        vwire m2 $x [ty $row [lindex [tk $row $net] 0]] $y
        via 2 $x $y
        hwire m3 $y $xstub $x
        via 2 $xstub $y
        vwire m2 $xstub $y 146.45
        set y [expr {$y + 0.75}]
    }

    # servo switch gates, awake and asleep up the right side to the
    # tracks of the servo and timer rows
    foreach {net x y} {
        tie 147.9 110.9  untie 150.5 117.3  awake 153.1 110.1
        net24 164.4 196.4  net25 165.2 197.2  asleep 166.0 198.0
    } {
        set yt [ty 2 [lindex [tk 2 $net] 0]]
        via 2 $x $yt
        tspan 2 $net $x
        vwire m2 $x $yt $y
        via 2 $x $y
    }

    # the P sleep switches' gate line and XMpsinksw's gate join asleep
    # and awake on their way to the stubs
    via 2 5.1 134.58
    hwire m3 134.58 5.1 21.4
    stack 21.4 134.58
    rect m1 15.27 102.66 15.73 103.45
    stack 15.5 103.25
    hwire m3 103.25 4.4 15.5
    via 2 4.4 103.25

    # servo and timer tracks out to the lanes
    hwire m3 116.5 165.0 166.0
    via 2 166.0 116.5
    foreach {y x} {196.4 164.4  197.2 165.2  198.0 166.0} {
        hwire m3 $y 164.0 $x
    }

    rails 1 40.0 164.8
    rails 2 40.0 136.0
    rails 3 40.0 130.9
}

# ------------------------------------------------------------
# on/off gates: NAND of q and awake per bit, then inverters
# ------------------------------------------------------------
# Three slot rows right of the P array. Each bit owns two slot widths
# from x 141.4 + 5.2 * (3 - bit), with its inverters in the lowest
# row, the out NAND above them and the dump NAND on top.
proc idac::obase {bit} {
    return [expr {141.4 + 5.2 * (3 - $bit)}]
}

proc idac::onoff_rows {} {
    variable rowy
    variable tracks
    set rowy(oi) 127.0
    set rowy(on) 146.0
    set rowy(od) 165.0

    # pout3 and pout0 run west on tracks of their own
    set tracks(oi) {pout3 0  pout0 1}
    set tracks(on) {awake 7}
    set tracks(od) {awake 7}
    set inverters {}
    set outs {}
    set dumps {}
    foreach bit {3 2 1 0} {
        if {$bit == 1 || $bit == 2} {
            dict set tracks(oi) pout$bit 3
        }
        dict set tracks(oi) pdmp$bit    3
        dict set tracks(oi) nout$bit    5
        dict set tracks(oi) ndmp$bit    5
        dict set tracks(on) net56_$bit  1
        dict set tracks(on) pout$bit    3
        dict set tracks(on) q$bit       5
        dict set tracks(od) net57_$bit  1
        dict set tracks(od) pdmp$bit    3
        dict set tracks(od) qb$bit      5
        lappend inverters {*}[inv Ion$bit pout$bit nout$bit] {*}[inv Iod$bit pdmp$bit ndmp$bit]
        lappend outs  {*}[nand Gon$bit pout$bit [list q$bit awake]  net56_$bit]
        lappend dumps {*}[nand God$bit pdmp$bit [list qb$bit awake] net57_$bit]
    }
    srow oi 141.4 $inverters
    srow on 141.4 $outs
    srow od 141.4 $dumps
}

proc idac::onoff_leads {} {
    variable rowy
    variable ync
    variable yswp

    # q and qb east on free tracks of row 1, up the boundaries of their bit
    foreach {bit xq tq tqb} {
        3  81.0  -2 -1
        2 107.0  12 13
        1 133.0  14 15
        0 159.0  -2 -1
    } {
        set base [obase $bit]
        foreach net [list q$bit qb$bit] x [list $xq [expr {$xq + 2.6}]] \
                t [list $tq $tqb] row {on od} dx {2.6 5.2} {
            set xlane [expr {$base + $dx}]
            set yt [ty 1 $t]
            via 2 $x $yt
            hwire m3 $yt $x $xlane
            if {$net ne "q3"} {
                lane $net $xlane $row $yt
                continue
            }

            # q3 hops over the tn lead on metal3
            via 2 $xlane $yt
            vwire m2 $xlane $yt 101.3
            via 2 $xlane 101.3
            vwire m3 $xlane 101.3 102.7
            lane $net $xlane $row 102.7
        }
    }

    # awake from the servo row's track
    lane awake 163.5 {on od} [ty s 0]

    foreach bit {3 2 1 0} {
        set base [obase $bit]
        set ypout [expr {$yswp + 1.32 + 0.7 * $bit}]
        set ypdmp [expr {$yswp + 1.32 + 0.7 * ($bit + 4)}]

        # inverter outputs down to the N buses
        foreach x [list [expr {$base + 2.0}] [expr {$base + 4.6}]] bus [list $bit [expr {$bit + 4}]] {
            set yb [expr {$ync + 2.6 + 0.7 * $bus}]
            hwire m3 $yb 130.0 $x
            via 2 $x $yb
            vwire m2 $x $yb [expr {$rowy(oi) + 0.97}]
        }

        # dump NAND straight down through the out row
        set x [expr {$base + 3.2}]
        hwire m3 $ypdmp 130.0 $x
        lane pdmp$bit $x {oi od} $ypdmp

        # out NAND jogs under its row onto the inverter's input column
        set xout [expr {$base + 2.0}]
        set xin  [expr {$base + 0.6}]
        set yj   [expr {$rowy(on) - 0.4}]
        vwire m2 $xout $yj [expr {$rowy(on) + 0.97}]
        via 2 $xout $yj
        hwire m3 $yj $xin $xout
        via 2 $xin $yj
        if {$bit == 1 || $bit == 2} {
            hwire m3 $ypout 130.0 $xin
            lane pout$bit $xin oi $ypout
            vwire m2 $xin $ypout $yj
        } else {
            tleave oi pout$bit $xin $yj
        }
    }

    # P bus 0 cannot pass the servo row's untie track and the servo
    # slots cover bit 3's input column, so pout0 and pout3 come down
    # west of the servo row
    foreach bit {3 0} x {139.8 136.4} {
        set yp [expr {$yswp + 1.32 + 0.7 * $bit}]
        hwire m3 $yp 130.0 $x
        via 2 $x $yp
        tleave oi pout$bit $x $yp
    }

    rails oi 141.4 162.2
    rails on 141.4 162.2
    rails od 141.4 162.2
}

# ------------------------------------------------------------
# cascode of the P reference's sink
# ------------------------------------------------------------
proc idac::psinkc {} {
    place XMpsinkc sky130_fd_pr__nfet_01v8 10.6 113.0 w 16 l 1 nf 1 topc 0 botc 1

    # tnc west along its lead, then up the gap left of the N array's
    # slot tracks
    hwire m3 65.6 7.8 36.0
    vwire m3 7.8 65.6 100.6
    hwire m3 100.6 7.8 10.6
    via 2 10.6 100.6
    vwire m2 10.6 100.6 104.88
    via 1 10.6 104.88

    # net4 from the free stripe of XMpsinksw
    rect m1 15.78 101.35 16.75 101.65
    rect m1 16.45 101.35 16.75 107.0
    rect m1 11.13 106.7  16.75 107.0

    # tpc up to its lead from the port
    vvia 9.955 120.8
    vwire m2 9.955 120.8 147.8
    via 2 9.955 147.8
}

proc draw_idac {} {
    load idac
    box values 0 0 0 0
    idac::array n
    idac::array p
    idac::units
    idac::refs
    idac::caps
    idac::logic
    idac::supplies
    idac::outputs
    idac::pside
    idac::pins
    idac::nside
    idac::nleads
    idac::timer
    idac::servo
    idac::seq
    idac::seq_wires
    idac::onoff_rows
    idac::onoff_leads
    idac::psinkc
}
