# ------------------------------------------------------------
# tia_ota.tcl  layout of the two-stage Miller OTA
# ------------------------------------------------------------

# ------------------------------------------------------------
# rows, tracks and outline
# ------------------------------------------------------------
namespace eval tia_ota {
    variable ynb    4.0
    variable ysb    51.0
    variable yrail  61.4
    variable yq1    38.79
    variable yq2    26.6
    variable left  -55.5
    variable right  55.5
    variable top    119.5
}

# ------------------------------------------------------------
# drawing helpers
# ------------------------------------------------------------
proc tia_ota::um {value} {
    return [format %.3fum $value]
}

proc tia_ota::rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# via of one level, centred on a point
proc tia_ota::via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::via${level}_draw
}

# metal1 up to metal3 at one point
proc tia_ota::stack {x y} {
    via 1 $x $y
    via 2 $x $y
}

# metal2 and metal3 wires of the usual widths
proc tia_ota::hwire {y x1 x2} {
    rect m2 [expr {min($x1, $x2) - 0.13}] [expr {$y - 0.18}] \
            [expr {max($x1, $x2) + 0.13}] [expr {$y + 0.18}]
}

proc tia_ota::vwire {x y1 y2} {
    rect m3 [expr {$x - 0.19}] [expr {min($y1, $y2) - 0.19}] \
            [expr {$x + 0.19}] [expr {max($y1, $y2) + 0.19}]
}

proc tia_ota::vjog {x y1 y2} {
    rect m2 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.18}] \
            [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.18}]
}

# kit device centred on a point, mirrored left to right on request
proc tia_ota::place {name model x y mirror args} {
    box 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    if {$mirror} {sideways}
    set width  [magic::i2u [box width]]
    set height [magic::i2u [box height]]
    move to [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]]
    select clear
}

