# ----------------------------------------------------------------------------
# draw.tcl  shapes in um for the layout scripts
# ----------------------------------------------------------------------------

# Magic's internal units at magscale 1 2: 200 to the um. The calling script
# sets via_size.

proc u {value} {
  return [expr {round($value * 200.0)}]
}

proc rect {layer x0 y0 x1 y1} {
  box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
             [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
  paint $layer
}

proc via1 {x y} {
  set h [expr {$::via_size / 2.0}]
  rect metal1 [expr {$x - $h}] [expr {$y - $h - 0.05}] [expr {$x + $h}] [expr {$y + $h + 0.05}]
  rect metal2 [expr {$x - $h - 0.05}] [expr {$y - $h}] [expr {$x + $h + 0.05}] [expr {$y + $h}]
  rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc mcon {x y} {
  rect metal1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
  rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
