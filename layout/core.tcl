# Drawn core leaves of lubra-front, from the sky130A device generators
# Run from the project root, for example:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

units internal
snap internal
drc off
set out build/layout
file mkdir $out

# internal grid is 5 nm
proc i {um} { return [expr {round($um * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

proc shift {dx dy} {
    if {$dx > 0} { move e ${dx}i } elseif {$dx < 0} { move w [expr {-$dx}]i }
    if {$dy > 0} { move n ${dy}i } elseif {$dy < 0} { move s [expr {-$dy}]i }
}

# A generator cell placed with its centre at (x, y)
proc device {name model x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    shift [expr {[i $x] - ($x1 + $x2) / 2}] [expr {[i $y] - ($y1 + $y2) / 2}]
    select clear
}

# p-tap ring from the kit's guard ring procedure, sized to the contact centres
proc ring {x y width height} {
    set rules [dict merge $sky130::ruleset {
        plus_diff_type psd plus_contact_type psc sub_type psub full_metal 1
        viagl 100 viagr 100}]
    box values [i $x] [i $y] [i $x] [i $y]
    sky130::guard_ring $width $height $rules
}

# Deep n-well with its n-well ring and n-tap, m1 on the left and right sides
proc deep_well {x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    sky130::deep_nwell_draw
    foreach x [list [expr {$x1 - 0.03}] [expr {$x2 + 0.03}]] {
        rect mcon [expr {$x - 0.085}] [expr {$y1 + 1.0}] [expr {$x + 0.085}] [expr {$y2 - 1.0}]
        rect m1 [expr {$x - 0.115}] [expr {$y1 + 0.94}] [expr {$x + 0.115}] [expr {$y2 - 0.94}]
    }
}

# RF rows
# M1 and M2 each have rf_fingers active fingers of rf_finger_w. Every finger
# has one licon at each end: min_allc 0 turns off the generator's alternating
# heads below L = 0.26, and min_effl 0.25 stretches the pitch to 0.54 um so
# that the 0.33 um heads keep their 0.21 um poly spacing. An L = 0.18 head
# holds exactly one licon. lna_core's gate resistors are computed from these.
set rf_finger_w 2.5
set rf_fingers 64
set rf_end_contacts 1
set rf_contacted_ends 2
set replica_fingers 6
set pitch 0.54

proc stripe {xc nf k} { return [expr {$xc + ($k - $nf / 2.0) * $::pitch}] }
proc finger {xc nf k} { return [expr {$xc + ($k - ($nf - 1) / 2.0) * $::pitch}] }

# One section of an RF row, nf fingers with a dummy at each end. The left dummy
# is tied to the source and the right one to its neighbouring stripe, which is
# the drain when the section has an odd number of active fingers. Sources are
# the odd stripes and drains the even ones, with the outer stripes joining
# their dummy's side. Drain vias sit in the upper half and source vias in the
# lower half, each into its own metal2 plate with metal3 over it. A diode
# section joins its gate to its drain plate.
proc rf_row {name xc nf {diode 0}} {
    set allc [expr {$::rf_contacted_ends == 2 ? 0 : 0.26}]
    device $name sky130_fd_pr__nfet_01v8 $xc 0 w $::rf_finger_w l 0.18 nf $nf guard 0 \
        min_effl 0.25 min_allc $allc
    set left [stripe $xc $nf 0]
    set right [stripe $xc $nf $nf]
    set first [finger $xc $nf 1]
    set last [finger $xc $nf [expr {$nf - 2}]]

    # dummy ties at both heads, each to its outer stripe
    foreach side {-1 1} {
        set y1 [expr {$side * 1.2}]
        set y2 [expr {$side * 1.64}]
        set y3 [expr {$side * 1.41}]
        foreach outer [list $left $right] dummy [list [finger $xc $nf 0] [finger $xc $nf [expr {$nf - 1}]]] {
            rect m1 [expr {$outer - 0.115}] [expr {min($y1, $y2)}] [expr {$outer + 0.115}] [expr {max($y1, $y2)}]
            rect m1 [expr {min($outer - 0.115, $dummy - 0.145)}] [expr {min($y2, $y3)}] \
                [expr {max($outer + 0.115, $dummy + 0.145)}] [expr {max($y2, $y3)}]
        }
    }

    # gate buses
    # The top bus stays on metal1 and reaches metal2 only at the section ends,
    # since a metal2 strip along it would sit beside the drain plate and load
    # the drain by its gate (d2 to g2 cost 0.9 dB of S21).
    rect m1 [expr {$first - 0.145}] 1.41 [expr {$last + 0.145}] 1.86
    rect m1 [expr {$left - 0.75}] 1.8 [expr {$right + 0.75}] 2.1
    rect m1 [expr {$first - 0.145}] -1.86 [expr {$last + 0.145}] -1.41
    rect m1 [expr {$left - 0.75}] -2.1 [expr {$right + 0.75}] -1.8
    rect via1 [expr {$first - 0.115}] -1.83 [expr {$last + 0.115}] -1.44
    rect m2 [expr {$left - 0.75}] -2.1 [expr {$right + 0.75}] -1.41
    foreach x [list [expr {$left - 0.6}] [expr {$right + 0.6}]] {
        rect m2 [expr {$x - 0.15}] -2.1 [expr {$x + 0.15}] 2.1
        rect m1 [expr {$x - 0.2}] 1.75 [expr {$x + 0.2}] 2.15
        rect m2 [expr {$x - 0.2}] 1.75 [expr {$x + 0.2}] 2.15
        rect via1 [expr {$x - 0.13}] 1.82 [expr {$x + 0.13}] 2.08
    }

    # source and drain plates
    set sources [list 0]
    set drains {}
    for {set k 1} {$k < $nf} {incr k} {
        if {$k % 2} { lappend sources $k } else { lappend drains $k }
    }
    if {$nf % 2} { lappend drains $nf } else { lappend sources $nf }
    foreach k $sources {
        set x [stripe $xc $nf $k]
        rect m1 [expr {$x - 0.13}] -1.11 [expr {$x + 0.13}] -0.1
        rect via1 [expr {$x - 0.13}] -1.06 [expr {$x + 0.13}] -0.15
    }
    foreach k $drains {
        set x [stripe $xc $nf $k]
        rect m1 [expr {$x - 0.13}] 0.1 [expr {$x + 0.13}] 1.11
        rect via1 [expr {$x - 0.13}] 0.15 [expr {$x + 0.13}] 1.06
    }
    set x1 [expr {[stripe $xc $nf [lindex $sources 0]] - 0.13}]
    set x2 [expr {[stripe $xc $nf [lindex $sources end]] + 0.13}]
    rect m2 $x1 -1.11 $x2 -0.1
    rect via2 [expr {$x1 + 0.1}] -0.91 [expr {$x2 - 0.1}] -0.3
    set x1 [expr {[stripe $xc $nf [lindex $drains 0]] - 0.13}]
    set x2 [expr {[stripe $xc $nf [lindex $drains end]] + 0.13}]
    rect m2 $x1 0.1 $x2 1.11
    rect via2 [expr {$x1 + 0.1}] 0.3 [expr {$x2 - 0.1}] 0.91
    if {$diode} {
        rect m2 [expr {$left - 0.75}] 0.1 $x1 1.11
    }
    rect m3 [expr {$left - 0.13}] -1.7 [expr {$right + 0.13}] -0.25
    rect m3 [expr {$left - 0.13}] 0.25 [expr {$right + 0.13}] 1.7
}

# Electromigration
# The SKY130 technology LEF gives average DC limits at Tj = 90 C of 2.8 mA/um
# for met1 and met2, 6.8 mA/um for met3 and met4, and 0.29, 0.48 and 0.48 mA a
# cut for via, via2 and via3. Black's law with n = 2 and Ea = 0.9 eV takes them
# to a third at 120 C: 0.93 and 2.27 mA/um, 0.097 and 0.16 mA a cut. The stack
# carries up to 4.5 mA, 2.25 mA in each half of M1 and each side of M2, so each
# half's metal3 strap and band is 1.2 um wide or more (2.7 mA) and the port is
# taken at the middle of its band.
proc rf_pair {} {
    set gap 2.8
    set ring_y 2.75
    set m2_nf [expr {$::rf_fingers + 2}]
    set m1_nf [expr {$::rf_fingers / 2 + 2}]
    set rep_nf [expr {$::replica_fingers / 2 + 2}]
    set m2_half [expr {$m2_nf * $::pitch / 2.0}]
    set m1_half [expr {$m1_nf * $::pitch / 2.0}]
    set rep_half [expr {$rep_nf * $::pitch / 2.0}]

    # M2 and its replica copies at both ends, in one isolated p-well
    rf_row m2 0 $m2_nf
    set rep2_x [expr {$m2_half + $gap + $rep_half}]
    rf_row r2a [expr {-$rep2_x}] $rep_nf 1
    rf_row r2b $rep2_x $rep_nf 1
    set m2_edge [expr {$rep2_x + $rep_half}]
    ring 0 0 [expr {2 * ($m2_edge + 1.2)}] [expr {2 * $ring_y}]
    set well_x [expr {$m2_edge + 1.2 + 1.65}]
    set well_y [expr {$ring_y + 1.65}]
    deep_well [expr {-$well_x}] [expr {-$well_y}] $well_x $well_y

    # M1 halves either side of M2's well, each with its replica copy at the
    # inner end
    set ring_inner [expr {$well_x + 1.67}]
    set rep1_x [expr {$ring_inner + 1.2 + $rep_half}]
    set m1_x [expr {$rep1_x + $rep_half + $gap + $m1_half}]
    set ring_outer [expr {$m1_x + $m1_half + 1.2}]
    set ring_x [expr {($ring_inner + $ring_outer) / 2.0}]
    foreach side {-1 1} half {m1a m1b} copy {r1a r1b} {
        rf_row $half [expr {$side * $m1_x}] $m1_nf
        rf_row $copy [expr {$side * $rep1_x}] $rep_nf
        ring [expr {$side * $ring_x}] 0 [expr {$ring_outer - $ring_inner}] [expr {2 * $ring_y}]
    }

    # horizontal bands below the rows
    set g1_band {-4.45 -3.45}
    set rs2_band {-4.6 -4.1}
    set rs1_band {-5.5 -5.0}
    set s1_band {-7.4 -5.8}
    set d1_band {-9.6 -8.0}
    set vss_band {-10.0 -9.4}

    foreach side {-1 1} {
        # gates down on metal2, main and replica sections
        foreach xc [list [expr {$side * $m1_x}] [expr {$side * $rep1_x}]] nf [list $m1_nf $rep_nf] {
            foreach x [list [expr {[stripe $xc $nf 0] - 0.6}] [expr {[stripe $xc $nf $nf] + 0.6}]] {
                rect m2 [expr {$x - 0.15}] [lindex $g1_band 0] [expr {$x + 0.15}] -2.0
            }
        }

        # M1 source straight down, drain out past the outer end and down
        set x1 [expr {$side * $m1_x - $m1_half - 0.13}]
        set x2 [expr {$side * $m1_x + $m1_half + 0.13}]
        rect m3 $x1 [lindex $s1_band 0] $x2 -0.25
        set strap [expr {$side * ($m1_x + $m1_half + 0.53)}]
        set outer [expr {$strap + $side * 1.6}]
        rect m3 [expr {min($x1, $outer)}] 0.25 [expr {max($x2, $outer)}] 1.7
        rect m3 [expr {min($strap, $outer)}] [lindex $d1_band 0] [expr {max($strap, $outer)}] 1.7

        # replica M1 source down to its band
        set x1 [expr {$side * $rep1_x - $rep_half - 0.13}]
        set x2 [expr {$side * $rep1_x + $rep_half + 0.13}]
        rect m3 $x1 [lindex $rs1_band 0] $x2 -0.25

        # replica middle node: M1 copy's drain to M2 copy's source between the
        # rings, then down to its band
        set jog [expr {$side * ($well_x + 0.45)}]
        set inner [expr {$side * ($rep2_x - $rep_half - 0.13)}]
        rect m3 [expr {min($jog, $x1, $x2)}] 0.25 [expr {max($jog, $x1, $x2)}] 1.7
        rect m3 [expr {min($jog, $inner)}] -1.7 [expr {max($jog, $inner)}] -0.25
        rect m3 [expr {$jog - 0.3}] [lindex $rs2_band 0] [expr {$jog + 0.3}] 1.7

        # substrate ring down to the vss band
        set x [expr {$side * $ring_outer}]
        rect m1 [expr {$x - 0.145}] [lindex $vss_band 0] [expr {$x + 0.145}] -2.6
    }

    # M1 ports
    # The gate band is doubled on metal4 from the middle, where the port is
    # taken, to each half. Its joins sit where no metal3 passes.
    set west [expr {-$m1_x - $m1_half - 0.75}]
    pin g1 m2 $west [lindex $g1_band 0] [expr {-$west}] [lindex $g1_band 1]
    rect m4 [expr {$west - 1.2}] -5.0 [expr {1.2 - $west}] -3.2
    foreach x [list [expr {$well_x + 1.47}] [expr {$rep1_x + $rep_half + $gap / 2.0}]] {
        stack $x -3.95 2 4
        stack [expr {-$x}] -3.95 2 4
    }
    set x [expr {$rep1_x + $rep_half + 0.13}]
    pin rs1 m3 [expr {-$x}] [lindex $rs1_band 0] $x [lindex $rs1_band 1]
    set x [expr {$well_x + 0.75}]
    pin rs2 m3 [expr {-$x}] [lindex $rs2_band 0] $x [lindex $rs2_band 1]
    set x [expr {$m1_x + $m1_half + 0.13}]
    pin s1 m3 [expr {-$x}] [lindex $s1_band 0] $x [lindex $s1_band 1]
    set x [expr {$m1_x + $m1_half + 2.13}]
    pin d1 m3 [expr {-$x}] [lindex $d1_band 0] $x [lindex $d1_band 1]
    set x [expr {$ring_outer + 0.145}]
    pin vss m1 [expr {-$x}] [lindex $vss_band 0] $x [lindex $vss_band 1]

    # M2 source up between M2 and its copies, with the p-well tied to it where
    # it crosses the ring
    set strap_in [expr {$m2_half + 0.53}]
    set strap_out [expr {$m2_half + $gap - 0.53}]
    rect m3 [expr {-$strap_out}] -1.7 $strap_out -0.25
    foreach side {-1 1} {
        set x1 [expr {$side * $strap_in}]
        set x2 [expr {$side * $strap_out}]
        rect m3 [expr {min($x1, $x2)}] -1.7 [expr {max($x1, $x2)}] 8.7
        set x [expr {$side * ($m2_half + $gap / 2.0)}]
        rect mcon [expr {$x - 0.085}] [expr {$ring_y - 0.085}] [expr {$x + 0.085}] [expr {$ring_y + 0.085}]
        stack $x $ring_y 1 3
    }
    pin s2 m3 [expr {-$strap_out}] 7.5 $strap_out 8.7

    # M2 drain straight up, gate up from the left end
    pin d2 m3 -3.0 0.25 3.0 7.0
    set x [expr {[stripe 0 $m2_nf 0] - 0.6}]
    pin g2 m2 [expr {$x - 0.15}] 2.0 [expr {$x + 0.15}] 7.0
    rect m2 [expr {$x - 0.15}] 2.15 [expr {0.15 - $x}] 2.45

    # replica M2 drain and gate up to their band
    set x1 [expr {$rep2_x - $rep_half - 0.13}]
    set x2 [expr {$rep2_x + $rep_half + 0.13}]
    foreach side {-1 1} {
        rect m3 [expr {min($side * $x1, $side * $x2)}] 1.7 [expr {max($side * $x1, $side * $x2)}] 9.7
    }
    pin rd2 m3 [expr {-$x2}] 9.2 $x2 10.4

    box values [i [expr {-$well_x - 0.145}]] [i -1] [i [expr {-$well_x + 0.085}]] [i 1]
    label vdd c m1
}


# Transistors of the OTA, each in its own kit guard ring with metal1 on the
# ring's left and right sides. A device is kept as a dict of its placement.
proc mos {name model x y w l nf} {
    device $name $model $x $y w $w l $l nf $nf guard 1 viagl 100 viagr 100
    set pfet [string match *pfet* $model]
    set pitch [expr {$l + 0.29}]
    set lift [expr {$pfet || $l < 0.185 ? 0.205 : 0.16}]
    set pad [expr {$l < 0.5 ? 0.145 : $l / 2.0 - 0.02}]
    return [dict create x $x y $y w $w nf $nf pitch $pitch lift $lift pad $pad \
        ring_x [expr {$nf * $pitch / 2.0 + 0.57}]]
}

proc sx {dev k} {
    dict with dev { return [expr {$x + ($k - $nf / 2.0) * $pitch}] }
}

proc fx {dev k} {
    dict with dev { return [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}] }
}

# gate bus over the pads of fingers first to last, with metal2 on top
proc gate {dev side first last} {
    dict with dev {
        set y1 [expr {$y + $side * ($w / 2.0 + $lift)}]
        set y2 [expr {$y1 + $side * 0.26}]
        set half [expr {max($pad, 0.2)}]
    }
    set x1 [expr {[fx $dev $first] - $half}]
    set x2 [expr {[fx $dev $last] + $half}]
    rect m1 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.03}] $y1 [expr {$x2 - 0.03}] $y2
    rect m2 $x1 [expr {$y1 - $side * 0.02}] $x2 [expr {$y2 + $side * 0.02}]
    return [list $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]]
}

