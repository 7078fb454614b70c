set out_dir build/layout
file mkdir $out_dir
cd $out_dir

# GEOMETRY (um)
# Gates are 0.13 long, the pull-ups' 0.28. A contacted end of a strip is 0.30 wide and its cut lies
# 0.285 from the gate centre, as the kit's own generator draws sg13_lv devices.
set cell_width 5.86
set cell_height 3.10
set gate_y 1.55
set wwl_y 2.30
set rwl_y 0.805

set read_left_x 0.40
set latch_left_x 1.02
set pmos_left_x 1.95
set qb_tap_x 2.42
set q_tap_x 2.92
set pmos_right_x 3.39
set latch_right_x 4.32
set read_right_x 4.94
set access_right_x 5.52
set centre_x 2.67
set nwell_left 1.485
set nwell_right 3.855

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Vertical diffusion of one width between two heights
proc strip {type x y1 y2 width} {
    rect $type [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Contacted end: 0.30 of diffusion, one cut, metal pad
proc diff_contact {type x y {pad_width 0.26} {pad_height 0.26}} {
    set cut [dict get {ndiff ndc pdiff pdc psd psc nsd nsc} $type]
    centred $type $x $y 0.30 0.30
    centred metal1 $x $y $pad_width $pad_height
    centred $cut $x $y 0.16 0.16
}

proc poly_contact {x y {pad_width 0.16}} {
    centred poly $x $y 0.30 0.30
    centred metal1 $x $y $pad_width 0.30
    centred pc $x $y 0.16 0.16
}

proc via_stack {x y} {
    centred metal1 $x $y 0.36 0.30
    centred via1 $x $y 0.20 0.20
    centred metal2 $x $y 0.20 0.36
}

proc wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc port_label {name layer x y {width 0.16} {height 0.16}} {
    box [expr {$x - $width / 2.0}]um [expr {$y - $height / 2.0}]um \
        [expr {$x + $width / 2.0}]um [expr {$y + $height / 2.0}]um
    label $name c $layer
    port make
}

# CELL
load sram_cell10t -force
box 0 0 0 0
select top cell
erase *
set w $cell_width
set h $cell_height

# Wells and ties
rect nwell $nwell_left -0.39 $nwell_right [expr {$h + 0.39}]
centred nsd $centre_x 0 0.80 0.30
centred nsc $centre_x 0 0.16 0.16
# The left tie runs to the cell's edge so that it merges with the mirrored neighbour's. The right
# one keeps 0.18 from the right access strip's contacted end (pSD.d).
foreach x {0.35 4.86} {
    centred psd $x $h [expr {$x < 1 ? 0.70 : 0.66}] 0.40
    centred psc $x $h 0.16 0.16
}
rect metal1 0 -0.15 $w 0.15
rect metal1 0 [expr {$h - 0.15}] $w [expr {$h + 0.15}]

# Read stack on QB, to RBLB
strip ndiff $read_left_x 0.52 1.835 0.15
diff_contact ndiff $read_left_x 0.52
diff_contact ndiff $read_left_x 1.835

# Pull-down and access on Q, to WBL
strip ndiff $latch_left_x 1.265 2.00 0.20
strip ndiff $latch_left_x 2.00 2.585 0.30
diff_contact ndiff $latch_left_x 1.265
diff_contact ndiff $latch_left_x 2.00
diff_contact ndiff $latch_left_x 2.585

# Pull-ups, point-symmetric about the centre
strip pdiff $pmos_left_x 1.265 2.00 0.15
diff_contact pdiff $pmos_left_x 1.265
diff_contact pdiff $pmos_left_x 2.00
strip pdiff $pmos_right_x 1.10 1.835 0.15
diff_contact pdiff $pmos_right_x 1.10
diff_contact pdiff $pmos_right_x 1.835

# Pull-down on QB, read stack on Q to RBL, access on QB to WBLB
strip ndiff $latch_right_x 1.10 1.835 0.20
diff_contact ndiff $latch_right_x 1.10
diff_contact ndiff $latch_right_x 1.835
strip ndiff $read_right_x 0.52 1.835 0.15
diff_contact ndiff $read_right_x 0.52
diff_contact ndiff $read_right_x 1.835
strip ndiff $access_right_x 2.015 2.585 0.30
diff_contact ndiff $access_right_x 2.015
diff_contact ndiff $access_right_x 2.585

# Gates
set half_gate 0.065
rect poly 0 [expr {$wwl_y - $half_gate}] $w [expr {$wwl_y + $half_gate}]
rect poly 0 [expr {$rwl_y - $half_gate}] $w [expr {$rwl_y + $half_gate}]
# Access gates 0.18 long on strips 0.30 wide, as wide as the contacted ends, so that no step
# of the diffusion comes within the 0.07 of Gat.d of the longer gate. WWL is widened over the two
# access strips alone, because the full line would pass within 0.06 of the pull-up's contacted
# end. The near contacts keep 0.115 to the widened gate, against the 0.11 of Cnt.f. The right
# access strip sits 0.34 from the cell's edge, which leaves its gate 0.19 of end cap in the cell
# alone (Gat.c, 0.18).
set access_length 0.18
set half_access [expr {$access_length / 2.0}]
rect poly [expr {$latch_left_x - 0.33}] [expr {$wwl_y - $half_access}] \
    [expr {$latch_left_x + 0.33}] [expr {$wwl_y + $half_access}]
rect poly [expr {$access_right_x - 0.33}] [expr {$wwl_y - $half_access}] \
    $w [expr {$wwl_y + $half_access}]
rect poly [expr {$read_left_x - 0.255}] [expr {$gate_y - $half_gate}] $qb_tap_x [expr {$gate_y + $half_gate}]
rect poly $q_tap_x [expr {$gate_y - $half_gate}] [expr {$read_right_x + 0.255}] [expr {$gate_y + $half_gate}]
poly_contact $qb_tap_x $gate_y
poly_contact $q_tap_x $gate_y
# Pull-up gates 0.28 long, widened from the line towards each strip's far contact, which
# lies 0.45 from the line where the near one lies 0.285; each patch runs on to its gate's
# poly contact so that it leaves no notch in the poly. 0.28 leaves 0.085 to the far
# contact's diffusion, against the 0.07 of Gat.d.
set pull_up_length 0.28
rect poly [expr {$pmos_left_x - 0.255}] [expr {$gate_y - $half_gate}] \
    $qb_tap_x [expr {$gate_y - $half_gate + $pull_up_length}]
rect poly $q_tap_x [expr {$gate_y + $half_gate - $pull_up_length}] \
    [expr {$pmos_right_x + 0.255}] [expr {$gate_y + $half_gate}]

# Word-line taps, set off the lines to clear the Q and QB wires
poly_contact $centre_x 2.45 0.32
poly_contact $centre_x 0.65 0.32

# Q and QB, crossed without a second metal
wire metal1 $latch_left_x 2.00 $q_tap_x 2.00 0.16
wire metal1 $q_tap_x 1.55 $q_tap_x 2.00 0.16
wire metal1 $qb_tap_x 1.10 $access_right_x 1.10 0.16
wire metal1 $qb_tap_x 1.10 $qb_tap_x 1.55 0.16
wire metal1 $access_right_x 1.10 $access_right_x 2.015 0.16

# VSS to the ties
wire metal1 $read_left_x 1.265 $latch_left_x 1.265 0.16
wire metal1 $read_left_x 1.265 $read_left_x $h 0.16
wire metal1 $latch_right_x 1.835 $read_right_x 1.835 0.16
wire metal1 $read_right_x 1.835 $read_right_x $h 0.16

# Column lines on Metal2
via_stack $pmos_left_x 1.265
via_stack $pmos_right_x 1.835
wire metal2 $pmos_left_x 1.835 $pmos_right_x 1.835 0.20
foreach {x y} [list $read_left_x 0.52 $latch_left_x 2.585 $read_right_x 0.52 $access_right_x 2.585] {
    via_stack $x $y
}
foreach x [list $read_left_x $latch_left_x $pmos_left_x $read_right_x $access_right_x] {
    rect metal2 [expr {$x - 0.10}] 0 [expr {$x + 0.10}] $h
}

# Ports
port_label WWL metal1 $centre_x 2.45
port_label RWL metal1 $centre_x 0.65
port_label WBL metal2 $latch_left_x 2.2 0.2 0.2
port_label WBLB metal2 $access_right_x 2.2 0.2 0.2
port_label RBL metal2 $read_right_x 0.9 0.2 0.2
port_label RBLB metal2 $read_left_x 0.9 0.2 0.2
port_label VDDC metal2 $pmos_left_x 0.6 0.2 0.2
port_label VDD metal1 0.2 0 0.2 0.2
port_label VSS metal1 0.2 $h 0.2 0.2
save sram_cell10t

# ARRAY
# Odd columns are mirrored left to right and odd rows top to bottom, so neighbouring
# cells share the VDD and VSS rails, the ties under them and the n-well.
# No dummy cells are placed: the cell is drawn to the kit's ordinary logic rules rather
# than to pushed bitcell rules, so an edge cell prints like an inner one, and the only
# difference at the edge, its wiring capacitance, is in the extracted netlist.
set rows 16
set columns 16
load sram_array -force
box 0 0 0 0
select top cell
erase *
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set orientation [lindex {0 h v 180} [expr {($row % 2) * 2 + $column % 2}]]
        set x [expr {$column * $cell_width}]
        set y [expr {$row * $cell_height - 0.39}]
        box ${x}um ${y}um ${x}um ${y}um
        getcell sram_cell10t $orientation
        identify XR${row}C${column}
    }
}

