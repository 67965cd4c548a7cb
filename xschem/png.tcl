# Picture of a schematic for the datasheet (make sch-png): light colours, the whole sheet, written
# to $PNG_OUT at $PNG_W x $PNG_H pixels. Run by xschem --script under a virtual display.
set dark_colorscheme 0
xschem build_colors
xschem redraw
xschem zoom_full
xschem print png $env(PNG_OUT) $env(PNG_W) $env(PNG_H)
exit