# source or drain stripe k of a device centred on x
proc tia_ota::sx {x nf l k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

# PMOS of the bias row, gate contacts below, sources tied to the
# ring and the ring to the vdd rail
proc tia_ota::prow {name model x w l nf sources} {
    variable ysb
    variable yrail
    place $name $model $x [expr {$ysb + $w / 2.0 - 0.18}] 0 \
        w $w l $l nf $nf m 1 topc 0 botc 1 viagt 100
    set ytop  [expr {$ysb + $w}]
    set yring [expr {$ytop + 0.36}]
    foreach k $sources {
        set xs [sx $x $nf $l $k]
        rect m1 [expr {$xs - 0.115}] [expr {$ytop - 0.05}] \
                [expr {$xs + 0.115}] [expr {$yring + 0.05}]
    }
    set half [expr {$nf * ($l + 0.29) / 2.0 + 0.545}]
    rect m1 [expr {$x - $half}] $yring [expr {$x + $half}] [expr {$yrail + 0.1}]
}

# NMOS of the bottom row, gate contacts above, sources tied to the
# ring, which sits on the vss strap
proc tia_ota::nrow {name model x w l nf sources} {
    variable ynb
    place $name $model $x [expr {$ynb + $w / 2.0 + 0.155}] 0 \
        w $w l $l nf $nf m 1 topc 1 botc 0 viagb 100
    foreach k $sources {
        set xs [sx $x $nf $l $k]
        rect m1 [expr {$xs - 0.115}] [expr {$ynb - 0.41}] \
                [expr {$xs + 0.115}] [expr {$ynb + 0.05}]
    }
}

# gate contacts of one NMOS joined along the top
proc tia_ota::ngate {x w l nf} {
    variable ynb
    set y [expr {$ynb + $w}]
    rect m1 [expr {[sx $x $nf $l 0] + 0.165}] [expr {$y + 0.16}] \
            [expr {[sx $x $nf $l $nf] - 0.165}] [expr {$y + 0.39}]
}

# drain of a small NMOS led out sideways on metal1 to a via
proc tia_ota::nexit {xs xv} {
    variable ynb
    rect m1 [expr {min($xs, $xv) - 0.115}] $ynb \
            [expr {max($xs, $xv) + 0.115}] [expr {$ynb + 0.26}]
    via 1 $xv [expr {$ynb + 0.13}]
}

proc draw_tia_ota {} {
    namespace eval tia_ota {
        load tia_ota
        box values 0 0 0 0

        # ------------------------------------------------------------
        # supplies
        # ------------------------------------------------------------
        rect m1 $left 0 $right 3.6
        rect m1 $left [expr {$top - 2.0}] $right $top
        rect m1 $left $yrail $right [expr {$yrail + 2.0}]
        foreach x [list [expr {$left + 1.0}] [expr {$right - 1.0}]] {
            rect m1 [expr {$x - 1.0}] $yrail [expr {$x + 1.0}] 66.0
            rect m2 [expr {$x - 1.0}] 65.0 [expr {$x + 1.0}] $top
            foreach y {65.4 65.8 118.2 118.7} {
                via 1 [expr {$x - 0.5}] $y
                via 1 [expr {$x + 0.5}] $y
            }
        }

        # ------------------------------------------------------------
        # bias row: current sources on ib, power-down switches
        # ------------------------------------------------------------
        prow MT   sky130_fd_pr__pfet_01v8   0.0  10.0 2 8 {0 2 4 6 8}
        prow MB0  sky130_fd_pr__pfet_01v8 -16.0   4.0 2 2 {0 2}
        prow MTC  sky130_fd_pr__pfet_01v8  16.6   8.4 2 5 {0 2 4}
        prow MAL1 sky130_fd_pr__pfet_01v8 -25.2   2.0 2 1 {0}
        prow MAL2 sky130_fd_pr__pfet_01v8  25.2   2.0 2 1 {1}
        prow M7   sky130_fd_pr__pfet_01v8 -38.0  8.75 2 8 {0 2 4 6 8}
        prow M8   sky130_fd_pr__pfet_01v8  38.0  8.75 2 8 {0 2 4 6 8}
        prow MPD1 sky130_fd_pr__pfet_01v8  50.5   1.0 0.15 1 {1}
        prow MI1  sky130_fd_pr__pfet_01v8  54.0   1.0 0.15 1 {0}

        # wells and source rings of MT, MTC and MAL2 joined, because
        # their gaps are below the nwell and metal1 spacing rules
        rect nwell -28.1 49.9 -23.1 53.74
        rect nwell  9.9  49.9  28.1 53.74
        rect nwell  9.9  49.9  10.2 60.14
        rect m1 22.8 59.76 23.6 61.5

        # ib along the gate contacts, MB0 as its diode
        set yg [expr {$ysb - 0.32}]
        rect m1 -46.995 [expr {$yg - 0.115}] 49.78 [expr {$yg + 0.115}]
        rect m1 -16.115 [expr {$yg}] -15.885 [expr {$ysb + 0.05}]
        via 1 50.28 51.5
        hwire 51.5 50.28 49.6
        vjog 49.6 51.5 $yg
        stack 49.6 $yg
        vwire 49.6 0.19 $yg

        # pd_n on MI1 and MPD1, pd_b out of MI1
        rect m1 50.355 [expr {$yg - 0.115}] 54.145 [expr {$yg + 0.115}]
        stack 52.5 $yg
        vwire 52.5 0.19 $yg
        via 1 54.22 51.5
        hwire 51.5 54.22 55.0
        via 2 55.0 51.5
        vwire 55.0 16.0 51.5

        # drains on metal2 above the gates
        foreach k {1 3 5 7} {
            via 1 [sx -38.0 8 2 $k] 52.0
            via 1 [sx  38.0 8 2 $k] 52.0
            via 1 [sx   0.0 8 2 $k] 52.0
        }
        hwire 52.0 -44.87 -31.13
        hwire 52.0  31.13  44.87
        hwire 52.0  -6.87   6.87
        foreach x {-24.055 24.055} {
            stack $x 52.0
        }
        foreach k {1 3 5} {
            via 1 [sx 16.6 5 2 $k] 52.0
        }
        hwire 52.0 13.165 22.325
        via 2 16.0 52.0

        # ------------------------------------------------------------
        # input pair: common-centroid quad, two rows with dummy ends
        # ------------------------------------------------------------
        # Each row is one ten-finger device: a dummy, four fingers of one
        # side, four of the other and a dummy, all sources on one net.
        foreach {name y} [list Q1 $yq1 Q2 $yq2] {
            place $name sky130_fd_pr__pfet_01v8_lvt 0.0 $y 0 \
                w 10 l 1 nf 10 m 1 viagl 100 viagr 100
        }
        set ys1 [expr {$yq1 - 2.5}]
        set yd1 [expr {$yq1 + 2.5}]
        set ys2 [expr {$yq2 + 2.5}]
        set yd2 [expr {$yq2 - 2.5}]

        # sources and wells on the tail net
        foreach y [list $ys1 $ys2] {
            foreach k {0 1 3 5 7 9 10} {
                via 1 [sx 0.0 10 1 $k] $y
            }
            via 1 -7.02 $y
            via 1  7.02 $y
            hwire $y -7.07 7.07
        }

        # dummy gates to the tail
        foreach x {-5.805 5.805} {
            via 1 $x [expr {$yq1 - 5.32}]
            via 1 $x [expr {$yq2 + 5.32}]
            vjog $x $ys2 $ys1
        }

        # drains, crossed between the rows
        foreach k {2 4 6 8} {
            via 1 [sx 0.0 10 1 $k] $yd1
            via 1 [sx 0.0 10 1 $k] $yd2
        }
        hwire $yd1 -38.5 -1.29
        hwire $yd1  1.29 38.5
        hwire $yd2 -3.87 -1.29
        hwire $yd2  1.29  3.87
        set ymid [expr {($yq1 + $yq2) / 2.0}]
        foreach {x1 x2 y} [list -3.87 1.29 [expr {$ymid + 0.45}] \
                                 3.87 -1.29 [expr {$ymid - 0.45}]] {
            via 2 $x1 $yd1
            vwire $x1 $yd1 $y
            via 2 $x1 $y
            hwire $y $x1 $x2
            via 2 $x2 $y
            vwire $x2 $y $yd2
            via 2 $x2 $yd2
        }

        # gates: row Q1 on top contacts, row Q2 on bottom ones
        set yt [expr {$yq1 + 5.32}]
        set yb [expr {$yq2 - 5.32}]
        foreach y [list $yt $yb] {
            rect m1 -4.995 [expr {$y - 0.115}] -0.165 [expr {$y + 0.115}]
            rect m1  0.165 [expr {$y - 0.115}]  4.995 [expr {$y + 0.115}]
            via 1 -2.58 $y
            via 1  2.58 $y
        }

        # tail from MT
        foreach x {-2.29 2.29} {
            via 2 $x 52.0
            vwire $x $ys1 52.0
            via 2 $x $ys1
        }

        # ------------------------------------------------------------
        # inputs from the left edge
        # ------------------------------------------------------------
        set yinp [expr {$top / 2.0 + 1.5}]
        set yinn [expr {$top / 2.0 - 1.5}]

        # inp: Q1 left half and Q2 right half
        hwire $yt -54.5 -2.58
        vjog 2.58 $yb [expr {$yb - 0.84}]
        hwire [expr {$yb - 0.84}] -54.5 2.58
        vwire -54.5 [expr {$yb - 0.84}] $yinp
        foreach y [list $yt [expr {$yb - 0.84}] $yinp] {
            via 2 -54.5 $y
        }
        hwire $yinp [expr {$left + 0.13}] -54.5

        # inn: Q1 right half and Q2 left half
        vjog 2.58 $yt [expr {$yt + 0.84}]
        hwire [expr {$yt + 0.84}] -53.5 2.58
        hwire $yb -53.5 -2.58
        vwire -53.5 $yb [expr {max($yinn, $yt + 0.84)}]
        foreach y [list $yb [expr {$yt + 0.84}] $yinn] {
            via 2 -53.5 $y
        }
        hwire $yinn [expr {$left + 0.13}] -53.5

        # ------------------------------------------------------------
        # first-stage loads, second stages, CMFB loads, pull-downs
        # ------------------------------------------------------------
        nrow M34  sky130_fd_pr__nfet_01v8   0.0  5.0 4    4 {1 3}
        nrow M5   sky130_fd_pr__nfet_01v8 -38.0 10.0 1    4 {0 2 4}
        nrow M6   sky130_fd_pr__nfet_01v8  38.0 10.0 1    4 {0 2 4}
        nrow MCXY sky130_fd_pr__nfet_01v8  24.0  5.0 4    2 {1}
        nrow MPD2 sky130_fd_pr__nfet_01v8 -20.0  0.5 0.15 1 {0}
        nrow MPD3 sky130_fd_pr__nfet_01v8 -14.0  0.5 0.15 1 {0}
        nrow MPD4 sky130_fd_pr__nfet_01v8  14.0  0.5 0.15 1 {1}
        nrow MI2  sky130_fd_pr__nfet_01v8  52.0  0.5 0.15 1 {1}
        foreach {x l nf} {-38.0 1 4  38.0 1 4} {
            ngate $x 10.0 $l $nf
        }
        ngate 0.0 5.0 4 4

        # cm: M3/M4 gates, MCX diode, MPD2 and MC1 drains
        set ycm  [expr {$ynb + 10.0 + 0.275}]
        set ycmn [expr {$ynb + 5.0 + 0.275}]
        rect m1 -18.63 [expr {$ycmn - 0.115}] 23.0 [expr {$ycmn + 0.115}]
        rect m1 19.595 6.0 20.2 [expr {$ycmn + 0.115}]
        nexit -19.78 -18.45
        vjog -18.45 [expr {$ynb + 0.13}] $ycmn
        via 1 -18.45 $ycmn

        # net7: MCY diode
        rect m1 27.8 6.0 28.405 [expr {$ycmn + 0.115}]
        via 1 26.6 $ycmn
        vjog 26.6 $ycmn 11.5

        # pd_b on the pull-down gates
        hwire 16.0 -20.0 55.0
        via 2 55.0 16.0
        foreach x {-20.0 -14.0 14.0} {
            via 1 $x [expr {$ynb + 0.775}]
            vjog $x [expr {$ynb + 0.775}] 16.0
        }
        nexit 51.78 50.45
        vjog 50.45 [expr {$ynb + 0.13}] 16.0

        # pd_n on MI2
        via 1 52.0 [expr {$ynb + 0.775}]
        hwire [expr {$ynb + 0.775}] 52.0 52.5
        via 2 52.5 [expr {$ynb + 0.775}]

        # first-stage outputs: M3 on the outer drains, M4 on the middle one
        via 1 -8.58 5.5
        via 1  8.58 5.5
        via 1  0.0  7.5
        hwire 5.5 -12.45 8.58
        hwire 7.5 0.0 12.45
        foreach {s y} {-1 5.5 1 7.5} {
            nexit [expr {$s * 13.78}] [expr {$s * 12.45}]
            vjog [expr {$s * 12.45}] [expr {$ynb + 0.13}] $y
            via 2 [expr {$s * 9.0}] $y
            vwire [expr {$s * 9.0}] $y $yd1
            via 2 [expr {$s * 9.0}] $yd1
        }

        # second stages: drains and gates
        foreach s {-1 1} {
            set x [expr {$s * 38.0}]
            via 1 [expr {$x - 1.29}] 9.0
            via 1 [expr {$x + 1.29}] 9.0
            hwire 9.0 [expr {$x - 1.29}] [expr {$x + 1.29}]
            stack [expr {$s * 38.5}] $ycm
            vwire [expr {$s * 38.5}] $ycm $yd1
            via 2 [expr {$s * 38.5}] $yd1
            via 2 [expr {$s * 24.055}] $yd1
            vwire [expr {$s * 24.055}] $yd1 52.0
        }

        # ------------------------------------------------------------
        # CMFB pair on its own well
        # ------------------------------------------------------------
        # One eight-finger row: four fingers of MC1, then four of MC2,
        # sources and well on net6.
        place MC sky130_fd_pr__pfet_01v8_lvt 47.0 31.0 0 \
            w 20 l 1 nf 8 m 1 viagl 100 viagr 100
        foreach k {0 2 4 6 8} {
            via 1 [sx 47.0 8 1 $k] 36.0
        }
        via 1 41.27 36.0
        via 1 52.73 36.0
        hwire 36.0 41.27 52.73
        foreach k {1 3 5 7} {
            via 1 [sx 47.0 8 1 $k] 26.0
        }
        hwire 26.0 43.13 45.71
        hwire 26.0 48.29 50.87

        # net6 from MTC
        vwire 16.0 47.8 52.0
        via 2 16.0 47.8
        hwire 47.8 16.0 47.0
        via 2 47.0 47.8
        vwire 47.0 36.0 47.8
        via 2 47.0 36.0

        # net8 on the top gate contacts of MC1
        rect m1 42.005 41.205 46.835 41.435
        stack 43.0 41.32
        vwire 43.0 41.32 46.2
        via 2 43.0 46.2
        hwire 46.2 -19.4 43.0

        # vcm on the bottom gate contacts of MC2
        rect m1 47.165 20.565 51.995 20.795
        stack 51.2 20.68
        vwire 51.2 18.0 20.68
        via 2 51.2 18.0
        hwire 18.0 46.645 51.2
        via 2 46.645 18.0
        vwire 46.645 0.19 18.0

        # cm and net7 drains down to the bottom row
        via 2 44.0 26.0
        vwire 44.0 13.0 26.0
        via 2 44.0 13.0
        hwire 13.0 22.7 44.0
        vjog 22.7 $ycmn 13.0
        via 1 22.7 $ycmn
        via 2 48.6 26.0
        vwire 48.6 11.5 26.0
        via 2 48.6 11.5
        hwire 11.5 26.6 48.6

        # ------------------------------------------------------------
        # CMFB capacitors beside the quad
        # ------------------------------------------------------------
        place CCM1 sky130_fd_pr__cap_mim_m3_1 -19.37 29.9 0 w 15.4 l 15.4
        place CCM2 sky130_fd_pr__cap_mim_m3_1  19.37 29.9 1 w 15.4 l 15.4
        foreach s {-1 1} {
            # bottom plate to net8 from above
            set x [expr {$s * 19.4}]
            vwire $x 37.6 46.2
            via 2 $x 46.2
            # top plate to the feedback port
            set x [expr {$s * 14.0}]
            rect m4 [expr {$x - 0.3}] 37.3 [expr {$x + 0.3}] 39.85
            via 3 $x 39.6
            vwire $x 39.6 47.0
            via 2 $x 47.0
            hwire 47.0 $x [expr {$s * 1.0}]
            via 2 [expr {$s * 1.0}] 47.0
        }

        # ------------------------------------------------------------
        # Miller zero resistors
        # ------------------------------------------------------------
        foreach {name x} {RZ1 -30.0 RZ2 30.0} {
            # Drawn at the schematic's l: this kit's extraction adds
            # nothing to the drawn length.
            place $name sky130_fd_pr__res_high_po_1p41 $x 33.0 0 \
                l 9.89 nx 1 viagb 100
            rect m1 [expr {$x - 0.3}] 3.5 [expr {$x + 0.3}] 25.4
            via 1 $x 39.6
            vjog $x 39.6 $yd1
            stack $x 27.1
            vwire $x 27.1 66.5
        }

        # ------------------------------------------------------------
        # Miller capacitors, 2 x 2 units each, and the outputs
        # ------------------------------------------------------------
        place CC1 sky130_fd_pr__cap_mim_m3_1 -28.9 91.6 0 w 24 l 24 nx 2 ny 2
        place CC2 sky130_fd_pr__cap_mim_m3_1  28.9 91.6 1 w 24 l 24 nx 2 ny 2
        foreach s {-1 1} {
            # bottom plates joined between the columns
            rect m3 [expr {$s * 28.3}] 70.0 [expr {$s * 29.5}] 88.0
            rect m3 [expr {$s * 28.3}] 95.0 [expr {$s * 29.5}] 113.0
            # top plates joined below the capacitor
            rect m4 [expr {$s * 54.965}] 64.3 [expr {$s * 31.355}] 66.1
            rect m4 [expr {$s * 27.905}] 64.3 [expr {$s *  4.295}] 66.1
            rect m4 [expr {$s * 31.355}] 64.3 [expr {$s * 27.905}] 65.6
            # second-stage drains to the top plate
            set x [expr {$s * 36.71}]
            via 2 $x 9.0
            via 2 $x 52.0
            vwire $x 9.0 64.8
            via 3 $x 64.8
        }
        via 2 -36.71 64.0
        hwire 64.0 -36.71 [expr {$right - 0.13}]
        via 2 36.71 59.5
        hwire 59.5 36.71 [expr {$right - 0.13}]

        # ------------------------------------------------------------
        # CMFB sense: resistor strings under the Miller capacitors
        # ------------------------------------------------------------
        foreach {name s} {RCM1 -1 RCM2 1} {
            set xc [expr {$s * 28.9}]
            place $name sky130_fd_pr__res_high_po_0p69 $xc 91.6 0 \
                l 40.715 nx 16 viagb 100
            # stripes in series, both ends at the bottom
            for {set k 0} {$k < 15} {incr k} {
                set x1 [expr {$xc + ($k - 7.5) * 1.17}]
                set x2 [expr {$x1 + 1.17}]
                if {$k % 2 == 0} {
                    rect m1 [expr {$x1 - 0.295}] 112.3 [expr {$x2 + 0.295}] 113.5
                } else {
                    rect m1 [expr {$x1 - 0.295}] 69.8 [expr {$x2 + 0.295}] 70.9
                }
            }
            # outer end to net8, inner end to the feedback port
            set xo [expr {$xc + $s * 8.775}]
            set xi [expr {$xc - $s * 8.775}]
            via 1 $xo 69.6
            via 1 $xi 70.9
            set xf [expr {$s * 1.0}]
            hwire 70.9 $xi $xf
            via 2 $xf 70.9
            vwire $xf 47.0 118.2
            rect m3 $xf 118.01 [expr {$s * 10.19}] 118.39
            rect m3 [expr {$s * 9.81}] 118.01 [expr {$s * 10.19}] $top
            # guard ring down to vss beside the Miller capacitor
            set xr [expr {$s * 41.5}]
            via 1 [expr {$s * 38.3}] 68.6
            hwire 68.6 [expr {$s * 38.3}] $xr
            vjog $xr 65.0 68.6
            via 2 $xr 65.0
            vwire $xr 1.8 65.0
            stack $xr 1.8
        }
        hwire 69.6 -37.675 37.675
        via 2 0.0 69.6
        via 2 0.0 46.2
        vwire 0.0 46.2 69.6

        # ------------------------------------------------------------
        # ports
        # ------------------------------------------------------------
        foreach {name layer x1 y1 x2 y2} [list \
            inp  m2 $left [expr {$yinp - 0.18}] [expr {$left + 0.5}] [expr {$yinp + 0.18}] \
            inn  m2 $left [expr {$yinn - 0.18}] [expr {$left + 0.5}] [expr {$yinn + 0.18}] \
            oa_p m2 [expr {$right - 0.5}] 63.82 $right 64.18 \
            oa_n m2 [expr {$right - 0.5}] 59.32 $right 59.68 \
            fb_p m3 -10.19 [expr {$top - 0.5}] -9.81 $top \
            fb_n m3 9.81 [expr {$top - 0.5}] 10.19 $top \
            vcm  m3 46.455 0 46.835 0.5 \
            ib   m3 49.41 0 49.79 0.5 \
            pd_n m3 52.31 0 52.69 0.5 \
            vdd  m1 $left [expr {$top - 2.0}] $right $top \
            vss  m1 $left 0 $right 3.6] {
            rect $layer $x1 $y1 $x2 $y2
            label $name c $layer
            port make
        }
        select clear
    }
}
