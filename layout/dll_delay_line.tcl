# ============================================================================
# dll_delay_line.tcl  -  Magic layout of the gated delay line
# ============================================================================
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     layout/dll_delay_line.tcl
# Run in the output folder; writes dll_delay_line.gds and the .mag views there.

units internal
snap internal
drc off

namespace eval line {
    # ------------------------------------------------------------------------
    # Device sizes (um)
    # ------------------------------------------------------------------------

    # Stage: starving pair and switch pair
    variable w_ps        12
    variable l_ps        0.6
    variable w_ns        4.5
    variable l_ns        0.6
    variable w_p         2.25
    variable l_p         0.15
    variable w_n         1.125
    variable l_n         0.2

    # S0: starving pair, clock pair and enable pair. The starving pfet is
    # split into nf_ps0 fingers of w_ps0 / nf_ps0.
    variable w_ps0       16.8
    variable nf_ps0      2
    variable w_ns0       4.5
    variable w_pa0       2.25
    variable l_pa0       0.15
    variable w_na0       1.125
    variable l_na0       0.2
    variable w_pe0       0.42
    variable l_pe0       0.15
    variable w_ne0       2.25
    variable l_ne0       0.15

    # Dummy tap loads: first and second inverter. The load on s1 has its own
    # first pfet width.
    variable w_pa_load      2.1
    variable w_pa_load_s1   1.75
    variable w_na_load      0.42
    variable w_pb_load      3.3
    variable w_nb_load      1.65
    variable l_load         0.15

    # Bias decoupling MIMs (w along the line, l across it)
    variable w_cdp       18.8
    variable l_cdp       6.6
    variable w_cdn       12.4
    variable l_cdn       2.0
}

# The kit's generator centres a device's diffusion on the 0.005 um grid, so
# it draws a width such as 1.125 um as 1.13 um. Rows are spaced by the drawn
# height.
proc line::drawn {width} {
    return [expr {ceil($width * 100.0 - 1e-6) / 100.0}]
}

namespace eval line {
    # ------------------------------------------------------------------------
    # Geometry from the sizes
    # ------------------------------------------------------------------------

    # Column widths. The line runs left to right. The stage row is above the
    # shared vss rail at y = 0, the tap load row below it, mirrored. A
    # column holds one starving finger with diffusion spacing to the next,
    # and the mid n-tap's contact between the vbp gate contact and the next
    # column's top node.
    variable pitch       [expr {max(1.6, ceil(max($l_ps + 0.85, $l_ps / 2.0 + 1.26) / 0.1) * 0.1)}]
    variable s0_width    [expr {max(2 * $pitch, ceil(($nf_ps0 * ($l_ps + 0.29) + 0.29 + 0.27) / 0.1) * 0.1)}]
    variable dummy_width $pitch

    # S0's enable pair, left of its clock pair and starving nfet at 0.6 um
    variable x_enable    [expr {min(-0.65, -0.325 - $l_ns / 2.0)}]

    # Row heights of the stage row, shared by S0 and the dummies
    variable w_ps_row    [expr {max([drawn $w_ps], [drawn [expr {$w_ps0 / $nf_ps0}]])}]
    variable w_ns_row    [expr {max([drawn $w_ns], [drawn $w_ns0])}]
    variable w_p_row     [expr {max([drawn $w_p], [drawn $w_pa0])}]
    variable w_n_row     [expr {max([drawn $w_n], [drawn $w_na0])}]

    # Stage row: starving nfet tops, then diffusion bottoms. 0.95 um between
    # the switch diffusions holds both gate contacts and the input wire, and
    # 1.1 um between the pfets holds an n-tap in every stage column.
    variable yt_mns      [expr {0.5 + $w_ns_row}]
    variable yb_mn       [expr {$yt_mns + 0.8}]
    variable yb_mp       [expr {$yb_mn + $w_n_row + 0.95}]
    variable yb_mps      [expr {$yb_mp + $w_p_row + 1.1}]

    # Tap strips (centres) and rails
    variable y_ntap_top  [expr {$yb_mps + $w_ps_row + 0.55}]
    variable y_ntap_mid  [expr {$yb_mps - 0.55}]
    variable y_ptap      0.0

    # Bias buses, over the starving gates' contacts
    variable vbn_y       [expr {$yt_mns + 0.275}]
    variable vbp_y       [expr {$yb_mps - 0.32}]

    # Stage input and output wires
    variable y_in        [list [expr {$yb_mn + [drawn $w_n] + 0.27}] [expr {$yb_mn + [drawn $w_n] + 0.44}]]

    # Load row: diffusion edges next to the vss rail and the vdd rail, the
    # bottom n-tap, and the tap wire's landing on the first inverter's gates
    variable w_load_n    [expr {max([drawn $w_na_load], [drawn $w_nb_load])}]
    variable w_load_p    [expr {max([drawn $w_pa_load], [drawn $w_pa_load_s1], [drawn $w_pb_load])}]
    variable yt_load_n   -0.5
    variable yt_load_p   [expr {$yt_load_n - $w_load_n - 0.95}]
    variable y_ntap_bottom [expr {$yt_load_p - $w_load_p - 0.55}]
    variable y_land      [expr {round(($yt_load_n - [drawn $w_na_load] - 0.19 + $yt_load_p + 0.235) * 100.0) / 200.0}]

