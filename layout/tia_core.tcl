# ------------------------------------------------------------
# tia_core.tcl  assembly of the transimpedance core
# ------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
foreach block {tia_ota tia_fb idac} {
    source [file join $here $block.tcl]
}

# ------------------------------------------------------------
# floorplan
# ------------------------------------------------------------
# idac lower left, tia_ota right of it under the channel, tia_fb
# across the top.
# Block origins are given in core coordinates: tia_ota and
# tia_fb have theirs at the bottom centre, idac at its lower
# left corner.
namespace eval tia_core {
    variable ybase   12.0
    variable xota    52.5
    variable xdac  -186.0
    variable wdac   170.0
    variable hdac   258.0
    variable yfb    [expr {$ybase + 258.0 + 16.0}]
    variable yota   [expr {$yfb - 16.0 - 119.5}]
    variable left  -198.0
    variable right  120.0

    # idac ports, from its lower left corner: x of those on the top
    # and bottom edges, y of those on the left and right edges
    variable dacpin
    array set dacpin {
        pda 133.0  pdk 134.5  vtie 136.0  vcm 113.3
    }
    variable dacbottom {
        iref      4.0  tn        6.0  tnc       8.0
        ref      40.0  pd_n     45.2  rdy      50.4  trimmed  53.0
        test_en  55.6  code3    60.8  code2    86.8  code1   112.8
        code0   138.8  tcode3  158.0  tcode2  159.5  tcode1  161.0
        tcode0  162.5
    }
    variable dacleft {
        tp  186.6  tpc  147.8
    }

    # channel under the blocks, tracks from the top
    variable btrack
    array set btrack {ref 9.0 trimmed 8.0 pd_n 7.0 vcm 6.0}

    # channel under tia_fb, bottom track first
    variable track
    array set track {
        vtie 2.0  pdk 4.0  pda 6.0  fb_n 8.0  fb_p 10.0
    }
}

# ------------------------------------------------------------
# drawing helpers
# ------------------------------------------------------------
proc tia_core::um {value} {
    return [format %.3fum $value]
}

proc tia_core::rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc tia_core::via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::via${level}_draw
}