# via1 on stripe k over y1..y2, with metal2 over it
proc tap {dev k y1 y2} {
    set x [sx $dev $k]
    rect m1 [expr {$x - 0.145}] [expr {$y1 - 0.06}] [expr {$x + 0.145}] [expr {$y2 + 0.06}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect m2 [expr {$x - 0.13}] [expr {$y1 - 0.05}] [expr {$x + 0.13}] [expr {$y2 + 0.05}]
}

# via1 on the guard ring's left (-1) or right (1) side over y1..y2
proc ring_tap {dev side y1 y2} {
    set x [expr {[dict get $dev x] + $side * [dict get $dev ring_x]}]
    rect m1 [expr {$x - 0.15}] [expr {$y1 - 0.03}] [expr {$x + 0.15}] [expr {$y2 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# metal1 over an unused pad of a short gate, which is under the least m1 area
proc pad_fill {dev side} {
    dict with dev {
        set y1 [expr {$y + $side * ($w / 2.0 + $lift)}]
        set y2 [expr {$y1 + $side * 0.3}]
    }
    rect m1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

proc via2_at {x1 y1 x2 y2} {
    rect m2 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect via2 $x1 $y1 $x2 $y2
    rect m3 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
}

proc bias_ota {} {
    set west -12.6
    set nf8 sky130_fd_pr__nfet_01v8
    set lvt sky130_fd_pr__nfet_01v8_lvt
    set pf8 sky130_fd_pr__pfet_01v8

    # input pair, inn units around the inp unit: B B A B B
    set pair [mos pair $lvt 0 0 4 2 10]
    foreach k {1 3 7 9} { tap $pair $k 0.9 1.8 }
    rect m2 [expr {[sx $pair 1] - 0.13}] 0.85 [expr {[sx $pair 9] + 0.13}] 1.85
    foreach k {0 2 4 6 8 10} { tap $pair $k -1.8 -0.9 }
    rect m2 [expr {[sx $pair 0] - 0.13}] -1.85 [expr {[sx $pair 10] + 0.13}] -0.85
    tap $pair 5 -0.45 0.45
    via2_at -0.14 -0.3 0.14 0.3
    gate $pair 1 0 3
    lassign [gate $pair 1 6 9] x1 y1 x2 y2
    pin inn m2 $west [expr {$y1 - 0.02}] $x2 [expr {$y2 + 0.02}]
    lassign [gate $pair -1 4 5] x1 y1 x2 y2
    pin inp m2 $west [expr {$y1 - 0.02}] $x2 [expr {$y2 + 0.02}]
    rect m1 [expr {-[dict get $pair ring_x] - 0.115}] -6.2 [expr {-[dict get $pair ring_x] + 0.115}] 0

    # tail, reference and the bias off switch
    set row -6.07
    set tail [mos tail $nf8 -2.0 $row 4 1 5]
    set ref [mos ref $nf8 3.6 $row 4 1 1]
    set off [mos bias_off $nf8 6.3 $row 0.42 0.15 1]
    foreach k {1 3 5} { tap $tail $k [expr {$row + 0.3}] [expr {$row + 1.8}] }
    rect m2 [expr {[sx $tail 1] - 0.13}] [expr {$row + 0.25}] [expr {[sx $tail 5] + 0.13}] [expr {$row + 1.85}]
    foreach k {0 2 4} { tap $tail $k [expr {$row - 1.8}] [expr {$row - 0.3}] }
    tap $ref 0 [expr {$row - 1.8}] [expr {$row - 0.3}]
    tap $ref 1 [expr {$row + 0.3}] [expr {$row + 1.8}]
    foreach k {1 5} {
        set x [sx $tail $k]
        via2_at [expr {$x - 0.14}] [expr {$row + 0.4}] [expr {$x + 0.14}] [expr {$row + 1.7}]
        via2_at [expr {$x - 0.14}] -1.75 [expr {$x + 0.14}] -0.95
        rect m3 [expr {$x - 0.2}] [expr {$row + 0.35}] [expr {$x + 0.2}] -0.9
    }
    lassign [gate $tail 1 0 4] x1 y1 x2 y2
    gate $ref 1 0 0
    rect m2 $x1 [expr {$y1 - 0.02}] 8.6 [expr {$y2 + 0.02}]
    set x [sx $ref 1]
    rect m2 [expr {$x - 0.13}] [expr {$row + 0.25}] [expr {$x + 0.13}] $y2
    tap $off 1 [expr {$row - 0.13}] [expr {$row + 0.13}]
    rect m2 [expr {[sx $off 1] - 0.13}] [expr {$row - 0.18}] [expr {[sx $off 1] + 0.13}] $y2
    rect m1 [expr {[dict get $off x] - [dict get $off ring_x]}] [expr {$row - 0.1}] [sx $off 0] [expr {$row + 0.1}]
    pad_fill $off 1
    lassign [gate $off -1 0 0] x1 y1 x2 y2
    rect m2 $x1 [expr {$y1 - 0.02}] 7.6 [expr {$y2 + 0.02}]
    via2_at 7.26 [expr {$y1 - 0.01}] 7.54 [expr {$y2 + 0.01}]
    set vss_y1 [expr {$row - 1.85}]
    set vss_y2 [expr {$row - 0.25}]
    pin vss m2 $west $vss_y1 5.8 $vss_y2
    foreach dev [list $tail $ref] {
        foreach side {-1 1} { ring_tap $dev $side [expr {$vss_y1 + 0.1}] [expr {$vss_y2 - 0.1}] }
    }
    ring_tap $off -1 [expr {$vss_y1 + 0.1}] [expr {$vss_y2 - 0.1}]
    rect m1 [expr {-[dict get $pair ring_x] - 0.115}] -6.2 [expr {[dict get $tail x] - [dict get $tail ring_x]}] -5.9

    # resistor segments, both ends at the top: ref_top r1 r2 r3 r4 nbias
    set res_x 15.0
    set res_y 4.5
    device res sky130_fd_pr__res_high_po_0p35 $res_x $res_y w 0.35 l 33 nx 4 guard 1 viagl 100 viagr 100
    set res_ring [expr {$res_x - 1.985}]
    rect m1 [expr {[dict get $off x] + [dict get $off ring_x] - 0.115}] [expr {$row - 0.9}] $res_ring [expr {$row - 0.6}]
    set top [expr {$res_y + 16.445}]
    set bottom [expr {$res_y - 16.445}]
    foreach {a b} {0 1 2 3} {
        set x1 [expr {$res_x + ($a - 1.5) * 0.83 - 0.125}]
        set x2 [expr {$res_x + ($b - 1.5) * 0.83 + 0.125}]
        rect m1 $x1 [expr {$bottom - 2.1}] $x2 $bottom
    }
    rect m1 [expr {$res_x - 0.54}] $top [expr {$res_x + 0.54}] [expr {$top + 2.1}]
    set ref_top_x [expr {$res_x - 1.245}]
    set nbias_x [expr {$res_x + 1.245}]
    rect m1 [expr {$ref_top_x - 0.15}] 20.72 [expr {$ref_top_x + 0.15}] 21.08
    rect via1 [expr {$ref_top_x - 0.13}] 20.77 [expr {$ref_top_x + 0.13}] 21.03
    rect m2 [expr {$ref_top_x - 0.2}] 20.72 [expr {$ref_top_x + 0.2}] 21.08
    rect m1 [expr {$nbias_x - 0.15}] 21.93 [expr {$nbias_x + 0.15}] 22.37
    rect via1 [expr {$nbias_x - 0.13}] 22.0 [expr {$nbias_x + 0.13}] 22.3
    rect m2 8.2 21.95 [expr {$nbias_x + 0.13}] 22.35
    via2_at 8.26 22.01 8.54 22.29
    rect m3 8.2 [expr {$row + 2.11}] 8.6 22.32
    via2_at 8.26 [expr {$row + 2.15}] 8.54 [expr {$row + 2.43}]

    # mirror load, diode between the outputs: O O D O O
    set load_y 10.8
    set units {}
    foreach x {-5.6 -2.8 0 2.8 5.6} w {12 12 11.46 12 12} name {load1 load2 diode load3 load4} {
        lappend units [mos $name $pf8 $x $load_y $w 0.75 1]
    }
    rect nwell -6.975 [expr {$load_y - 7.095}] 6.975 [expr {$load_y + 7.095}]
    rect nwell -3.055 [expr {$load_y + 7.0}] 3.055 21.9
    foreach dev $units {
        tap $dev 1 12.05 16.25
        foreach side {-1 1} { ring_tap $dev $side 12.05 16.25 }
        lassign [gate $dev 1 0 0] x1 y1 x2 y2
        rect m2 [expr {[dict get $dev x] - 0.2}] $y1 [expr {[dict get $dev x] + 0.2}] 18.4
    }
    pin vdd m2 $west 12.0 6.9 16.3
    rect m2 -6.0 18.0 6.0 18.4
    foreach n {0 1 3 4} { tap [lindex $units $n] 0 5.3 9.6 }
    rect m2 [expr {[sx [lindex $units 0] 0] - 0.13}] 5.25 [expr {[sx [lindex $units 1] 0] + 0.13}] 9.65
    rect m2 [expr {[sx [lindex $units 3] 0] - 0.13}] 5.25 [expr {[sx [lindex $units 4] 0] + 0.13}] 9.65

    # diode drain, inp drain and the mirror gates on one metal3 column
    set diode [lindex $units 2]
    tap $diode 0 5.6 9.6
    via2_at -0.655 5.7 -0.375 9.5
    via2_at -0.5 18.06 0.1 18.34
    rect m3 -0.72 -0.33 0.2 18.43

    # outputs of the load to the drains of the inn units
    foreach x1 {-5.2 4.5} {
        set x2 [expr {$x1 + 0.4}]
        via2_at $x1 5.35 $x2 7.55
        via2_at $x1 0.95 $x2 1.75
    }
    pin out m3 -5.23 0.92 -4.77 7.58
    rect m3 4.47 0.92 4.93 7.58

    # off switch of the mirror and the reference switch
    set switch_y 20.6
    set mirror_off [mos mirror_off $pf8 -2.0 $switch_y 0.42 0.15 1]
    set ref_switch [mos ref_switch $pf8 2.0 $switch_y 1 0.15 1]
    foreach dev [list $mirror_off $ref_switch] {
        set ring [expr {[dict get $dev x] + [dict get $dev ring_x]}]
        rect m1 [sx $dev 1] [expr {$switch_y - 0.1}] $ring [expr {$switch_y + 0.1}]
        rect m1 [expr {$ring - 0.115}] $switch_y [expr {$ring + 0.115}] 22.4
        ring_tap $dev 1 22.35 22.65
    }
    rect m2 -7.6 22.3 3.0 22.7
    via2_at -7.54 22.36 -7.26 22.64
    via2_at -7.54 12.1 -7.26 16.2
    rect m3 -7.6 12.05 -7.2 22.7
    pad_fill $mirror_off -1
    pad_fill $ref_switch 1
    tap $mirror_off 0 20.47 20.73
    rect m2 [expr {[sx $mirror_off 0] - 0.13}] 18.0 [expr {[sx $mirror_off 0] + 0.13}] 20.78
    lassign [gate $mirror_off 1 0 0] x1 y1 x2 y2
    pin en m2 $west [expr {$y1 - 0.02}] $x2 [expr {$y2 + 0.02}]
    tap $ref_switch 0 20.2 21.0
    rect m2 [expr {[sx $ref_switch 0] - 0.13}] 20.75 [expr {$ref_top_x + 0.13}] 21.05
    lassign [gate $ref_switch -1 0 0] x1 y1 x2 y2
    rect m2 $x1 [expr {$y1 - 0.02}] 7.6 [expr {$y2 + 0.02}]
    via2_at 7.26 [expr {$y1 - 0.01}] 7.54 [expr {$y2 + 0.01}]
    pin en_b m3 7.2 [expr {$row - 0.75}] 7.6 [expr {$y2 + 0.04}]
}

# MIM unit, strap on the left, centred at (x, y). The top plate's metal4 spans
# x - 1.075 to x + 2.535 and the bottom plate's metal3 x - 2.93 to x + 2.93.
proc mim_unit {name x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 4 l 4
    select cell $name
    sideways
    lassign [box values] x1 y1 x2 y2
    shift [expr {[i $x] - ($x1 + $x2) / 2}] [expr {[i $y] - ($y1 + $y2) / 2}]
    select clear
}

# Common-centroid places of a cols x rows array for groups {name count ...}.
# Mirror pairs are filled from the centre outwards. An odd group takes the centre
# if there is one, two odd groups share the innermost free pair, and the group
# furthest behind its share takes each next pair, so every group spreads from
# the centre. Spare places go to "dummy", outermost.
proc centroid_plan {cols rows groups} {
    set pairs {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set index [expr {$r * $cols + $c}]
            set mirror [expr {($rows - 1 - $r) * $cols + ($cols - 1 - $c)}]
            if {$index > $mirror} continue
            set u [expr {2 * $c - $cols + 1}]
            set v [expr {2 * $r - $rows + 1}]
            lappend pairs [list [expr {$u * $u + $v * $v}] $index $mirror]
        }
    }
    set pairs [lsort -integer -index 0 [lsort -integer -index 1 $pairs]]

    set total 0
    foreach {name count} $groups { incr total $count }
    set spare [expr {$cols * $rows - $total}]
    if {$spare > 0} { lappend groups dummy $spare }
    set left [dict create {*}$groups]
    set plan [dict create]

    if {[llength $pairs] && [lindex $pairs 0 1] == [lindex $pairs 0 2]} {
        set centre [lindex $pairs 0 1]
        set pairs [lrange $pairs 1 end]
        foreach {name count} [lsort -integer -stride 2 -index 1 $groups] {
            if {$count % 2} {
                dict set plan $centre $name
                dict incr left $name -1
                break
            }
        }
    }

    set odd {}
    dict for {name count} $left { if {$count % 2} { lappend odd $name } }
    foreach {first second} $odd {
        set pair [lindex $pairs 0]
        set pairs [lrange $pairs 1 end]
        dict set plan [lindex $pair 1] $first
        dict set plan [lindex $pair 2] $second
        dict incr left $first -1
        dict incr left $second -1
    }

    if {[dict exists $left dummy]} {
        for {set k 0} {$k < [dict get $left dummy] / 2} {incr k} {
            set pair [lindex $pairs end]
            set pairs [lrange $pairs 0 end-1]
            dict set plan [lindex $pair 1] dummy
            dict set plan [lindex $pair 2] dummy
        }
        dict unset left dummy
    }

    set share [dict map {name count} $left { expr {max($count / 2, 1)} }]
    set taken [dict map {name count} $left { expr 0 }]
    foreach pair $pairs {
        set best ""
        dict for {name count} $left {
            if {$count < 2} continue
            set lag [expr {double([dict get $taken $name]) / [dict get $share $name]}]
            if {$best eq "" || $lag < $best_lag} { set best $name; set best_lag $lag }
        }
        dict set plan [lindex $pair 1] $best
        dict set plan [lindex $pair 2] $best
        dict incr left $best -2
        dict incr taken $best
    }
    return $plan
}

proc injector_caps {} {
    set units_a 2
    set units_t 12
    set units_b1 12
    set units_b2 6
    set fingers_n 16

    # top plate and bottom plate of each group
    set plates {a {tone a} t {t din} b1 {tone n} b2 {m din}}
    set total [expr {$units_a + $units_t + $units_b1 + $units_b2}]
    # squarest array with no spare place, with rows on the short side because
    # each row adds a track to every column
    set rows [expr {int(floor(sqrt($total)))}]
    while {$total % $rows} { incr rows -1 }
    set cols [expr {$total / $rows}]
    set plan [centroid_plan $cols $rows [list a $units_a t $units_t b1 $units_b1 b2 $units_b2]]

    # Every unit has its own track beside its column, metal4 from the top plate
    # up to the top buses and metal3 from the bottom plate down to the bottom
    # buses. Tone stays above the array and din below it, and a vss shield runs
    # between neighbouring tracks, because bare tracks 0.4 um apart coupled
    # 7 fF from tone to m and 4 fF from a to din.
    set track 1.4
    set group [expr {$rows * $track + 0.1}]
    set pitch_x [expr {5.86 + 2 * $group + 0.6}]
    set pitch_y 5.6
    set x0 [expr {-($cols - 1) / 2.0 * $pitch_x}]
    set y0 [expr {-($rows - 1) / 2.0 * $pitch_y}]
    set west [expr {$x0 - $pitch_x}]
    set east [expr {$x0 + $cols * $pitch_x}]
    set y_low [expr {$y0 - $pitch_y}]
    set y_high [expr {$y0 + $rows * $pitch_y}]

    # buses with vss shields between them, since bare neighbours coupled 8 fF
    # from tone to t and 10 fF from n to din
    set bus(tone) [expr {$y_high + 6.0}]
    set bus(m) [expr {$bus(tone) + 3.6}]
    set bus(t) [expr {$bus(m) + 1.8}]
    foreach net {tone m t} {
        pin $net m3 [expr {$west - 0.4}] [expr {$bus($net) - 0.4}] [expr {$east + 0.4}] [expr {$bus($net) + 0.4}]
    }
    foreach net {din n a} k {0 1 2} {
        set bus($net) [expr {$y_low - 3.2 - $k * 1.8}]
        pin $net m4 [expr {$west - 0.4}] [expr {$bus($net) - 0.4}] [expr {$east + 0.4}] [expr {$bus($net) + 0.4}]
    }
    foreach y [list [expr {$bus(tone) + 2.7}] [expr {$bus(m) + 0.9}]] {
        rect m3 [expr {$west - 2.91}] [expr {$y - 0.2}] [expr {$east + 0.4}] [expr {$y + 0.2}]
        rect via3 [expr {$west - 2.83}] [expr {$y - 0.16}] [expr {$west - 2.51}] [expr {$y + 0.16}]
    }
    rect m4 [expr {$west - 2.91}] $y_high [expr {$west - 2.43}] [expr {$bus(m) + 1.1}]
    foreach y [list [expr {$bus(din) - 0.9}] [expr {$bus(n) - 0.9}]] {
        rect m4 [expr {$west - 2.91}] [expr {$y - 0.2}] [expr {$east + 0.4}] [expr {$y + 0.2}]
    }

    # The m tracks pass under the tone bus on metal1, below a vss plate on
    # metal2. Every fF from tone to m reaches din through C_B2 while the shunt
    # switch holds m, and moves reading A by about 4%.
    rect m2 [expr {$west - 2.91}] [expr {$bus(tone) - 1.2}] [expr {$east + 0.4}] [expr {$bus(tone) + 1.2}]
    rect m3 [expr {$west - 2.91}] [expr {$bus(tone) - 0.4}] [expr {$west - 2.43}] [expr {$bus(tone) + 0.4}]
    rect via2 [expr {$west - 2.81}] [expr {$bus(tone) - 0.3}] [expr {$west - 2.53}] [expr {$bus(tone) + 0.3}]
    rect via3 [expr {$west - 2.83}] [expr {$bus(tone) - 0.3}] [expr {$west - 2.51}] [expr {$bus(tone) + 0.3}]
    set bus(vss) $y_high

    # array and dummy ring
    for {set r -1} {$r <= $rows} {incr r} {
        for {set c -1} {$c <= $cols} {incr c} {
            set x [expr {$x0 + $c * $pitch_x}]
            set y [expr {$y0 + $r * $pitch_y}]
            mim_unit cap_${c}_${r} $x $y
            set inside [expr {$r >= 0 && $r < $rows && $c >= 0 && $c < $cols}]
            set name dummy
            if {$inside} { set name [dict get $plan [expr {$r * $cols + $c}]] }
            if {$name eq "dummy"} {
                rect m4 [expr {$x - 2.91}] [expr {$y - 1.8}] [expr {$x - 1.0}] [expr {$y + 1.8}]
            }
            if {!$inside} continue

            # a spare place inside the array reaches vss on its top track alone
            set top vss
            set bottom ""
            if {$name ne "dummy"} { lassign [dict get $plates $name] top bottom }
            set up [expr {$x + 3.53 + ($rows - 1 - $r) * $track}]
            set down [expr {$x - 3.53 - $r * $track}]
            rect m4 [expr {$x + 2.4}] [expr {$y - 0.2}] [expr {$up + 0.2}] [expr {$y + 0.2}]
            if {$top eq "m"} {
                set below [expr {$bus(tone) - 1.8}]
                set above [expr {$bus(tone) + 1.8}]
                rect m4 [expr {$up - 0.2}] [expr {$y - 0.2}] [expr {$up + 0.2}] [expr {$below + 0.2}]
                rect m4 [expr {$up - 0.2}] [expr {$above - 0.2}] [expr {$up + 0.2}] [expr {$bus(m) + 0.3}]
                rect m1 [expr {$up - 0.2}] [expr {$below - 0.3}] [expr {$up + 0.2}] [expr {$above + 0.3}]
                foreach y1 [list $below $above] {
                    rect m3 [expr {$up - 0.2}] [expr {$y1 - 0.35}] [expr {$up + 0.2}] [expr {$y1 + 0.35}]
                    rect m2 [expr {$up - 0.2}] [expr {$y1 - 0.3}] [expr {$up + 0.2}] [expr {$y1 + 0.3}]
                    rect via3 [expr {$up - 0.16}] [expr {$y1 - 0.16}] [expr {$up + 0.16}] [expr {$y1 + 0.16}]
                    rect via2 [expr {$up - 0.14}] [expr {$y1 - 0.14}] [expr {$up + 0.14}] [expr {$y1 + 0.14}]
                    rect via1 [expr {$up - 0.13}] [expr {$y1 - 0.13}] [expr {$up + 0.13}] [expr {$y1 + 0.13}]
                }
            } else {
                rect m4 [expr {$up - 0.2}] [expr {$y - 0.2}] [expr {$up + 0.2}] [expr {$bus($top) + 0.3}]
            }
            rect via3 [expr {$up - 0.16}] [expr {$bus($top) - 0.16}] [expr {$up + 0.16}] [expr {$bus($top) + 0.16}]
            if {$bottom eq ""} continue
            rect m3 [expr {$down - 0.2}] [expr {$y - 0.2}] [expr {$x - 2.8}] [expr {$y + 0.2}]
            rect m3 [expr {$down - 0.2}] [expr {$bus($bottom) - 0.3}] [expr {$down + 0.2}] [expr {$y + 0.2}]
            rect via3 [expr {$down - 0.16}] [expr {$bus($bottom) - 0.16}] [expr {$down + 0.16}] [expr {$bus($bottom) + 0.16}]
        }
    }

    # dummy plates joined to vss, metal3 along the top row, metal4 along the
    # bottom row and up both outer columns
    for {set c -1} {$c < $cols} {incr c} {
        set x [expr {$x0 + $c * $pitch_x}]
        rect m3 [expr {$x + 2.8}] [expr {$y_high - 1.0}] [expr {$x + $pitch_x - 2.8}] [expr {$y_high + 1.0}]
        rect m4 [expr {$x + 2.4}] [expr {$y_low - 1.0}] [expr {$x + $pitch_x - 2.8}] [expr {$y_low + 1.0}]
    }
    foreach x [list $west $east] {
        rect m4 [expr {$x - 2.91}] [expr {$y_low - 2.14}] [expr {$x - 2.43}] [expr {$y_high + 2.14}]
    }
    box values [i [expr {$west - 2.91}]] [i -1] [i [expr {$west - 2.43}]] [i 1]
    label vss c m4

    # track shields, each tied to the dummy row it crosses
    set shield_top [expr {$bus(t) + 0.4}]
    set shield_bottom [expr {$bus(a) - 0.4}]
    for {set c 0} {$c < $cols} {incr c} {
        set x [expr {$x0 + $c * $pitch_x}]
        for {set k 0} {$k < $rows} {incr k} {
            set up [expr {$x + 4.23 + $k * $track}]
            set down [expr {$x - 4.23 - $k * $track}]
            if {$k == $rows - 1} {
                rect m4 [expr {$up - 0.2}] [expr {$y_low - 1.0}] [expr {$up + 0.2}] $shield_top
                rect m3 [expr {$down - 0.2}] $shield_bottom [expr {$down + 0.2}] [expr {$y_high + 1.0}]
                continue
            }
            set y [expr {$y0 + ($rows - 2 - $k) * $pitch_y}]
            rect m4 [expr {$up - 0.2}] [expr {$y + 0.5}] [expr {$up + 0.2}] $shield_top
            rect via3 [expr {$up - 0.16}] [expr {$y_high - 0.16}] [expr {$up + 0.16}] [expr {$y_high + 0.16}]
            set y [expr {$y0 + ($k + 1) * $pitch_y}]
            rect m3 [expr {$down - 0.2}] $shield_bottom [expr {$down + 0.2}] [expr {$y - 0.5}]
            rect via3 [expr {$down - 0.16}] [expr {$y_low - 0.16}] [expr {$down + 0.16}] [expr {$y_low + 0.16}]
        }
    }

    # vss between the rows on metal4, from the last shield of the column to the
    # west, so that no top plate sees its neighbour above or below
    for {set c 0} {$c < $cols} {incr c} {
        set x [expr {$x0 + $c * $pitch_x}]
        set x1 [expr {$x - $pitch_x + 4.03 + ($rows - 1) * $track}]
        if {$c == 0} { set x1 [expr {$west - 2.91}] }
        for {set r -1} {$r < $rows} {incr r} {
            set y [expr {$y0 + $r * $pitch_y + $pitch_y / 2.0}]
            rect m4 $x1 [expr {$y - 0.2}] [expr {$x + 2.93}] [expr {$y + 0.2}]
        }
    }

    # C_N under the bottom buses, one device of 16 fingers with gate bars above
    # and below and a source-drain bar across the middle. Neighbouring fingers
    # share their diffusion, which halves the junction on n against 16 single
    # cells, because that junction drifts with the corner and moves the divider.
    # The generator's finger pitch is 1.29 um and its outer stripes end 0.79 um
    # from a finger's centre.
    set ring_west [expr {$west - 2.67}]
    set ring_north [expr {$bus(a) - 2.0}]
    set n_x [expr {$ring_west + 1.0}]
    set first_x [expr {$n_x + 1.935}]
    set last_x [expr {$first_x + ($fingers_n - 1) * 1.29}]
    set vdd_x [expr {$last_x + 1.935}]
    set top_y [expr {$ring_north - 5.0}]
    set bottom_y $top_y
    set ring_width [expr {$vdd_x + 1.0 - $ring_west}]
    ring [expr {$ring_west + $ring_width / 2.0}] [expr {$ring_north - 5.0}] $ring_width 10.0

    device shunt sky130_fd_pr__nfet_01v8 [expr {($first_x + $last_x) / 2.0}] $top_y w 6.9 l 1 nf $fingers_n guard 0
    set y $top_y
    rect m1 [expr {$n_x - 0.2}] [expr {$y - 0.3}] [expr {$last_x + 0.76}] [expr {$y + 0.3}]
    rect via1 [expr {$n_x - 0.13}] [expr {$y - 0.13}] [expr {$n_x + 0.13}] [expr {$y + 0.13}]
    foreach side {-1 1} {
        set y1 [expr {$y + $side * 3.61}]
        set y2 [expr {$y + $side * 3.84}]
        rect m1 [expr {$first_x - 0.48}] [expr {min($y1, $y2)}] [expr {$vdd_x + 0.2}] [expr {max($y1, $y2)}]
        set y1 [expr {$y + $side * 3.595}]
        set y2 [expr {$y + $side * 3.855}]
        rect m1 [expr {$vdd_x - 0.2}] [expr {min($y1, $y2) - 0.03}] [expr {$vdd_x + 0.2}] [expr {max($y1, $y2) + 0.03}]
        rect via1 [expr {$vdd_x - 0.13}] [expr {min($y1, $y2)}] [expr {$vdd_x + 0.13}] [expr {max($y1, $y2)}]
    }
    pin vdd m2 [expr {$vdd_x - 0.2}] [expr {$bottom_y - 4.05}] [expr {$vdd_x + 0.2}] [expr {$top_y + 4.05}]

    # n up to its bus
    rect m2 [expr {$n_x - 0.2}] [expr {$bottom_y - 0.3}] [expr {$n_x + 0.2}] [expr {$bus(n) + 0.3}]
    via2_at [expr {$n_x - 0.14}] [expr {$bus(n) - 0.14}] [expr {$n_x + 0.14}] [expr {$bus(n) + 0.14}]
    rect m3 [expr {$n_x - 0.3}] [expr {$bus(n) - 0.3}] [expr {$n_x + 0.3}] [expr {$bus(n) + 0.3}]
    rect via3 [expr {$n_x - 0.16}] [expr {$bus(n) - 0.16}] [expr {$n_x + 0.16}] [expr {$bus(n) + 0.16}]
    rect m4 [expr {$n_x - 0.4}] [expr {$bus(n) - 0.4}] [expr {$west - 0.4}] [expr {$bus(n) + 0.4}]

    # vss down the west dummy column to the ring
    set y [expr {$ring_north - 2.0}]
    rect m4 [expr {$west - 2.91}] [expr {$y - 0.5}] [expr {$west - 2.43}] $y_low
    foreach layer {m3 m2 m1} {
        rect $layer [expr {$west - 2.91}] [expr {$y - 0.5}] [expr {$west - 2.43}] [expr {$y + 0.5}]
    }
    rect via3 [expr {$ring_west - 0.16}] [expr {$y - 0.4}] [expr {$ring_west + 0.16}] [expr {$y + 0.4}]
    rect via2 [expr {$ring_west - 0.14}] [expr {$y - 0.4}] [expr {$ring_west + 0.14}] [expr {$y + 0.4}]
    rect via1 [expr {$ring_west - 0.13}] [expr {$y - 0.4}] [expr {$ring_west + 0.13}] [expr {$y + 0.4}]
}
# via stack at (x, y) from metal "from" up to metal "to", with a pad on each
proc stack {x y from to} {
    set pads {0 0.2 0.25 0.25 0.3}
    set cuts {0 0 0.13 0.14 0.16}
    for {set level $from} {$level <= $to} {incr level} {
        set half [lindex $pads $level]
        rect m$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        if {$level < $to} {
            set half [lindex $cuts [expr {$level + 1}]]
            set cut [lindex {- via1 via2 via3} $level]
            rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
}

# Resistor from the kit's generator at its schematic width, centred at (x, y).
# The generators hold each width to its own fixed value, so the width limits
# are opened to the width asked for.
proc resistor {name x y w l nx} {
    set model sky130_fd_pr__res_high_po_0p35
    if {$w >= 0.69} { set model sky130_fd_pr__res_high_po_0p69 }
    device $name $model $x $y w $w l $l nx $nx wmin 0.35 wmax $w guard 1 viagl 100 viagr 100
}

# centre of a resistor's end pad, segment k of nx, end -1 (bottom) or 1 (top)
proc res_end {x y w l nx k end} {
    set pitch [expr {$w + 0.48}]
    set height [expr {$l + 5.71}]
    return [list [expr {$x + ($k - ($nx - 1) / 2.0) * $pitch}] [expr {$y + $end * ($height / 2.0 - 1.8575)}]]
}

proc envelope_detector {} {
    set nf8 sky130_fd_pr__nfet_01v8
    set pf8 sky130_fd_pr__pfet_01v8

    # follower and replica halves, R R R R F F R R R R
    set names {replica1 replica2 replica3 replica4 follow1 follow2 replica5 replica6 replica7 replica8}
    set halves {}
    foreach name $names {
        lappend halves [mos $name $nf8 [expr {-27 + 6 * [llength $halves]}] 0 10 0.5 1]
    }
    foreach dev $halves name $names {
        tap $dev 0 -4.3 -0.7
        tap $dev 1 0.7 4.3
        set x [sx $dev 1]
        via2_at [expr {$x - 0.14}] 0.8 [expr {$x + 0.14}] 4.2
        rect m3 [expr {$x - 0.2}] 0.77 [expr {$x + 0.2}] 8.0
        set x [sx $dev 0]
        via2_at [expr {$x - 0.14}] -4.2 [expr {$x + 0.14}] -0.8
        rect m3 [expr {$x - 0.2}] -13.93 [expr {$x + 0.2}] -0.77
        if {[string match follow* $name]} {
            gate $dev 1 0 0
            stack $x -7.0 3 4
        } else {
            gate $dev -1 0 0
            via2_at [expr {$x - 0.14}] -7.14 [expr {$x + 0.14}] -6.86
        }
    }
    pin vdd m3 -27.6 7.4 42.02 8.0
    rect m2 -3.23 5.14 3.23 5.44
    rect m2 -27.23 -5.44 27.23 -5.14

    # sense on metal4 and senseref on metal2 between the rows
    rect m4 -4.3 -7.3 2.905 -6.7
    rect m2 -27.6 -7.25 26.8 -6.75

    # Sinks sit 1.75 um right of their halves, so that each sink's drain
    # is straight under its half's source.
    set sinks {}
    foreach name {sinkref1 sinkref2 sinkref3 sinkref4 sink1 sink2 sinkref5 sinkref6 sinkref7 sinkref8} {
        lappend sinks [mos $name $nf8 [expr {-25.25 + 6 * [llength $sinks]}] -15 12 4 1]
    }
    set diode [mos sinkdiode $nf8 34.75 -15 12 4 1]
    foreach dev $sinks {
        tap $dev 0 -14.0 -9.5
        set x [sx $dev 0]
        via2_at [expr {$x - 0.14}] -13.9 [expr {$x + 0.14}] -9.6
    }

    # sink gates on a bus below the row, sources and rings down to the vss rail
    foreach dev [concat $sinks [list $diode]] {
        set x [dict get $dev x]
        gate $dev -1 0 0
        rect m1 [expr {$x + 2.03}] -21.0 [expr {$x + 2.83}] -9.0
        foreach side {-1 1} {
            set ring [expr {$x + $side * [dict get $dev ring_x]}]
            rect m1 [expr {$ring - 0.115}] -23.4 [expr {$ring + 0.115}] -21.7
            rect m1 [expr {$ring - 0.16}] -23.4 [expr {$ring + 0.16}] -22.9
            rect via1 [expr {$ring - 0.13}] -23.28 [expr {$ring + 0.13}] -23.02
        }
    }
    rect m2 -27.25 -21.44 39.1 -21.14
    pin vss m2 -28.2 -23.4 37.7 -22.9
    tap $diode 0 -20.5 -17.0
    set x [sx $diode 0]
    rect m2 [expr {$x - 0.13}] -21.3 [expr {$x + 0.13}] -16.95

    # sink reference, four segments with both ends at the bottom
    set sink_x 40.3
    set sink_y -7.75
    set sink_l 24.5
    resistor rsink $sink_x $sink_y 0.5 $sink_l 4
    foreach {a b end} {0 1 1 1 2 -1 2 3 1} {
        lassign [res_end $sink_x $sink_y 0.5 $sink_l 4 $a $end] x1 y
        lassign [res_end $sink_x $sink_y 0.5 $sink_l 4 $b $end] x2 y
        rect m1 [expr {$x1 - 0.2}] [expr {$y - 1.0}] [expr {$x2 + 0.2}] [expr {$y + 1.0}]
    }
    lassign [res_end $sink_x $sink_y 0.5 $sink_l 4 0 -1] x y
    rect via1 [expr {$x - 0.13}] -21.42 [expr {$x + 0.13}] -21.16
    lassign [res_end $sink_x $sink_y 0.5 $sink_l 4 3 -1] x y
    stack $x $y 1 3
    rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] 8.0

    # hold caps below the sinks, top plates on metal4 from above
    device hold sky130_fd_pr__cap_mim_m3_1 -10 -32 w 15 l 15
    device holdref sky130_fd_pr__cap_mim_m3_1 14 -32 w 15 l 15
    foreach x {-10 14} {
        rect m3 [expr {$x - 0.25}] -24.4 [expr {$x + 0.25}] -22.9
        rect via2 [expr {$x - 0.14}] -23.29 [expr {$x + 0.14}] -23.01
    }
    rect m4 -4.3 -25.0 -3.7 -6.7
    stack 12 -7.0 2 4
    rect m4 11.7 -25.0 12.3 -7.0

    # output resistors
    resistor rout -22 -34 1 15 1
    resistor routref 2 -34 1 15 1
    stack -22 -25.5 1 4
    rect m4 -22.3 -25.8 -17.5 -25.2
    stack 2 -25.5 1 4
    rect m4 1.7 -25.8 6.5 -25.2
    pin det m1 -22.45 -43.55 -21.55 -41.45
    pin detref m1 1.55 -43.55 2.45 -41.45

    # preamp above the followers, drains in the lower half
    set pre [mos pre $nf8 0 16 10 0.15 6]
    dict set pre pitch 0.48
    dict set pre lift 0.16
    dict set pre ring_x 2.01
    foreach k {1 3 5} { tap $pre $k 11.7 15.3 }
    foreach k {0 2 4 6} { tap $pre $k 16.7 20.3 }
    rect m2 -1.09 11.65 1.09 15.35
    rect m2 -2.14 16.65 2.14 20.35
    foreach side {-1 1} { ring_tap $pre $side 16.7 20.3 }
    lassign [gate $pre -1 0 4] x1 y1 x2 y2
    rect m2 -2.9 [expr {$y1 - 0.02}] $x1 [expr {$y2 + 0.02}]
    lassign [gate $pre 1 1 5] x1 y1 x2 y2
    rect m2 -2.9 [expr {$y1 - 0.02}] $x1 [expr {$y2 + 0.02}]
    pin din m2 -2.9 10.56 -2.5 25.3

    # pout down to the follower gates and east to the filter
    rect m2 -1.09 11.75 5.56 12.35
    rect m2 2.5 5.14 2.9 12.35

    # Replica filter folded beside the preamp to keep pout short, since each
    # um of pout wiring loads the preamp at 2.45 GHz.
    set filter_y 20.5475
    resistor rfilter 6 $filter_y 1 15 2
    lassign [res_end 6 $filter_y 1 15 2 0 1] x1 y
    lassign [res_end 6 $filter_y 1 15 2 1 1] x2 y
    rect m1 [expr {$x1 - 0.45}] [expr {$y - 1.0}] [expr {$x2 + 0.45}] [expr {$y + 1.0}]
    rect via1 5.13 11.92 5.39 12.18
    stack 6.74 12.05 1 4
    rect m2 6.54 -5.44 6.94 12.05
    device cfilter sky130_fd_pr__cap_mim_m3_1 13 14 w 5 l 5
    rect m4 6.44 11.75 10.5 12.35

    # preamp load, pout on metal3 over the din column
    resistor rload -6.5 18.34 2 8 1
    via2_at -0.9 13.2 -0.2 13.48
    rect m3 -6.7 13.04 -0.17 13.64
    stack -6.5 13.34 1 3

    # enable header
    set head [mos head $pf8 -12 20 20 0.15 1]
    tap $head 0 10.5 18.5
    tap $head 1 21.5 29.5
    foreach side {-1 1} { ring_tap $head $side 10.5 18.5 }
    rect m2 -12.92 10.45 -11.08 18.55
    rect m2 -12.92 10.5 -9.95 11.3
    stack -10.2 10.9 2 3
    rect m3 -10.4 7.4 -10.0 10.9
    pad_fill $head 1
    set x [sx $head 1]
    rect m2 [expr {$x - 0.13}] 23.04 -6.2 23.64
    rect via1 -6.63 23.21 -6.37 23.47
    lassign [gate $head -1 0 0] x1 y1 x2 y2
    pin en_b m2 -21.1 [expr {$y1 - 0.02}] $x2 [expr {$y2 + 0.02}]

    # enable charge return into din
    device comp sky130_fd_pr__cap_mim_m3_1 -20 25 w 2.2 l 2.2
    stack -20.8 [expr {($y1 + $y2) / 2.0}] 2 4
    rect m4 -21.1 [expr {($y1 + $y2) / 2.0}] -20.5 24.4

    # din bias from vdb, din on metal3 over the header
    resistor rbias -33 -6 1 60 1
    stack -33 25.0 1 3
    via2_at -2.84 24.86 -2.56 25.14
    rect m3 -33.25 24.7 -2.5 25.3
    pin vdb m1 -33.45 -38.05 -32.55 -35.95

    # vss from the preamp and filter cap down a metal4 spine
    via2_at -1.5 18.36 1.5 18.64
    rect m3 -24.3 18.25 13.25 18.75
    rect m3 12.75 16.6 13.25 18.75
    stack -24 18.5 3 4
    rect m4 -24.3 -23.15 -23.7 18.5
    stack -24 -23.15 2 4

    # en is a port of the leaf that nothing inside uses
    pin en m2 -18.9 13.0 -18.3 13.6
}

# Leaves, each written to build/layout/LEAF.gds
# A new leaf is a proc of its own name above, drawn with the same helpers, and
# an entry here and in LEAVES of the Makefile.
foreach leaf {rf_pair bias_ota injector_caps envelope_detector} {
    cellname create $leaf
    load $leaf
    $leaf
    select top cell
    gds write $out/$leaf.gds
}
quit -noprompt
