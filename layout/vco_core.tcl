# Device sizes
set follower_w 30.0
set follower_l 0.5

# Fingers per follower, even for A B B A. In weak inversion a narrower finger
# has a lower current at the same gate level, so we keep the fingers as wide
# as the array allows: the bias generator's replica is one finger of 30 um.
set follower_fingers 2
set rsil_w 0.5
set rsil_l 72.0
set nmos_w 6.5
set nmos_l 0.5
set pmos_w 13.0
set pmos_l 0.5
set hold_w 2.0
set hold_l 0.5
set stage_fingers 2
set stages 21

# Rules and pitches
set cont 0.16
set cont_enclosure 0.07
set gate_to_cont 0.14
set endcap 0.18
set strap 0.26
set via 0.2
set track 0.3
set stage_pitch 3.4

proc f {x} { return [format %.3f $x] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}

proc pin {name layer x y} {
    box values [f $x]um [f $y]um [f $x]um [f $y]um
    label $name center $layer
    port make
}

proc via12 {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via12_on_strap {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via23 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Contact columns of a row of fingers with alternating source and drain
proc column_x {x0 l i} {
    global cont cont_enclosure gate_to_cont
    return [expr {$x0 + $cont_enclosure + $cont / 2.0 + $i * ($cont + 2 * $gate_to_cont + $l)}]
}

proc gate_x {x0 l i} {
    global cont gate_to_cont
    return [expr {[column_x $x0 $l $i] + $cont / 2.0 + $gate_to_cont}]
}

proc row_width {l nf} {
    global cont cont_enclosure gate_to_cont
    return [expr {2 * $cont_enclosure + $cont + $nf * ($cont + 2 * $gate_to_cont + $l)}]
}

# Active, contacts and straps of one row; y1 and y2 bound the active.
# Metal1 goes down before each contact area, because Metal1 painted over a
# contact turns it back into bare diffusion.
proc mos_row {diff contact x0 y1 y2 l nf} {
    global cont cont_enclosure strap
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    rect $diff $x0 $y1 [expr {$x0 + [row_width $l $nf]}] $y2
    for {set i 0} {$i <= $nf} {incr i} {
        set xc [column_x $x0 $l $i]
        rect metal1 [expr {$xc - $strap / 2}] [expr {$y1 + 0.02}] [expr {$xc + $strap / 2}] [expr {$y2 - 0.02}]
        rect $contact [expr {$xc - $cont / 2}] [expr {$y1 + $cont_enclosure}] [expr {$xc + $cont / 2}] [expr {$y2 - $cont_enclosure}]
    }
}

set design vco_core
set extblock {}
cellname create $design
load $design
drc off

# Follower array
#
# Each follower is split into fingers, placed A B B A about x = 0, and each
# group of fingers sits in its own isolated p-well, so that the body can be
# tied to the source. The wells share one nBuLay, walled by an n-well ring
# on VDDA. Each follower's drain has its own pin, DP or DN, for its cascode.
set finger_w [expr {$follower_w / $follower_fingers}]
set group [expr {$follower_fingers / 2}]
set groups [list A $group B [expr {2 * $group}] A $group]
set hole_margin 0.5
set wall 0.8
set side 1.0
set holes {}
set width $side
foreach {who nf} $groups {
    set hole [expr {[row_width $follower_l $nf] + 2 * $hole_margin}]
    lappend holes $who $nf $width $hole
    set width [expr {$width + $hole + $wall}]
}
set array_w [expr {$width - $wall + $side}]
set dn_x0 [expr {-$array_w / 2.0}]
set dn_x1 [expr {$array_w / 2.0}]

# local heights above the nBuLay's lower edge
set tie_y1 1.40
set tie_y2 1.90
set act_y1 2.40
set act_y2 [expr {$act_y1 + $finger_w}]
set bar_y1 [expr {$act_y2 + 0.30}]
set bar_y2 [expr {$bar_y1 + 0.46}]
set pc_y [expr {($bar_y1 + $bar_y2) / 2.0}]
set dn_h [expr {$bar_y2 + 1.24}]
set y0 [expr {-$dn_h / 2.0}]

rect dnwell $dn_x0 $y0 $dn_x1 [expr {$y0 + $dn_h}]
rect nwell [expr {$dn_x0 - 0.5}] [expr {$y0 - 0.5}] [expr {$dn_x1 + 0.5}] [expr {$y0 + $dn_h + 0.5}]

set track_sb [expr {$y0 + $act_y1 + 1.6}]
set track_sa [expr {$track_sb + 1.2}]
set track_da [expr {$y0 + $act_y2 - 1.3}]
set track_db [expr {$track_da - 1.2}]
set track_vdda [expr {$track_db - 1.2}]
set track_ga [expr {$y0 + $pc_y}]
set track_gb [expr {$track_ga + 0.8}]

foreach {who nf hx hole} $holes {
    set hx [expr {$dn_x0 + $hx}]
    rect pwell $hx [expr {$y0 + $side}] [expr {$hx + $hole}] [expr {$y0 + $dn_h - $side}]
    set x0 [expr {$hx + $hole_margin}]
    set x1 [expr {$x0 + [row_width $follower_l $nf]}]

    # body tie
    rect psd $x0 [expr {$y0 + $tie_y1}] $x1 [expr {$y0 + $tie_y2}]
    rect metal1 $x0 [expr {$y0 + $tie_y1}] $x1 [expr {$y0 + $tie_y2}]
    rect psc [expr {$x0 + 0.15}] [expr {$y0 + $tie_y1 + 0.17}] [expr {$x1 - 0.15}] [expr {$y0 + $tie_y2 - 0.17}]

    mos_row ndiff ndc $x0 [expr {$y0 + $act_y1}] [expr {$y0 + $act_y2}] $follower_l $nf
    for {set i 0} {$i < $nf} {incr i} {
        set gx [gate_x $x0 $follower_l $i]
        rect poly $gx [expr {$y0 + $act_y1 - $endcap}] [expr {$gx + $follower_l}] [expr {$y0 + $bar_y2}]
        set gc [expr {$gx + $follower_l / 2.0}]
        rect pc [expr {$gc - 0.08}] [expr {$y0 + $pc_y - 0.08}] [expr {$gc + 0.08}] [expr {$y0 + $pc_y + 0.08}]
    }
    set g0 [gate_x $x0 $follower_l 0]
    set gl [expr {[gate_x $x0 $follower_l [expr {$nf - 1}]] + $follower_l}]
    rect poly $g0 [expr {$y0 + $bar_y1}] $gl [expr {$y0 + $bar_y2}]
    set gate_x0 [expr {$g0 + $follower_l / 2.0 - 0.13}]
    set gate_x1 [expr {$gl - $follower_l / 2.0 + 0.13}]
    rect metal1 $gate_x0 [expr {$y0 + $pc_y - 0.13}] $gate_x1 [expr {$y0 + $pc_y + 0.13}]

    # sources down to the body tie, drains and sources up to the tracks
    for {set i 0} {$i <= $nf} {incr i} {
        set xc [column_x $x0 $follower_l $i]
        if {$i % 2 == 0} {
            rect metal1 [expr {$xc - $strap / 2}] [expr {$y0 + $tie_y1}] [expr {$xc + $strap / 2}] [expr {$y0 + $act_y1 + 0.03}]
            via12 $xc [expr {$who eq "A" ? $track_sa : $track_sb}]
        } else {
            via12 $xc [expr {$who eq "A" ? $track_da : $track_db}]
        }
    }
    if {$who eq "A"} {
        via12 [expr {$gate_x0 + 0.2}] $track_ga
    } else {
        rect metal1 $gate_x0 [expr {$y0 + $pc_y}] [expr {$gate_x0 + 0.4}] $track_gb
        via12 [expr {$gate_x0 + 0.2}] $track_gb
    }
}

# n-well ring taps on both sides
foreach xs [list [expr {$dn_x0 + 0.1}] [expr {$dn_x1 - 0.7}]] {
    rect nsd $xs [expr {$y0 + 0.4}] [expr {$xs + 0.6}] [expr {$y0 + $dn_h - 0.4}]
    rect metal1 [expr {$xs + 0.17}] [expr {$y0 + 0.5}] [expr {$xs + 0.43}] [expr {$y0 + $dn_h - 0.5}]
    rect nsc [expr {$xs + 0.22}] [expr {$y0 + 0.55}] [expr {$xs + 0.38}] [expr {$y0 + $dn_h - 0.55}]
    via12 [expr {$xs + 0.3}] $track_vdda
}

# Array tracks
set array_left [expr {$dn_x0 - 1.0}]
set rsil_x0 [expr {-$rsil_l / 2.0}]
set rsil_x1 [expr {$rsil_l / 2.0}]
set source_x [expr {$rsil_x0 - 1.5}]
set vss_x [expr {$rsil_x0 - 2.7}]
set hold_x [expr {$vss_x - 0.8}]
rect metal2 $array_left [expr {$track_vdda - $track / 2}] [expr {$dn_x1 - 0.1}] [expr {$track_vdda + $track / 2}]
rect metal2 $array_left [expr {$track_da - $track / 2}] [expr {$dn_x1 - 1.0}] [expr {$track_da + $track / 2}]
rect metal2 $array_left [expr {$track_db - $track / 2}] [expr {$dn_x1 - 1.0}] [expr {$track_db + $track / 2}]
rect metal2 $array_left [expr {$track_ga - $track / 2}] [expr {$dn_x1 - 1.0}] [expr {$track_ga + $track / 2}]
rect metal2 $array_left [expr {$track_gb - $track / 2}] [expr {$dn_x1 - 1.0}] [expr {$track_gb + $track / 2}]
rect metal2 $source_x [expr {$track_sa - $track / 2}] [expr {$dn_x1 - 1.0}] [expr {$track_sa + $track / 2}]
rect metal2 $source_x [expr {$track_sb - $track / 2}] [expr {$dn_x1 - 1.0}] [expr {$track_sb + $track / 2}]
pin GP metal2 [expr {$array_left + 0.2}] $track_ga
pin GN metal2 [expr {$array_left + 0.2}] $track_gb
pin VDDA metal2 [expr {$array_left + 0.2}] $track_vdda
pin DP metal2 [expr {$array_left + 0.2}] $track_da
pin DN metal2 [expr {$array_left + 0.2}] $track_db

# Rings and their resistors
#
# Ring P lies above the array and ring N is its mirror image below. Outward
# from the array: rsil, VRING rail on its n-well taps, PMOS row, gate row,
# NMOS row, VSS rail on its substrate taps.
set rsil_gap 1.0
set ring_gap 3.0
set pmos_fw [expr {$pmos_w / $stage_fingers}]
set nmos_fw [expr {$nmos_w / $stage_fingers}]
set u_ntap1 0.30
set u_ntap2 0.80
set u_p1 1.30
set u_p2 [expr {$u_p1 + $pmos_fw}]
set u_well [expr {$u_p2 + 0.35}]
set u_bar1 [expr {$u_p2 + 0.40}]
set u_bar2 [expr {$u_bar1 + 0.46}]
set u_pc [expr {($u_bar1 + $u_bar2) / 2.0}]
set u_n1 [expr {$u_bar2 + 0.24}]
set u_n2 [expr {$u_n1 + $nmos_fw}]
set u_ptap1 [expr {$u_n2 + 0.50}]
set u_ptap2 [expr {$u_ptap1 + 0.50}]
set stage_w [row_width $pmos_l $stage_fingers]
set ring_x0 [expr {-$stages * $stage_pitch / 2.0}]
set ring_x1 [expr {-$ring_x0}]
set hold_x0 [expr {$ring_x0 - ($stage_pitch - $stage_w) / 2.0 - [row_width $hold_l 1]}]
set rsil_y [expr {$y0 + $dn_h + 0.5 + $rsil_gap + $rsil_w / 2.0}]
set ring_y [expr {$rsil_y + $rsil_w / 2.0 + $ring_gap}]

foreach {ring sign vring source_track} [list P 1 VRP $track_sa N -1 VRN $track_sb] {
    set base [expr {$sign * $ring_y}]
    proc y {u} "return \[expr {$base + $sign * \$u}\]"

    # rsil from the follower's source to VRING
    set ry [expr {$sign * $rsil_y}]
    set r1 [expr {$ry - $rsil_w / 2.0}]
    set r2 [expr {$ry + $rsil_w / 2.0}]
    set pad 0.36
    rect poly [expr {$rsil_x0 - 0.12 - $pad - 0.07}] $r1 [expr {$rsil_x1 + 0.12 + $pad + 0.07}] $r2
    lappend extblock [f [expr {$rsil_x0 - 0.12 - $pad - 0.25}]] [f [expr {$r1 - 0.18}]] [f [expr {$rsil_x1 + 0.12 + $pad + 0.25}]] [f [expr {$r2 + 0.18}]]
    rect rsil $rsil_x0 $r1 $rsil_x1 $r2
    foreach {xa xb} [list [expr {$rsil_x0 - 0.12 - $pad}] [expr {$rsil_x0 - 0.12}] [expr {$rsil_x1 + 0.12}] [expr {$rsil_x1 + 0.12 + $pad}]] {
        rect metal1 [expr {$xa - 0.05}] [expr {$ry - $pad / 2}] [expr {$xb + 0.05}] [expr {$ry + $pad / 2}]
        rect pc $xa [expr {$ry - $pad / 2}] $xb [expr {$ry + $pad / 2}]
    }
    set left_pad [expr {$rsil_x0 - 0.12 - $pad / 2.0}]
    set right_pad [expr {$rsil_x1 + 0.12 + $pad / 2.0}]
    rect metal1 [expr {$source_x + 0.5}] [expr {$ry - $pad / 2}] $left_pad [expr {$ry + $pad / 2}]
    via12 [expr {$source_x + 0.6}] $ry
    rect metal2 $source_x [expr {$ry - 0.2}] [expr {$source_x + 0.6}] [expr {$ry + 0.2}]
    via23 $source_x $ry
    via23 $source_x $source_track
    rect metal3 [expr {$source_x - 0.2}] $ry [expr {$source_x + 0.2}] $source_track
    rect metal1 [expr {$right_pad - 0.23}] $ry [expr {$right_pad + 0.23}] [y $u_ntap2]

    # supply rails and taps
    rect nwell [expr {$ring_x0 - 0.6}] [y 0] [expr {$ring_x1 + 0.6}] [y $u_well]
    rect nsd [expr {$ring_x0 - 0.2}] [y $u_ntap1] [expr {$ring_x1 + 0.2}] [y $u_ntap2]
    rect metal1 [expr {$ring_x0 - 0.2}] [y $u_ntap1] [expr {$right_pad + 0.23}] [y $u_ntap2]
    rect nsc [expr {$ring_x0 - 0.05}] [y [expr {$u_ntap1 + 0.17}]] [expr {$ring_x1 + 0.05}] [y [expr {$u_ntap2 - 0.17}]]
    rect psd [expr {$hold_x0 - 0.2}] [y $u_ptap1] [expr {$ring_x1 + 0.2}] [y $u_ptap2]
    rect metal1 [expr {$vss_x - 0.2}] [y $u_ptap1] [expr {$ring_x1 + 0.2}] [y $u_ptap2]
    rect psc [expr {$hold_x0 - 0.05}] [y [expr {$u_ptap1 + 0.17}]] [expr {$ring_x1 + 0.05}] [y [expr {$u_ptap2 - 0.17}]]
    pin $vring metal1 [expr {$ring_x1 + 0.1}] [y [expr {($u_ntap1 + $u_ntap2) / 2.0}]]
    pin VSS metal1 [expr {$ring_x1 + 0.1}] [y [expr {($u_ptap1 + $u_ptap2) / 2.0}]]
    set rail [y [expr {($u_ptap1 + $u_ptap2) / 2.0}]]
    via12 [expr {$vss_x + 0.6}] $rail
    rect metal2 $vss_x [expr {$rail - 0.2}] [expr {$vss_x + 0.6}] [expr {$rail + 0.2}]
    via23 $vss_x $rail

    # stages: stage k drives tap k from tap k-1
    for {set k 0} {$k < $stages} {incr k} {
        set x0 [expr {$ring_x0 + $k * $stage_pitch + ($stage_pitch - $stage_w) / 2.0}]
        mos_row pdiff pdc $x0 [y $u_p1] [y $u_p2] $pmos_l $stage_fingers
        mos_row ndiff ndc $x0 [y $u_n1] [y $u_n2] $nmos_l $stage_fingers
        for {set i 0} {$i < $stage_fingers} {incr i} {
            set gx [gate_x $x0 $pmos_l $i]
            rect poly $gx [y [expr {$u_p1 - $endcap}]] [expr {$gx + $pmos_l}] [y [expr {$u_n2 + $endcap}]]
        }
        set g0 [gate_x $x0 $pmos_l 0]
        set gl [expr {[gate_x $x0 $pmos_l [expr {$stage_fingers - 1}]] + $pmos_l}]
        rect poly $g0 [y $u_bar1] $gl [y $u_bar2]
        set gc [expr {$g0 + $pmos_l / 2.0}]
        rect pc [expr {$gc - 0.08}] [y [expr {$u_pc - 0.08}]] [expr {$gc + 0.08}] [y [expr {$u_pc + 0.08}]]

        for {set i 0} {$i <= $stage_fingers} {incr i} {
            set xc [column_x $x0 $pmos_l $i]
            if {$i % 2 == 0} {
                rect metal1 [expr {$xc - $strap / 2}] [y $u_ntap1] [expr {$xc + $strap / 2}] [y [expr {$u_p1 + 0.03}]]
                rect metal1 [expr {$xc - $strap / 2}] [y [expr {$u_n2 - 0.03}]] [expr {$xc + $strap / 2}] [y $u_ptap2]
            } else {
                rect metal1 [expr {$xc - $strap / 2}] [y [expr {$u_p1 + 0.02}]] [expr {$xc + $strap / 2}] [y [expr {$u_n2 - 0.02}]]
                set drain($k) $xc
            }
        }
        pin T$ring$k metal1 $drain($k) [y [expr {$u_p2 + 0.2}]]

        # input from the previous tap
        if {$k == 0} {
            set from [expr {$x0 - 0.6}]
        } else {
            set from $drain([expr {$k - 1}])
        }
        rect metal1 $from [y [expr {$u_pc - 0.13}]] [expr {$gc + 0.13}] [y [expr {$u_pc + 0.13}]]
    }

    # hold device left of stage 0
    set hold_y2 [expr {$u_n1 + $hold_w}]
    mos_row ndiff ndc $hold_x0 [y $u_n1] [y $hold_y2] $hold_l 1
    set gx [gate_x $hold_x0 $hold_l 0]
    rect poly $gx [y $u_bar1] [expr {$gx + $hold_l}] [y [expr {$hold_y2 + $endcap}]]
    set gc [expr {$gx + $hold_l / 2.0}]
    rect pc [expr {$gc - 0.08}] [y [expr {$u_pc - 0.08}]] [expr {$gc + 0.08}] [y [expr {$u_pc + 0.08}]]

    # gate out to HOLD
    rect metal1 [expr {$hold_x + 0.6}] [y [expr {$u_pc - 0.13}]] [expr {$gc + 0.13}] [y [expr {$u_pc + 0.13}]]
    via12 [expr {$hold_x + 0.6}] [y $u_pc]
    rect metal2 $hold_x [y [expr {$u_pc - 0.2}]] [expr {$hold_x + 0.6}] [y [expr {$u_pc + 0.2}]]
    via23 $hold_x [y $u_pc]

    # source down to the rail
    set xs [column_x $hold_x0 $hold_l 0]
    rect metal1 [expr {$xs - $strap / 2}] [y [expr {$hold_y2 - 0.03}]] [expr {$xs + $strap / 2}] [y $u_ptap2]

    # drain to tap 0 on Metal2
    set xd [column_x $hold_x0 $hold_l 1]
    set yd [y [expr {$u_n1 + $hold_w / 2.0}]]
    via12_on_strap $xd $yd
    via12_on_strap $drain(0) $yd
    rect metal2 $xd [expr {$yd - $track / 2}] $drain(0) [expr {$yd + $track / 2}]

    # the last tap closes the ring on Metal2
    set first [expr {$ring_x0 + ($stage_pitch - $stage_w) / 2.0 - 0.6}]
    set last $drain([expr {$stages - 1}])
    via12 $first [y $u_pc]
    via12_on_strap $last [y $u_pc]
    rect metal2 $first [y [expr {$u_pc - $track / 2}]] $last [y [expr {$u_pc + $track / 2}]]
}

# Magic writes no EXTBlock over rsil by itself, and without it the resistor
# is no device to LVS, so we give its area as a mask hint.
units microns
property MASKHINTS_EXTBLOCK $extblock

# VSS of both rings joined on Metal3
rect metal3 [expr {$vss_x - 0.2}] [y $u_ptap2] [expr {$vss_x + 0.2}] [expr {-[y $u_ptap2]}]

# HOLD of both rings joined on Metal3
rect metal3 [expr {$hold_x - 0.2}] [y $u_pc] [expr {$hold_x + 0.2}] [expr {-[y $u_pc]}]
pin HOLD metal3 $hold_x 0

select top cell
drc on
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "drc_count = $errors"
foreach {why boxes} [drc listall why] { puts "drc: $why ([llength $boxes]) [lrange $boxes 0 2]" }
set bbox [box values]
puts "bbox = $bbox"

set out_dir build/layout
file mkdir $out_dir
gds write $out_dir/$design.gds
quit -noprompt
