# ------------------------------------------------------------------
# schematic.tcl  Exports the loaded xschem sheet as SVG
# ------------------------------------------------------------------
# xschem -q -x --tcl 'set svg_out FILE' --script tools/schematic.tcl CELL.sch
# Without a display xschem's own bounding box leaves out texts, so the box is
# taken from the placement of every instance, wire and text in the file.

set sheet [open [xschem get schname] r]
set xs {}
set ys {}
foreach line [split [read $sheet] "\n"] {
  if {[regexp {^C \{[^\}]*\} (\S+) (\S+) } $line -> x y]} {
    lappend xs $x; lappend ys $y
  } elseif {[regexp {^N (\S+) (\S+) (\S+) (\S+) } $line -> x1 y1 x2 y2]} {
    lappend xs $x1 $x2; lappend ys $y1 $y2
  } elseif {[regexp {^T \{([^\}]*)\} (\S+) (\S+) \S+ \S+ (\S+) } $line -> text x y size]} {
    set longest 0
    foreach row [split $text "\n"] { set longest [expr {max($longest, [string length $row])}] }
    lappend xs $x [expr {$x + $longest * 55.0 * $size}]
    lappend ys $y [expr {$y + [llength [split $text "\n"]] * 110.0 * $size}]
  }
}
close $sheet

set margin 60
set left [expr {[tcl::mathfunc::min {*}$xs] - $margin}]
set right [expr {[tcl::mathfunc::max {*}$xs] + $margin}]
set top [expr {[tcl::mathfunc::min {*}$ys] - $margin}]
set bottom [expr {[tcl::mathfunc::max {*}$ys] + $margin}]
set width 2000
set height [expr {int($width * ($bottom - $top) / ($right - $left))}]
xschem print svg $svg_out $width $height $left $top $right $bottom
xschem exit closewindow force
