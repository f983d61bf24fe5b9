# ------------------------------------------------------------------------------
# redac_driver.tcl  Driver and preset switches, device rows and wiring
# ------------------------------------------------------------------------------
# Sourced by layout/build.sh inside Magic with the sky130A rc file. Every
# coordinate is in um. Each row takes its gates from the channel above on
# metal3 and drops its sources and drains into the channel below on metal1.
# Channel tracks are metal2. Nets in more than one channel meet on metal4
# spines, the supplies on metal3 spines to the right of the rows.

# ---- Parameters ---------------------------------------------------------------
set track_pitch   0.5
set track_margin  0.6
set spine_pitch   0.7
set group_gap     2.0
set high_x        11.0  ;# left edges of the high-side and low-side columns
set low_x         30.0
set xdrv_x        31.5
set cap_clearance 1.0   ;# plate metal3 to other metal3, capm.11
set boost_side    14.0  ;# high-side and low-side boost capacitors

# ---- Rows, top to bottom ------------------------------------------------------
# mos NAME DEVICE W L D G S, with D on the left. A well item starts a group
# whose tap ring ties to the net named; groups are set apart by group_gap.
# From the enables down, each row holds the reference preset, the high side
# and the low side in columns that start at the x given by at, so that each
# bootstrapped cell keeps its boosted nets short.
set rows {
    {
        {well VSSA}
        {mos xnin1 nfet_01v8 0.42 0.15 drvh_n DRVH VSSA}
        {mos xnin2 nfet_01v8 0.42 0.15 drvl_n DRVL VSSA}
        {mos xnin3 nfet_01v8 0.42 0.15 prer_n PRER VSSA}
        {mos xnin4 nfet_01v8 0.42 0.15 preg_n PREG VSSA}
        {mos xnin5 nfet_01v8 0.42 0.15 pd_n   PD   VSSA}
        {well VDDA}
        {mos xpin1 pfet_01v8_hvt 0.42 0.15 drvh_n DRVH VDDA}
        {mos xpin2 pfet_01v8_hvt 0.42 0.15 drvl_n DRVL VDDA}
        {mos xpin3 pfet_01v8_hvt 0.42 0.15 prer_n PRER VDDA}
        {mos xpin4 pfet_01v8_hvt 0.42 0.15 preg_n PREG VDDA}
        {mos xpin5 pfet_01v8_hvt 0.42 0.15 pd_n   PD   VDDA}
    }
    {
        {well VSSA}
        {mos xnbf1 nfet_01v8 0.42 0.15 drvh_b drvh_n VSSA}
        {mos xnbf2 nfet_01v8 0.42 0.15 drvl_b drvl_n VSSA}
        {mos xnbf3 nfet_01v8 0.42 0.15 prer_b prer_n VSSA}
        {mos xnbf4 nfet_01v8 0.84 0.15 preg_b preg_n VSSA}
        {well VDDA}
        {mos xpbf1 pfet_01v8_hvt 0.84 0.15 drvh_b drvh_n VDDA}
        {mos xpbf2 pfet_01v8_hvt 0.84 0.15 drvl_b drvl_n VDDA}
        {mos xpbf3 pfet_01v8_hvt 0.84 0.15 prer_b prer_n VDDA}
        {mos xpbf4 pfet_01v8_hvt 1.68 0.15 preg_b preg_n VDDA}
    }
    {
        {well VSSA}
        {mos xnnha nfet_01v8 1.26 0.15 enb_high drvh_b   nh_s1}
        {mos xnnhb nfet_01v8 1.26 0.15 nh_s1    pd_n     VSSA}
        {mos xnnla nfet_01v8 1.26 0.15 enb_low  drvl_b   nl_s1}
        {mos xnnlb nfet_01v8 1.26 0.15 nl_s1    pd_n     VSSA}
        {mos xnnra nfet_01v8 0.84 0.15 enb_ref  prer_b   nr_s1}
        {mos xnnrb nfet_01v8 0.84 0.15 nr_s1    pd_n     VSSA}
        {well VDDA}
        {mos xpnha pfet_01v8_hvt 0.84 0.15 enb_high drvh_b   VDDA}
        {mos xpnhb pfet_01v8_hvt 0.84 0.15 enb_high pd_n     VDDA}
        {mos xpnla pfet_01v8_hvt 0.84 0.15 enb_low  drvl_b   VDDA}
        {mos xpnlb pfet_01v8_hvt 0.84 0.15 enb_low  pd_n     VDDA}
        {mos xpnra pfet_01v8_hvt 0.84 0.15 enb_ref  prer_b   VDDA}
        {mos xpnrb pfet_01v8_hvt 0.84 0.15 enb_ref  pd_n     VDDA}
    }
    {
        {at 0}
        {well VSSA}
        {mos xner     nfet_01v8 0.84 0.15 en_ref     enb_ref  VSSA}
        {mos xndl1    nfet_01v8 0.42 0.15 enb_ref_d  enb_ref  VSSA}
        {well VDDA}
        {mos xper     pfet_01v8_hvt 1.68 0.15 en_ref    enb_ref VDDA}
        {mos xpdl1    pfet_01v8_hvt 0.42 0.15 enb_ref_d enb_ref VDDA}
        {mos xgk_ref  pfet_01v8_hvt 0.42 1.0  casc_ref  enb_ref_late VDDA}
        {at $high_x}
        {well VSSA}
        {mos xneh     nfet_01v8 0.84 0.15 en_high    enb_high VSSA}
        {mos xbd_high nfet_01v8 1.0  0.15 bot_high   enb_high VSSA}
        {mos xgd_high nfet_01v8 0.84 0.35 casc_high  enb_high VSSA}
        {well VDDA}
        {mos xpeh     pfet_01v8_hvt 1.68 0.15 en_high    enb_high VDDA}
        {mos xgk_high pfet_01v8_hvt 0.42 1.0  casc_high  off_high VDDA}
        {at $low_x}
        {well VSSA}
        {mos xnel     nfet_01v8 0.84 0.15 en_low   enb_low VSSA}
        {mos xgd_low  nfet_01v8 0.84 0.35 casc_low enb_low VSSA}
        {well VDDA}
        {mos xpel     pfet_01v8_hvt 1.68 0.15 en_low   enb_low VDDA}
        {mos xgk_low  pfet_01v8_hvt 0.42 1.0  casc_low off_low VDDA}
    }
    {
        {at 0}
        {well VSSA}
        {mos xndl2    nfet_01v8 0.42 1.0  enb_ref_late enb_ref_d VSSA}
        {mos xcd_ref  nfet_01v8 0.42 0.15 ctl_ref      en_ref    bot_ref}
        {well VDDA}
        {mos xpdl2    pfet_01v8_hvt 0.42 0.15 enb_ref_late enb_ref_d VDDA}
        {mos xcu_ref  pfet_01v8_hvt 0.84 0.15 ctl_ref      en_ref    VDDA}
        {at $high_x}
        {well VSSA}
        {mos xci_high nfet_01v8 1.26 0.15 ctl_high off_low cs_high}
        {mos xcd_high nfet_01v8 1.26 0.15 cs_high  en_high bot_high}
        {well VDDA}
        {mos xcu_high pfet_01v8_hvt 0.84 0.15 ctl_high en_high VDDA}
        {mos xcv_high pfet_01v8_hvt 0.42 0.15 ctl_high off_low VDDA}
        {at $low_x}
        {well VSSA}
        {mos xci_low  nfet_01v8 1.26 0.15 ctl_low off_high cs_low}
        {mos xcd_low  nfet_01v8 1.26 0.15 cs_low  en_low   VSSA}
        {well VDDA}
        {mos xcu_low  pfet_01v8_hvt 0.84 0.15 ctl_low en_low   VDDA}
        {mos xcv_low  pfet_01v8_hvt 0.42 0.15 ctl_low off_high VDDA}
    }
    {
        {at 0}
        {well VSSA}
        {mos xbd_ref  nfet_01v8 1.0  0.15 bot_ref  enb_ref_late VSSA}
        {mos xgd_ref  nfet_01v8 0.84 0.35 casc_ref enb_ref_late VSSA}
        {well top_ref}
        {mos xpg_ref  pfet_01v8_hvt 1.0 0.15 gate_ref ctl_ref top_ref}
        {at $high_x}
        {well VSSA}
        {mos xbh_high nfet_01v8 1.0 0.15 bot_high off_high VSSA}
        {well top_high}
        {mos xpg_high pfet_01v8_hvt 1.5 0.15 gate_high ctl_high top_high}
        {at $low_x}
        {well VDDA}
        {mos xpg_low  pfet_01v8_hvt 2.0 0.15 gate_low ctl_low top_low}
    }
    {
        {at 0}
        {well VSSA}
        {mos xgc_ref  nfet_01v8 1.0 0.15 gate_ref VDDA casc_ref}
        {well top_ref}
        {mos xpc_ref  pfet_01v8_hvt 0.42 0.8 top_ref gate_ref VDDA}
        {at $high_x}
        {well VSSA}
        {mos xbr_high nfet_01v8 1.0 0.15 bot_high  gate_high VREF}
        {mos xgc_high nfet_01v8 1.0 0.15 gate_high VDDA      casc_high}
        {mos xsa_high nfet_01v8_lvt 0.84 0.15 gate_high VDDA sense_high}
        {mos xsn_high nfet_01v8 0.42 0.15 off_high sense_high VSSA}
        {well top_high}
        {mos xpc_high pfet_01v8_hvt 0.42 0.8 top_high gate_high VDDA}
        {well VDDA}
        {mos xsp_high pfet_01v8     3.0  0.15 off_high   sense_high VDDA}
        {mos xsr_high pfet_01v8_hvt 0.42 1.0  sense_high off_high   VDDA}
        {at $low_x}
        {well VSSA}
        {mos xgc_low  nfet_01v8 1.0  0.15 gate_low VDDA     casc_low}
        {mos xsn_low  nfet_01v8 1.26 0.15 off_low  gate_low VSSA}
        {well VDDA}
        {mos xpc_low  pfet_01v8_hvt 0.42 0.8  top_low gate_low VDDA}
        {mos xsp_low  pfet_01v8_hvt 3.0  0.15 off_low gate_low VDDA}
    }
    {
        {at 0}
        {well VSSA}
        {line {c VREF} {g gate_ref 0.42} u {g gate_ref 0.42} {c NRC}
              {g preg_b 0.42} u {g preg_b 0.42} {c VSSA}}
        {line {c NRC} {g en_ref 0.42} u {g en_ref 0.42} {c bot_ref}}
        {well enb_ref_late}
        {mos xdm_ref pfet_01v8 1.1 0.18 enb_ref_late NRC enb_ref_late}
        {at $xdrv_x}
        {well VSSA}
        {line {c VREF} {g gate_high 1.29} u {g gate_high 1.29} {c XDRV}
              {g gate_low 1.05} u {g gate_low 1.05} {c VSSA}}
    }
    {
        {cap xcb_ref  top_ref  bot_ref  0                10.0}
        {cap xcb_high top_high bot_high {$high_x + 2.0} $boost_side}
        {cap xcb_low  top_low  VSSA     {$low_x + 2.0}  $boost_side}
    }
}