# Row and column ports
set array_width [expr {$columns * $cell_width}]
set array_height [expr {$rows * $cell_height}]
for {set row 0} {$row < $rows} {incr row} {
    set base [expr {$row * $cell_height}]
    if {$row % 2} {
        set wwl [expr {$base + $cell_height - 2.45}]
        set rwl [expr {$base + $cell_height - 0.65}]
    } else {
        set wwl [expr {$base + 2.45}]
        set rwl [expr {$base + 0.65}]
    }
    centred metal1 $centre_x $wwl 0.32 0.30
    centred metal1 $centre_x $rwl 0.32 0.30
    set ports(WWL$row) [list metal1 $centre_x $wwl]
    set ports(RWL$row) [list metal1 $centre_x $rwl]
}
set top_y [expr {$array_height - 0.2}]
for {set column 0} {$column < $columns} {incr column} {
    set base [expr {$column * $cell_width}]
    foreach {name offset} [list RBL $read_right_x RBLB $read_left_x WBL $latch_left_x \
                               WBLB $access_right_x VDDC $pmos_left_x] {
        if {$column % 2} {
            set x [expr {$base + $cell_width - $offset}]
        } else {
            set x [expr {$base + $offset}]
        }
        centred metal2 $x $top_y 0.20 0.40
        set ports($name$column) [list metal2 $x $top_y]
    }
}

