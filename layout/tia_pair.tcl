# DEVICE SIZES
set lmos 0.13
set wf 5.0                   ;# finger width of every transistor (w = 10u, ng = 2)
set unit_nf 10               ;# M1A, M1B, M6A, M6B are drawn as interleaved units
set units 3                  ;# units per half, so nf = 30 for each
set dummy_nf 2
set m2_nf 24
set m3_nf 4
set m4_nf 32
set m5_nf 18
set rd_w 4.0;  set rd_l 5.75
set rf_w 4.0;  set rf_l 8.26
set r3_w 6.0;  set r3_l 4.0
set r5_w 9.0;  set r5_l 4.0
set rb_w 0.5;  set rb_l 20.0
set cc_w 40.0
set c3_w 12.7
set c5_w 25.5
set cd_w 16.3

# SPACINGS
set axis 0.5                 ;# half gap between the two halves
set gap 0.6                  ;# ring to ring within a row
set well_gap 1.5             ;# NMOS ring to PMOS ring
set row_gap 1.7
set trunk 0.6                ;# signal wire width on Metal4
set supply_width 4.6         ;# Metal4 supply wires, about 1 um per mA
set out_width 2.0            ;# out carries the 2.3 mA of RD
set via_cover 40             ;# percent of each strip under Metal2

# HELPERS
proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# u is the distance from the axis, mirrored onto the current side
proc urect {layer u1 y1 u2 y2} {
    global side
    rect $layer [expr {$side * $u1}] $y1 [expr {$side * $u2}] $y2
}

proc mos_width {nf} { return [expr {0.51 * $nf + 1.32}] }
proc res_width {w} { return [expr {$w + 0.36}] }
proc res_height {l} { return [expr {$l + 1.22}] }

# MOS with guard ring, gates joined, centred at uc
# Metal2 covers the lower part of the source strips and the upper part of the drain
# strips only, to keep drain to source coupling low; order flips this, dummy drops the drains
proc mos {name type nf uc y {order normal}} {
    global wf lmos side via_cover
    set half [expr {(0.51 * $nf + 1.02) / 2.0}]
    set x0 [snap [expr {$side * $uc - $half}]]
    box values $x0 $y $x0 $y
    switch $order {
        normal  { set source +$via_cover; set drain -$via_cover }
        flipped { set source -$via_cover; set drain +$via_cover }
        dummy   { set source +$via_cover; set drain +$via_cover }
    }
    magic::gencell sg13g2::$type $name w $wf l $lmos nf $nf guard 1 conn_gates 1 \
        viasrc $source viadrn $drain
}

proc res {name type w l uc y} {
    global side
    set half [expr {$w / 2.0}]
    set x0 [snap [expr {$side * $uc - $half}]]
    box values $x0 $y $x0 $y
    magic::gencell sg13g2::$type $name w $w l $l bar 0 guard 0
}

proc cap {name w uc y} {
    global side
    set half [expr {($w + 1.2) / 2.0}]
    set x0 [snap [expr {$side * $uc - $half}]]
    box values $x0 $y $x0 $y
    magic::gencell sg13g2::cap_cmim $name w $w l $w wmax $w lmax $w
}

# band heights inside a transistor row
proc band {which y} {
    global wf
    switch $which {
        bottom { return [list [expr {$y + 0.12}] [expr {$y + 0.62}]] }
        source { return [list [expr {$y + 1.2}] [expr {$y + 0.42 * $wf}]] }
        drain  { return [list [expr {$y + 0.72 * $wf}] [expr {$y + $wf}]] }
        top    { return [list [expr {$y + $wf + 0.56}] [expr {$y + $wf + 1.06}]] }
    }
}

proc strap {which y u1 u2} {
    lassign [band $which $y] y1 y2
    urect metal3 $u1 $y1 $u2 $y2
}

# Via2 from the drain (parity 0) or source (parity 1) strips into a band
proc strip_vias {u0 nf parity which y} {
    lassign [band $which $y] y1 y2
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set us [expr {$u0 + 0.41 + 0.51 * $k}]
        urect via2 $us [expr {$y1 + 0.1}] [expr {$us + 0.2}] [expr {$y2 - 0.1}]
    }
}