# ---- Helpers ------------------------------------------------------------------
proc on_grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    paint $layer
}

# A pin is drawn once the channels are known. Gates and capacitor plates
# go to the channel above their row, everything else to the one below.
proc pin {net kind x y} {
    global row pins channel_nets
    set channel [expr {$kind in {gate plate bottom} ? $row - 1 : $row}]
    lappend pins [list $net $channel $kind $x $y]
    if {[lsearch -exact $channel_nets($channel) $net] < 0} {
        lappend channel_nets($channel) $net
    }
}

proc grow_row {top} {
    global row_top
    set row_top [expr {max($row_top, $top)}]
}

# A p group gets one n-well over all its devices, so that no notch is left
# between devices of different widths
proc close_group {} {
    global x y group_start group_top drawing
    if {$drawing && $group_top > $y} {
        rect nwell [expr {$group_start - 0.265}] [expr {$y - 0.265}] [expr {$x + 0.265}] $group_top
    }
    set group_top 0
}

proc value {text} {
    return [uplevel #0 [list expr $text]]
}

proc at {left} {
    global x
    close_group
    set x [expr {max($x, [value $left])}]
}

proc well {net {gap 0}} {
    global x y group_gap row_start group_start
    close_group
    if {$x > $row_start} { set x [expr {$x + max($gap, $group_gap)}] }
    set group_start $x
    pin $net body $x $y
}

# Tap ring on a centre-line rectangle, 0.17 um wide, contacts clear of the corners
proc ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect psd [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect li  [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
    rect psc [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}]
    rect psc [expr {$x1 + 0.3}] [expr {$y2 - 0.085}] [expr {$x2 - 0.3}] [expr {$y2 + 0.085}]
    rect psc [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}]
    rect psc [expr {$x2 - 0.085}] [expr {$y1 + 0.3}] [expr {$x2 + 0.085}] [expr {$y2 - 0.3}]
}