    # Wells
    variable nwell_top    [list [expr {$yb_mp - 0.5}] [expr {$y_ntap_top + 0.4}]]
    variable nwell_bottom [list [expr {$y_ntap_bottom - 0.4}] [expr {$yt_load_p + 0.5}]]

    variable cells [dict create]
}

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

proc line::u {value} {
    return [expr {int(round($value * 200.0))}]
}

proc line::grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc line::rect {layer x0 y0 x1 y1} {
    box [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}

# A kit device from the PDK's generator, no guard ring and no metal: the
# wiring is drawn here. Returns a dict of the placed diffusion and contacts.
proc line::device {instance type w l pad x yb {nf 1}} {
    variable cells
    set key [list $type $w $l $pad $nf]
    if {![dict exists $cells $key]} {
        set top [cellname list window]
        set topc [expr {$pad eq "top"}]
        set botc [expr {$pad eq "bottom"}]
        set name [magic::gencell_makecell sky130::$type w $w l $l nf $nf \
                      guard 0 topc $topc botc $botc viasrc 0 viadrn 0 viagate 0]
        load $name
        select top cell
        select clear
        select area pdiff,ndiff,pfet,nfet,nfetlvt
        set diffusion [select bbox]
        select clear
        load $top
        dict set cells $key [list $name $diffusion]
    }
    lassign [dict get $cells $key] name diffusion
    lassign $diffusion dx0 dy0 dx1 dy1
    set origin_x [expr {[u $x] - ($dx0 + $dx1) / 2}]
    set origin_y [expr {[u $yb] - $dy0}]
    box $origin_x $origin_y $origin_x $origin_y
    getcell $name child 0 0 parent $origin_x $origin_y
    identify $instance
    select clear

    set yt [expr {$yb + ($dy1 - $dy0) / 200.0}]
    set half [expr {$l / 2.0}]
    set finger_pitch [expr {$l + 0.29}]
    set first [expr {$x - ($nf - 1) * $finger_pitch / 2.0}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        set centre [expr {$first + ($i - 0.5) * $finger_pitch}]
        lappend stripes [list [expr {$centre - 0.085}] [expr {$centre + 0.085}]]
    }
    set gates {}
    set pad_half [expr {max($half, 0.165)}]
    for {set i 0} {$i < $nf} {incr i} {
        set centre [expr {$first + $i * $finger_pitch}]
        lappend gates [list [expr {$centre - $pad_half}] [expr {$centre + $pad_half}]]
    }
    set offsets [expr {[string match *pfet* $type] ? {0.235 0.405} : {0.19 0.36}}]
    lassign $offsets near far
    if {$pad eq "bottom"} {
        set pad_y [list [expr {$yb - $far}] [expr {$yb - $near}]]
    } else {
        set pad_y [list [expr {$yt + $near}] [expr {$yt + $far}]]
    }
    return [dict create x $x yb $yb yt $yt stripes $stripes gates $gates pad_y $pad_y]
}

# Stripe I of a device, lengthened to the given y range
proc line::stripe {dev index y0 y1} {
    lassign [lindex [dict get $dev stripes] $index] x0 x1
    rect li $x0 $y0 $x1 $y1
}

# li, mcon and metal1 on one spot: a 0.17 um contact centred on (x, y)
proc line::mcon_at {x y {m1_x 0.03} {m1_y 0.06}} {
    set x [grid $x]
    set y [grid $y]
    set h 0.085
    rect li [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect mcon [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect m1 [expr {$x - $h - $m1_x}] [expr {$y - $h - $m1_y}] [expr {$x + $h + $m1_x}] [expr {$y + $h + $m1_y}]
}

# metal1 to metal2 via centred on (x, y). Magic's via1 is the 0.26 um
# square of the cut and its metal; the metals reach 0.03 um further along y.
proc line::via1_at {x y} {
    set x [grid $x]
    set y [grid $y]
    set h 0.13
    rect m1 [expr {$x - $h}] [expr {$y - $h - 0.03}] [expr {$x + $h}] [expr {$y + $h + 0.03}]
    rect m2 [expr {$x - $h}] [expr {$y - $h - 0.03}] [expr {$x + $h}] [expr {$y + $h + 0.03}]
    rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# ----------------------------------------------------------------------------
# Rails, taps and wells of one column
# ----------------------------------------------------------------------------

# Every column draws its own piece of the three tap strips, rails and wells
# across its full width, so abutted columns join them.
proc line::rails {x0 x1} {
    variable y_ntap_top
    variable y_ptap
    variable y_ntap_bottom
    variable nwell_top
    variable nwell_bottom

    foreach {y tap contact} [list $y_ntap_top nsd nsc $y_ptap psd psc $y_ntap_bottom nsd nsc] {
        rect $tap $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
        rect $contact [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
        rect li $x0 [expr {$y - 0.17}] $x1 [expr {$y + 0.17}]
        rect mcon [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
        rect m1 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    }
    rect nwell $x0 [lindex $nwell_top 0] $x1 [lindex $nwell_top 1]
    rect nwell $x0 [lindex $nwell_bottom 0] $x1 [lindex $nwell_bottom 1]
}

# Bias buses along the row, on metal1 over the starving gates' contacts
proc line::buses {x0 x1} {
    variable vbn_y
    variable vbp_y
    rect m1 $x0 [expr {$vbn_y - 0.115}] $x1 [expr {$vbn_y + 0.115}]
    rect m1 $x0 [expr {$vbp_y - 0.115}] $x1 [expr {$vbp_y + 0.115}]
    return [list $vbn_y $vbp_y]
}

# Tap wire: from the node's contact at (x, y_out) down on metal2 to the
# landing in the load row. Every stage node gets the same wire.
proc line::tap_wire {x y_out} {
    variable y_land
    mcon_at $x $y_out
    via1_at $x $y_out
    via1_at $x $y_land
    rect m2 [expr {$x - 0.13}] [expr {$y_land - 0.16}] [expr {$x + 0.13}] [expr {$y_out + 0.16}]
    return $y_land
}

# ----------------------------------------------------------------------------
# Stage column
# ----------------------------------------------------------------------------

# One starved inverter: pfet and nfet starving devices outside, the switch
# pair in the middle with its gates joined between them. The input arrives
# on li from the left edge, the output leaves to the right edge and down the
# tap wire.
proc line::stage_cell {} {
    variable pitch
    variable y_ntap_mid
    variable w_ps
    variable l_ps
    variable w_ns
    variable l_ns
    variable w_p
    variable l_p
    variable w_n
    variable l_n
    variable yt_mns
    variable yb_mn
    variable yb_mp
    variable yb_mps
    variable y_in
    variable y_ntap_top
    variable y_ptap

    load dll_delay_line_stage -force
    set half [expr {$pitch / 2.0}]
    rails -$half $half
    lassign [buses -$half $half] vbn_y vbp_y

    # Devices
    set mps [device XMPS sky130_fd_pr__pfet_01v8 $w_ps $l_ps bottom 0 $yb_mps]
    set mp  [device XMP  sky130_fd_pr__pfet_01v8 $w_p  $l_p  bottom 0 $yb_mp]
    set mn  [device XMN  sky130_fd_pr__nfet_01v8 $w_n  $l_n  top    0 $yb_mn]
    set mns [device XMNS sky130_fd_pr__nfet_01v8 $w_ns $l_ns top    0 [expr {$yt_mns - [drawn $w_ns]}]]

    # Sources to the rails
    stripe $mps 1 [dict get $mps yb] $y_ntap_top
    stripe $mns 1 $y_ptap [dict get $mns yt]

    # n-tap between the pfets, tied to the starving source on the diffusion
    # and run past the vbp gate contact on the right. The rail alone is more
    # than 15 um (LU.3) from the switch pfet once the pfets grow by a few
    # percent.
    set x0 [expr {$l_ps / 2.0 + 0.11}]
    set xc [expr {$l_ps / 2.0 + 0.255}]
    rect nsd $x0 [expr {$y_ntap_mid - 0.21}] [expr {$x0 + 0.41}] [expr {$y_ntap_mid + 0.21}]
    rect nsc [expr {$xc - 0.085}] [expr {$y_ntap_mid - 0.085}] [expr {$xc + 0.085}] [expr {$y_ntap_mid + 0.085}]
    lassign [lindex [dict get $mps stripes] 1] sx0 sx1
    rect li [expr {$xc - 0.085}] [expr {$y_ntap_mid - 0.165}] [expr {$xc + 0.085}] [expr {$yb_mps + 0.4}]
    rect li $sx0 [expr {$yb_mps + 0.05}] [expr {$xc + 0.085}] [expr {$yb_mps + 0.4}]

    # Bias gates to the buses
    mcon_at 0 $vbp_y 0.2 0.03
    mcon_at 0 $vbn_y 0.2 0.03

    # Top node: around the vbp contact on the left
    lassign [lindex [dict get $mps stripes] 0] mps_x0 mps_x1
    lassign [lindex [dict get $mp stripes] 0] mp_x0 mp_x1
    set y_mp_top [expr {$yb_mp + [drawn $w_p]}]
    rect li -0.75 [expr {$y_mp_top - 0.5}] -0.58 [expr {$yb_mps + 1.0}]
    rect li -0.75 [expr {$yb_mps - 0.02}] $mps_x1 [expr {$yb_mps + 1.0}]
    rect li -0.75 [expr {$y_mp_top - 0.5}] $mp_x1 [expr {$y_mp_top - 0.05}]

    # Bottom node: around the vbn contact on the left
    lassign [lindex [dict get $mn stripes] 0] mn_x0 mn_x1
    lassign [lindex [dict get $mns stripes] 0] mns_x0 mns_x1
    set y0 [expr {$yt_mns - 1.0}]
    rect li -0.75 $y0 -0.58 [expr {$yb_mn - 0.1}]
    rect li -0.75 $y0 $mns_x1 [expr {$yt_mns + 0.02}]
    rect li -0.75 [expr {$yb_mn - 0.27}] $mn_x1 [expr {$yb_mn - 0.1}]
    rect li $mn_x0 [expr {$yb_mn - 0.27}] $mn_x1 [dict get $mn yb]

    # Input: the two gate contacts joined, wire from the left edge
    rect li -0.165 [lindex [dict get $mn pad_y] 0] 0.165 [lindex [dict get $mp pad_y] 1]
    rect poly -0.165 [lindex [dict get $mn pad_y] 1] 0.165 [lindex [dict get $mp pad_y] 0]
    rect li -$half [lindex $y_in 0] -0.165 [lindex $y_in 1]

    # Output: both drains on the right, wire to the right edge
    lassign [lindex [dict get $mp stripes] 1] mpd_x0 mpd_x1
    lassign [lindex [dict get $mn stripes] 1] mnd_x0 mnd_x1
    rect li 0.335 $yb_mn 0.505 [expr {$y_mp_top - 0.1}]
    rect li $mpd_x0 [expr {$yb_mp - 0.02}] 0.505 [expr {$y_mp_top - 0.1}]
    rect li $mnd_x0 [expr {$yb_mn - 0.02}] 0.505 [expr {[dict get $mn yt] + 0.02}]
    rect li 0.335 [lindex $y_in 0] $half [lindex $y_in 1]

    set y_out [expr {([lindex $y_in 0] + [lindex $y_in 1]) / 2.0}]
    set y_land [tap_wire 0.42 $y_out]

    # Shield on vss between neighbouring tap wires. Bare, two tap wires
    # one pitch apart coupled by 0.25 fF, a Miller load on every stage that
    # slowed the line by a fifth and shrank pulses until they vanished.
    rect m2 -0.47 [expr {$y_land - 0.3}] -0.33 [expr {$y_out + 0.3}]
    via1_at -0.4 $y_ptap
    save dll_delay_line_stage
}

# ----------------------------------------------------------------------------
# Tap load
# ----------------------------------------------------------------------------

# The first two inverters of the tap buffer, on the nodes that drive no tap,
# so every stage node sees the same load. The first sits under the tap wire,
# the second to its left. w_pa is the first pfet's width.
proc line::tap_load_cell {name w_pa} {
    variable w_na_load
    variable w_pb_load
    variable w_nb_load
    variable l_load
    variable yt_load_n
    variable yt_load_p
    variable y_land
    variable y_ptap
    variable y_ntap_bottom

    load $name -force
    set xa 0.42
    set xb -0.6
    set na [device XMNa sky130_fd_pr__nfet_01v8_lvt $w_na_load $l_load bottom $xa [expr {$yt_load_n - [drawn $w_na_load]}]]
    set pa [device XMPa sky130_fd_pr__pfet_01v8     $w_pa      $l_load top    $xa [expr {$yt_load_p - [drawn $w_pa]}]]
    set nb [device XMNb sky130_fd_pr__nfet_01v8     $w_nb_load $l_load bottom $xb [expr {$yt_load_n - [drawn $w_nb_load]}]]
    set pb [device XMPb sky130_fd_pr__pfet_01v8     $w_pb_load $l_load top    $xb [expr {$yt_load_p - [drawn $w_pb_load]}]]

    # Sources on the right stripes to the rails
    foreach dev [list $na $nb] {
        stripe $dev 1 [dict get $dev yb] $y_ptap
    }
    foreach dev [list $pa $pb] {
        stripe $dev 1 $y_ntap_bottom [dict get $dev yt]
    }

    # Gates of each inverter joined
    foreach {n p x} [list $na $pa $xa $nb $pb $xb] {
        rect li [expr {$x - 0.165}] [lindex [dict get $p pad_y] 0] [expr {$x + 0.165}] [lindex [dict get $n pad_y] 1]
        rect poly [expr {$x - 0.165}] [lindex [dict get $p pad_y] 1] [expr {$x + 0.165}] [lindex [dict get $n pad_y] 0]
    }

    # Drains on the left stripes joined; the first inverter's output runs to
    # the second's gates
    foreach {n p x} [list $na $pa $xa $nb $pb $xb] {
        lassign [lindex [dict get $n stripes] 0] nx0 nx1
        lassign [lindex [dict get $p stripes] 0] px0 px1
        set vx0 [expr {$x - 0.505}]
        set vx1 [expr {$x - 0.335}]
        rect li $vx0 [expr {[dict get $p yb] + 0.1}] $vx1 [expr {[dict get $n yt] - 0.1}]
        rect li $vx0 [expr {[dict get $n yb] - 0.02}] $nx1 [expr {[dict get $n yt] + 0.02}]
        rect li $vx0 [expr {[dict get $p yb] - 0.02}] $px1 [expr {[dict get $p yt] + 0.02}]
    }
    set y_b [grid [expr {([lindex [dict get $pb pad_y] 0] + [lindex [dict get $nb pad_y] 1]) / 2.0}]]
    rect li [expr {$xb + 0.165}] [expr {$y_b - 0.085}] [expr {$xa - 0.335}] [expr {$y_b + 0.085}]

    # Landing of the tap wire on the first gates
    mcon_at $xa $y_land 0.06 0.03
    save $name
}

# ----------------------------------------------------------------------------
# S0
# ----------------------------------------------------------------------------

# Starved NAND: the clock and enable pfets in parallel under a two-finger
# starving pfet, the clock and enable nfets in series above the starving
# nfet. The enable pair is on the left, the clock pair and the output on the
# right next to S1.
proc line::s0_cell {} {
    variable s0_width
    variable x_enable
    variable w_ps0
    variable nf_ps0
    variable l_ps
    variable w_ns0
    variable l_ns
    variable w_pa0
    variable l_pa0
    variable w_na0
    variable l_na0
    variable w_pe0
    variable l_pe0
    variable w_ne0
    variable l_ne0
    variable yt_mns
    variable yb_mn
    variable yb_mp
    variable yb_mps
    variable y_in
    variable y_ntap_top
    variable y_ptap

    load dll_delay_line_s0 -force
    set xe $x_enable
    set half [expr {$s0_width / 2.0}]
    rails -$half $half
    lassign [buses -$half $half] vbn_y vbp_y

    # Devices
    set w_finger [expr {round($w_ps0 / $nf_ps0 * 200.0) / 200.0}]
    set mps [device XMPS0 sky130_fd_pr__pfet_01v8 $w_finger $l_ps bottom 0 $yb_mps $nf_ps0]
    set mpe [device XMPE0 sky130_fd_pr__pfet_01v8 $w_pe0 $l_pe0 bottom $xe  $yb_mp]
    set mpa [device XMPA0 sky130_fd_pr__pfet_01v8 $w_pa0 $l_pa0 bottom 0.6  $yb_mp]
    set mne [device XMNE0 sky130_fd_pr__nfet_01v8 $w_ne0 $l_ne0 top    $xe  [expr {$yb_mn + [drawn $w_na0] - [drawn $w_ne0]}]]
    set mna [device XMNA0 sky130_fd_pr__nfet_01v8 $w_na0 $l_na0 top    0.6  $yb_mn]
    set mns [device XMNS0 sky130_fd_pr__nfet_01v8 $w_ns0 $l_ns  top    0.6  [expr {$yt_mns - [drawn $w_ns0]}]]

    # Sources to the rails: the odd stripes of the starving pfet, the right
    # stripe of the starving nfet
    for {set index 1} {$index <= $nf_ps0} {incr index 2} {
        stripe $mps $index [dict get $mps yb] $y_ntap_top
    }
    stripe $mns 1 $y_ptap [dict get $mns yt]

    # Bias gates to the buses
    foreach gate [dict get $mps gates] {
        mcon_at [expr {([lindex $gate 0] + [lindex $gate 1]) / 2.0}] $vbp_y 0.2 0.03
    }
    mcon_at 0.6 $vbn_y 0.2 0.03

    # Top node: the even stripes joined on metal1 near their top, the left
    # one down around the vbp contacts to both switch pfets
    set top_y [expr {[dict get $mps yt] - 0.4}]
    set last [expr {2 * ($nf_ps0 / 2)}]
    for {set index 0} {$index <= $nf_ps0} {incr index 2} {
        lassign [lindex [dict get $mps stripes] $index] x0 x1
        mcon_at [expr {($x0 + $x1) / 2.0}] $top_y
    }
    lassign [lindex [dict get $mps stripes] 0] sx0 sx1
    lassign [lindex [dict get $mps stripes] $last] ex0 ex1
    rect m1 [expr {$sx0 - 0.03}] [expr {$top_y - 0.145}] [expr {$ex1 + 0.03}] [expr {$top_y + 0.145}]
    set xl [expr {$xe - 0.71}]
    rect li $xl $yb_mp [expr {$xl + 0.17}] [expr {$yb_mps + 1.0}]
    rect li $xl [expr {$yb_mps - 0.02}] $sx1 [expr {$yb_mps + 1.0}]
    lassign [lindex [dict get $mpe stripes] 0] px0 px1
    rect li $xl [expr {$yb_mp + 0.05}] $px1 [expr {$yb_mp + 0.35}]
    lassign [lindex [dict get $mpa stripes] 0] ax0 ax1
    rect li $xl [expr {$yb_mp + [drawn $w_pa0] - 0.6}] $ax1 [expr {$yb_mp + [drawn $w_pa0] - 0.2}]

    # Output s0: the clock pair's drains on the right, the enable pfet's
    # drain over on metal1
    lassign [lindex [dict get $mpa stripes] 1] ad0 ad1
    lassign [lindex [dict get $mna stripes] 1] nd0 nd1
    set ox 1.02
    rect li [expr {$ox - 0.085}] $yb_mn [expr {$ox + 0.085}] [expr {$yb_mp + [drawn $w_pa0] - 0.1}]
    rect li $ad0 [expr {$yb_mp - 0.02}] [expr {$ox + 0.085}] [expr {$yb_mp + [drawn $w_pa0] - 0.1}]
    rect li $nd0 [expr {$yb_mn - 0.02}] [expr {$ox + 0.085}] [expr {[dict get $mna yt] + 0.02}]
    rect li [expr {$ox - 0.085}] [lindex $y_in 0] $half [lindex $y_in 1]
    lassign [lindex [dict get $mpe stripes] 1] ed0 ed1
    set y_s0 [expr {$yb_mp + 0.155}]
    mcon_at [expr {($ed0 + $ed1) / 2.0}] $y_s0
    mcon_at $ox $y_s0
    rect m1 [expr {$ed0 - 0.03}] [expr {$y_s0 - 0.12}] [expr {$ox + 0.115}] [expr {$y_s0 + 0.12}]

    # mid0 between the clock nfet's source and the enable nfet's drain
    lassign [lindex [dict get $mne stripes] 1] md0 md1
    lassign [lindex [dict get $mna stripes] 0] ms0 ms1
    rect li $md0 [expr {$yb_mn + 0.1}] $ms1 [expr {$yb_mn + [drawn $w_na0] - 0.15}]

    # bot0 from the enable nfet's source under it to the starving nfet
    lassign [lindex [dict get $mne stripes] 0] bs0 bs1
    lassign [lindex [dict get $mns stripes] 0] bn0 bn1
    set y0 [expr {min([dict get $mne yb] - 0.95, $yt_mns - 0.6)}]
    rect li $bs0 $y0 $bs1 [dict get $mne yb]
    rect li $bs0 $y0 $bn1 [expr {$y0 + 0.5}]

    # Clock and enable inputs: gate pairs joined, each with a metal1 pad
    foreach {p n x} [list $mpa $mna 0.6 $mpe $mne $xe] {
        set y0 [lindex [dict get $n pad_y] 0]
        set y1 [lindex [dict get $p pad_y] 1]
        rect li [expr {$x - 0.165}] $y0 [expr {$x + 0.165}] $y1
        mcon_at $x [expr {($y0 + $y1) / 2.0}] 0.06 0.06
        rect poly [expr {$x - 0.165}] [expr {$y0 + 0.1}] [expr {$x + 0.165}] [expr {$y1 - 0.1}]
    }

    set y_out [expr {([lindex $y_in 0] + [lindex $y_in 1]) / 2.0}]
    tap_wire $ox $y_out
    save dll_delay_line_s0
}

# ----------------------------------------------------------------------------
# End dummies
# ----------------------------------------------------------------------------

# Shorted copies of a stage's devices at both ends of the row, every
# terminal on its rail, so the outer stages see the same neighbours.
proc line::dummy_cell {} {
    variable dummy_width
    variable w_ps
    variable l_ps
    variable w_ns
    variable l_ns
    variable w_p
    variable l_p
    variable w_n
    variable l_n
    variable yt_mns
    variable yb_mn
    variable yb_mp
    variable yb_mps
    variable y_ntap_top
    variable y_ptap

    load dll_delay_line_dummy -force
    set half [expr {$dummy_width / 2.0}]
    rails -$half $half
    buses -$half $half

    set mps [device XDPS sky130_fd_pr__pfet_01v8 $w_ps $l_ps bottom 0 $yb_mps]
    # The switch pfet is narrower and higher than a stage's, to keep its vdd
    # gate contact clear of the nfet's vss one.
    set mp  [device XDP  sky130_fd_pr__pfet_01v8 [expr {$w_p - 0.3}] $l_p bottom 0 [expr {$yb_mp + 0.2}]]
    set mn  [device XDN  sky130_fd_pr__nfet_01v8 $w_n  $l_n  top    0 $yb_mn]
    set mns [device XDNS sky130_fd_pr__nfet_01v8 $w_ns $l_ns top    0 [expr {$yt_mns - [drawn $w_ns]}]]

    # Every terminal on li to the rail: the outer devices' stripes run to
    # the taps, one li sheet covers the inner devices and both gate contacts
    foreach index {0 1} {
        stripe $mps $index [dict get $mps yb] $y_ntap_top
        stripe $mns $index $y_ptap [dict get $mns yt]
    }
    rect li -0.53 [lindex [dict get $mp pad_y] 0] 0.53 [expr {$yb_mps + 0.3}]
    rect li -0.53 [expr {$yt_mns - 0.3}] 0.53 [lindex [dict get $mn pad_y] 1]
    save dll_delay_line_dummy
}

# ----------------------------------------------------------------------------
# Bias decoupling
# ----------------------------------------------------------------------------

# Via stacks from metal1 up, each cut with its Magic contact size
proc line::via2_at {x y} {
    set x [grid $x]
    set y [grid $y]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# The metal3 island is at least 0.24 um2 (met3.6).
proc line::via3_at {x y {half_x 0.25} {half_y 0.25}} {
    set x [grid $x]
    set y [grid $y]
    rect m3 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    rect m4 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# A MIM capacitor from the kit's generator with its capm centred on (x, y);
# returns the capm's corners.
proc line::mim {instance w l x y} {
    set top [cellname list window]
    set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    load $name
    select top cell
    select clear
    select area mimcap
    lassign [select bbox] cx0 cy0 cx1 cy1
    select clear
    load $top
    set origin_x [expr {[u $x] - ($cx0 + $cx1) / 2}]
    set origin_y [expr {[u $y] - ($cy0 + $cy1) / 2}]
    box $origin_x $origin_y $origin_x $origin_y
    getcell $name child 0 0 parent $origin_x $origin_y
    identify $instance
    select clear
    set half_w [expr {$w / 2.0}]
    set half_l [expr {$l / 2.0}]
    return [list [expr {$x - $half_w}] [expr {$y - $half_l}] [expr {$x + $half_w}] [expr {$y + $half_l}]]
}

# vbp to vdd over the starving pfets, vbn to vss over the starving nfets.
# Each bottom plate reaches over its rail, where stacks in every column tie
# it down; the top plate reaches over its bus, where stacks tie it to the
# bus. The stacks sit clear of the tap wires and their shields. A capm
# keeps 1.34 um from the bus stacks' metal3 (capm.11), which sets the
# plates' heights.
proc line::decoupling {columns} {
    variable w_cdp
    variable l_cdp
    variable w_cdn
    variable l_cdn
    variable pitch
    variable y_ntap_top
    variable y_ptap
    variable yb_mps
    variable vbn_y
    variable vbp_y

    set first [lindex $columns 0]
    set last [lindex $columns end]
    set stages [lrange $columns 1 8]
    set span_p [expr {[lindex $last 1] - [lindex $first 0]}]
    set span_n [expr {[lindex [lindex $stages end] 1] - [lindex [lindex $stages 0] 0]}]
    set y_cdp [expr {$yb_mps + 1.3 + $l_cdp / 2.0}]
    set y_cdn [expr {0.25 + $l_cdn / 2.0}]
    if {$w_cdp > $span_p - 0.4 || $y_cdp + $l_cdp / 2.0 > $y_ntap_top - 0.5} {
        error "XCDP $w_cdp by $l_cdp does not fit over S0 to S10"
    }
    if {$w_cdn > $span_n - 0.4 || $y_cdn + $l_cdn / 2.0 > $vbn_y - 0.17 - 1.34} {
        error "XCDN $w_cdn by $l_cdn does not fit over S1 to S8"
    }

    # vbp
    lassign [mim XCDP $w_cdp $l_cdp [expr {([lindex $first 0] + [lindex $last 1]) / 2.0}] $y_cdp] px0 py0 px1 py1
    rect m3 [expr {$px0 - 0.2}] [expr {$py1 - 0.4}] [expr {$px1 + 0.2}] [expr {$y_ntap_top + 0.3}]
    rect m4 [expr {$px0 + 0.2}] [expr {$vbp_y - 0.25}] [expr {$px1 - 0.2}] [expr {$py0 + 0.6}]
    foreach column $columns {
        set x [expr {[lindex $column 2] - 0.4}]
        via1_at $x $y_ntap_top
        via2_at $x $y_ntap_top
        via1_at $x $vbp_y
        via2_at $x $vbp_y
        via3_at $x $vbp_y
    }

    # vbn, over S1 to S8
    set x0 [lindex [lindex $stages 0] 0]
    set x1 [lindex [lindex $stages end] 1]
    lassign [mim XCDN $w_cdn $l_cdn [expr {($x0 + $x1) / 2.0}] $y_cdn] nx0 ny0 nx1 ny1
    rect m3 [expr {$nx0 - 0.2}] [expr {$y_ptap - 0.3}] [expr {$nx1 + 0.2}] [expr {$ny0 + 0.4}]
    rect m4 [expr {$nx0 + 0.2}] [expr {$ny1 - 0.6}] [expr {$nx1 - 0.2}] [expr {$vbn_y + 0.25}]
    foreach column $stages {
        via2_at [expr {[lindex $column 2] - 0.4}] $y_ptap
    }
    foreach column [lrange $stages 0 end-1] {
        set x [expr {[lindex $column 1] + 0.03}]
        via1_at $x $vbn_y
        via2_at $x $vbn_y
        via3_at $x $vbn_y 0.4 0.17
    }
}

# ----------------------------------------------------------------------------
# Line
# ----------------------------------------------------------------------------

# Dummy, S0, S1 to S10, dummy, left to right; a tap load under every odd
# stage. Ports are labelled on metal: the clock and enable pads, the bias
# buses, the rails and the ends of the tap wires.
proc line::place {cell instance x} {
    box [u $x] 0 [u $x] 0
    getcell $cell child 0 0 parent [u $x] 0
    identify $instance
    select clear
}

proc line::label_port {name layer x0 y0 x1 y1 index class use} {
    box [u $x0] [u $y0] [u $x1] [u $y1]
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

proc line::top_cell {} {
    variable pitch
    variable x_enable
    variable s0_width
    variable dummy_width
    variable y_in
    variable y_land
    variable y_ntap_top
    variable y_ptap
    variable y_ntap_bottom
    variable yb_mn
    variable yb_mp
    variable w_na0
    variable vbn_y
    variable vbp_y

    load dll_delay_line -force
    set x [expr {$dummy_width / 2.0}]
    place dll_delay_line_dummy XDL $x
    set x0 [expr {$dummy_width + $s0_width / 2.0}]
    place dll_delay_line_s0 XS0 $x0
    set stage_x {}
    for {set i 1} {$i <= 10} {incr i} {
        set x [expr {$dummy_width + $s0_width + ($i - 0.5) * $pitch}]
        lappend stage_x $x
        place dll_delay_line_stage XS$i $x
        if {$i == 1} {
            place dll_delay_line_tap_load_s1 XL$i $x
        } elseif {$i % 2} {
            place dll_delay_line_tap_load XL$i $x
        }
    }
    set x_end [expr {$dummy_width + $s0_width + 10 * $pitch}]
    place dll_delay_line_dummy XDR [expr {$x_end + $dummy_width / 2.0}]
    set width [expr {$x_end + $dummy_width}]

    # Decoupling over S0 to S10: column edges and centres
    set columns [list [list $dummy_width [expr {$dummy_width + $s0_width}] [expr {$x0 + 0.3}]]]
    foreach x $stage_x {
        lappend columns [list [expr {$x - $pitch / 2.0}] [expr {$x + $pitch / 2.0}] $x]
    }
    decoupling $columns

    # Wells past the end taps
    variable nwell_top
    variable nwell_bottom
    foreach well [list $nwell_top $nwell_bottom] {
        rect nwell -0.3 [lindex $well 0] [expr {$width + 0.3}] [lindex $well 1]
    }

    # vdd rails joined on metal2 at both ends
    foreach xs [list [expr {$dummy_width / 2.0}] [expr {$x_end + $dummy_width / 2.0}]] {
        via1_at $xs $y_ntap_top
        via1_at $xs $y_ntap_bottom
        rect m2 [expr {$xs - 0.13}] $y_ntap_bottom [expr {$xs + 0.13}] $y_ntap_top
    }

    # Ports
    set in_y [expr {($yb_mn + [drawn $w_na0] + 0.19 + $yb_mp - 0.235) / 2.0}]
    label_port in     m1 [expr {$x0 + 0.5}]  [expr {$in_y - 0.1}] [expr {$x0 + 0.7}]  [expr {$in_y + 0.1}] 1 input signal
    label_port en     m1 [expr {$x0 + $x_enable - 0.1}] [expr {$in_y - 0.1}] [expr {$x0 + $x_enable + 0.1}] [expr {$in_y + 0.1}] 2 input signal
    label_port s0     m2 [expr {$x0 + 0.92}] [expr {$y_land - 0.1}] [expr {$x0 + 1.12}] [expr {$y_land + 0.1}] 3 output signal
    foreach name {tap90 tap180 tap270 tap0} index {4 5 6 7} stage {2 4 6 8} {
        set xs [expr {[lindex $stage_x [expr {$stage - 1}]] + 0.42}]
        label_port $name m2 [expr {$xs - 0.1}] [expr {$y_land - 0.1}] [expr {$xs + 0.1}] [expr {$y_land + 0.1}] $index output signal
    }
    label_port vbn m1 0.1 [expr {$vbn_y - 0.1}] 0.3 [expr {$vbn_y + 0.1}] 8 input signal
    label_port vbp m1 0.1 [expr {$vbp_y - 0.1}] 0.3 [expr {$vbp_y + 0.1}] 9 input signal
    label_port vdd m1 0.1 [expr {$y_ntap_top - 0.2}] 0.3 [expr {$y_ntap_top + 0.2}] 10 inout power
    label_port vss m1 0.1 [expr {$y_ptap - 0.2}] 0.3 [expr {$y_ptap + 0.2}] 11 inout ground
    save dll_delay_line
    return $width
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

line::stage_cell
line::tap_load_cell dll_delay_line_tap_load $line::w_pa_load
line::tap_load_cell dll_delay_line_tap_load_s1 $line::w_pa_load_s1
line::s0_cell
line::dummy_cell
line::top_cell

load dll_delay_line
writeall force
gds write dll_delay_line.gds
quit -noprompt