proc gate_vias {u0 nf which y} {
    global wf
    if {$which eq "bottom"} {
        set yb [expr {$y + 0.27}]
    } else {
        set yb [expr {$y + $wf + 0.71}]
    }
    urect via2 [expr {$u0 + 0.6}] $yb [expr {$u0 + 0.42 + 0.51 * $nf}] [expr {$yb + 0.2}]
}

# Metal1 across the gap between two rings, tied down to the source band
proc ring_bridge {ua ub y {tie 1}} {
    lassign [band source $y] y1 y2
    urect metal1 [expr {$ua - 0.15}] $y1 [expr {$ub + 0.15}] $y2
    if {$tie} {
        set uc [expr {($ua + $ub) / 2.0}]
        urect metal2 [expr {$uc - 0.15}] $y1 [expr {$uc + 0.15}] $y2
        urect via1 [expr {$uc - 0.15}] [expr {$y1 + 0.1}] [expr {$uc + 0.15}] [expr {$y2 - 0.1}]
        urect via2 [expr {$uc - 0.15}] [expr {$y1 + 0.1}] [expr {$uc + 0.15}] [expr {$y2 - 0.1}]
    }
}

proc wire {u y1 y2 {width 0}} {
    global trunk
    if {$width == 0} { set width $trunk }
    urect metal4 [expr {$u - $width / 2.0}] $y1 [expr {$u + $width / 2.0}] $y2
}

# Via3 from a Metal3 band or line onto a Metal4 wire at u
proc drop {u y1 y2 {width 0.4}} {
    urect via3 [expr {$u - $width / 2.0}] $y1 [expr {$u + $width / 2.0}] $y2
}

# Via2 and Via3 on a resistor head, with a Metal3 pad
proc head_stack {u yh {up 1}} {
    urect metal2 [expr {$u - 0.3}] [expr {$yh - 0.05}] [expr {$u + 0.3}] [expr {$yh + 0.42}]
    urect metal3 [expr {$u - 0.3}] [expr {$yh - 0.1}] [expr {$u + 0.3}] [expr {$yh + 0.5}]
    urect via2 [expr {$u - 0.15}] [expr {$yh + 0.085}] [expr {$u + 0.15}] [expr {$yh + 0.285}]
    if {$up} {
        urect via3 [expr {$u - 0.15}] [expr {$yh + 0.085}] [expr {$u + 0.15}] [expr {$yh + 0.285}]
    }
}

# wide Via2 and Via3 across a resistor head, for its DC current
proc head_bar {u yh half up} {
    urect metal3 [expr {$u - $half - 0.1}] [expr {$yh - 0.1}] [expr {$u + $half + 0.1}] [expr {$yh + 0.5}]
    urect via2 [expr {$u - $half}] [expr {$yh + 0.085}] [expr {$u + $half}] [expr {$yh + 0.285}]
    urect via3 [expr {$u - $up}] [expr {$yh + 0.085}] [expr {$u + $up}] [expr {$yh + 0.285}]
}

# Metal4 piece on a band, stacked up to a Metal5 plate above it
proc feed {u1 u2 which y} {
    lassign [band $which $y] y1 y2
    urect metal4 $u1 $y1 $u2 $y2
    urect via3 [expr {$u1 + 0.2}] [expr {$y1 + 0.1}] [expr {$u2 - 0.2}] [expr {$y2 - 0.1}]
    urect via4 [expr {$u1 + 0.2}] [expr {$y1 + 0.1}] [expr {$u2 - 0.2}] [expr {$y2 - 0.1}]
}

# resistor heads: bottom and top Metal2 bars start at these heights
proc head_bottom {y} { return [expr {$y + 0.005}] }
proc head_top {y l} { return [expr {$y + $l + 0.485}] }

