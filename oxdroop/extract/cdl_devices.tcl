# The kit CDL names its transistors without the sky130_fd_pr__ prefix (nfet_01v8), and the kit
# setup gives rules only to the prefixed names. The same rules are given here to each CDL class
# that the layout uses with the prefix. Otherwise the CDL-only properties (sa, sb, sd, area,
# perim, topography, mult) are reported as property errors on every cell.
set layout_cells [cells list -all -circuit1]
foreach cell [cells list -all -circuit2] {
    if {[lsearch -exact $layout_cells sky130_fd_pr__$cell] < 0} {
        continue
    }
    property "-circuit2 $cell" parallel enable
    property "-circuit2 $cell" parallel {l critical}
    property "-circuit2 $cell" parallel {w add}
    property "-circuit2 $cell" tolerance {w 0.01} {l 0.01}
    property "-circuit2 $cell" delete as ad ps pd mult sa sb sd nf nrd nrs area perim topography
}