# Supply straps
# The rails alternate, VDD at even multiples of the cell height and VSS at odd ones,
# and each kind is joined by its own Metal2 strap beyond the right-hand edge.
set vdd_x [expr {$array_width + 0.60}]
set vss_x [expr {$array_width + 1.30}]
rect metal2 [expr {$vdd_x - 0.15}] -0.15 [expr {$vdd_x + 0.15}] [expr {$array_height + 0.15}]
rect metal2 [expr {$vss_x - 0.15}] -0.15 [expr {$vss_x + 0.15}] [expr {$array_height + 0.15}]
for {set rail 0} {$rail <= $rows} {incr rail} {
    set y [expr {$rail * $cell_height}]
    set strap [expr {$rail % 2 ? $vss_x : $vdd_x}]
    rect metal1 $array_width [expr {$y - 0.15}] [expr {$strap + 0.15}] [expr {$y + 0.15}]
    centred via1 $strap $y 0.20 0.20
}

# Port order as in the schematic's subcircuit
foreach {name count} [list RWL $rows WWL $rows RBL $columns RBLB $columns WBL $columns \
                          WBLB $columns VDDC $columns] {
    for {set index 0} {$index < $count} {incr index} {
        lassign $ports($name$index) layer x y
        port_label $name$index $layer $x $y 0.16 0.16
    }
}
port_label VDD metal2 $vdd_x [expr {$array_height / 2.0}] 0.30 0.30
port_label VSS metal2 $vss_x [expr {$array_height / 2.0}] 0.30 0.30
save sram_array

# GDS
gds write sram_array
load sram_cell10t
gds write sram_cell10t
quit -noprompt