# Metal4 to Metal3 jog at height yj
proc jog {u1 u2 yj} {
    urect metal3 [expr {min($u1, $u2) - 0.3}] $yj [expr {max($u1, $u2) + 0.3}] [expr {$yj + 0.6}]
    drop $u1 [expr {$yj + 0.1}] [expr {$yj + 0.5}]
    drop $u2 [expr {$yj + 0.1}] [expr {$yj + 0.5}]
}

# bottom plate reached from Metal4 below the capacitor
proc bottom_exit {u yc} {
    urect metal5 [expr {$u - 0.75}] [expr {$yc - 2.0}] [expr {$u + 0.75}] [expr {$yc + 0.3}]
    urect via4 [expr {$u - 0.2}] [expr {$yc - 1.8}] [expr {$u + 0.2}] [expr {$yc - 1.2}]
}

# top plate brought down on TopMetal1 to a Metal5 island
proc top_exit {u yc} {
    urect metal5 [expr {$u - 0.8}] [expr {$yc - 5.4}] [expr {$u + 0.8}] [expr {$yc - 2.6}]
    urect via4 [expr {$u - 0.2}] [expr {$yc - 5.2}] [expr {$u + 0.2}] [expr {$yc - 4.6}]
    urect via5 [expr {$u - 0.31}] [expr {$yc - 3.9}] [expr {$u + 0.31}] [expr {$yc - 3.28}]
    urect metal6 [expr {$u - 1.0}] [expr {$yc - 4.4}] [expr {$u + 1.0}] [expr {$yc + 2.0}]
}

proc port_label {name layer u y} {
    global side
    set x [snap [expr {$side * $u}]]
    box values [expr {$x - 0.1}] [snap [expr {$y - 0.1}]] [expr {$x + 0.1}] [snap [expr {$y + 0.1}]]
    label $name c $layer
    select area label
    port make
    select clear
}

# FLOORPLAN
# signal half at x < 0, replica half mirrored at x > 0
set y1 0.0
set y2 [expr {$y1 + $wf + 1.33 + $row_gap}]

# row 1: A and B units, dummy, M2, M3
set u $axis
set unit_u {}
for {set i 0} {$i < 2 * $units} {incr i} {
    lappend unit_u $u
    set u [expr {$u + [mos_width $unit_nf] + $gap}]
}
set core_end [expr {$u - $gap}]
set dummy_u $u
set u [expr {$u + [mos_width $dummy_nf] + $gap}]
set m2_u $u
set u [expr {$u + [mos_width $m2_nf] + $gap}]
set m3_u $u
set row1_end [expr {$u + [mos_width $m3_nf]}]

# row 2: M5 then M4, then RB and CD beside them
set m5_u $axis
set m4_u [expr {$m5_u + [mos_width $m5_nf] + $well_gap}]
set m4_end [expr {$m4_u + [mos_width $m4_nf]}]
set rb_u [expr {$m4_end + 0.31 + 1.6}]
set rb_end [expr {$rb_u + [res_width $rb_w]}]
# CD's bottom plate 0.8 um beyond RB's edge: 0.43 um from the input's 1.6 um wide Metal5 landing,
# where the kit asks 0.24 um beside a line wider than 0.39 um (Mn.e)
set cd_u [expr {$rb_end + 0.8}]
set cd_end [expr {$cd_u + $cd_w + 1.2}]

# wires on Metal4
set t_vss [expr {$axis + 2.3}]
set t_load [expr {$m5_u + 5.5}]
set t_invert [expr {$m5_u + 8.5}]
set t_out [expr {$m4_u + 3.2}]
set t_drive [expr {$m4_u + 11.5}]
set t_vdd4 [expr {$m4_u + 7.5}]
set t_iin [expr {$rb_u + [res_width $rb_w] / 2.0}]
set t_cdvss [expr {$cd_u + ($cd_w + 1.2) / 2.0}]
set t_peak [expr {$m2_u + [mos_width $m2_nf] / 2.0}]
set t_gate [expr {$row1_end + 0.5}]
set t_vdd3 [expr {$row1_end + 3.5}]