# metal2 runs horizontally and metal3 vertically
proc tia_core::hwire {y x1 x2} {
    rect m2 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] \
            [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

proc tia_core::vwire {x y1 y2} {
    rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] \
            [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# vertical metal3 from y1 to y2 with a via to metal2 at each end
proc tia_core::drop {x y1 y2} {
    vwire $x $y1 $y2
    via 2 $x $y1
    via 2 $x $y2
}

# instance names follow the schematic, so benches probe the
# same inner nets on the extracted core
proc tia_core::place {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    identify $name
    set llx [magic::i2u [lindex [box values] 0]]
    set lly [magic::i2u [lindex [box values] 1]]
    move to [um [expr {$x + $llx}]] [um [expr {$y + $lly}]]
    select clear
}

proc tia_core::label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    select clear
}

# ------------------------------------------------------------
# blocks
# ------------------------------------------------------------
proc tia_core::blocks {} {
    variable ybase
    variable xota
    variable xdac
    variable yfb
    variable yota
    place tia_ota xota $xota $yota
    place tia_fb  xfb  0.0   $yfb
    place idac    xdac $xdac $ybase
}

# ------------------------------------------------------------
# photodiode inputs and feedback
# ------------------------------------------------------------
# pda and pdk run as a pair, pda on the outer track, so both
# see the same length and the same neighbours.
proc tia_core::inputs {} {
    variable ybase
    variable yota
    variable xota
    variable xdac
    variable hdac
    variable yfb
    variable track
    variable dacpin
    set ychan [expr {$yfb - 12.0}]
    set xin   [expr {$xota - 55.5}]

    # tia_ota inputs out to a column beside it
    foreach {net yp xc} [list pda 61.25 [expr {$xin - 6.0}] pdk 58.25 [expr {$xin - 4.0}]] {
        set y [expr {$yota + $yp}]
        hwire $y $xc $xin
        drop $xc $y [expr {$ychan + $track($net)}]
    }

    # channel to tia_fb and down to idac
    foreach {net xfb} {pda -100.0 pdk -98.0} {
        set yt [expr {$ychan + $track($net)}]
        set xd [expr {$xdac + [lindex $dacpin($net) 0]}]
        set xo [expr {$xin - ($net eq "pda" ? 6.0 : 4.0)}]
        hwire $yt [expr {min($xd, $xfb)}] $xo
        drop $xfb $yt $yfb

        # via just above idac, clear of its own metal3
        set ytop [expr {$ybase + $hdac}]
        rect m2 [expr {$xd - 0.2}] [expr {$ytop - 0.2}] [expr {$xd + 0.2}] [expr {$ytop + 0.8}]
        drop $xd [expr {$ytop + 0.6}] $yt
    }

    # vtie from the short in tia_fb to idac
    set yt [expr {$ychan + $track(vtie)}]
    set xd [expr {$xdac + [lindex $dacpin(vtie) 0]}]
    hwire $yt $xd -49.9
    drop -49.9 $yt $yfb
    vwire $xd [expr {$ybase + $hdac}] $yt
    via 2 $xd $yt

    # feedback from tia_ota up to its string ends
    foreach {net xo xfb} [list fb_p [expr {$xota - 10.0}] 98.0 fb_n [expr {$xota + 10.0}] 100.0] {
        set yt [expr {$ychan + $track($net)}]
        drop $xo [expr {$yota + 119.5}] $yt
        hwire $yt $xo $xfb
        drop $xfb $yt $yfb
    }
}

# ------------------------------------------------------------
# controls and bias
# ------------------------------------------------------------
# ref and trimmed leave tia_fb on its left edge and reach idac
# from below, down a column left of idac.
proc tia_core::controls {} {
    variable ybase
    variable yota
    variable xota
    variable xdac
    variable wdac
    variable yfb
    variable dacpin
    variable dacbottom
    variable dacleft
    variable btrack
    variable left
    array set bottom $dacbottom

    foreach {net yp xc} [list ref 49.0 [expr {$xdac - 4.0}] trimmed 71.0 [expr {$xdac - 5.0}]] {
        set y [expr {$yfb + $yp}]
        rect m3 $xc [expr {$y - 0.19}] -107.5 [expr {$y + 0.19}]
        vwire $xc $y $btrack($net)
        via 2 $xc $btrack($net)
        hwire $btrack($net) $xc [expr {$xdac + $bottom($net)}]
        via 2 [expr {$xdac + $bottom($net)}] $btrack($net)
    }

    # pd_n and vcm shared with tia_ota
    set xo [expr {$xota - 55.5}]
    set xc [expr {$xo - 10.0}]
    foreach {net xp x1} [list pd_n 52.5 [expr {$xdac + $bottom(pd_n)}] vcm 46.645 $xc] {
        set xt [expr {$xota + $xp}]
        hwire $btrack($net) $x1 $xt
        via 2 $xt $btrack($net)
        vwire $xt 0.0 $yota
    }
    via 2 [expr {$xdac + $bottom(pd_n)}] $btrack(pd_n)
    set y [expr {$ybase + $dacpin(vcm)}]
    set xe [expr {$xdac + $wdac}]
    rect m3 [expr {$xe - 0.2}] [expr {$y - 0.2}] [expr {$xe + 0.8}] [expr {$y + 0.2}]
    via 2 [expr {$xe + 0.6}] $y
    hwire $y [expr {$xe + 0.6}] $xc
    drop $xc $y $btrack(vcm)

    # idac's own ports straight down to the core's edge, and those
    # on its left edge out to the rails
    foreach {net xp} $dacbottom {
        set x [expr {$xdac + $xp}]
        rect m2 [expr {$x - 0.2}] [expr {$ybase - 0.8}] [expr {$x + 0.2}] [expr {$ybase + 0.2}]
        via 2 $x [expr {$ybase - 0.6}]
        vwire $x 0.0 [expr {$ybase - 0.6}]
    }
    foreach {net yp} $dacleft {
        set y [expr {$ybase + $yp}]
        hwire $y [expr {$left + 6.0}] [expr {$xdac - 0.7}]
        rect m2 [expr {$xdac - 0.7}] [expr {$y - 0.13}] [expr {$xdac + 0.1}] [expr {$y + 0.13}]
    }
}

# ------------------------------------------------------------
# supplies
# ------------------------------------------------------------
# metal4 rails on both sides, each block's metal1 straps out to
# them
proc tia_core::supplies {} {
    variable ybase
    variable yota
    variable xdac
    variable hdac
    variable yfb
    variable left
    variable right
    set top [expr {$yfb + 270.0}]
    set rail(vss,-1) $left
    set rail(vdd,-1) [expr {$left + 4.0}]
    set rail(vss,1)  $right
    set rail(vdd,1)  [expr {$right - 4.0}]
    foreach key [array names rail] {
        rect m4 [expr {$rail($key) - 1.0}] 0.0 [expr {$rail($key) + 1.0}] $top
    }

    # net, block edge, strap bottom, side
    set straps [list \
        vss  $xdac   $ybase                          -1 \
        vdd  $xdac   [expr {$ybase + $hdac - 2.0}]   -1 \
        vss  108.0   $yota                            1 \
        vdd  108.0   [expr {$yota + 117.5}]           1 \
        vss -108.0   $yfb                            -1 \
        vss  108.0   $yfb                             1 \
        vdd -108.0   [expr {$yfb + 268.0}]           -1 \
        vdd  108.0   [expr {$yfb + 268.0}]            1]
    foreach {net x1 y1 side} $straps {
        set xr $rail($net,$side)
        rect m1 $x1 $y1 [expr {$xr + $side}] [expr {$y1 + 2.0}]
        foreach layer {m2 m3} {
            rect $layer [expr {$xr - 1.0}] $y1 [expr {$xr + 1.0}] [expr {$y1 + 2.0}]
        }
        foreach dy {0.5 1.5} {
            foreach dx {-0.5 0.5} {
                via 1 [expr {$xr + $dx}] [expr {$y1 + $dy}]
                via 2 [expr {$xr + $dx}] [expr {$y1 + $dy}]
                via 3 [expr {$xr + $dx}] [expr {$y1 + $dy}]
            }
        }
    }
}

# ------------------------------------------------------------
# ports
# ------------------------------------------------------------
proc tia_core::ports {} {
    variable ybase
    variable yota
    variable xota
    variable xdac
    variable yfb
    variable track
    variable left
    variable right
    variable dacbottom
    variable dacleft
    set top [expr {$yfb + 270.0}]
    set ychan [expr {$yfb - 12.0}]

    # idac and tia_ota pins at the bottom edge
    foreach {net xp} $dacbottom {
        set x [expr {$xdac + $xp}]
        label_port $net m3 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 0.4
    }
    foreach {net yp} $dacleft {
        set y [expr {$ybase + $yp}]
        label_port $net m2 [expr {$left + 6.0}] [expr {$y - 0.2}] [expr {$left + 6.4}] [expr {$y + 0.2}]
    }
    foreach {net xp} {ib 49.6} {
        set x [expr {$xota + $xp}]
        vwire $x 0.0 $yota
        label_port $net m3 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 0.4
    }
    set x [expr {$xota + 46.645}]
    label_port vcm m3 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 0.4

    # outputs on the right edge
    foreach {net yp} {oa_p 64.0 oa_n 59.5} {
        set y [expr {$yota + $yp}]
        hwire $y [expr {$xota + 55.5}] [expr {$right - 6.0}]
        label_port $net m2 [expr {$right - 6.4}] [expr {$y - 0.2}] [expr {$right - 6.0}] [expr {$y + 0.2}]
    }

    # range and reset controls of tia_fb on the left
    foreach {net yp} {rng1 49.8 rng0 50.6 run 67.8} {
        set y [expr {$yfb + $yp}]
        rect m3 -109.5 [expr {$y - 0.19}] -107.5 [expr {$y + 0.19}]
        label_port $net m3 -109.5 [expr {$y - 0.19}] -109.1 [expr {$y + 0.19}]
    }

    # photodiode and feedback nets in the channel
    foreach net {pda pdk fb_p fb_n} {
        set y [expr {$ychan + $track($net)}]
        set x [expr {$net in {pda pdk} ? -95.0 : 80.0}]
        label_port $net m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }

    # supplies on the metal4 rails
    label_port vss m4 [expr {$left - 1.0}] 0.0 [expr {$left + 1.0}] 2.0
    label_port vdd m4 [expr {$left + 3.0}] 0.0 [expr {$left + 5.0}] 2.0
}

proc draw_tia_core {} {
    draw_tia_ota
    draw_tia_fb
    draw_idac
    load tia_core
    box values 0 0 0 0
    tia_core::blocks
    tia_core::inputs
    tia_core::controls
    tia_core::supplies
    tia_core::ports
}

draw_tia_core
load tia_core
select top cell
file mkdir build/layout
gds write build/layout/tia_core.gds
quit -noprompt
