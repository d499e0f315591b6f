# ----------------------------------------------------------------------------
# wurgate_clamp.tcl  layout of the gate-source clamp loop
# ----------------------------------------------------------------------------

# ============================================================================
# Sizes
# ============================================================================

# stack and copy units of two fingers, ten a diode (W 400), one for the copy
set stack_w        20
set stack_l        0.6
set stack_units    10
set cascode_w      8
set cascode_l      0.6

# mirror units, one finger each: two per device, one for XMV1
set gnd_w          2
set gnd_l          2
set vcc_w          4
set vcc_l          2
set vneg_w         4
set vneg_l         2

# compensation MIM in units of the largest size the generator allows
set comp_w         30
set comp_nx        4
set comp_ny        4

# CP capacitor and zero resistor
set cp_w           5
set zero_w         2.85
set zero_l         3.1

# ============================================================================
# Placement
# ============================================================================

set unit_gap       0.5
set small_gap      0.6
set ring_margin    1.0
set row_y          -32.0
set channel_y      -20.0

# Start from an empty cell. A view left by an earlier run would otherwise be
# read back and every device placed twice.
file delete -force wurgate_clamp.mag
load wurgate_clamp
cellname delete (UNNAMED)
box 0 0 0 0

# ============================================================================
# Drawing procedures
# ============================================================================

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# The contact box is the cut area. Both metals get 0.1 um more on every side,
# so no enclosure rule depends on the direction.
proc via {cut x1 y1 x2 y2} {
    set layers {mcon {locali metal1} via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
    foreach layer [dict get $layers $cut] {
        rect $layer [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    rect $cut $x1 $y1 $x2 $y2
}

# one cut of each level from the first to the last, centred on x y
proc stack {x y cuts} {
    set size {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    foreach cut $cuts {
        set h [expr {[dict get $size $cut] / 2.0 + 0.04}]
        via $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# Kit device with its own origin at x y. The generator places a new device by
# its bounding box, so it is generated at 0 0 and then placed again.
proc device {kind name x y args} {
    set parameters [sky130::${kind}_defaults]
    foreach {key value} $args {
        dict set parameters $key $value
    }
    box 0 0 0 0
    magic::gencell sky130::$kind generated {*}$parameters
    select cell generated
    set cell [instance list celldef]
    delete
    set at [list [format %.3fum $x] [format %.3fum $y]]
    box {*}$at {*}$at
    getcell $cell child 0 0 parent {*}$at
    identify $name
    select clear
}

# tap ring inside x1 y1 x2 y2, contacts on the centre line
proc ring {tap x1 y1 x2 y2} {
    set contact [dict get {mvnsd mvnsc mvpsd mvpsc} $tap]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.41}] \
                            $x1 [expr {$y2 - 0.41}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + 0.41}] $y2 \
                            [expr {$x2 - 0.41}] $y1 $x2 $y2] {
        rect $tap $a $b $c $d
        rect locali [expr {$a + 0.04}] [expr {$b + 0.04}] [expr {$c - 0.04}] [expr {$d - 0.04}]
    }
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y1 + 0.29}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y2 - 0.29}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x1 + 0.29}] [expr {$y2 - 0.12}]
    rect $contact [expr {$x2 - 0.29}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Row of single-finger units of one kind. Each unit is {type left right name},
# with the nets of its two strips. Type D is a dummy, A the diode whose drain
# is the common gate, B the output. Strips go to the body bus below the centre
# line or to the output bus above it. Returns the ends of the row and the x of
# the gate exit on the bar.
#
# Every drain is the right strip. Magic's netlist names the right diffusion of
# a single finger as its drain, so the extracted netlist keeps the schematic's
# drain, which the stress measurement needs to tell gate-source from
# gate-drain voltage.
proc mirror {kind w l x0 y units body gap} {
    set half [expr {$l / 2.0 + 0.29}]
    set strip [expr {$l / 2.0 + 0.145}]
    set pad [expr {$w / 2.0 + ($kind eq "sky130_fd_pr__pfet_g5v0d10v5" ? 0.205 : 0.16)}]
    set pitch [expr {2 * $half + $gap}]
    set active {}
    set index 0
    foreach unit $units {
        lassign $unit type left right
        set x [expr {$x0 + $index * $pitch}]
        device $kind [format %s_%d [lindex $unit 3] $index] $x $y w $w l $l nf 1 guard 0
        foreach side {-1 1} net [list $left $right] {
            set xs [expr {$x + $side * $strip}]
            if {$net eq $body} {
                via via1 [expr {$xs - 0.13}] [expr {$y - $w / 2.0 + 0.25}] [expr {$xs + 0.13}] [expr {$y - 0.25}]
            } elseif {$type eq "B"} {
                via via1 [expr {$xs - 0.13}] [expr {$y + 0.3}] [expr {$xs + 0.13}] [expr {$y + $w / 2.0 - 0.25}]
            }
        }
        # gate to drain, outer strip for a dummy
        set tie 0
        if {$type eq "A"} {
            set tie [expr {$left eq $body ? 1 : -1}]
        } elseif {$type eq "D"} {
            set tie [expr {$index == 0 ? -1 : 1}]
        }
        if {$tie != 0} {
            set xa [expr {$x + $tie * ($l / 2.0 - 0.1)}]
            set xb [expr {$x + $tie * ($l / 2.0 + 0.26)}]
            rect metal1 [expr {min($xa, $xb)}] [expr {$y + $w / 2.0 - 0.2}] \
                        [expr {max($xa, $xb)}] [expr {$y + $pad + 0.23}]
        }
        if {$type ne "D"} {
            lappend active $x
        }
        incr index
    }

    # gate bar over the active units
    set xa [expr {[lindex $active 0] - $l / 2.0 + 0.02}]
    set xb [expr {[lindex $active end] + $l / 2.0 - 0.02}]
    rect metal1 $xa [expr {$y + $pad}] $xb [expr {$y + $pad + 0.23}]
    set xm [expr {($xa + $xb) / 2.0}]
    rect metal1 [expr {$xm - 0.25}] [expr {$y + $pad}] [expr {$xm + 0.25}] [expr {$y + $pad + 0.6}]
    via via1 [expr {$xm - 0.13}] [expr {$y + $pad + 0.22}] [expr {$xm + 0.13}] [expr {$y + $pad + 0.48}]

    set xl [expr {$x0 - $half}]
    set xr [expr {$x0 + ($index - 1) * $pitch + $half}]
    return [list $xl $xr $xm [expr {$pad + 0.23}]]
}

# ============================================================================
# Stack, copy and cascode, one row in the S n-well
# ============================================================================

# Offsets follow the generator. Strip centres sit 0.145 um from the gate
# edge, diffusion ends 0.29 um past the gate, and the poly contact pads start
# 0.205 um (pfet) or 0.16 um (nfet) above the diffusion.

set pfet   sky130_fd_pr__pfet_g5v0d10v5
set nfet   sky130_fd_pr__nfet_g5v0d10v5
set half   [expr {$stack_l + 0.435}]
set pitch  [expr {2 * $half + $unit_gap}]
set top    [expr {$stack_w / 2.0}]
set bar    [expr {$top + 0.205}]

# bus    low    high
set band {
    N2     7.0    9.0
    N1     4.0    6.0
    G      1.0    3.0
    CC    -2.0    0.0
    CP     1.0    3.0
    S     -9.5   -3.0
}
foreach {net low high} $band {
    dict set bus $net [list $low $high]
}

# unit   source  drain
set role {
    XMK1   S       N1
    XMK2   N1      N2
    XMK3   N2      G
    XMC    S       CC
    DUMMY  S       S
}
foreach {unit source drain} $role {
    dict set nets $unit [list $source $drain]
}

# The copy sits at the centre with XMK1 on both sides, whose bars carry its
# gate. Mirrored halves put every diode's centroid on the copy.
set side {}
for {set i 0} {$i < $stack_units / 2} {incr i} {
    lappend side XMK3 XMK2 XMK1
}
set row [concat DUMMY $side XMC [lreverse $side] DUMMY]

set index 0
set count {}
set span {}
foreach unit $row {
    set x [expr {$index * $pitch}]
    dict incr count $unit
    device $pfet [format %s_%d $unit [dict get $count $unit]] $x 0 w $stack_w l $stack_l nf 2 guard 0
    lassign [dict get $nets $unit] source drain
    foreach xs [list [expr {$x - $stack_l - 0.29}] $x [expr {$x + $stack_l + 0.29}]] \
            net [list $source $drain $source] {
        lassign [dict get $bus $net] low high
        via via1 [expr {$xs - 0.13}] [expr {$low + 0.2}] [expr {$xs + 0.13}] [expr {$high - 0.2}]
        dict lappend span $net $xs
    }
    set xa [expr {$x - $stack_l - 0.125}]
    set xb [expr {$x + $stack_l + 0.125}]
    if {$unit eq "XMC"} {
        set xa [expr {$xa - $pitch}]
        set xb [expr {$xb + $pitch}]
    } else {
        rect metal1 [expr {$x - 0.115}] [expr {$top - 0.2}] [expr {$x + 0.115}] [expr {$bar + 0.1}]
    }
    rect metal1 $xa $bar $xb [expr {$bar + 0.23}]
    incr index
}
set row_end [expr {($index - 1) * $pitch + $half}]

# cascode beyond the dummy, gate up to N2
set cascode_half [expr {$cascode_l / 2.0 + 0.29}]
set cascode_strip [expr {$cascode_l / 2.0 + 0.145}]
set xcc [expr {$row_end + 0.8 + $cascode_half}]
device $pfet XMCC $xcc 0 w $cascode_w l $cascode_l nf 1 guard 0
foreach xs [list [expr {$xcc - $cascode_strip}] [expr {$xcc + $cascode_strip}]] net {CC CP} {
    lassign [dict get $bus $net] low high
    via via1 [expr {$xs - 0.13}] [expr {$low + 0.2}] [expr {$xs + 0.13}] [expr {$high - 0.2}]
    dict lappend span $net $xs
}
set pad [expr {$cascode_w / 2.0 + 0.205}]
rect metal1 [expr {$xcc - $cascode_l / 2.0 + 0.02}] $pad [expr {$xcc + $cascode_l / 2.0 - 0.02}] [expr {$pad + 0.23}]
rect metal1 [expr {$xcc - 0.28}] $pad [expr {$xcc + 0.28}] [expr {$pad + 0.75}]
via via1 [expr {$xcc - 0.13}] [expr {$pad + 0.35}] [expr {$xcc + 0.13}] [expr {$pad + 0.61}]
lassign [dict get $bus N2] low high
rect metal2 [expr {$xcc - 0.23}] [expr {$pad + 0.25}] [expr {$xcc + 0.23}] $high
dict lappend span N2 $xcc

# guard ring, S well and tie
set x1 [expr {-$half - $ring_margin - 0.41}]
set x2 [expr {$xcc + $cascode_half + $ring_margin + 0.41}]
set y2 [expr {$top + 0.435 + $ring_margin + 0.41}]
ring mvnsd $x1 -$y2 $x2 $y2
rect nwell [expr {$x1 - 0.5}] [expr {-$y2 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
set s_ring [expr {$x1 + 0.205}]
lassign [dict get $bus S] low high
stack $s_ring [expr {($low + $high) / 2.0}] {mcon via1}
dict lappend span S $s_ring

# buses
foreach net {N2 N1 G CC CP S} {
    lassign [dict get $bus $net] low high
    set xs [lsort -real [dict get $span $net]]
    rect metal2 [expr {[lindex $xs 0] - 0.3}] $low [expr {[lindex $xs end] + 0.3}] $high
}

# ============================================================================
# Zero resistor and compensation MIM
# ============================================================================

# The lower head of the resistor lands on the G bus, the upper one rises to
# the bottom-plate strap under the array.
lassign [dict get $bus G] low high
set head_low  [expr {$zero_l / 2.0 - 0.025}]
set head_high [expr {$zero_l / 2.0 + 2.02}]
set xrz [expr {$x1 - 10.0}]
set yrz [expr {($low + $high) / 2.0 + ($head_low + $head_high) / 2.0}]
set zero_kind sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $zero_w]]
device $zero_kind XRZ $xrz $yrz l $zero_l
via via1 [expr {$xrz - 0.5}] [expr {$yrz - $head_high + 0.3}] [expr {$xrz + 0.5}] [expr {$yrz - $head_low - 0.3}]
rect metal2 [expr {$xrz - 0.6}] $low $pitch $high
via via1 [expr {$xrz - 0.5}] [expr {$yrz + $head_low + 0.3}] [expr {$xrz + 0.5}] [expr {$yrz + $head_high - 0.3}]

# Stubs as the generator draws them: top plates 0.73 um left of each column
# centre, bottom plates half a pitch right of it, both on metal4 at the
# array's top and bottom edges.
set comp_pitch [expr {$comp_w + 3.06}]
set comp_edge  [expr {$comp_ny * $comp_pitch / 2.0 - 2.92}]
set xcg 50.0
set ycg [expr {$y2 + 0.5 + 3.0 + $comp_edge + 1.8}]
device sky130_fd_pr__cap_mim_m3_1 XCG $xcg $ycg w $comp_w l $comp_w nx $comp_nx ny $comp_ny

set strap_gz [expr {$ycg - $comp_edge - 1.8}]
set strap_s  [expr {$ycg + $comp_edge + 1.3}]
for {set i 0} {$i < $comp_nx} {incr i} {
    set column [expr {$xcg + ($i - ($comp_nx - 1) / 2.0) * $comp_pitch}]
    set plate  [expr {$column - 0.73}]
    set bottom [expr {$column + $comp_pitch / 2.0 - 0.86}]
    rect metal4 [expr {$plate - 0.26}] [expr {$ycg + $comp_edge - 0.5}] [expr {$plate + 0.26}] [expr {$strap_s + 0.5}]
    rect metal4 [expr {$bottom - 0.26}] [expr {$strap_gz + 0.5}] [expr {$bottom + 0.26}] [expr {$ycg - $comp_edge + 0.5}]
}

# GZ from the resistor to the bottom-plate strap
set column_last [expr {$xcg + (($comp_nx - 1) / 2.0) * $comp_pitch}]
rect metal2 [expr {$xrz - 0.4}] [expr {$yrz + $head_low + 0.2}] [expr {$xrz + 0.4}] [expr {$strap_gz + 0.4}]
stack $xrz $strap_gz {via2 via3}
rect metal4 [expr {$xrz - 0.5}] [expr {$strap_gz - 0.5}] [expr {$column_last + $comp_pitch / 2.0}] [expr {$strap_gz + 0.5}]

# S from the row's tie up the left side to the top-plate strap
set xs_column [expr {$xrz - 6.0}]
lassign [dict get $bus S] low high
set ys [expr {($low + $high) / 2.0}]
rect metal2 [expr {$xs_column - 0.6}] $low [expr {$x1 + 0.5}] $high
stack $xs_column $ys {via2}
rect metal3 [expr {$xs_column - 0.6}] $ys [expr {$xs_column + 0.6}] $strap_s
stack $xs_column $strap_s {via3}
rect metal4 [expr {$xs_column - 0.5}] [expr {$strap_s - 0.5}] [expr {$column_last + 0.5}] [expr {$strap_s + 0.5}]

# ============================================================================
# GND pair, VCC mirror and VNEG mirror
# ============================================================================

# GND pair, common centroid, p-substrate
set xg0 14.0
lassign [mirror $nfet $gnd_w $gnd_l $xg0 $row_y {
    {D GND GND XMG_DUMMY} {A GND CP XMG1} {B GND X XMG2} {B GND X XMG2} {A GND CP XMG1} {D GND GND XMG_DUMMY}
} GND $small_gap] gl gr gm gbar
set gy [expr {$gnd_w / 2.0 + 0.39 + $ring_margin + 0.41}]
set g1 [expr {$gl - $ring_margin - 0.41}]
set g2 [expr {$gr + $ring_margin + 0.41}]
ring mvpsd $g1 [expr {$row_y - $gy}] $g2 [expr {$row_y + $gy}]

# VCC mirror, common centroid, n-well at VCC
set xp0 [expr {$g2 + 5.0 + $ring_margin + 0.41 + $vcc_l / 2.0 + 0.29}]
lassign [mirror $pfet $vcc_w $vcc_l $xp0 $row_y {
    {D VCC VCC XMP_DUMMY} {A VCC X XMP1} {B VCC Y XMP2} {B VCC Y XMP2} {A VCC X XMP1} {D VCC VCC XMP_DUMMY}
} VCC $small_gap] pl pr pm pbar
set py [expr {$vcc_w / 2.0 + 0.435 + $ring_margin + 0.41}]
set p1 [expr {$pl - $ring_margin - 0.41}]
set p2 [expr {$pr + $ring_margin + 0.41}]
ring mvnsd $p1 [expr {$row_y - $py}] $p2 [expr {$row_y + $py}]
rect nwell [expr {$p1 - 0.5}] [expr {$row_y - $py - 0.5}] [expr {$p2 + 0.5}] [expr {$row_y + $py + 0.5}]

# VNEG mirror, 1:2 centred, isolated p-well over deep n-well. The n-well ring
# overlaps the deep n-well edge and carries the VCC tap.
set well_gap 2.0
set xv0 [expr {$p2 + 8.0 + 2.0 + $well_gap + $ring_margin + 0.41 + $vneg_l / 2.0 + 0.29}]
lassign [mirror $nfet $vneg_w $vneg_l $xv0 $row_y {
    {D VNEG VNEG XMV_DUMMY} {B VNEG PD XMV2} {A VNEG Y XMV1} {B VNEG PD XMV2} {D VNEG VNEG XMV_DUMMY}
} VNEG $small_gap] vl vr vm vbar
set vy [expr {$vneg_w / 2.0 + 0.39 + $ring_margin + 0.41}]
set v1 [expr {$vl - $ring_margin - 0.41}]
set v2 [expr {$vr + $ring_margin + 0.41}]
ring mvpsd $v1 [expr {$row_y - $vy}] $v2 [expr {$row_y + $vy}]
set d1 [expr {$v1 - $well_gap - 1.5}]
set d2 [expr {$v2 + $well_gap + 1.5}]
set dy [expr {$vy + $well_gap + 1.5}]
rect dnwell $d1 [expr {$row_y - $dy}] $d2 [expr {$row_y + $dy}]
foreach {a b c d} [list $d1 [expr {$row_y - $dy}] $d2 [expr {$row_y - $dy + 1.5}] \
                        $d1 [expr {$row_y + $dy - 1.5}] $d2 [expr {$row_y + $dy}] \
                        $d1 [expr {$row_y - $dy}] [expr {$d1 + 1.5}] [expr {$row_y + $dy}] \
                        [expr {$d2 - 1.5}] [expr {$row_y - $dy}] $d2 [expr {$row_y + $dy}]] {
    rect nwell [expr {$a - 0.5}] [expr {$b - 0.5}] [expr {$c + 0.5}] [expr {$d + 0.5}]
}
ring mvnsd [expr {$d1 + 0.3}] [expr {$row_y - $dy + 0.3}] [expr {$d2 - 0.3}] [expr {$row_y + $dy - 0.3}]

# ============================================================================
# Straps between the blocks
# ============================================================================

# buses of each row: body left to its ring tie, output right
foreach {w left right bar body out x1b x2b xlabel} [list \
        $gnd_w  $gl $gr $gbar GND  X  $g1 $g2 [expr {$g1 - 3.0}] \
        $vcc_w  $pl $pr $pbar VCC  Y  $p1 $p2 [expr {$g2 + 2.5}] \
        $vneg_w $vl $vr $vbar VNEG PD $v1 $v2 [expr {$p2 + 3.5}]] {
    set body_low  [expr {$row_y - $w / 2.0 + 0.1}]
    set body_high [expr {$row_y - 0.1}]
    set out_low   [expr {$row_y + 0.15}]
    set out_high  [expr {$row_y + $w / 2.0 - 0.1}]
    rect metal2 $xlabel $body_low [expr {$right + 0.1}] $body_high
    stack [expr {$x1b + 0.205}] [expr {($body_low + $body_high) / 2.0}] {mcon via1}
    rect metal2 [expr {$left + 0.5}] $out_low [expr {$x2b + 1.8}] $out_high
    dict set exit $body [list $xlabel $body_low $body_high]
    dict set exit $out [list [expr {$x2b + 1.8}] $out_low $out_high]
}

# X and Y over the gap to the next row's gate exit
set route_y [expr {$row_y + 6.0}]
foreach net {X Y} xm [list $pm $vm] ybar [list $pbar $vbar] {
    lassign [dict get $exit $net] xe low high
    rect metal2 [expr {$xe - 0.6}] $low $xe [expr {$route_y + 0.3}]
    rect metal2 [expr {$xe - 0.6}] [expr {$route_y - 0.3}] [expr {$xm + 0.25}] [expr {$route_y + 0.3}]
    rect metal2 [expr {$xm - 0.25}] [expr {$row_y + $ybar}] [expr {$xm + 0.25}] [expr {$route_y + 0.3}]
}

# CP from the cascode down the right side and along the channel
lassign [dict get $bus CP] low high
set xcp_route [expr {$x2 + 2.0}]
rect metal2 [expr {$xcc}] $low [expr {$xcp_route + 0.3}] $high
rect metal2 [expr {$xcp_route - 0.3}] [expr {$channel_y - 0.3}] [expr {$xcp_route + 0.3}] $high
set xcap [expr {$g1 - 8.0}]
rect metal2 [expr {$xcap - 1.0}] [expr {$channel_y - 0.3}] [expr {$xcp_route + 0.3}] [expr {$channel_y + 0.3}]
rect metal2 [expr {$gm - 0.25}] [expr {$row_y + $gbar}] [expr {$gm + 0.25}] $channel_y

# CP capacitor, top plate down from the channel, bottom plate to GND
device sky130_fd_pr__cap_mim_m3_1 XCP $xcap $row_y w $cp_w l $cp_w
stack [expr {$xcap - 0.7}] $channel_y {via2 via3}
rect metal4 [expr {$xcap - 1.0}] $row_y [expr {$xcap - 0.4}] $channel_y
set plate_edge [expr {$cp_w / 2.0 + 0.93}]
lassign [dict get $exit GND] xe low high
rect metal3 [expr {$xcap + 1.5}] [expr {$row_y - 1.0}] [expr {$xcap + $plate_edge + 1.5}] [expr {$row_y + 0.2}]
rect metal2 [expr {$xcap + $plate_edge + 0.4}] $low $xe $high
via via2 [expr {$xcap + $plate_edge + 0.6}] [expr {$low + 0.1}] [expr {$xcap + $plate_edge + 0.88}] [expr {$low + 0.38}]

# VCC to the deep n-well ring under the rows
set yvcc [expr {$row_y - $py + 0.205}]
stack $pm $yvcc {mcon via1 via2}
stack [expr {$d1 + 0.505}] $yvcc {mcon via1 via2}
rect metal3 [expr {$pm - 0.3}] [expr {$yvcc - 0.3}] [expr {$d1 + 0.805}] [expr {$yvcc + 0.3}]

# ============================================================================
# Ports
# ============================================================================

lassign [dict get $bus S] low high
pin S metal2 [expr {$xs_column - 0.6}] $low [expr {$xs_column + 0.6}] $high
lassign [dict get $bus G] low high
pin G metal2 [expr {$x1 - 2.0}] $low [expr {$x1 - 1.0}] $high
foreach net {PD VCC GND VNEG} {
    lassign [dict get $exit $net] xe low high
    pin $net metal2 [expr {$xe - 0.6}] $low $xe $high
}

# ============================================================================
# Output
# ============================================================================

select top cell
writeall force
gds write wurgate_clamp.gds
quit -noprompt