# row 3: resistors
set y3 [expr {max($y2 + [res_height $rb_l], $cd_w + 1.2 + $y2) + $row_gap}]
set r5_uc [expr {$axis + 0.5 + [res_width $r5_w] / 2.0}]
set rf_uc $t_out
set r3_uc [expr {$t_gate + 0.7}]
set rd_y [expr {$y3 + [res_height $rf_l] + 0.5}]
set row3_top [expr {$rd_y + [res_height $rd_l]}]

# supply rail, jogs and capacitors
set vdd_rail [list [expr {$row3_top + 0.8}] [expr {$row3_top + 10.8}]]
set jog_y [expr {[lindex $vdd_rail 1] + 0.8}]
set y4 [expr {$jog_y + 4 * 0.9 + 6.0}]
set cc_uc [expr {$axis + 0.5 + ($cc_w + 1.2) / 2.0}]
set c5_uc [expr {$cc_uc + ($cc_w + 1.2) / 2.0 + 2.0 + ($c5_w + 1.2) / 2.0}]
set c3_uc [expr {$c5_uc + ($c5_w + 1.2) / 2.0 + 2.0 + ($c3_w + 1.2) / 2.0}]
set c5_left [expr {$c5_uc - ($c5_w + 1.2) / 2.0}]
set c3_left [expr {$c3_uc - ($c3_w + 1.2) / 2.0}]
set c3_right [expr {$c3_uc + ($c3_w + 1.2) / 2.0}]
set rail_bottom [list [expr {$y1 - 11.0}] [expr {$y1 - 1.0}]]

cellname create tia_pair
load tia_pair

