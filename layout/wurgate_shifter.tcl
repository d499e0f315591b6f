# ----------------------------------------------------------------------------
# wurgate_shifter.tcl  negative level shifter layout
# ----------------------------------------------------------------------------

# ============================================================================
# Devices
# ============================================================================

# name    kind  w     l     nf  guard ring
set devices {
  XMIP    pfet  2     0.5   1   VCC
  XMINJ   pfet  2     0.5   1   VCC
  XMIN    nfet  1     0.5   1   GND
  XMIRR   nfet  1     1     12  VNEG
  XMBN    nfet  0.5   0.5   1   VNEG
  XMCN    nfet  1     0.5   1   VNEG
  XMYN    nfet  2     0.5   2   VNEG
  XMBP    pfet  1     0.5   1   GND
  XMCP    pfet  2     0.5   1   GND
  XMYP    pfet  2     0.5   4   GND
}

# gate, then the diffusion columns from left to right
set nets {
  XMIP    {A    AB VCC}
  XMINJ   {AB   NR VCC}
  XMIN    {A    AB GND}
  XMIRR   {-    VNEG VNEG Z VNEG Z VNEG W VNEG Z VNEG Z VNEG VNEG}
  XMBN    {Z    YB VNEG}
  XMCN    {YB   ZD VNEG}
  XMYN    {ZD   Y VNEG Y}
  XMBP    {Z    YB GND}
  XMCP    {YB   ZD GND}
  XMYP    {ZD   Y GND Y GND Y}
}

# XMIRR holds the mirror XMD:XMM in unit fingers of W 1, common centroid,
# with a dummy at each end:
#   dummy  M M M M  D D  M M M M  dummy
# The dummies' gates go to their outer columns and the D gates to the bar.

# Row, left to right, each with its space from the previous edge (guard ring
# centre line or deep n-well edge). "dnw" opens and closes the isolated p-well.
# XMIN stands in the 4.5 um that the VCC n-well keeps from the deep n-well, and
# 5.0 um keeps the GND n-well of the output PMOS as far from it.
set row {
  XMIP    0.0
  XMINJ   1.6
  XMIN    1.6
  dnw     1.6
  XMIRR   1.6
  XMBN    1.6
  XMCN    1.6
  XMYN    1.6
  dnw     1.6
  XMBP    5.0
  XMCP    1.6
  XMYP    1.6
}

# PMOS that share one n-well
set nwells {
  {XMIP XMINJ}
  {XMBP XMCP XMYP}
}

# Resistors below the row, 540 um of 0.35 um high-resistance poly in a snake
# of 36 fingers, turned so that both ends face the row. The finger length
# gives 540 um between the contacts as Magic extracts it.
# name    fingers  length  left right  space
set resistors {
  XRINJ   36       14.99   NR   W      0.0
  XRZ     36       14.99   Z    GND    2.5
}

# nets that join the gate tracks above the row to the drain tracks below
set risers {
  AB  {XMIP  XMINJ}
  Z   {XMIRR XMBN}
  YB  {XMBN  XMCN}
  ZD  {XMCN  XMYN}
}

# track order below the row, from the row down, and above the row, upward
set bottom_tracks {VNEG VCC AB YB ZD Y Z W NR GND}
set top_tracks    {A AB Z YB ZD}

# ports in their order, each labelled on its track
set ports {A top Y bottom YB bottom VCC bottom GND bottom VNEG bottom}

# ============================================================================
# Rules
# ============================================================================

set dnw_margin   1.6    ;# guard ring centre line to deep n-well edge
set track_pitch  0.6
set track_width  0.3
set stub_width   0.26
set via_size     0.26
set channel_gap  0.7    ;# deep n-well ring to the first track
set res_gap      0.7    ;# last track to the resistors' guard rings
set stub_clear   0.6    ;# resistor end to a stub of another net, centres

# Generated g5v0d10v5 devices with the gate contact on top only: the space
# between gates, and the gate's and the gate pad's offsets from the middle.
#         space   gate     pad
set mos {
  nfet    {0.29   -0.155   0.12}
  pfet    {0.29   -0.18    0.14}
}

# ============================================================================
# Helpers
# ============================================================================

# rect, via1 and mcon in um on the 5 nm grid
source [file join [file dirname [info script]] draw.tcl]

# Place a generated device with its origin at (0, 0) and return its guard
# ring centre line as {x0 y0 x1 y1} um.
proc place {generator name parameters {flip 0}} {
  box values 0 0 0 0
  magic::gencell sky130::$generator $name {*}$parameters
  pushstack [instance list celldef $name]
  lassign [property FIXED_BBOX] f0 f1 f2 f3
  popstack
  select cell $name
  if {$flip} {upsidedown}
  lassign [box values] b0 b1
  move to [expr {$b0 + $f0}]i [expr {$b1 + $f1}]i
  select clear
  return [list [expr {$f0 / 200.0}] [expr {$f1 / 200.0}] [expr {$f2 / 200.0}] [expr {$f3 / 200.0}]]
}

