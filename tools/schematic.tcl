# ------------------------------------------------------------------
# schematic.tcl  Exports the loaded xschem sheet as SVG
# ------------------------------------------------------------------
# xschem -q -x --tcl 'set svg_out FILE' --script tools/schematic.tcl CELL.sch

xschem zoom_full
xschem print svg $svg_out 1600 1200
xschem exit closewindow force