foreach side {-1 1} tag {sig ref} {
    if {$tag eq "sig"} {
        array set dev {m1a M1A m1b M1B m2 M2 m3 M3 m4 M4 m5 M5 rd RD1 rf RF1 r3 R3 r5 R5 rb RB1 cc CC1 c3 C3 c5 C5}
        set in iin; set fb fbin; set out out_sig
    } else {
        array set dev {m1a M6A m1b M6B m2 M7 m3 M8 m4 M9 m5 M10 rd RD2 rf RF2 r3 R8 r5 R10 rb RB2 cc CC2 c3 C8 c5 C10}
        set in iref; set fb fbref; set out out_ref
    }

    # ROW 1 DEVICES
    set i 0
    foreach u0 $unit_u {
        set half [expr {$i % 2 ? "$dev(m1b)" : "$dev(m1a)"}]
        mos ${half}_$i sg13_lv_nmos $unit_nf [expr {$u0 + [mos_width $unit_nf] / 2.0}] $y1
        strip_vias [expr {$u0 + 0.15}] $unit_nf 0 drain $y1
        strip_vias [expr {$u0 + 0.15}] $unit_nf 1 source $y1
        if {$i % 2} {
            gate_vias [expr {$u0 + 0.15}] $unit_nf bottom $y1
        } else {
            gate_vias [expr {$u0 + 0.15}] $unit_nf top $y1
        }
        incr i
    }
    set uc [expr {$dummy_u + [mos_width $dummy_nf] / 2.0}]
    mos DUM_$tag sg13_lv_nmos $dummy_nf $uc $y1 dummy
    strip_vias [expr {$dummy_u + 0.15}] $dummy_nf 0 source $y1
    strip_vias [expr {$dummy_u + 0.15}] $dummy_nf 1 source $y1
    gate_vias [expr {$dummy_u + 0.15}] $dummy_nf bottom $y1
    urect metal3 $dummy_u [expr {$y1 + 0.12}] [expr {$dummy_u + [mos_width $dummy_nf] - 0.3}] [lindex [band source $y1] 1]

    mos $dev(m2) sg13_lv_nmos $m2_nf [expr {$m2_u + [mos_width $m2_nf] / 2.0}] $y1
    strip_vias [expr {$m2_u + 0.15}] $m2_nf 0 drain $y1
    strip_vias [expr {$m2_u + 0.15}] $m2_nf 1 source $y1
    gate_vias [expr {$m2_u + 0.15}] $m2_nf top $y1

    # M3 has its drain strips on the source band (vdd) and its source on the drain band (peak)
    mos $dev(m3) sg13_lv_nmos $m3_nf [expr {$m3_u + [mos_width $m3_nf] / 2.0}] $y1 flipped
    strip_vias [expr {$m3_u + 0.15}] $m3_nf 0 source $y1
    strip_vias [expr {$m3_u + 0.15}] $m3_nf 1 drain $y1
    gate_vias [expr {$m3_u + 0.15}] $m3_nf top $y1

    # ROW 1 STRAPS
    strap top $y1 $axis [expr {$m3_u - $gap - 0.3}]
    strap top $y1 $m3_u [expr {$t_gate + 0.3}]
    strap drain $y1 $axis $core_end
    strap drain $y1 $m2_u $row1_end
    strap source $y1 [expr {-$axis}] [expr {$m3_u - $gap - 0.3}]
    strap source $y1 $m3_u [expr {$t_vdd3 + 0.5}]
    strap bottom $y1 $axis $core_end

    # ring ties: every gap of row 1 but the one beside M3, which has vdd on its source band
    ring_bridge [expr {-$axis}] $axis $y1
    foreach u0 [concat [lrange $unit_u 1 end] $dummy_u $m2_u] {
        ring_bridge [expr {$u0 - $gap}] $u0 $y1
    }
    ring_bridge [expr {$m3_u - $gap}] $m3_u $y1 0

    # ROW 2 DEVICES
    mos $dev(m5) sg13_lv_nmos $m5_nf [expr {$m5_u + [mos_width $m5_nf] / 2.0}] $y2
    strip_vias [expr {$m5_u + 0.15}] $m5_nf 0 drain $y2
    strip_vias [expr {$m5_u + 0.15}] $m5_nf 1 source $y2
    gate_vias [expr {$m5_u + 0.15}] $m5_nf top $y2

    mos $dev(m4) sg13_lv_pmos $m4_nf [expr {$m4_u + [mos_width $m4_nf] / 2.0}] $y2
    strip_vias [expr {$m4_u + 0.15}] $m4_nf 0 drain $y2
    strip_vias [expr {$m4_u + 0.15}] $m4_nf 1 source $y2
    gate_vias [expr {$m4_u + 0.15}] $m4_nf top $y2

    # ROW 2 STRAPS
    strap top $y2 $m5_u [expr {$m5_u + [mos_width $m5_nf] - 0.3}]
    strap top $y2 $m4_u [expr {$t_peak + 0.3}]
    strap drain $y2 $m5_u [expr {$m4_end - 0.3}]
    strap source $y2 [expr {-$m5_u}] [expr {$m5_u + [mos_width $m5_nf] - 0.3}]
    strap source $y2 [expr {$m4_u - 0.9}] [expr {$m4_end - 0.3}]

    # Metal5 plates carry the M4 and M5 currents along the row; gaps are left over out
    set m5_end [expr {$m5_u + [mos_width $m5_nf]}]
    set out_gap [expr {$out_width / 2.0 + 0.8}]
    set vss_end [expr {$t_vss + $supply_width / 2.0}]
    urect metal5 $m5_u [expr {$y2 - 0.3}] [expr {$m5_end - 0.3}] [expr {$y2 + 2.5}]
    feed [expr {$vss_end + 0.6}] [expr {$m5_end - 0.3}] source $y2
    urect via4 [expr {$t_vss - 1.0}] [expr {$y2 + 1.3}] [expr {$t_vss + 1.0}] [expr {$y2 + 0.42 * $wf - 0.1}]
    urect metal5 [expr {$m4_u - 0.9}] [expr {$y2 - 0.3}] [expr {$t_out - $out_gap}] [expr {$y2 + 2.5}]
    urect metal5 [expr {$t_out + $out_gap}] [expr {$y2 - 0.3}] [expr {$m4_end - 0.3}] [expr {$y2 + 2.5}]
    feed [expr {$m4_u - 0.9}] [expr {$t_out - $out_gap}] source $y2
    feed [expr {$t_out + $out_gap}] [expr {$t_drive - 0.8}] source $y2
    feed [expr {$t_drive + 0.8}] [expr {$m4_end - 0.3}] source $y2
    urect metal5 [expr {$vss_end + 0.6}] [expr {$y2 + 3.0}] [expr {$t_out - $out_gap}] [expr {$y2 + $wf + 1.3}]
    urect metal5 [expr {$t_out + $out_gap}] [expr {$y2 + 3.0}] [expr {$m4_end - 0.3}] [expr {$y2 + $wf + 1.3}]
    feed [expr {$vss_end + 0.6}] [expr {$t_out - $out_gap}] drain $y2
    feed [expr {$t_drive + 0.8}] [expr {$m4_end - 0.3}] drain $y2
    ring_bridge [expr {-$m5_u}] $m5_u $y2

    # PMOS ring to vdd through a stub into the well gap
    lassign [band source $y2] sy1 sy2
    urect metal1 [expr {$m4_u - 0.85}] $sy1 [expr {$m4_u + 0.15}] $sy2
    urect metal2 [expr {$m4_u - 0.8}] $sy1 [expr {$m4_u - 0.5}] $sy2
    urect via1 [expr {$m4_u - 0.8}] [expr {$sy1 + 0.1}] [expr {$m4_u - 0.5}] [expr {$sy2 - 0.1}]
    urect via2 [expr {$m4_u - 0.8}] [expr {$sy1 + 0.1}] [expr {$m4_u - 0.5}] [expr {$sy2 - 0.1}]

    # RB beside M4, CD beside RB on the replica side only
    set rb_uc $t_iin
    res $dev(rb) rhigh $rb_w $rb_l $rb_uc $y2
    head_stack $t_iin [head_bottom $y2]
    set rb_top [head_top $y2 $rb_l]
    head_stack $t_iin $rb_top 0
    urect metal3 [expr {$t_drive - 0.3}] [expr {$rb_top - 0.1}] [expr {$t_iin + 0.3}] [expr {$rb_top + 0.5}]
    drop $t_drive [expr {$rb_top}] [expr {$rb_top + 0.4}]

    # input: the same TopMetal1 landing on both sides, running onto CD's top plate on the replica side
    set yi [expr {$y2 + 1.5}]
    urect metal5 [expr {$t_iin - 0.8}] $yi [expr {$t_iin + 0.8}] [expr {$yi + 2.8}]
    urect via4 [expr {$t_iin - 0.2}] [expr {$yi + 0.2}] [expr {$t_iin + 0.2}] [expr {$yi + 0.8}]
    urect via5 [expr {$t_iin - 0.31}] [expr {$yi + 1.6}] [expr {$t_iin + 0.31}] [expr {$yi + 2.22}]
    urect metal6 [expr {$t_iin - 1.0}] [expr {$yi + 1.0}] [expr {$cd_u + 2.0}] [expr {$yi + 2.8}]
    wire $t_iin [lindex [band top $y1] 0] [expr {$yi + 0.8}]
    drop $t_iin [expr {[lindex [band top $y1] 0] + 0.05}] [expr {[lindex [band top $y1] 1] - 0.05}]
    port_label $in metal6 [expr {$t_iin - 0.4}] [expr {$yi + 1.9}]
    if {$tag eq "ref"} {
        cap CD [expr {$cd_w}] [expr {$cd_u + ($cd_w + 1.2) / 2.0}] $y2
        urect metal5 [expr {$t_cdvss - 0.75}] [expr {$y2 - 1.6}] [expr {$t_cdvss + 0.75}] [expr {$y2 + 0.3}]
        urect via4 [expr {$t_cdvss - 0.2}] [expr {$y2 - 1.4}] [expr {$t_cdvss + 0.2}] [expr {$y2 - 0.8}]
        wire $t_cdvss [lindex [band source $y1] 0] [expr {$y2 - 0.8}] 1.0
        drop $t_cdvss [expr {[lindex [band source $y1] 0] + 0.1}] [expr {[lindex [band source $y1] 1] - 0.1}]
    }

    # ROW 3 RESISTORS
    res $dev(r5) rppd $r5_w $r5_l $r5_uc $y3
    res $dev(rf) rppd $rf_w $rf_l $rf_uc $y3
    res $dev(rd) rppd $rd_w $rd_l $rf_uc $rd_y
    res $dev(r3) rppd $r3_w $r3_l $r3_uc $y3

    # feedback resistor: out on its top head, the feedback port on its bottom head
    set out_via [expr {$out_width / 2.0 - 0.2}]
    head_bar $t_out [head_top $y3 $rf_l] [expr {$rf_w / 2.0 - 0.3}] $out_via
    head_bar $t_out [head_bottom $rd_y] [expr {$rd_w / 2.0 - 0.3}] $out_via
    set fb_y [head_bottom $y3]
    urect metal3 [expr {$t_out - 0.3}] [expr {$fb_y - 0.1}] [expr {$t_out + 0.3}] [expr {$fb_y + 0.5}]
    urect via2 [expr {$t_out - 0.15}] [expr {$fb_y + 0.085}] [expr {$t_out + 0.15}] [expr {$fb_y + 0.285}]
    port_label $fb metal3 $t_out [expr {$fb_y + 0.2}]

    # WIRES
    # vss: row 1 source band, row 2 M5 source band, C5 bottom plate
    wire $t_vss [lindex $rail_bottom 0] [expr {$jog_y + 0.6}] $supply_width
    foreach b [list [band source $y1] [band source $y2]] {
        drop $t_vss [expr {[lindex $b 0] + 0.1}] [expr {[lindex $b 1] - 0.1}] [expr {$supply_width - 0.6}]
    }
    foreach u0 [list [lindex $unit_u 1] [lindex $unit_u 2] [lindex $unit_u 4] [lindex $unit_u 5] $m2_u] {
        set us [expr {$u0 + 1.0}]
        wire $us [lindex $rail_bottom 0] [lindex [band source $y1] 1] 1.2
        drop $us [expr {[lindex [band source $y1] 0] + 0.1}] [expr {[lindex [band source $y1] 1] - 0.1}] 0.8
        drop $us [expr {[lindex $rail_bottom 0] + 0.5}] [expr {[lindex $rail_bottom 1] - 0.5}] 0.8
    }
    drop $t_vss [expr {[lindex $rail_bottom 0] + 0.5}] [expr {[lindex $rail_bottom 1] - 0.5}] [expr {$supply_width - 0.6}]

    # out: core drains to RF and RD
    wire $t_out [lindex [band drain $y1] 0] [expr {[head_bottom $rd_y] + 0.6}] $out_width
    drop $t_out [expr {[lindex [band drain $y1] 0] + 0.1}] [expr {[lindex [band drain $y1] 1] - 0.1}] [expr {$out_width - 0.4}]
    port_label $out metal4 $t_out [expr {$y2 + 6.0}]

    # drive: B-unit gates, RB, CC top plate
    wire $t_drive [lindex [band bottom $y1] 0] [expr {$y4 - 4.6}]
    drop $t_drive [expr {$y1 + 0.17}] [expr {$y1 + 0.57}]

    # invert: M4 and M5 drains, R5 top, CC bottom plate
    wire $t_invert [lindex [band drain $y2] 0] [expr {$y4 - 1.2}]
    drop $t_invert [expr {[lindex [band drain $y2] 0] + 0.1}] [expr {[lindex [band drain $y2] 1] - 0.1}]
    head_stack $t_invert [head_top $y3 $r5_l]

    # load: M5 gates, R5 bottom, C5 top plate
    wire $t_load [lindex [band top $y2] 0] [expr {$jog_y + 1.5}]
    drop $t_load [expr {[lindex [band top $y2] 0] + 0.05}] [expr {[lindex [band top $y2] 1] - 0.05}]
    head_stack $t_load [head_bottom $y3]

    # peak: M2 drains, M3 sources, M4 gates, C3 bottom plate
    wire $t_peak [lindex [band drain $y1] 0] [expr {$jog_y + 2.4}]
    drop $t_peak [expr {[lindex [band drain $y1] 0] + 0.1}] [expr {[lindex [band drain $y1] 1] - 0.1}]
    drop $t_peak [expr {[lindex [band top $y2] 0] + 0.05}] [expr {[lindex [band top $y2] 1] - 0.05}]

    # gate: M3 gate, R3 bottom, C3 top plate
    wire $t_gate [lindex [band top $y1] 0] [expr {$jog_y + 3.3}]
    drop $t_gate [expr {[lindex [band top $y1] 0] + 0.05}] [expr {[lindex [band top $y1] 1] - 0.05}]
    head_stack $t_gate [head_bottom $y3]

    # vdd: M3 drains, R3 top, M4 sources and well, RD top
    wire $t_vdd3 [lindex [band source $y1] 0] [lindex $vdd_rail 1] 1.5
    drop $t_vdd3 [expr {[lindex [band source $y1] 0] + 0.1}] [expr {[lindex [band source $y1] 1] - 0.1}]
    head_bar $t_vdd3 [head_top $y3 $r3_l] 0.45 0.45
    urect via4 [expr {$t_vdd3 - 0.55}] [expr {[lindex $vdd_rail 0] + 0.5}] [expr {$t_vdd3 + 0.55}] [expr {[lindex $vdd_rail 1] - 0.5}]
    wire $t_vdd4 [expr {$y2 + 1.2}] [lindex $vdd_rail 1] 5.0
    urect via4 [expr {$t_vdd4 - 2.3}] [expr {[lindex $vdd_rail 0] + 0.5}] [expr {$t_vdd4 + 2.3}] [expr {[lindex $vdd_rail 1] - 0.5}]
    set rd_half [expr {$rd_w / 2.0 - 0.3}]
    head_bar $t_out [head_top $rd_y $rd_l] $rd_half $rd_half
    wire $t_out [head_top $rd_y $rd_l] [lindex $vdd_rail 1] [expr {2.0 * $rd_half + 0.2}]
    urect via4 [expr {$t_out - $rd_half}] [expr {[lindex $vdd_rail 0] + 0.5}] [expr {$t_out + $rd_half}] [expr {[lindex $vdd_rail 1] - 0.5}]

    # CAPACITORS
    cap $dev(cc) $cc_w $cc_uc $y4
    bottom_exit $t_invert $y4
    top_exit $t_drive $y4

    cap $dev(c5) $c5_w $c5_uc $y4
    set c5_vss [expr {$c5_left + 2.0}]
    set c5_load [expr {$c5_left + 10.0}]
    jog $t_vss $c5_vss $jog_y
    wire $c5_vss $jog_y [expr {$y4 - 1.2}]
    bottom_exit $c5_vss $y4
    jog $t_load $c5_load [expr {$jog_y + 0.9}]
    wire $c5_load [expr {$jog_y + 0.9}] [expr {$y4 - 4.6}]
    top_exit $c5_load $y4

    cap $dev(c3) $c3_w $c3_uc $y4
    set c3_peak [expr {$c3_left + 2.0}]
    set c3_gate [expr {$c3_right - 3.0}]
    jog $t_peak $c3_peak [expr {$jog_y + 1.8}]
    wire $c3_peak [expr {$jog_y + 1.8}] [expr {$y4 - 1.2}]
    bottom_exit $c3_peak $y4
    jog $t_gate $c3_gate [expr {$jog_y + 2.7}]
    wire $c3_gate [expr {$jog_y + 2.7}] [expr {$y4 - 4.6}]
    top_exit $c3_gate $y4
}

# SUPPLY RAILS
set side 1
set rail_end [expr {$c3_right + 1.0}]
urect metal5 [expr {-$rail_end}] [lindex $vdd_rail 0] $rail_end [lindex $vdd_rail 1]
urect metal3 [expr {-$row1_end - 4.0}] [lindex $rail_bottom 0] [expr {$row1_end + 4.0}] [lindex $rail_bottom 1]
port_label vdd metal5 0 [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
port_label vss metal3 0 [expr {([lindex $rail_bottom 0] + [lindex $rail_bottom 1]) / 2.0}]

select top cell
file mkdir build/gds
gds write build/gds/tia_pair_magic.gds
quit -noprompt