# ---- Devices ------------------------------------------------------------------
# Generated transistor with one finger and its gate contact on top only. The
# offsets are those of the kit's generator, checked against the cell it draws.
proc mos {name device w l d g s} {
    global x y drawing
    set p [string match p* $device]
    set thick [string match *g5v0d10v5 $device]
    set half_x [expr {$l / 2 + ($thick ? 0.815 : 0.715)}]
    set half_y [expr {$w / 2 + ($thick ? 0.81 : 0.63) + ($p ? 0.025 : 0)}]
    if {$drawing} {
        box values $x $y $x $y
        magic::gencell sky130::sky130_fd_pr__$device $name w $w l $l nf 1 botc 0
        lassign [box values] x1 y1 x2 y2
        if {abs($x1 + $x2 - 2 * $x - 2 * $half_x) > 0.01 || abs($y1 + $y2 - 2 * $y - 2 * $half_y) > 0.01} {
            error "$name: generator drew [box values], centre expected at [expr {$x + $half_x}] [expr {$y + $half_y}]"
        }
    }
    set cx [expr {$x + $half_x}]
    set cy [expr {$y + $half_y}]
    set offset [expr {$l / 2 + 0.145}]
    set bottom [expr {$cy - $w / 2 - ($p ? 0.18 : 0.155)}]
    pin $d sd [expr {$cx - $offset}] $bottom
    pin $s sd [expr {$cx + $offset}] $bottom
    pin $g gate $cx [expr {$cy + $w / 2 + ($p ? 0.025 : 0.005)}]
    set x [expr {$x + 2 * $half_x}]
    grow_row [expr {$y + 2 * $half_y + ($p ? 0.265 : 0)}]
    if {$p && !$thick} {
        global group_top
        set group_top [expr {max($group_top, $y + 2 * $half_y + 0.265)}]
    }
}

