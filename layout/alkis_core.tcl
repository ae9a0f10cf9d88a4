# ALKIS core in Magic: CD1, the Cf pair and CD2 mirrored about the axis; run from build/layout

# a box of the given layers on the 5 nm grid, corners in any order
proc paint_box {layers x0 y0 x1 y1} {
    set corners {}
    foreach v [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
                   [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]] {
        lappend corners [format %.3fum [expr {round($v * 200.0) / 200.0}]]
    }
    box values {*}$corners
    foreach layer $layers {paint $layer}
}

# detector: ota_miller with its CDS switches and cz gates, lower-left corner at the origin
proc draw_detector {} {
    # painting and placing
    set rect {{layers x0 y0 x1 y1} {paint_box $layers $x0 $y0 $x1 $y1}}

    # Every transistor gets its own guard ring, so its centre is the centre of the ring.
    set mos {{name type w l nf cx cy args} {
        upvar 1 dev dev
        set pitch [expr {$l + 0.38}]
        set hx [expr {$nf * $pitch / 2.0 + 0.51}]
        set hy [expr {$w / 2.0 + 0.59}]
        set x0 [format %.3fum [expr {$cx - $hx}]]
        set y0 [format %.3fum [expr {$cy - $hy}]]
        box values $x0 $y0 $x0 $y0
        magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 {*}$args
        select cell $name
        lassign [box values] bx0 by0 bx1 by1
        select clear
        if {abs(($bx0 + $bx1) / 2.0 - $cx) > 0.004 || abs(($by0 + $by1) / 2.0 - $cy) > 0.004} {
            error "$name is not centred on $cx $cy"
        }
        set dev($name) [dict create cx $cx cy $cy w $w l $l nf $nf pitch $pitch hx $hx hy $hy]
    }}

    set col {{name k} {
        upvar 1 dev dev
        dict with dev($name) {}
        expr {$cx + ($k - $nf / 2.0) * $pitch}
    }}

    set finger {{name j} {
        upvar 1 dev dev
        dict with dev($name) {}
        expr {$cx + ($j - ($nf - 1) / 2.0) * $pitch}
    }}

    # Metal3 band across a device, with Via2 on the listed source/drain columns
    set band {{name dy0 dy1 cols {xa {}} {xb {}}} {
        upvar 1 dev dev rect rect col col
        dict with dev($name) {}
        if {$xa eq {}} {set xa [expr {$cx - $hx - 0.2}]}
        if {$xb eq {}} {set xb [expr {$cx + $hx + 0.2}]}
        apply $rect m3 $xa [expr {$cy + $dy0}] $xb [expr {$cy + $dy1}]
        foreach k $cols {
            set x [apply $col $name $k]
            apply $rect via2 [expr {$x - 0.1}] [expr {$cy + $dy0}] [expr {$x + 0.1}] [expr {$cy + $dy1}]
        }
    }}

    # Metal2 stubs from the gate contacts of the listed fingers (side 1 top, -1 bottom)
    # out to a Metal3 bus centred on ybus. The kit's contacts alone are too small for
    # M2.d at short lengths, so unused ones get a stub with no via.
    set gates {{name side fingers ybus {via 1}} {
        upvar 1 dev dev rect rect finger finger
        dict with dev($name) {}
        set half [expr {$l / 2.0 - 0.11}]
        set viahalf [expr {max(0.1, $half - 0.05)}]
        set yin [expr {$cy + $side * ($w / 2.0 + 0.075)}]
        set yout [expr {$ybus + $side * 0.15}]
        foreach j $fingers {
            set x [apply $finger $name $j]
            apply $rect m2 [expr {$x - $half}] $yin [expr {$x + $half}] $yout
            if {$via} {
                apply $rect via2 [expr {$x - $viahalf}] [expr {$ybus - 0.1}] \
                    [expr {$x + $viahalf}] [expr {$ybus + 0.1}]
            }
        }
    }}

    # dummy finger at one end (0 left, 1 right): top gate contact onto the end column
    set dummy {{name end} {
        upvar 1 dev dev rect rect finger finger col col
        dict with dev($name) {}
        if {$end} {set k $nf; set j [expr {$nf - 1}]} else {set k 0; set j 0}
        set xc [apply $col $name $k]
        set xf [apply $finger $name $j]
        apply $rect m2 [expr {$xc - 0.1}] [expr {$cy + $w / 2.0 - 0.3}] \
            [expr {$xc + 0.1}] [expr {$cy + $w / 2.0 + 0.365}]
        apply $rect m2 $xc [expr {$cy + $w / 2.0 + 0.075}] $xf [expr {$cy + $w / 2.0 + 0.365}]
    }}

    # guard ring side (-1 left, 1 right) up to Metal3 between y0 and y1; without pad
    # the Via2 must lie inside a band
    set ringtie {{name side y0 y1 {pad 1}} {
        upvar 1 dev dev rect rect
        dict with dev($name) {}
        set x [expr {$cx + $side * $hx}]
        apply $rect m1 [expr {$x - 0.125}] [expr {$y0 - 0.06}] [expr {$x + 0.125}] [expr {$y1 + 0.06}]
        apply $rect m2 [expr {$x - 0.1}] [expr {$y0 - 0.05}] [expr {$x + 0.1}] [expr {$y1 + 0.05}]
        if {$pad} {
            apply $rect m3 [expr {$x - 0.2}] [expr {$y0 - 0.05}] [expr {$x + 0.2}] [expr {$y1 + 0.05}]
        } else {
            # a short tie needs more Metal2 for M2.d, so it grows away from the device
            apply $rect m2 $x [expr {$y0 - 0.05}] [expr {$x + $side * 0.45}] [expr {$y1 + 0.05}]
        }
        apply $rect {via1 via2} [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
    }}

    # rppd with its ring, by centre; terminals lie l/2 + 0.24 above and below it.
    # The ring stays thin oxide: an HV ring alone draws ThickGateOx under 0.86 um (TGO.f).
    set res {{name l cx cy} {
        set hy [expr {$l / 2.0 + 0.99}]
        set x0 [format %.3fum [expr {$cx - 1.06}]]
        set y0 [format %.3fum [expr {$cy - $hy}]]
        box values $x0 $y0 $x0 $y0
        magic::gencell sg13g2::rppd $name w 1 l $l bar 0
        select cell $name
        lassign [box values] bx0 by0 bx1 by1
        select clear
        if {abs(($bx0 + $bx1) / 2.0 - $cx) > 0.004 || abs(($by0 + $by1) / 2.0 - $cy) > 0.004} {
            error "$name is not centred on $cx $cy"
        }
    }}

    # Via2 onto a resistor terminal
    set resvia {{cx y} {
        upvar 1 rect rect
        apply $rect via2 [expr {$cx - 0.33}] [expr {$y - 0.1}] [expr {$cx + 0.33}] [expr {$y + 0.1}]
    }}

    # cut layers between two metals over one rectangle, with the metals drawn
    set stack {{from to x0 y0 x1 y1} {
        upvar 1 rect rect
        for {set m $from} {$m <= $to} {incr m} {apply $rect m$m $x0 $y0 $x1 $y1}
        for {set m $from} {$m < $to} {incr m} {
            apply $rect via$m [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
        }
    }}

    set pin {{name layer x0 y0 x1 y1} {
        upvar 1 rect rect
        apply $rect $layer $x0 $y0 $x1 $y1
        label $name c $layer
        select area label
        port make
        select clear
    }}

    # input pair M1 (A, gate cfa) and M2 (B, gate agnd) in two rows of 2-finger
    # units, ABBAABBA over BAABBAAB, dummies at both ends, all in one NWell on tail
    set rows {ip1 90.5 {A B B A A B B A} ip2 78.32 {B A A B B A A B}}
    foreach {name cy units} $rows {
        apply $mos $name sg13_hv_pmos 10 1 18 140.3 $cy conn_gates 0
        set fa {}; set fb {}; set ca {}; set cb {}
        for {set u 0} {$u < 8} {incr u} {
            if {[lindex $units $u] eq "A"} {
                lappend fa [expr {2 * $u + 1}] [expr {2 * $u + 2}]
                lappend ca [expr {2 * $u + 2}]
            } else {
                lappend fb [expr {2 * $u + 1}] [expr {2 * $u + 2}]
                lappend cb [expr {2 * $u + 2}]
            }
        }
        set fingers($name,A) $fa
        set fingers($name,B) $fb
        apply $band $name 2.0 4.6 {0 1 3 5 7 9 11 13 15 17 18}
        apply $band $name -1.2 1.2 $ca
        apply $band $name -4.6 -2.0 $cb
        apply $dummy $name 0
        apply $dummy $name 1
        apply $ringtie $name -1 [expr {$cy + 2.1}] [expr {$cy + 4.5}]
        apply $ringtie $name 1 [expr {$cy + 2.1}] [expr {$cy + 4.5}]
    }
    apply $gates ip1 1 $fingers(ip1,A) 96.4
    apply $gates ip1 -1 $fingers(ip1,B) 84.41
    apply $gates ip2 1 $fingers(ip2,B) 84.41
    apply $gates ip2 -1 $fingers(ip2,A) 72.42
    apply $rect m3 127.5 96.15 155.4 96.65
    apply $rect m3 127.5 84.16 159.1 84.66
    apply $rect m3 127.5 72.17 155.4 72.67

    # NMOS mirror M3 (A, diode on mir) and M4 (B, out1): ABA over BAB with dummies
    set rows {nm1 62.0 {A B A} nm2 49.82 {B A B}}
    foreach {name cy units} $rows {
        apply $mos $name sg13_hv_nmos 10 2 8 143.5 $cy conn_gates 0
        set ca {}; set cb {}
        for {set u 0} {$u < 3} {incr u} {
            lappend c[string tolower [lindex $units $u]] [expr {2 * $u + 2}]
        }
        apply $band $name 2.0 4.6 {0 1 3 5 7 8}
        apply $band $name -1.2 1.2 $ca
        apply $band $name -4.6 -2.0 $cb
        apply $dummy $name 0
        apply $dummy $name 1
        apply $ringtie $name -1 [expr {$cy + 2.1}] [expr {$cy + 4.5}]
        apply $ringtie $name 1 [expr {$cy + 2.1}] [expr {$cy + 4.5}]
    }
    apply $gates nm1 -1 {1 2 3 4 5 6} 55.91
    apply $gates nm2 1 {1 2 3 4 5 6} 55.91
    apply $rect m3 133.2 55.66 153.8 56.16

    # second stage M6, 80 fingers in two rows
    set all {}
    for {set j 0} {$j < 40} {incr j} {lappend all $j}
    set even {}; set odd {}
    for {set k 0} {$k <= 40} {incr k 2} {lappend even $k; lappend odd [expr {$k + 1}]}
    set odd [lrange $odd 0 end-1]
    foreach {name cy} {m61 34.0 m62 21.82} {
        apply $mos $name sg13_hv_nmos 10 0.6 40 133.4 $cy conn_gates 0
        apply $band $name 0.3 4.6 $even
        apply $band $name -4.6 -0.3 $odd
        apply $ringtie $name -1 [expr {$cy + 0.4}] [expr {$cy + 4.5}]
        apply $ringtie $name 1 [expr {$cy + 0.4}] [expr {$cy + 4.5}]
    }
    apply $gates m61 1 $all 39.9
    apply $gates m61 -1 $all 27.91
    apply $gates m62 1 $all 27.91
    apply $gates m62 -1 $all 15.92
    foreach y {39.9 27.91 15.92} {
        apply $rect m3 111.0 [expr {$y - 0.25}] 153.9 [expr {$y + 0.25}]
    }

    # PMOS mirror on ibias: per row 20 units of M7, then M5, M0 (M9 below), M5
    set sources {0}
    for {set k 1} {$k < 48} {incr k 2} {lappend sources $k}
    lappend sources 48
    set drains {}
    for {set k 2} {$k <= 40} {incr k 2} {lappend drains $k}
    set inner {}
    for {set j 1} {$j <= 46} {incr j} {lappend inner $j}
    foreach {name cy} {pm1 123.5 pm2 117.32} {
        apply $mos $name sg13_hv_pmos 4 1 48 119.6 $cy conn_gates 0
        apply $band $name 0.3 1.8 $sources
        apply $band $name -1.8 -0.3 $drains 81.0 [expr {[apply $col $name 40] + 0.3}]
        foreach k {42 44 46} {
            set x [apply $col $name $k]
            apply $band $name -1.8 -0.3 $k [expr {$x - 0.5}] [expr {$x + 0.5}]
        }
        apply $dummy $name 0
        apply $dummy $name 1
        apply $ringtie $name -1 [expr {$cy + 0.4}] [expr {$cy + 1.7}]
        apply $ringtie $name 1 [expr {$cy + 0.4}] [expr {$cy + 1.7}]
    }
    apply $gates pm1 -1 $inner 120.41
    apply $gates pm2 1 $inner 120.41
    apply $rect m3 83.5 120.16 154.0 120.66

    # rails
    apply $rect m3 0 0 172 4
    apply $rect m3 0 129 172 133

    # CDS switches at the right edge
    apply $mos xsn sg13_hv_nmos 10 0.45 4 167.0 90.5 conn_gates 0
    apply $band xsn 0.3 4.6 {0 2 4} {} 171.0
    apply $band xsn -4.6 -0.3 {1 3}
    apply $gates xsn 1 {0 1 2 3} 96.4
    apply $gates xsn -1 {0 1 2 3} 84.6
    apply $rect m3 162.9 96.15 169.4 96.65
    apply $rect m3 162.9 84.35 169.4 84.85

    apply $mos xfb sg13_hv_nmos 7 0.45 2 167.0 77.9 conn_gates 0
    apply $band xfb 0.3 3.4 {1}
    apply $band xfb -3.4 -0.3 {0 2} 155.8
    apply $gates xfb 1 {0 1} 82.3
    apply $gates xfb -1 {0 1} 73.5
    apply $rect m3 159.6 82.05 168.6 82.55
    apply $rect m3 159.6 73.25 168.6 73.75

    apply $mos xco sg13_hv_nmos 10 0.45 2 167.0 62.0 conn_gates 0
    apply $band xco 0.3 4.6 {1}
    apply $band xco -4.6 -0.3 {0 2} 155.8
    apply $gates xco 1 {0 1} 67.9
    apply $gates xco -1 {0 1} 56.1
    apply $rect m3 161.8 67.65 168.6 68.15
    apply $rect m3 161.8 55.85 168.6 56.35

    apply $mos xca sg13_hv_nmos 10 0.45 1 167.0 48.0
    apply $band xca 0.3 4.6 {1}
    apply $band xca -4.6 -0.3 {0} 158.3
    apply $gates xca 1 {0} 53.9
    apply $gates xca -1 {0} 42.1
    apply $rect m3 160.7 53.65 168.2 54.15
    apply $rect m3 160.7 41.85 168.2 42.35

    # switch rings to vss down the right edge on Metal1
    foreach name {xsn xfb xco xca} {
        dict with dev($name) {}
        apply $rect m1 [expr {$cx + $hx - 0.08}] [expr {$cy - 0.5}] 170.4 [expr {$cy + 0.5}]
    }
    apply $rect m1 170.0 0.4 170.4 91.0
    apply $stack 1 3 169.95 0.4 170.45 3.6

    # summing node: input pair gates, det and feedback switches, pin
    apply $rect m4 154.6 72.17 155.4 96.65
    apply $rect via3 154.65 96.2 155.35 96.6
    apply $rect via3 154.65 72.22 155.35 72.62
    apply $rect m3 154.6 82.9 167.8 83.7
    apply $rect via3 154.65 82.95 155.35 83.65
    apply $rect m4 166.2 78.3 167.8 90.1
    apply $rect via3 166.3 86.0 167.7 90.0
    apply $rect via3 166.3 78.3 167.7 81.2
    apply $rect via3 166.3 82.95 167.7 83.65

    # det
    apply $rect via3 168.5 91.0 170.8 94.8

    # Cf bottom plate
    apply $rect m4 166.4 48.4 168.0 66.5
    apply $rect via3 166.5 62.4 167.9 66.5
    apply $rect via3 166.5 48.4 167.9 52.5

    # switch gates and the feedback side, up from the channel
    set channel {agnd 5.5 ibias 6.8 fb 8.1 ca 9.4 co 10.7 sn 12.0}
    set riser {agnd {158.5 159.1 84.66} fb {159.6 160.2 82.55} ca {160.7 161.3 54.15}
        co {161.8 162.4 68.15} sn {162.9 163.5 96.65}}
    foreach {net y} $channel {
        if {[dict exists $riser $net]} {
            lassign [dict get $riser $net] x0 x1 ytop
            apply $rect m3 0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
            apply $rect m4 $x0 [expr {$y - 0.3}] $x1 $ytop
            apply $rect via3 [expr {$x0 + 0.05}] [expr {$y - 0.25}] [expr {$x1 - 0.05}] [expr {$y + 0.25}]
        }
    }
    foreach {net ybus} {agnd 84.41 fb 82.3 fb 73.5 ca 53.9 ca 42.1 co 67.9 co 56.1 sn 96.4 sn 84.6} {
        lassign [dict get $riser $net] x0 x1
        apply $rect via3 [expr {$x0 + 0.05}] [expr {$ybus - 0.2}] [expr {$x1 - 0.05}] [expr {$ybus + 0.2}]
    }
    apply $rect via3 158.55 43.5 159.05 47.6
    apply $rect m4 156.0 0 158.0 77.6
    apply $rect via3 156.1 74.6 157.9 77.5
    apply $rect via3 156.1 57.5 157.9 61.6

    # first stage: mir, out1 and tail
    apply $rect m4 143.1 48.72 143.9 91.6
    foreach {y0 y1} {48.72 50.92 55.71 56.11 60.9 63.1 77.22 79.42 89.4 91.6} {
        apply $rect via3 143.15 $y0 143.85 $y1
    }
    apply $rect m3 95.6 69.3 152.6 70.1
    apply $rect m4 151.8 45.32 152.6 88.4
    foreach {y0 y1} {45.32 47.72 57.5 59.9 69.35 70.05 73.82 76.22 86.0 88.4} {
        apply $rect via3 151.85 $y0 152.55 $y1
    }
    foreach {x ybot} {144.44 92.6 149.96 80.42} {
        apply $rect m4 [expr {$x - 0.4}] $ybot [expr {$x + 0.4}] 123.1
        foreach {y0 y1} {80.42 82.82 92.6 95.0 115.62 116.92 121.8 123.1} {
            if {$y0 >= $ybot} {
                apply $rect via3 [expr {$x - 0.35}] $y0 [expr {$x + 0.35}] $y1
            }
        }
    }

    # M0 diode onto the ibias bus, M9 down to vpk
    apply $rect m4 146.8 120.16 147.6 123.1
    apply $rect via3 146.85 120.21 147.55 120.61
    apply $rect via3 146.85 121.8 147.55 123.1
    apply $rect m4 146.8 98.8 147.6 116.92
    apply $rect via3 146.85 115.62 147.55 116.92
    apply $rect via3 146.85 98.85 147.55 99.55
    apply $rect m3 105.6 98.8 147.6 99.6

    # vdd to the PMOS mirror
    foreach k {5 13 21 29 37 47} {
        set x [apply $col pm1 $k]
        apply $rect m4 [expr {$x - 0.4}] 117.62 [expr {$x + 0.4}] 133.0
        foreach {y0 y1} {117.72 119.02 123.9 125.2 129.5 132.5} {
            apply $rect via3 [expr {$x - 0.35}] $y0 [expr {$x + 0.35}] $y1
        }
    }

    # ibias from the channel to the mirror gates
    apply $rect m3 0 6.5 84.4 7.1
    apply $rect m4 83.6 6.5 84.4 120.66
    apply $rect via3 83.65 6.55 84.35 7.05
    apply $rect via3 83.65 120.21 84.35 120.61

    # vss from the NMOS arrays to the rail
    foreach x {116.0 121.0 126.0 131.0 136.0 141.0 146.0} {
        set ytop [expr {$x > 133 ? 66.6 : 38.6}]
        apply $rect m4 [expr {$x - 0.4}] 0.4 [expr {$x + 0.4}] $ytop
        foreach {y0 y1} {0.5 3.5 22.22 26.32 34.4 38.5 51.92 54.32 64.1 66.5} {
            if {$y1 <= $ytop} {
                apply $rect via3 [expr {$x - 0.35}] $y0 [expr {$x + 0.35}] $y1
            }
        }
    }

    # output: M6 drains up to a Metal5 plate, which runs on to the Miller capacitors
    foreach x {118.5 123.5 128.5 133.5 138.5 143.5 148.0} {
        foreach {y0 y1} {17.22 21.52 29.4 33.7} {
            apply $stack 3 5 [expr {$x - 1.0}] $y0 [expr {$x + 1.0}] $y1
        }
    }
    apply $rect m5 112.8 12.8 154.0 40.5
    apply $rect m5 2.0 13.5 112.8 18.0
    apply $rect m5 76.0 13.5 80.0 128.0
    apply $rect m5 73.2 60.0 76.0 125.0
    apply $rect m5 76.0 114.0 83.2 128.0
    foreach {y0 y1} {115.52 117.02 121.7 123.2} {
        apply $stack 3 5 81.0 $y0 83.0 $y1
    }

    # out pin straight onto the lower row of M6 drains and the plate
    apply $rect m4 150.5 0 153.5 21.52
    apply $rect via3 150.6 17.32 153.4 21.42
    apply $rect via4 150.6 12.9 153.4 21.42

    # out1 to the M6 gates
    apply $rect m4 111.0 15.67 111.8 70.1
    foreach y {15.92 27.91 39.9 69.7} {
        apply $rect via3 111.05 [expr {$y - 0.2}] 111.75 [expr {$y + 0.2}]
    }

    # Miller capacitors, top plates out on TopMetal1
    box values 2.0um 13.5um 2.0um 13.5um
    magic::gencell sg13g2::cap_cmim xc1 w 40 l 40 wmax 75 lmax 75
    box values 2.0um 57.0um 2.0um 57.0um
    magic::gencell sg13g2::cap_cmim xc2 w 70 l 70 wmax 75 lmax 75
    foreach {x0 y} {30.0 49.5 60.0 99.5} {
        apply $rect m6 $x0 [expr {$y - 1.5}] 91.9 [expr {$y + 1.5}]
        apply $rect via5 89.9 [expr {$y - 0.8}] 91.5 [expr {$y + 0.8}]
        apply $rect m5 89.8 [expr {$y - 1.5}] 93.2 [expr {$y + 1.5}]
        apply $stack 4 5 91.9 [expr {$y - 1.3}] 93.1 [expr {$y + 1.3}]
    }

    # nulling resistor R1 and zero resistor R2, joined on nz
    apply $res xr1 1.5 96.0 66.7
    apply $res xr2 16 96.0 55.19
    apply $rect m2 95.57 63.245 96.43 65.895
    apply $rect m1 94.86 64.1 95.02 65.04
    apply $resvia 96.0 64.4
    apply $rect m3 92.1 63.9 96.43 64.9
    apply $rect m4 92.1 48.2 92.9 64.9
    apply $rect via3 92.15 63.95 92.85 64.85
    apply $resvia 96.0 67.69
    apply $rect m3 95.6 67.45 96.4 70.1

    # switched Miller branch: M8 on cz, park switch M11 on czb, replica M10
    apply $mos xm8 sg13_hv_nmos 4 0.45 1 100.5 47.6
    apply $band xm8 -1.8 -0.15 {0} 95.57 100.4
    apply $band xm8 0.15 1.8 {1} 100.665 103.835
    apply $resvia 96.0 46.95
    apply $gates xm8 -1 {0} 44.7
    apply $gates xm8 1 {0} 50.5 0
    apply $rect m3 99.9 44.45 101.1 44.95

    apply $mos xm11 sg13_hv_nmos 2 0.45 1 104.0 47.6
    apply $band xm11 0.15 0.87 {0} 100.665 103.835
    apply $band xm11 -0.87 -0.15 {1} 104.165 106.4
    apply $gates xm11 -1 {0} 45.7
    apply $gates xm11 1 {0} 49.5 0
    apply $rect m3 103.4 45.45 104.6 45.95
    apply $rect m4 101.85 47.7 102.65 100.8
    apply $rect via3 101.9 47.8 102.6 48.42
    apply $rect m4 91.9 99.4 102.65 100.8

    apply $mos xm10 sg13_hv_nmos 12 0.6 2 108.5 52.0 conn_gates 0
    apply $band xm10 0.3 5.8 {0 2} {} 110.6
    apply $band xm10 -5.8 -0.3 {1} 105.6
    apply $gates xm10 1 {0 1} 58.9
    apply $gates xm10 -1 {0 1} 45.1
    apply $rect m3 105.6 58.65 109.8 59.15
    apply $rect m3 105.6 44.85 109.8 45.35
    apply $ringtie xm10 -1 52.4 57.7
    apply $ringtie xm10 1 52.4 57.7
    apply $rect m4 105.6 44.85 106.4 99.6
    foreach {y0 y1} {44.9 45.3 46.3 51.6 58.7 59.1 98.85 99.55} {
        apply $rect via3 105.65 $y0 106.35 $y1
    }
    apply $rect m1 96.98 46.5 99.655 46.9
    apply $rect m1 101.345 46.5 103.155 46.9
    apply $rect m1 104.845 46.5 107.09 46.9

    # cz = NAND(co, sn) and its inverter
    apply $mos xczp sg13_hv_pmos 1 0.45 2 92.0 36.0 conn_gates 0
    apply $band xczp 0.11 0.42 {0 2} 74.2 98.9
    apply $band xczp -0.42 -0.11 {1} 91.75 95.9
    apply $gates xczp 1 {0} 37.4
    apply $gates xczp 1 {1} 37.4 0
    apply $gates xczp -1 {1} 34.6
    apply $gates xczp -1 {0} 34.6 0
    apply $rect m3 90.7 37.15 91.8 37.65
    apply $rect m3 92.2 34.35 93.2 34.85
    apply $ringtie xczp -1 35.65 36.42

    apply $mos xm12 sg13_hv_pmos 2 0.45 1 99.0 36.0
    apply $band xm12 0.15 0.87 {0}
    apply $band xm12 -0.87 -0.15 {1} 99.165 104.4
    apply $gates xm12 -1 {0} 34.1
    apply $gates xm12 1 {0} 37.9 0
    apply $rect m3 95.1 33.85 99.3 34.35
    apply $ringtie xm12 -1 35.9 36.87

    apply $mos xczn sg13_hv_nmos 1 0.45 2 92.0 28.0 conn_gates 0
    apply $band xczn 0.11 0.42 {0} 90.92 95.9
    apply $band xczn -0.42 -0.11 {2} 92.58 110.5
    apply $gates xczn 1 {0} 29.4
    apply $gates xczn 1 {1} 29.4 0
    apply $gates xczn -1 {1} 26.6
    apply $gates xczn -1 {0} 26.6 0
    apply $rect m3 90.7 29.15 91.8 29.65
    apply $rect m3 92.2 26.35 93.2 26.85
    apply $ringtie xczn 1 27.58 27.89 0

    apply $mos xm13 sg13_hv_nmos 1 0.45 1 99.0 28.0
    apply $band xm13 -0.42 -0.11 {0} 92.58 110.5
    apply $band xm13 0.11 0.42 {1} 99.165 104.4
    apply $gates xm13 1 {0} 29.4
    apply $gates xm13 -1 {0} 26.6 0
    apply $rect m3 95.1 29.15 100.9 29.65
    apply $ringtie xm13 -1 27.58 27.89 0

    apply $rect m4 90.9 10.4 91.5 37.65
    foreach {y0 y1} {10.45 10.95 29.2 29.6 37.2 37.6} {apply $rect via3 90.95 $y0 91.45 $y1}
    apply $rect m4 92.5 11.7 93.1 34.85
    foreach {y0 y1} {11.75 12.25 26.4 26.8 34.4 34.8} {apply $rect via3 92.55 $y0 93.05 $y1}
    apply $rect m4 95.1 28.06 95.9 36.0
    foreach {y0 y1} {28.11 28.42 29.2 29.6 33.9 34.3 35.58 35.89} {apply $rect via3 95.15 $y0 95.85 $y1}
    apply $rect m4 100.1 29.15 100.9 44.95
    foreach {y0 y1} {29.2 29.6 44.5 44.9} {apply $rect via3 100.15 $y0 100.85 $y1}
    apply $rect m4 103.6 28.06 104.4 45.95
    foreach {y0 y1} {28.11 28.42 35.13 35.85 45.5 45.9} {apply $rect via3 103.65 $y0 104.35 $y1}

    # vdd down to the logic, vss up to it and to M10
    apply $rect m4 74.2 36.06 75.0 133.0
    apply $rect via3 74.25 129.5 74.95 132.5
    apply $rect via3 74.25 36.11 74.95 36.42
    apply $rect m4 109.9 0.4 110.5 57.8
    foreach {y0 y1} {0.5 3.5 27.58 27.89 52.4 57.7} {apply $rect via3 109.95 $y0 110.45 $y1}

    # pins
    foreach {net y} $channel {
        apply $pin $net m3 0 [expr {$y - 0.3}] 1.0 [expr {$y + 0.3}]
    }
    apply $pin det m4 168.3 90.9 172.0 94.9
    apply $pin cfa m4 166.2 82.3 172.0 84.3
    apply $pin cfb m4 166.4 54.5 172.0 57.5
    apply $pin out m4 150.5 0 153.5 2.0
    apply $pin outf m4 156.0 0 158.0 2.0
    apply $pin vdd m3 0 129.0 172.0 133.0
    apply $pin vss m3 0 0 172.0 4.0
}


# Cf pair, centred on the point given

# x0 y0 is the centre of the array, which lies on the axis of the core. With ports 1
# the stubs are labelled a1 b1 a2 b2 vss, as the cell itself needs for LVS.
proc draw_cf_pair {{x0 0} {y0 0} {ports 0}} {
    set pitch 43.0
    set half 18.85     ;# Metal5 plate of a 36.5 um unit, half width
    set gap 2.65       ;# half channel between Metal5 plates
    set top_gap 3.45   ;# half channel between TopMetal1 plates

    # rows from the top, A is CD1's Cf (a1 b1) and B is CD2's (a2 b2)
    set pattern {{B B A A} {A A B B} {A A B B} {B B A A}}

    set rect {{layer x1 y1 x2 y2} {
        upvar 1 x0 x0 y0 y0
        box values [format %.3fum [expr {$x0 + $x1}]] [format %.3fum [expr {$y0 + $y1}]] \
            [format %.3fum [expr {$x0 + $x2}]] [format %.3fum [expr {$y0 + $y2}]]
        paint $layer
    }}

    # 0 for a dummy, 1 or 2 for the pair
    set net {{pattern column row} {
        if {$column < 1 || $column > 4 || $row < 1 || $row > 4} {return 0}
        return [expr {[lindex $pattern [expr {$row - 1}] [expr {$column - 1}]] eq "A" ? 1 : 2}]
    }}

    # units, 6 x 6 with the dummy ring
    for {set row 0} {$row < 6} {incr row} {
        for {set column 0} {$column < 6} {incr column} {
            set x [expr {$x0 + ($column - 2.5) * $pitch - $half}]
            set y [expr {$y0 + (2.5 - $row) * $pitch - $half}]
            box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
            # wmax and lmax lift the generator's 30 um clamp
            magic::gencell sg13g2::cap_cmim cf_unit_${row}_${column} w 36.5 l 36.5 wmax 75 lmax 75
        }
    }

    # straps between neighbours of one net, and of the dummy ring
    # The ring stays open at the two exits on the horizontal axis.
    set vias {}
    for {set row 0} {$row < 6} {incr row} {
        for {set column 0} {$column < 6} {incr column} {
            set here [apply $net $pattern $column $row]
            set x [expr {($column - 2.5) * $pitch}]
            set y [expr {(2.5 - $row) * $pitch}]
            set dummy [expr {$column == 0 || $column == 5 || $row == 0 || $row == 5}]
            set width [expr {$dummy ? 1.5 : 1.0}]

            if {$column < 5 && [apply $net $pattern [expr {$column + 1}] $row] == $here
                    && ($here > 0 || $row == 0 || $row == 5)} {
                set middle [expr {$x + $pitch / 2}]
                apply $rect m6 [expr {$middle - $top_gap - 1}] [expr {$y - $width}] \
                    [expr {$middle + $top_gap + 1}] [expr {$y + $width}]
                apply $rect m5 [expr {$middle - $gap - 1}] [expr {$y - $width}] \
                    [expr {$middle + $gap + 1}] [expr {$y + $width}]
                if {$dummy} {lappend vias $middle $y}
            }
            if {$row < 5 && [apply $net $pattern $column [expr {$row + 1}]] == $here
                    && ($here > 0 || $row != 2)} {
                set middle [expr {$y - $pitch / 2}]
                apply $rect m6 [expr {$x - $width}] [expr {$middle - $top_gap - 1}] \
                    [expr {$x + $width}] [expr {$middle + $top_gap + 1}]
                apply $rect m5 [expr {$x - $width}] [expr {$middle - $gap - 1}] \
                    [expr {$x + $width}] [expr {$middle + $gap + 1}]
                if {$dummy} {lappend vias $x $middle}
            }
        }
    }

    # crossings on the axis, between the rows 1 and 2 and the rows 3 and 4
    # The UL-LR diagonal stays on the plate layers and the LL-UR one jumps over it on
    # TopMetal2 and Metal4, so the pair swaps layers between the two crossings.
    foreach y [list $pitch [expr {-$pitch}]] {
        foreach {layer edge} [list m6 $top_gap m5 $gap] {
            apply $rect $layer -1 [expr {$y - 6}] 1 [expr {$y + 6}]
            apply $rect $layer [expr {-$edge - 1}] [expr {$y + 4}] 1 [expr {$y + 6}]
            apply $rect $layer -1 [expr {$y - 6}] [expr {$edge + 1}] [expr {$y - 4}]
        }
        foreach layer {m7 m4} {
            apply $rect $layer -6 [expr {$y - 1}] 6 [expr {$y + 1}]
            apply $rect $layer -6 [expr {$y - 6}] -4 [expr {$y + 1}]
            apply $rect $layer 4 [expr {$y - 1}] 6 [expr {$y + 6}]
        }
        apply $rect via6 -5.95 [expr {$y - 5.95}] -4.05 [expr {$y - 4.05}]
        apply $rect via6 4.05 [expr {$y + 4.05}] 5.95 [expr {$y + 5.95}]
        apply $rect via4 -5.9 [expr {$y - 5.9}] -4.1 [expr {$y - 4.1}]
        apply $rect via4 4.1 [expr {$y + 4.1}] 5.9 [expr {$y + 5.9}]
    }

    # exits along the horizontal axis, a1 b1 to the left and a2 b2 to the right
    foreach side {-1 1} {
        set block [expr {$side * 1.5 * $pitch}]
        apply $rect m6 [expr {min($block, $side * 134.35)}] -1 [expr {max($block, $side * 134.35)}] 1
        apply $rect m5 [expr {min($block, $side * 129.45)}] -1 [expr {max($block, $side * 129.45)}] 1

        # top plate down to its Metal4 stub
        foreach layer {m6 m5 m4} {
            apply $rect $layer [expr {min($side * 134.35, $side * 131.35)}] -1.5 \
                [expr {max($side * 134.35, $side * 131.35)}] 1.5
        }
        apply $rect m4 [expr {min($side * 137.35, $side * 134.35)}] -1 \
            [expr {max($side * 137.35, $side * 134.35)}] 1
        apply $rect via5 [expr {$side * 132.85 - 0.73}] -0.73 [expr {$side * 132.85 + 0.73}] 0.73
        apply $rect via4 [expr {$side * 132.85 - 0.9}] -0.9 [expr {$side * 132.85 + 0.9}] 0.9

        # bottom plate down to Metal4, then 4 um below the axis to its stub
        apply $rect m4 [expr {min($side * 129.45, $side * 127.45)}] -5 \
            [expr {max($side * 129.45, $side * 127.45)}] 1
        apply $rect m4 [expr {min($side * 137.35, $side * 127.45)}] -5 \
            [expr {max($side * 137.35, $side * 127.45)}] -3
        apply $rect via4 [expr {$side * 128.45 - 0.9}] -0.9 [expr {$side * 128.45 + 0.9}] 0.9

        # dummy ring closed under the exit on Metal4
        set ring [expr {$side * 2.5 * $pitch}]
        apply $rect m4 [expr {$ring - 1.5}] -5.5 [expr {$ring + 1.5}] 5.5
        apply $rect via4 [expr {$ring - 0.9}] 3.6 [expr {$ring + 0.9}] 5.4
        apply $rect via4 [expr {$ring - 0.9}] -5.4 [expr {$ring + 0.9}] -3.6
    }

    # vss stubs on the axis, at the top and the bottom of the ring
    foreach side {-1 1} {
        set y [expr {$side * 2.5 * $pitch}]
        apply $rect m4 -1.5 [expr {$y - 1.5}] 1.5 [expr {$y + 1.5}]
        apply $rect m4 -1 [expr {min($y, $side * 130.35)}] 1 [expr {max($y, $side * 130.35)}]
        apply $rect via4 -0.9 [expr {$y - 0.9}] 0.9 [expr {$y + 0.9}]
    }

    # dummy plates tied together where the ring straps cross
    foreach {x y} $vias {
        apply $rect via5 [expr {$x - 0.73}] [expr {$y - 0.73}] [expr {$x + 0.73}] [expr {$y + 0.73}]
    }

    if {$ports} {
        set index 1
        foreach {name x1 y1 x2 y2} {
            a1 -137.35 -1 -134.35 1
            b1 -137.35 -5 -134.35 -3
            a2 134.35 -1 137.35 1
            b2 134.35 -5 137.35 -3
            vss -1 126.35 1 130.35
        } {
            box values [format %.3fum [expr {$x0 + $x1}]] [format %.3fum [expr {$y0 + $y1}]] \
                [format %.3fum [expr {$x0 + $x2}]] [format %.3fum [expr {$y0 + $y2}]]
            label $name c m4
            select clear
            select area label
            port make $index
            incr index
        }
        select clear
    }
}

# core
proc draw_core {} {
    set rect {{layers x0 y0 x1 y1} {paint_box $layers $x0 $y0 $x1 $y1}}

    # a shape on both halves, the second one mirrored about the axis
    set both {{layers x0 y0 x1 y1} {
        upvar 1 rect rect
        apply $rect $layers $x0 $y0 $x1 $y1
        apply $rect $layers [expr {-$x0}] $y0 [expr {-$x1}] $y1
    }}

    set index [list 0]
    set port {{name layer x0 y0 x1 y1} {
        upvar 1 rect rect index index
        apply $rect $layer $x0 $y0 $x1 $y1
        label $name c $layer
        select clear
        select area label
        lset index 0 [expr {[lindex $index 0] + 1}]
        port make [lindex $index 0]
        select clear
    }}

    # Cf pair centred on the origin; each detector 20 um from it, its pins 70 um above its base
    set gap 20.0
    set width 172.0
    set base -70.0
    set inner [expr {137.35 + $gap}]
    set outer [expr {$inner + $width}]

    box values 0 0 0 0
    getcell cf_pair child 0 0
    box values [format %.3fum [expr {-$outer}]] [format %.3fum $base] [format %.3fum [expr {-$outer}]] [format %.3fum $base]
    getcell detector
    box values [format %.3fum $inner] [format %.3fum $base] [format %.3fum $inner] [format %.3fum $base]
    getcell detector
    sideways

    # cfb: pin at base + 54.5 .. 57.5 down to b1 at -5 .. -3
    apply $both m4 [expr {-$inner}] [expr {$base + 54.5}] -151.0 [expr {$base + 57.5}]
    apply $both m4 -153.0 [expr {$base + 54.5}] -151.0 -3.0
    apply $both m4 -153.0 -5.0 -137.35 -3.0

    # cfa: pin at base + 82.3 .. 84.3 down to a1 at -1 .. 1
    apply $both m4 [expr {-$inner}] [expr {$base + 82.3}] -144.0 [expr {$base + 84.3}]
    apply $both m4 -146.0 -1.0 -144.0 [expr {$base + 84.3}]
    apply $both m4 -146.0 -1.0 -137.35 1.0

    # det: pins joined on Metal2 under the array, out at the top on the axis
    apply $both m4 [expr {-$inner}] [expr {$base + 90.9}] -155.0 [expr {$base + 94.9}]
    apply $both via3 -156.8 [expr {$base + 91.4}] -155.8 [expr {$base + 94.4}]
    apply $both m3 -157.0 [expr {$base + 90.9}] -150.0 [expr {$base + 94.9}]
    apply $both via2 -152.0 [expr {$base + 91.9}] -151.0 [expr {$base + 93.9}]
    apply $rect m2 -152.5 [expr {$base + 91.9}] 152.5 [expr {$base + 93.9}]
    apply $rect m2 -1.0 [expr {$base + 91.9}] 1.0 130.35

    # supplies: the detectors' Metal3 rails joined under the array
    apply $rect m3 [expr {-$inner}] [expr {$base + 129.0}] $inner [expr {$base + 133.0}]
    apply $rect m3 [expr {-$inner}] $base $inner [expr {$base + 4.0}]

    # the dummy ring of the array onto vss
    apply $rect m4 -1.0 -107.5 1.0 [expr {$base + 4.0}]
    apply $rect via3 -0.8 [expr {$base + 0.5}] 0.8 [expr {$base + 3.5}]

    # agnd: both detectors' pins joined below them on Metal2
    apply $both m3 [expr {-$outer}] [expr {$base + 5.2}] [expr {-$outer - 4.0}] [expr {$base + 5.8}]
    apply $both m3 [expr {-$outer - 4.0}] [expr {$base + 4.8}] [expr {-$outer - 6.0}] [expr {$base + 5.8}]
    apply $both {via2} [expr {-$outer - 4.2}] [expr {$base + 5.0}] [expr {-$outer - 5.8}] [expr {$base + 5.6}]
    apply $both m2 [expr {-$outer - 4.0}] [expr {$base + 5.8}] [expr {-$outer - 6.0}] [expr {$base - 12.0}]
    apply $rect m2 [expr {-$outer - 6.0}] [expr {$base - 14.0}] [expr {$outer + 6.0}] [expr {$base - 12.0}]

    # outputs down to the core's lower edge
    apply $both m4 [expr {-$outer + 150.5}] $base [expr {-$outer + 153.5}] -130.35
    apply $both m4 [expr {-$outer + 156.0}] $base [expr {-$outer + 158.0}] -130.35

    # ports, in the schematic's order
    apply $port vdd m3 -10.0 [expr {$base + 129.0}] 10.0 [expr {$base + 133.0}]
    apply $port vss m3 -10.0 $base 10.0 [expr {$base + 4.0}]
    apply $port agnd m2 -10.0 [expr {$base - 14.0}] 10.0 [expr {$base - 12.0}]
    apply $port det m2 -1.0 126.35 1.0 130.35
    foreach {name y} {ibias 6.8} {
        apply $port ${name}1 m3 [expr {-$outer}] [expr {$base + $y - 0.3}] [expr {-$outer + 1.0}] [expr {$base + $y + 0.3}]
        apply $port ${name}2 m3 [expr {$outer - 1.0}] [expr {$base + $y - 0.3}] $outer [expr {$base + $y + 0.3}]
    }
    foreach side {1 2} {
        set sign [expr {$side == 1 ? -1 : 1}]
        foreach {name y} {fb 8.1 ca 9.4 co 10.7 sn 12.0} {
            set x0 [expr {$sign * $outer}]
            set x1 [expr {$sign * ($outer - 1.0)}]
            apply $port ${name}$side m3 $x0 [expr {$base + $y - 0.3}] $x1 [expr {$base + $y + 0.3}]
        }
    }
    foreach side {1 2} {
        set sign [expr {$side == 1 ? -1 : 1}]
        apply $port out$side m4 [expr {$sign * ($outer - 150.5)}] -130.35 [expr {$sign * ($outer - 153.5)}] -126.35
        apply $port outf$side m4 [expr {$sign * ($outer - 156.0)}] -130.35 [expr {$sign * ($outer - 158.0)}] -126.35
    }
    foreach side {1 2} {
        set sign [expr {$side == 1 ? -1 : 1}]
        apply $port cfa$side m4 [expr {$sign * 146.0}] -1.0 [expr {$sign * 140.0}] 1.0
    }
}


drc off
load detector
draw_detector
load cf_pair
draw_cf_pair 0 0 0
load alkis_core
draw_core
select top cell
writeall force
gds write alkis_core.gds
puts "DRAWN alkis_core"
quit -noprompt
