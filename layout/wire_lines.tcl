crashbackups stop
drc off
# Five parallel lines 100 um long for each layer, at minimum width and spacing, and one alone
cellname create lines
load lines
proc lineset {layer width space y0 prefix} {
    for {set i 0} {$i < 5} {incr i} {
        set x1 [expr {$i * ($width + $space)}]
        set x2 [expr {$x1 + $width}]
        box ${x1}um ${y0}um ${x2}um [expr {$y0 + 100}]um
        paint $layer
        box ${x1}um ${y0}um ${x2}um [expr {$y0 + 0.1}]um
        label ${prefix}$i c $layer
    }
    set x1 50
    box ${x1}um ${y0}um [expr {$x1 + $width}]um [expr {$y0 + 100}]um
    paint $layer
    box ${x1}um ${y0}um [expr {$x1 + $width}]um [expr {$y0 + 0.1}]um
    label ${prefix}alone c $layer
}
lineset metal1 0.16 0.18 0 Mone
lineset metal2 0.20 0.21 200 Mtwo
lineset metal3 0.20 0.21 400 Mthree
save lines
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o lines.spice
quit -noprompt