# Series NMOS drawn on one diffusion, L 0.18: c NET is a contacted region
# 0.29 um long, u an uncontacted one at poly spacing, g NET W a gate.
# Neighbouring gates of one net share a poly bar and one contact.
proc line {args} {
    global x y drawing
    set x0 [expr {$x + 0.45}]
    set y0 [expr {$y + 0.475}]
    set widths {}
    foreach element $args {
        lappend widths [expr {[lindex $element 0] eq "g" ? [lindex $element 2] : 0}]
    }
    set position $x0
    set bars {}
    set top $y0
    for {set i 0} {$i < [llength $args]} {incr i} {
        set element [lindex $args $i]
        set left  [lindex $widths [expr {$i - 1}]]
        set right [lindex $widths [expr {$i + 1}]]
        if {$left eq "" || $left == 0} { set left $right }
        if {$right eq "" || $right == 0} { set right $left }
        switch [lindex $element 0] {
            c {
                # Between gates of two widths the wider diffusion runs 0.25 um
                # past its gate and stops 0.075 um short of the other one
                set net [lindex $element 1]
                set short [expr {min($left, $right)}]
                set length [expr {$left == $right ? 0.29 : 0.325}]
                set step [expr {$left == $right ? 0.145 : ($left > $right ? 0.25 : 0.075)}]
                set centre [expr {$position + $length / 2}]
                if {$drawing} {
                    rect ndiff $position $y0 [expr {$position + $step}] [expr {$y0 + $left}]
                    rect ndiff [expr {$position + $step}] $y0 [expr {$position + $length}] [expr {$y0 + $right}]
                    rect ndc  [expr {$centre - 0.085}] [expr {$y0 + 0.06}] [expr {$centre + 0.085}] [expr {$y0 + $short - 0.06}]
                    rect li   [expr {$centre - 0.085}] [expr {$y0 - 0.02}] [expr {$centre + 0.085}] [expr {$y0 + $short + 0.02}]
                    rect mcon [expr {$centre - 0.085}] [expr {$y0 + 0.06}] [expr {$centre + 0.085}] [expr {$y0 + $short - 0.06}]
                    rect m1   [expr {$centre - 0.115}] $y0 [expr {$centre + 0.115}] [expr {$y0 + $short}]
                }
                pin $net sd $centre $y0
                set position [expr {$position + $length}]
            }
            u {
                if {$drawing} {
                    rect ndiff $position $y0 [expr {$position + 0.21}] [expr {$y0 + $left}]
                }
                set position [expr {$position + 0.21}]
            }
            g {
                lassign $element - net w
                if {$drawing} {
                    rect ndiff $position $y0 [expr {$position + 0.18}] [expr {$y0 + $w}]
                }
                set last [lindex $bars end]
                if {[lindex $last 0] eq $net && [lindex $last 2] >= $position - 0.215} {
                    lset bars end 2 [expr {$position + 0.18}]
                } else {
                    lappend bars [list $net $position [expr {$position + 0.18}] $w]
                }
                set position [expr {$position + 0.18}]
            }
        }
    }
    foreach bar $bars {
        lassign $bar net left right w
        set bottom [expr {$y0 + $w + 0.12}]
        set centre [expr {($left + $right) / 2}]
        if {$drawing} {
            for {set gate $left} {$gate < $right - 0.01} {set gate [expr {$gate + 0.39}]} {
                rect poly $gate [expr {$y0 - 0.13}] [expr {$gate + 0.18}] $bottom
            }
            # A lone gate's bar is widened so that it encloses its contact by 0.05 um
            rect poly [expr {min($left, $centre - 0.135)}] $bottom [expr {max($right, $centre + 0.135)}] [expr {$bottom + 0.33}]
            rect pc   [expr {$centre - 0.085}] [expr {$bottom + 0.08}] [expr {$centre + 0.085}] [expr {$bottom + 0.25}]
            rect li   [expr {$centre - 0.165}] [expr {$bottom + 0.08}] [expr {$centre + 0.165}] [expr {$bottom + 0.25}]
            rect mcon [expr {$centre - 0.085}] [expr {$bottom + 0.08}] [expr {$centre + 0.085}] [expr {$bottom + 0.25}]
            rect m1   [expr {$centre - 0.145}] [expr {$bottom + 0.05}] [expr {$centre + 0.145}] [expr {$bottom + 0.28}]
        }
        pin $net gate $centre [expr {$bottom + 0.05}]
        set top [expr {max($top, $bottom + 0.33)}]
    }
    set x1 [expr {$position + 0.45}]
    set y1 [expr {$top + 0.4}]
    if {$drawing} { ring $x $y $x1 $y1 }
    set x $x1
    grow_row $y1
}

