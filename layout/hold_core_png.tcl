# ----------------------------------------------------------------------------
# hold_core_png.tcl: writes doc/hold_core_layout.png from the core GDS
# ----------------------------------------------------------------------------

package require Tcl 8.6

set gds     build/layout/hold_core.gds
set image   doc/hold_core_layout.png
set macro   build/layout/hold_core_png.py
set colours $env(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
set width   800
set height  1000
set largest 200000

if {![file exists $gds]} {
    puts stderr "hold_core_png: $gds is missing, run make layout first"
    exit 1
}

# KLayout renders without a display only from one of its own macros
set channel [open $macro w]
puts $channel {import pya
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()
view.save_image(image, int(width), int(height))}
close $channel

file delete -force $image
exec klayout -zz -rd gds=$gds -rd image=$image -rd colours=$colours \
    -rd width=$width -rd height=$height -r $macro >@ stdout 2>@ stderr

if {![file exists $image]} {
    puts stderr "hold_core_png: KLayout wrote no $image"
    exit 1
}
if {[file size $image] > $largest} {
    puts stderr "hold_core_png: $image is [file size $image] bytes, over $largest"
    exit 1
}
puts "hold_core_png: wrote $image ([file size $image] bytes)"