proc shift {name dx dy} {
  select cell $name
  move e [u $dx]i
  move n [u $dy]i
  select clear
}

# stubs wait for the track heights: {net x y} each
set bottom_stubs {}
set top_stubs {}

proc stub {channel net x y} {
  lappend ::${channel}_stubs [list $net $x $y]
}

# ============================================================================
# Placement
# ============================================================================

drc off
snap internal
cellname rename (UNNAMED) wurgate_shifter

foreach {name kind w l nf net} $devices {
  dict set device $name [list $kind $w $l $nf]
}

set edge 0.0
set island {}
set dnw_open {}
set inside 0
foreach {name space} $row {
  set edge [expr {$edge + $space}]
  if {$name eq "dnw"} {
    if {$dnw_open eq ""} {
      set dnw_open $edge
      set inside 1
    } else {
      set dnw_close $edge
      set inside 0
    }
    continue
  }
  lassign [dict get $device $name] kind w l nf
  set p [sky130::sky130_fd_pr__${kind}_g5v0d10v5_defaults]
  dict set p w $w
  dict set p l $l
  dict set p nf $nf
  dict set p botc 0
  lassign [place sky130_fd_pr__${kind}_g5v0d10v5 $name $p] r0 r1 r2 r3
  set dx [expr {$edge - $r0}]
  shift $name $dx 0.0
  set origin($name) $dx
  set ring($name) [list $edge $r1 [expr {$r2 + $dx}] $r3]
  set edge [lindex $ring($name) 2]
  if {$inside} {lappend island $name}
}

# ============================================================================
# Wells
# ============================================================================

# isolated p-well at VNEG over deep n-well, whose n-well ring is tapped to VCC
set dnw_bottom 0.0
set dnw_top 0.0
foreach name $island {
  set dnw_bottom [expr {min($dnw_bottom, [lindex $ring($name) 1] - $dnw_margin)}]
  set dnw_top [expr {max($dnw_top, [lindex $ring($name) 3] + $dnw_margin)}]
}
box values [u $dnw_open] [u $dnw_bottom] [u $dnw_close] [u $dnw_top]
sky130::mvdeep_nwell_draw
rect pwell [expr {$dnw_open + 1.03}] [expr {$dnw_bottom + 1.03}] \
           [expr {$dnw_close - 1.03}] [expr {$dnw_top - 1.03}]
set tap_x [expr {$dnw_open - 0.03}]
set tap_y [expr {$dnw_bottom + 1.0}]
mcon $tap_x $tap_y
stub bottom VCC $tap_x $tap_y

# one n-well over each group, which merges the devices' own wells
foreach group $nwells {
  set n0 [expr {[lindex $ring([lindex $group 0]) 0] - 0.475}]
  set n1 [expr {[lindex $ring([lindex $group end]) 2] + 0.475}]
  set m0 0.0
  set m1 0.0
  foreach name $group {
    set m0 [expr {min($m0, [lindex $ring($name) 1] - 0.475)}]
    set m1 [expr {max($m1, [lindex $ring($name) 3] + 0.475)}]
  }
  rect nwell $n0 $m0 $n1 $m1
}

# ============================================================================
# Device wiring
# ============================================================================

foreach {name kind w l nf ringnet} $devices {
  set ox $origin($name)
  lassign [dict get $mos $kind] spacing gate_shift pad_offset
  set pitch [expr {$l + $spacing}]
  set gate_top [expr {$w / 2.0 + $gate_shift}]
  set pad_y [expr {$w / 2.0 + $pad_offset}]
  set pad_half [expr {($l - 0.04) / 2.0}]
  set gate_net [lindex [dict get $nets $name] 0]
  set column_nets [lrange [dict get $nets $name] 1 end]

  # diffusion columns down to their tracks
  for {set k 0} {$k <= $nf} {incr k} {
    set column($k) [expr {$ox + ($k - $nf / 2.0) * $pitch}]
    stub bottom [lindex $column_nets $k] $column($k) [expr {$gate_top - 0.1}]
  }

  # guard ring tapped on its left side
  set tx [lindex $ring($name) 0]
  mcon $tx 0.0
  stub bottom $ringnet $tx 0.0

  # gate pads joined in one bar
  set first [expr {$column(0) + $pitch / 2.0}]
  set last [expr {$column($nf) - $pitch / 2.0}]
  if {$name eq "XMIRR"} {
    set first [expr {$first + $pitch}]
    set last [expr {$last - $pitch}]
    foreach k [list 0 $nf] sign {1 -1} {
      rect metal1 [expr {$column($k) - $sign * 0.115}] [expr {$gate_top - 0.1}] \
                  [expr {$column($k) + $sign * 0.3}] [expr {$pad_y + 0.115}]
    }
    set diode $column([expr {$nf / 2}])
    rect metal1 [expr {$diode - 0.115}] [expr {$gate_top - 0.1}] [expr {$diode + 0.115}] $pad_y
  }
  rect metal1 [expr {$first - $pad_half}] [expr {$pad_y - 0.115}] \
              [expr {$last + $pad_half}] [expr {$pad_y + 0.115}]
  if {$gate_net ne "-"} {
    stub top $gate_net [expr {($first + $last) / 2.0}] $pad_y
  }
}