# Square MIM capacitor, top plate on metal4, bottom plate on metal3. The
# generator's bottom plate reaches 0.2 um past the capacitor and 1.66 um on
# the right.
proc cap {name top bottom left side} {
    global x y drawing
    set x [value $left]
    set side [value $side]
    if {$drawing} {
        box values $x $y $x $y
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
    }
    set cx [expr {$x + $side / 2 + 0.2}]
    pin $top plate $cx [expr {$y + $side}]
    pin $bottom bottom [expr {$x + 1.43}] [expr {$y + $side + 0.4}]
    set x [expr {$x + $side + 1.86}]
    grow_row [expr {$y + $side + 0.4 + $::cap_clearance}]
}

proc place_row {items} {
    global x y row_start row_top right_x group_top
    set row_start $x
    set row_top $y
    set group_top 0
    foreach item $items { {*}$item }
    close_group
    set right_x [expr {max($right_x, $x)}]
    return $row_top
}

# ---- Stubs --------------------------------------------------------------------
proc via1_at {x y} {
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect m3   [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Metal3 and metal4 drawn by the stubs, which the spines must clear
proc used {layer x1 y1 x2 y2} {
    global occupied
    lappend occupied($layer) [list $x1 $y1 $x2 $y2]
    rect $layer $x1 $y1 $x2 $y2
}

proc stub {kind x y track} {
    switch $kind {
        sd {
            rect m1 [expr {$x - 0.115}] $track [expr {$x + 0.115}] $y
            via1_at $x $track
        }
        body {
            rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            rect m1   [expr {$x - 0.115}] $track [expr {$x + 0.115}] [expr {$y + 0.145}]
            via1_at $x $track
        }
        gate {
            rect m1   [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$y + 0.37}]
            rect m2   [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$y + 0.37}]
            rect via1 [expr {$x - 0.13}] [expr {$y + 0.055}] [expr {$x + 0.13}] [expr {$y + 0.315}]
            rect via2 [expr {$x - 0.14}] [expr {$y + 0.045}] [expr {$x + 0.14}] [expr {$y + 0.325}]
            used m3   [expr {$x - 0.17}] [expr {$y + 0.015}] [expr {$x + 0.17}] [expr {$track + 0.17}]
            via2_at $x $track
        }
        bottom {
            used m3 [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$track + 0.2}]
            via2_at $x $track
        }
        plate {
            used m4   [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$track + 0.2}]
            used m3   [expr {$x - 0.25}] [expr {$track - 0.25}] [expr {$x + 0.25}] [expr {$track + 0.25}]
            rect via3 [expr {$x - 0.16}] [expr {$track - 0.16}] [expr {$x + 0.16}] [expr {$track + 0.16}]
            via2_at $x $track
        }
    }
}

# ---- Placement ----------------------------------------------------------------
# A dry pass finds each row's height and the nets of each channel, so that
# the rows can then be placed from the capacitors upwards.
set row_count [llength $rows]
set drawing 0
for {set row 1} {$row <= $row_count} {incr row} {
    set channel_nets([expr {$row - 1}]) {}
    set channel_nets($row) {}
}
set pins {}
set right_x 0
for {set row 1} {$row <= $row_count} {incr row} {
    set x 0
    set y 0
    place_row [lindex $rows [expr {$row - 1}]]
}

load redac_driver_draft -silent
units microns
snap internal
set drawing 1
set pins {}
set y 0
for {set row $row_count} {$row >= 1} {incr row -1} {
    if {$row < $row_count} {
        set count [llength $channel_nets($row)]
        for {set track 0} {$track < $count} {incr track} {
            set track_y($row,[lindex $channel_nets($row) $track]) \
                [expr {$y + $track_margin + ($count - 1 - $track) * $track_pitch}]
        }
        set y [expr {$y + 2 * $track_margin + ($count - 1) * $track_pitch}]
    }
    set x 0
    set y [on_grid [place_row [lindex $rows [expr {$row - 1}]]]]
}
set count [llength $channel_nets(0)]
for {set track 0} {$track < $count} {incr track} {
    set track_y(0,[lindex $channel_nets(0) $track]) \
        [expr {$y + $track_margin + ($count - 1 - $track) * $track_pitch}]
}
set top_y [expr {$y + 2 * $track_margin + ($count - 1) * $track_pitch}]

# ---- Wiring -------------------------------------------------------------------

# Stubs first, so that the spines can keep clear of them
set occupied(m3) {}
set occupied(m4) {}
foreach item $pins {
    lassign $item net channel kind px py
    set name $channel,$net
    lappend span($net) $track_y($name)
    lappend pin_x($net) $px
    if {![info exists track_left($name)]} {
        set track_left($name) $px
        set track_right($name) $px
    }
    set track_left($name)  [expr {min($track_left($name), $px)}]
    set track_right($name) [expr {max($track_right($name), $px)}]
    stub $kind $px $py $track_y($name)
}
foreach net [array names span] { set span($net) [lsort -unique -real $span($net)] }

# Supply spines on metal3, to the right of the rows
set supplies {VDDA VSSA}
set spine_x0 [expr {$right_x + 1.0}]
for {set i 0} {$i < [llength $supplies]} {incr i} {
    set net [lindex $supplies $i]
    set spine_x($net) [expr {$spine_x0 + $i * $spine_pitch}]
    rect m3 [expr {$spine_x($net) - 0.15}] [expr {[lindex $span($net) 0] - 0.17}] \
            [expr {$spine_x($net) + 0.15}] [expr {[lindex $span($net) end] + 0.17}]
    foreach track $span($net) { via2_at $spine_x($net) $track }
}

# Every other net in more than one channel gets a metal4 spine near the
# middle of its pins, moved sideways until its landings clear the stubs
proc clear {layer x1 y1 x2 y2} {
    global occupied
    foreach box $occupied($layer) {
        lassign $box a b c d
        if {$x1 < $c + 0.3 && $x2 > $a - 0.3 && $y1 < $d + 0.3 && $y2 > $b - 0.3} { return 0 }
    }
    return 1
}

proc landings {x tracks} {
    set boxes {}
    foreach track $tracks {
        lappend boxes m3 [expr {$x - 0.25}] [expr {$track - 0.25}] [expr {$x + 0.25}] [expr {$track + 0.25}]
        lappend boxes m4 [expr {$x - 0.2}] [expr {$track - 0.2}] [expr {$x + 0.2}] [expr {$track + 0.2}]
    }
    lappend boxes m4 [expr {$x - 0.2}] [lindex $tracks 0] [expr {$x + 0.2}] [lindex $tracks end]
    return $boxes
}