# ============================================================================
# Resistors
# ============================================================================

set bottom_first [expr {$dnw_bottom - 0.55 - $channel_gap}]
set top_first [expr {$dnw_top + 0.55 + $channel_gap}]

proc track_y {channel net} {
  if {$channel eq "bottom"} {
    set index [lsearch -exact $::bottom_tracks $net]
    return [expr {$::bottom_first - $index * $::track_pitch}]
  }
  set index [lsearch -exact $::top_tracks $net]
  return [expr {$::top_first + $index * $::track_pitch}]
}

proc clear_of_stubs {net x} {
  foreach other $::bottom_stubs {
    lassign $other other_net sx
    if {abs($x - $sx) < $::stub_clear && $other_net ne $net} {return 0}
  }
  return 1
}

# Each resistor moves right from its place, 0.1 um at a time, until neither
# end comes up under a stub of another net.
set res_top [expr {$bottom_first - ([llength $bottom_tracks] - 1) * $track_pitch \
                   - $track_width / 2.0 - $res_gap}]
set edge [lindex $ring(XMIP) 0]
set resistor_stubs {}
foreach {name fingers length left right space} $resistors {
  set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
  dict set p nx $fingers
  dict set p l $length
  dict set p snake 1
  lassign [place sky130_fd_pr__res_high_po_0p35 $name $p 1] r0 r1 r2 r3
  set end_x [expr {($fingers - 1) / 2.0 * 0.83}]

  set ox [expr {$edge + $space - $r0}]
  for {set step 0} {$step <= 50} {incr step} {
    if {[clear_of_stubs $left [expr {$ox - $end_x}]] &&
        [clear_of_stubs $right [expr {$ox + $end_x}]]} {
      break
    }
    set ox [expr {$ox + 0.1}]
  }
  if {$step > 50} {error "no place for $name clear of the row's stubs"}

  set oy [expr {$res_top - $r3}]
  shift $name $ox $oy
  set edge [expr {$r2 + $ox}]

  set end_y [expr {$oy + $length / 2.0 - 0.6}]
  foreach net [list $left $right] sign {-1 1} {
    set tx [expr {$ox + $sign * $end_x}]
    mcon $tx $end_y
    lappend resistor_stubs [list $net $tx $end_y]
  }
}
set bottom_stubs [concat $bottom_stubs $resistor_stubs]

# ============================================================================
# Tracks
# ============================================================================

proc reach {channel net x} {
  set key $channel,$net
  if {[info exists ::span($key)]} {
    lassign $::span($key) x0 x1
    set ::span($key) [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
  } else {
    set ::span($key) [list $x $x]
  }
}

set half_stub [expr {$stub_width / 2.0}]
foreach channel {bottom top} {
  foreach entry [set ${channel}_stubs] {
    lassign $entry net sx sy
    set ty [track_y $channel $net]
    set end [expr {$sy > $ty ? $ty - 0.2 : $ty + 0.2}]
    rect metal1 [expr {$sx - $half_stub}] $sy [expr {$sx + $half_stub}] $end
    via1 $sx $ty
    reach $channel $net $sx
  }
}

foreach {net pair} $risers {
  lassign $pair left right
  set rx [expr {([lindex $ring($left) 2] + [lindex $ring($right) 0]) / 2.0}]
  set y0 [track_y bottom $net]
  set y1 [track_y top $net]
  rect metal1 [expr {$rx - $half_stub}] [expr {$y0 - 0.2}] [expr {$rx + $half_stub}] [expr {$y1 + 0.2}]
  via1 $rx $y0
  via1 $rx $y1
  reach bottom $net $rx
  reach top $net $rx
}

set half_track [expr {$track_width / 2.0}]
foreach key [array names span] {
  lassign [split $key ,] channel net
  lassign $span($key) x0 x1
  set ty [track_y $channel $net]
  rect metal2 [expr {$x0 - 0.3}] [expr {$ty - $half_track}] [expr {$x1 + 0.3}] [expr {$ty + $half_track}]
}

# ============================================================================
# Ports
# ============================================================================

set order 0
foreach {net channel} $ports {
  set x0 [lindex $span($channel,$net) 0]
  set ty [track_y $channel $net]
  box values [u [expr {$x0 - 0.3}]] [u [expr {$ty - $half_track}]] \
             [u [expr {$x0 + 0.3}]] [u [expr {$ty + $half_track}]]
  label $net c metal2
  port make [incr order]
}

# ============================================================================
# Output
# ============================================================================

select top cell
writeall force
gds write wurgate_shifter
quit -noprompt