foreach net [lsort [array names span]] {
    if {$net in $supplies || [llength $span($net)] < 2} { continue }
    set centre [on_grid [expr {[tcl::mathfunc::min {*}$pin_x($net)] / 2 + [tcl::mathfunc::max {*}$pin_x($net)] / 2}]]
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$centre + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 0.05}]
        set free 1
        foreach {layer a b c d} [landings $x $span($net)] {
            if {![clear $layer $a $b $c $d]} { set free 0; break }
        }
        if {$free} { break }
    }
    if {!$free} { error "no room for the spine of $net" }
    set spine_x($net) $x
    foreach {layer a b c d} [landings $x $span($net)] { used $layer $a $b $c $d }
    rect m4 [expr {$x - 0.15}] [lindex $span($net) 0] [expr {$x + 0.15}] [lindex $span($net) end]
    foreach track $span($net) {
        rect via3 [expr {$x - 0.16}] [expr {$track - 0.16}] [expr {$x + 0.16}] [expr {$track + 0.16}]
        rect via2 [expr {$x - 0.14}] [expr {$track - 0.14}] [expr {$x + 0.14}] [expr {$track + 0.14}]
    }
}

# Tracks, over the pins and the spine
set ports {DRVH DRVL PRER PREG PD}
foreach name [array names track_y] {
    lassign [split $name ,] channel net
    set left  [expr {$track_left($name) - 0.3}]
    set right [expr {$track_right($name) + 0.3}]
    if {[info exists spine_x($net)]} {
        set left  [expr {min($left, $spine_x($net) - 0.3)}]
        set right [expr {max($right, $spine_x($net) + 0.3)}]
    }
    if {$net in $ports} { set left -1.0 }
    rect m2 $left [expr {$track_y($name) - 0.15}] $right [expr {$track_y($name) + 0.15}]
}

# ---- Guard ring ---------------------------------------------------------------
set ring_x1 -2.0
set ring_y1 -2.0
set ring_x2 [expr {$spine_x0 + [llength $supplies] * $spine_pitch + 1.0}]
set ring_y2 [expr {$top_y + 1.5}]
ring $ring_x1 $ring_y1 $ring_x2 $ring_y2
rect m1   [expr {$ring_x1 - 0.115}] [expr {$ring_y1 - 0.115}] [expr {$ring_x2 + 0.115}] [expr {$ring_y1 + 0.115}]
rect mcon [expr {$ring_x1 + 0.3}] [expr {$ring_y1 - 0.085}] [expr {$ring_x2 - 0.3}] [expr {$ring_y1 + 0.085}]
set vssa_x $spine_x(VSSA)
rect m3 [expr {$vssa_x - 0.15}] $ring_y1 [expr {$vssa_x + 0.15}] [lindex $span(VSSA) 0]
rect m2 [expr {$vssa_x - 0.2}] [expr {$ring_y1 - 0.2}] [expr {$vssa_x + 0.2}] [expr {$ring_y1 + 0.2}]
via2_at $vssa_x $ring_y1
via1_at $vssa_x $ring_y1

# ---- Flatten and label --------------------------------------------------------
# Neighbouring generated cells share their tap rings, and the contacts of the
# shared sides only come out legal once they are one piece of paint.
flatten redac_driver
load redac_driver
units microns
snap internal

set port_number 1
foreach net {VDDA VSSA VREF XDRV NRC DRVH DRVL PREG PRER PD} {
    if {[info exists spine_x($net)]} {
        set high [lindex $span($net) end]
        box values [expr {$spine_x($net) - 0.15}] [expr {$high - 0.5}] [expr {$spine_x($net) + 0.15}] $high
        label $net c [expr {$net in $supplies ? "m3" : "m4"}]
    } else {
        set name [lsearch -inline -glob [array names track_y] *,$net]
        set left [expr {$net in $ports ? -1.0 : $track_left($name) - 0.3}]
        box values $left [expr {$track_y($name) - 0.15}] [expr {$left + 0.3}] [expr {$track_y($name) + 0.15}]
        label $net c m2
    }
    port make $port_number
    incr port_number
}
select top cell
