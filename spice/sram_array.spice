* 16 x 16 array of sram_cell10t
* Typed out by scripts/gen_array.py; edit the script, not this file.
* The wiring capacitance comes from the extracted layout (layout/sram_array.tcl).
.subckt sram_array
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 RBLB8 RBLB9 RBLB10 RBLB11 RBLB12 RBLB13 RBLB14 RBLB15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ VDD VSS

* CELLS
XR0C0 WWL0 RWL0 WBL0 WBLB0 RBL0 RBLB0 VDDC0 VDD VSS sram_cell10t
XR0C1 WWL0 RWL0 WBL1 WBLB1 RBL1 RBLB1 VDDC1 VDD VSS sram_cell10t
XR0C2 WWL0 RWL0 WBL2 WBLB2 RBL2 RBLB2 VDDC2 VDD VSS sram_cell10t
XR0C3 WWL0 RWL0 WBL3 WBLB3 RBL3 RBLB3 VDDC3 VDD VSS sram_cell10t
XR0C4 WWL0 RWL0 WBL4 WBLB4 RBL4 RBLB4 VDDC4 VDD VSS sram_cell10t
XR0C5 WWL0 RWL0 WBL5 WBLB5 RBL5 RBLB5 VDDC5 VDD VSS sram_cell10t
XR0C6 WWL0 RWL0 WBL6 WBLB6 RBL6 RBLB6 VDDC6 VDD VSS sram_cell10t
XR0C7 WWL0 RWL0 WBL7 WBLB7 RBL7 RBLB7 VDDC7 VDD VSS sram_cell10t
XR0C8 WWL0 RWL0 WBL8 WBLB8 RBL8 RBLB8 VDDC8 VDD VSS sram_cell10t
XR0C9 WWL0 RWL0 WBL9 WBLB9 RBL9 RBLB9 VDDC9 VDD VSS sram_cell10t
XR0C10 WWL0 RWL0 WBL10 WBLB10 RBL10 RBLB10 VDDC10 VDD VSS sram_cell10t
XR0C11 WWL0 RWL0 WBL11 WBLB11 RBL11 RBLB11 VDDC11 VDD VSS sram_cell10t
XR0C12 WWL0 RWL0 WBL12 WBLB12 RBL12 RBLB12 VDDC12 VDD VSS sram_cell10t
XR0C13 WWL0 RWL0 WBL13 WBLB13 RBL13 RBLB13 VDDC13 VDD VSS sram_cell10t
XR0C14 WWL0 RWL0 WBL14 WBLB14 RBL14 RBLB14 VDDC14 VDD VSS sram_cell10t
XR0C15 WWL0 RWL0 WBL15 WBLB15 RBL15 RBLB15 VDDC15 VDD VSS sram_cell10t
XR1C0 WWL1 RWL1 WBL0 WBLB0 RBL0 RBLB0 VDDC0 VDD VSS sram_cell10t
XR1C1 WWL1 RWL1 WBL1 WBLB1 RBL1 RBLB1 VDDC1 VDD VSS sram_cell10t
XR1C2 WWL1 RWL1 WBL2 WBLB2 RBL2 RBLB2 VDDC2 VDD VSS sram_cell10t
XR1C3 WWL1 RWL1 WBL3 WBLB3 RBL3 RBLB3 VDDC3 VDD VSS sram_cell10t
XR1C4 WWL1 RWL1 WBL4 WBLB4 RBL4 RBLB4 VDDC4 VDD VSS sram_cell10t
XR1C5 WWL1 RWL1 WBL5 WBLB5 RBL5 RBLB5 VDDC5 VDD VSS sram_cell10t
XR1C6 WWL1 RWL1 WBL6 WBLB6 RBL6 RBLB6 VDDC6 VDD VSS sram_cell10t
XR1C7 WWL1 RWL1 WBL7 WBLB7 RBL7 RBLB7 VDDC7 VDD VSS sram_cell10t
XR1C8 WWL1 RWL1 WBL8 WBLB8 RBL8 RBLB8 VDDC8 VDD VSS sram_cell10t
XR1C9 WWL1 RWL1 WBL9 WBLB9 RBL9 RBLB9 VDDC9 VDD VSS sram_cell10t
XR1C10 WWL1 RWL1 WBL10 WBLB10 RBL10 RBLB10 VDDC10 VDD VSS sram_cell10t
XR1C11 WWL1 RWL1 WBL11 WBLB11 RBL11 RBLB11 VDDC11 VDD VSS sram_cell10t
XR1C12 WWL1 RWL1 WBL12 WBLB12 RBL12 RBLB12 VDDC12 VDD VSS sram_cell10t
XR1C13 WWL1 RWL1 WBL13 WBLB13 RBL13 RBLB13 VDDC13 VDD VSS sram_cell10t
XR1C14 WWL1 RWL1 WBL14 WBLB14 RBL14 RBLB14 VDDC14 VDD VSS sram_cell10t
XR1C15 WWL1 RWL1 WBL15 WBLB15 RBL15 RBLB15 VDDC15 VDD VSS sram_cell10t
XR2C0 WWL2 RWL2 WBL0 WBLB0 RBL0 RBLB0 VDDC0 VDD VSS sram_cell10t
XR2C1 WWL2 RWL2 WBL1 WBLB1 RBL1 RBLB1 VDDC1 VDD VSS sram_cell10t
XR2C2 WWL2 RWL2 WBL2 WBLB2 RBL2 RBLB2 VDDC2 VDD VSS sram_cell10t
XR2C3 WWL2 RWL2 WBL3 WBLB3 RBL3 RBLB3 VDDC3 VDD VSS sram_cell10t
XR2C4 WWL2 RWL2 WBL4 WBLB4 RBL4 RBLB4 VDDC4 VDD VSS sram_cell10t
XR2C5 WWL2 RWL2 WBL5 WBLB5 RBL5 RBLB5 VDDC5 VDD VSS sram_cell10t
XR2C6 WWL2 RWL2 WBL6 WBLB6 RBL6 RBLB6 VDDC6 VDD VSS sram_cell10t
XR2C7 WWL2 RWL2 WBL7 WBLB7 RBL7 RBLB7 VDDC7 VDD VSS sram_cell10t
XR2C8 WWL2 RWL2 WBL8 WBLB8 RBL8 RBLB8 VDDC8 VDD VSS sram_cell10t
XR2C9 WWL2 RWL2 WBL9 WBLB9 RBL9 RBLB9 VDDC9 VDD VSS sram_cell10t
XR2C10 WWL2 RWL2 WBL10 WBLB10 RBL10 RBLB10 VDDC10 VDD VSS sram_cell10t
XR2C11 WWL2 RWL2 WBL11 WBLB11 RBL11 RBLB11 VDDC11 VDD VSS sram_cell10t
XR2C12 WWL2 RWL2 WBL12 WBLB12 RBL12 RBLB12 VDDC12 VDD VSS sram_cell10t
XR2C13 WWL2 RWL2 WBL13 WBLB13 RBL13 RBLB13 VDDC13 VDD VSS sram_cell10t
XR2C14 WWL2 RWL2 WBL14 WBLB14 RBL14 RBLB14 VDDC14 VDD VSS sram_cell10t
XR2C15 WWL2 RWL2 WBL15 WBLB15 RBL15 RBLB15 VDDC15 VDD VSS sram_cell10t
XR3C0 WWL3 RWL3 WBL0 WBLB0 RBL0 RBLB0 VDDC0 VDD VSS sram_cell10t
XR3C1 WWL3 RWL3 WBL1 WBLB1 RBL1 RBLB1 VDDC1 VDD VSS sram_cell10t
XR3C2 WWL3 RWL3 WBL2 WBLB2 RBL2 RBLB2 VDDC2 VDD VSS sram_cell10t
XR3C3 WWL3 RWL3 WBL3 WBLB3 RBL3 RBLB3 VDDC3 VDD VSS sram_cell10t
XR3C4 WWL3 RWL3 WBL4 WBLB4 RBL4 RBLB4 VDDC4 VDD VSS sram_cell10t
XR3C5 WWL3 RWL3 WBL5 WBLB5 RBL5 RBLB5 VDDC5 VDD VSS sram_cell10t
XR3C6 WWL3 RWL3 WBL6 WBLB6 RBL6 RBLB6 VDDC6 VDD VSS sram_cell10t
XR3C7 WWL3 RWL3 WBL7 WBLB7 RBL7 RBLB7 VDDC7 VDD VSS sram_cell10t
XR3C8 WWL3 RWL3 WBL8 WBLB8 RBL8 RBLB8 VDDC8 VDD VSS sram_cell10t
XR3C9 WWL3 RWL3 WBL9 WBLB9 RBL9 RBLB9 VDDC9 VDD VSS sram_cell10t
XR3C10 WWL3 RWL3 WBL10 WBLB10 RBL10 RBLB10 VDDC10 VDD VSS sram_cell10t
XR3C11 WWL3 RWL3 WBL11 WBLB11 RBL11 RBLB11 VDDC11 VDD VSS sram_cell10t
XR3C12 WWL3 RWL3 WBL12 WBLB12 RBL12 RBLB12 VDDC12 VDD VSS sram_cell10t
XR3C13 WWL3 RWL3 WBL13 WBLB13 RBL13 RBLB13 VDDC13 VDD VSS sram_cell10t
XR3C14 WWL3 RWL3 WBL14 WBLB14 RBL14 RBLB14 VDDC14 VDD VSS sram_cell10t
XR3C15 WWL3 RWL3 WBL15 WBLB15 RBL15 RBLB15 VDDC15 VDD VSS sram_cell10t
XR4C0 WWL4 RWL4 WBL0 WBLB0 RBL0 RBLB0 VDDC0 VDD VSS sram_cell10t
XR4C1 WWL4 RWL4 WBL1 WBLB1 RBL1 RBLB1 VDDC1 VDD VSS sram_cell10t
XR4C2 WWL4 RWL4 WBL2 WBLB2 RBL2 RBLB2 VDDC2 VDD VSS sram_cell10t
XR4C3 WWL4 RWL4 WBL3 WBLB3 RBL3 RBLB3 VDDC3 VDD VSS sram_cell10t
XR4C4 WWL4 RWL4 WBL4 WBLB4 RBL4 RBLB4 VDDC4 VDD VSS sram_cell10t
XR4C5 WWL4 RWL4 WBL5 WBLB5 RBL5 RBLB5 VDDC5 VDD VSS sram_cell10t
XR4C6 WWL4 RWL4 WBL6 WBLB6 RBL6 RBLB6 VDDC6 VDD VSS sram_cell10t
XR4C7 WWL4 RWL4 WBL7 WBLB7 RBL7 RBLB7 VDDC7 VDD VSS sram_cell10t
XR4C8 WWL4 RWL4 WBL8 WBLB8 RBL8 RBLB8 VDDC8 VDD VSS sram_cell10t
XR4C9 WWL4 RWL4 WBL9 WBLB9 RBL9 RBLB9 VDDC9 VDD VSS sram_cell10t
XR4C10 WWL4 RWL4 WBL10 WBLB10 RBL10 RBLB10 VDDC10 VDD VSS sram_cell10t
XR4C11 WWL4 RWL4 WBL11 WBLB11 RBL11 RBLB11 VDDC11 VDD VSS sram_cell10t
XR4C12 WWL4 RWL4 WBL12 WBLB12 RBL12 RBLB12 VDDC12 VDD VSS sram_cell10t
XR4C13 WWL4 RWL4 WBL13 WBLB13 RBL13 RBLB13 VDDC13 VDD VSS sram_cell10t
XR4C14 WWL4 RWL4 WBL14 WBLB14 RBL14 RBLB14 VDDC14 VDD VSS sram_cell10t
XR4C15 WWL4 RWL4 WBL15 WBLB15 RBL15 RBLB15 VDDC15 VDD VSS sram_cell10t
XR5C0 WWL5 RWL5 WBL0 WBLB0 RBL0 RBLB0 VDDC0 VDD VSS sram_cell10t
XR5C1 WWL5 RWL5 WBL1 WBLB1 RBL1 RBLB1 VDDC1 VDD VSS sram_cell10t
XR5C2 WWL5 RWL5 WBL2 WBLB2 RBL2 RBLB2 VDDC2 VDD VSS sram_cell10t
XR5C3 WWL5 RWL5 WBL3 WBLB3 RBL3 RBLB3 VDDC3 VDD VSS sram_cell10t
XR5C4 WWL5 RWL5 WBL4 WBLB4 RBL4 RBLB4 VDDC4 VDD VSS sram_cell10t
XR5C5 WWL5 RWL5 WBL5 WBLB5 RBL5 RBLB5 VDDC5 VDD VSS sram_cell10t
XR5C6 WWL5 RWL5 WBL6 WBLB6 RBL6 RBLB6 VDDC6 VDD VSS sram_cell10t
XR5C7 WWL5 RWL5 WBL7 WBLB7 RBL7 RBLB7 VDDC7 VDD VSS sram_cell10t
XR5C8 WWL5 RWL5 WBL8 WBLB8 RBL8 RBLB8 VDDC8 VDD VSS sram_cell10t
XR5C9 WWL5 RWL5 WBL9 WBLB9 RBL9 RBLB9 VDDC9 VDD VSS sram_cell10t
XR5C10 WWL5 RWL5 WBL10 WBLB10 RBL10 RBLB10 VDDC10 VDD VSS sram_cell10t
XR5C11 WWL5 RWL5 WBL11 WBLB11 RBL11 RBLB11 VDDC11 VDD VSS sram_cell10t
XR5C12 WWL5 RWL5 WBL12 WBLB12 RBL12 RBLB12 VDDC12 VDD VSS sram_cell10t
XR5C13 WWL5 RWL5 WBL13 WBLB13 RBL13 RBLB13 VDDC13 VDD VSS sram_cell10t
XR5C14 WWL5 RWL5 WBL14 WBLB14 RBL14 RBLB14 VDDC14 VDD VSS sram_cell10t
XR5C15 WWL5 RWL5 WBL15 WBLB15 RBL15 RBLB15 VDDC15 VDD VSS sram_cell10t
XR6C0 WWL6 RWL6 WBL0 WBLB0 RBL0 RBLB0 VDDC0 VDD VSS sram_cell10t
XR6C1 WWL6 RWL6 WBL1 WBLB1 RBL1 RBLB1 VDDC1 VDD VSS sram_cell10t
XR6C2 WWL6 RWL6 WBL2 WBLB2 RBL2 RBLB2 VDDC2 VDD VSS sram_cell10t
XR6C3 WWL6 RWL6 WBL3 WBLB3 RBL3 RBLB3 VDDC3 VDD VSS sram_cell10t
XR6C4 WWL6 RWL6 WBL4 WBLB4 RBL4 RBLB4 VDDC4 VDD VSS sram_cell10t
XR6C5 WWL6 RWL6 WBL5 WBLB5 RBL5 RBLB5 VDDC5 VDD VSS sram_cell10t
XR6C6 WWL6 RWL6 WBL6 WBLB6 RBL6 RBLB6 VDDC6 VDD VSS sram_cell10t
XR6C7 WWL6 RWL6 WBL7 WBLB7 RBL7 RBLB7 VDDC7 VDD VSS sram_cell10t
XR6C8 WWL6 RWL6 WBL8 WBLB8 RBL8 RBLB8 VDDC8 VDD VSS sram_cell10t
XR6C9 WWL6 RWL6 WBL9 WBLB9 RBL9 RBLB9 VDDC9 VDD VSS sram_cell10t
XR6C10 WWL6 RWL6 WBL10 WBLB10 RBL10 RBLB10 VDDC10 VDD VSS sram_cell10t
XR6C11 WWL6 RWL6 WBL11 WBLB11 RBL11 RBLB11 VDDC11 VDD VSS sram_cell10t
XR6C12 WWL6 RWL6 WBL12 WBLB12 RBL12 RBLB12 VDDC12 VDD VSS sram_cell10t
XR6C13 WWL6 RWL6 WBL13 WBLB13 RBL13 RBLB13 VDDC13 VDD VSS sram_cell10t
XR6C14 WWL6 RWL6 WBL14 WBLB14 RBL14 RBLB14 VDDC14 VDD VSS sram_cell10t
XR6C15 WWL6 RWL6 WBL15 WBLB15 RBL15 RBLB15 VDDC15 VDD VSS sram_cell10t
XR7C0 WWL7 RWL7 WBL0 WBLB0 RBL0 RBLB0 VDDC0 VDD VSS sram_cell10t
XR7C1 WWL7 RWL7 WBL1 WBLB1 RBL1 RBLB1 VDDC1 VDD VSS sram_cell10t
XR7C2 WWL7 RWL7 WBL2 WBLB2 RBL2 RBLB2 VDDC2 VDD VSS sram_cell10t
XR7C3 WWL7 RWL7 WBL3 WBLB3 RBL3 RBLB3 VDDC3 VDD VSS sram_cell10t
XR7C4 WWL7 RWL7 WBL4 WBLB4 RBL4 RBLB4 VDDC4 VDD VSS sram_cell10t
XR7C5 WWL7 RWL7 WBL5 WBLB5 RBL5 RBLB5 VDDC5 VDD VSS sram_cell10t
XR7C6 WWL7 RWL7 WBL6 WBLB6 RBL6 RBLB6 VDDC6 VDD VSS sram_cell10t
XR7C7 WWL7 RWL7 WBL7 WBLB7 RBL7 RBLB7 VDDC7 VDD VSS sram_cell10t
XR7C8 WWL7 RWL7 WBL8 WBLB8 RBL8 RBLB8 VDDC8 VDD VSS sram_cell10t
XR7C9 WWL7 RWL7 WBL9 WBLB9 RBL9 RBLB9 VDDC9 VDD VSS sram_cell10t
XR7C10 WWL7 RWL7 WBL10 WBLB10 RBL10 RBLB10 VDDC10 VDD VSS sram_cell10t
XR7C11 WWL7 RWL7 WBL11 WBLB11 RBL11 RBLB11 VDDC11 VDD VSS sram_cell10t
XR7C12 WWL7 RWL7 WBL12 WBLB12 RBL12 RBLB12 VDDC12 VDD VSS sram_cell10t
XR7C13 WWL7 RWL7 WBL13 WBLB13 RBL13 RBLB13 VDDC13 VDD VSS sram_cell10t
XR7C14 WWL7 RWL7 WBL14 WBLB14 RBL14 RBLB14 VDDC14 VDD VSS sram_cell10t
XR7C15 WWL7 RWL7 WBL15 WBLB15 RBL15 RBLB15 VDDC15 VDD VSS sram_cell10t
XR8C0 WWL8 RWL8 WBL0 WBLB0 RBL0 RBLB0 VDDC0 VDD VSS sram_cell10t
XR8C1 WWL8 RWL8 WBL1 WBLB1 RBL1 RBLB1 VDDC1 VDD VSS sram_cell10t
XR8C2 WWL8 RWL8 WBL2 WBLB2 RBL2 RBLB2 VDDC2 VDD VSS sram_cell10t
XR8C3 WWL8 RWL8 WBL3 WBLB3 RBL3 RBLB3 VDDC3 VDD VSS sram_cell10t
XR8C4 WWL8 RWL8 WBL4 WBLB4 RBL4 RBLB4 VDDC4 VDD VSS sram_cell10t
XR8C5 WWL8 RWL8 WBL5 WBLB5 RBL5 RBLB5 VDDC5 VDD VSS sram_cell10t
XR8C6 WWL8 RWL8 WBL6 WBLB6 RBL6 RBLB6 VDDC6 VDD VSS sram_cell10t
XR8C7 WWL8 RWL8 WBL7 WBLB7 RBL7 RBLB7 VDDC7 VDD VSS sram_cell10t
XR8C8 WWL8 RWL8 WBL8 WBLB8 RBL8 RBLB8 VDDC8 VDD VSS sram_cell10t
XR8C9 WWL8 RWL8 WBL9 WBLB9 RBL9 RBLB9 VDDC9 VDD VSS sram_cell10t
XR8C10 WWL8 RWL8 WBL10 WBLB10 RBL10 RBLB10 VDDC10 VDD VSS sram_cell10t
XR8C11 WWL8 RWL8 WBL11 WBLB11 RBL11 RBLB11 VDDC11 VDD VSS sram_cell10t
XR8C12 WWL8 RWL8 WBL12 WBLB12 RBL12 RBLB12 VDDC12 VDD VSS sram_cell10t
XR8C13 WWL8 RWL8 WBL13 WBLB13 RBL13 RBLB13 VDDC13 VDD VSS sram_cell10t
XR8C14 WWL8 RWL8 WBL14 WBLB14 RBL14 RBLB14 VDDC14 VDD VSS sram_cell10t
XR8C15 WWL8 RWL8 WBL15 WBLB15 RBL15 RBLB15 VDDC15 VDD VSS sram_cell10t
XR9C0 WWL9 RWL9 WBL0 WBLB0 RBL0 RBLB0 VDDC0 VDD VSS sram_cell10t
XR9C1 WWL9 RWL9 WBL1 WBLB1 RBL1 RBLB1 VDDC1 VDD VSS sram_cell10t
XR9C2 WWL9 RWL9 WBL2 WBLB2 RBL2 RBLB2 VDDC2 VDD VSS sram_cell10t
XR9C3 WWL9 RWL9 WBL3 WBLB3 RBL3 RBLB3 VDDC3 VDD VSS sram_cell10t
XR9C4 WWL9 RWL9 WBL4 WBLB4 RBL4 RBLB4 VDDC4 VDD VSS sram_cell10t
XR9C5 WWL9 RWL9 WBL5 WBLB5 RBL5 RBLB5 VDDC5 VDD VSS sram_cell10t
XR9C6 WWL9 RWL9 WBL6 WBLB6 RBL6 RBLB6 VDDC6 VDD VSS sram_cell10t
XR9C7 WWL9 RWL9 WBL7 WBLB7 RBL7 RBLB7 VDDC7 VDD VSS sram_cell10t
XR9C8 WWL9 RWL9 WBL8 WBLB8 RBL8 RBLB8 VDDC8 VDD VSS sram_cell10t
XR9C9 WWL9 RWL9 WBL9 WBLB9 RBL9 RBLB9 VDDC9 VDD VSS sram_cell10t
XR9C10 WWL9 RWL9 WBL10 WBLB10 RBL10 RBLB10 VDDC10 VDD VSS sram_cell10t
XR9C11 WWL9 RWL9 WBL11 WBLB11 RBL11 RBLB11 VDDC11 VDD VSS sram_cell10t
XR9C12 WWL9 RWL9 WBL12 WBLB12 RBL12 RBLB12 VDDC12 VDD VSS sram_cell10t
XR9C13 WWL9 RWL9 WBL13 WBLB13 RBL13 RBLB13 VDDC13 VDD VSS sram_cell10t
XR9C14 WWL9 RWL9 WBL14 WBLB14 RBL14 RBLB14 VDDC14 VDD VSS sram_cell10t
XR9C15 WWL9 RWL9 WBL15 WBLB15 RBL15 RBLB15 VDDC15 VDD VSS sram_cell10t
XR10C0 WWL10 RWL10 WBL0 WBLB0 RBL0 RBLB0 VDDC0 VDD VSS sram_cell10t
XR10C1 WWL10 RWL10 WBL1 WBLB1 RBL1 RBLB1 VDDC1 VDD VSS sram_cell10t
XR10C2 WWL10 RWL10 WBL2 WBLB2 RBL2 RBLB2 VDDC2 VDD VSS sram_cell10t
XR10C3 WWL10 RWL10 WBL3 WBLB3 RBL3 RBLB3 VDDC3 VDD VSS sram_cell10t
XR10C4 WWL10 RWL10 WBL4 WBLB4 RBL4 RBLB4 VDDC4 VDD VSS sram_cell10t
XR10C5 WWL10 RWL10 WBL5 WBLB5 RBL5 RBLB5 VDDC5 VDD VSS sram_cell10t
XR10C6 WWL10 RWL10 WBL6 WBLB6 RBL6 RBLB6 VDDC6 VDD VSS sram_cell10t
XR10C7 WWL10 RWL10 WBL7 WBLB7 RBL7 RBLB7 VDDC7 VDD VSS sram_cell10t
XR10C8 WWL10 RWL10 WBL8 WBLB8 RBL8 RBLB8 VDDC8 VDD VSS sram_cell10t
XR10C9 WWL10 RWL10 WBL9 WBLB9 RBL9 RBLB9 VDDC9 VDD VSS sram_cell10t
XR10C10 WWL10 RWL10 WBL10 WBLB10 RBL10 RBLB10 VDDC10 VDD VSS sram_cell10t
XR10C11 WWL10 RWL10 WBL11 WBLB11 RBL11 RBLB11 VDDC11 VDD VSS sram_cell10t
XR10C12 WWL10 RWL10 WBL12 WBLB12 RBL12 RBLB12 VDDC12 VDD VSS sram_cell10t
XR10C13 WWL10 RWL10 WBL13 WBLB13 RBL13 RBLB13 VDDC13 VDD VSS sram_cell10t
XR10C14 WWL10 RWL10 WBL14 WBLB14 RBL14 RBLB14 VDDC14 VDD VSS sram_cell10t
XR10C15 WWL10 RWL10 WBL15 WBLB15 RBL15 RBLB15 VDDC15 VDD VSS sram_cell10t
XR11C0 WWL11 RWL11 WBL0 WBLB0 RBL0 RBLB0 VDDC0 VDD VSS sram_cell10t
XR11C1 WWL11 RWL11 WBL1 WBLB1 RBL1 RBLB1 VDDC1 VDD VSS sram_cell10t
XR11C2 WWL11 RWL11 WBL2 WBLB2 RBL2 RBLB2 VDDC2 VDD VSS sram_cell10t
XR11C3 WWL11 RWL11 WBL3 WBLB3 RBL3 RBLB3 VDDC3 VDD VSS sram_cell10t
XR11C4 WWL11 RWL11 WBL4 WBLB4 RBL4 RBLB4 VDDC4 VDD VSS sram_cell10t
XR11C5 WWL11 RWL11 WBL5 WBLB5 RBL5 RBLB5 VDDC5 VDD VSS sram_cell10t
XR11C6 WWL11 RWL11 WBL6 WBLB6 RBL6 RBLB6 VDDC6 VDD VSS sram_cell10t
XR11C7 WWL11 RWL11 WBL7 WBLB7 RBL7 RBLB7 VDDC7 VDD VSS sram_cell10t
XR11C8 WWL11 RWL11 WBL8 WBLB8 RBL8 RBLB8 VDDC8 VDD VSS sram_cell10t
XR11C9 WWL11 RWL11 WBL9 WBLB9 RBL9 RBLB9 VDDC9 VDD VSS sram_cell10t
XR11C10 WWL11 RWL11 WBL10 WBLB10 RBL10 RBLB10 VDDC10 VDD VSS sram_cell10t
XR11C11 WWL11 RWL11 WBL11 WBLB11 RBL11 RBLB11 VDDC11 VDD VSS sram_cell10t
XR11C12 WWL11 RWL11 WBL12 WBLB12 RBL12 RBLB12 VDDC12 VDD VSS sram_cell10t
XR11C13 WWL11 RWL11 WBL13 WBLB13 RBL13 RBLB13 VDDC13 VDD VSS sram_cell10t
XR11C14 WWL11 RWL11 WBL14 WBLB14 RBL14 RBLB14 VDDC14 VDD VSS sram_cell10t
XR11C15 WWL11 RWL11 WBL15 WBLB15 RBL15 RBLB15 VDDC15 VDD VSS sram_cell10t
XR12C0 WWL12 RWL12 WBL0 WBLB0 RBL0 RBLB0 VDDC0 VDD VSS sram_cell10t
XR12C1 WWL12 RWL12 WBL1 WBLB1 RBL1 RBLB1 VDDC1 VDD VSS sram_cell10t
XR12C2 WWL12 RWL12 WBL2 WBLB2 RBL2 RBLB2 VDDC2 VDD VSS sram_cell10t
XR12C3 WWL12 RWL12 WBL3 WBLB3 RBL3 RBLB3 VDDC3 VDD VSS sram_cell10t
XR12C4 WWL12 RWL12 WBL4 WBLB4 RBL4 RBLB4 VDDC4 VDD VSS sram_cell10t
XR12C5 WWL12 RWL12 WBL5 WBLB5 RBL5 RBLB5 VDDC5 VDD VSS sram_cell10t
XR12C6 WWL12 RWL12 WBL6 WBLB6 RBL6 RBLB6 VDDC6 VDD VSS sram_cell10t
XR12C7 WWL12 RWL12 WBL7 WBLB7 RBL7 RBLB7 VDDC7 VDD VSS sram_cell10t
XR12C8 WWL12 RWL12 WBL8 WBLB8 RBL8 RBLB8 VDDC8 VDD VSS sram_cell10t
XR12C9 WWL12 RWL12 WBL9 WBLB9 RBL9 RBLB9 VDDC9 VDD VSS sram_cell10t
XR12C10 WWL12 RWL12 WBL10 WBLB10 RBL10 RBLB10 VDDC10 VDD VSS sram_cell10t
XR12C11 WWL12 RWL12 WBL11 WBLB11 RBL11 RBLB11 VDDC11 VDD VSS sram_cell10t
XR12C12 WWL12 RWL12 WBL12 WBLB12 RBL12 RBLB12 VDDC12 VDD VSS sram_cell10t
XR12C13 WWL12 RWL12 WBL13 WBLB13 RBL13 RBLB13 VDDC13 VDD VSS sram_cell10t
XR12C14 WWL12 RWL12 WBL14 WBLB14 RBL14 RBLB14 VDDC14 VDD VSS sram_cell10t
XR12C15 WWL12 RWL12 WBL15 WBLB15 RBL15 RBLB15 VDDC15 VDD VSS sram_cell10t
XR13C0 WWL13 RWL13 WBL0 WBLB0 RBL0 RBLB0 VDDC0 VDD VSS sram_cell10t
XR13C1 WWL13 RWL13 WBL1 WBLB1 RBL1 RBLB1 VDDC1 VDD VSS sram_cell10t
XR13C2 WWL13 RWL13 WBL2 WBLB2 RBL2 RBLB2 VDDC2 VDD VSS sram_cell10t
XR13C3 WWL13 RWL13 WBL3 WBLB3 RBL3 RBLB3 VDDC3 VDD VSS sram_cell10t
XR13C4 WWL13 RWL13 WBL4 WBLB4 RBL4 RBLB4 VDDC4 VDD VSS sram_cell10t
XR13C5 WWL13 RWL13 WBL5 WBLB5 RBL5 RBLB5 VDDC5 VDD VSS sram_cell10t
XR13C6 WWL13 RWL13 WBL6 WBLB6 RBL6 RBLB6 VDDC6 VDD VSS sram_cell10t
XR13C7 WWL13 RWL13 WBL7 WBLB7 RBL7 RBLB7 VDDC7 VDD VSS sram_cell10t
XR13C8 WWL13 RWL13 WBL8 WBLB8 RBL8 RBLB8 VDDC8 VDD VSS sram_cell10t
XR13C9 WWL13 RWL13 WBL9 WBLB9 RBL9 RBLB9 VDDC9 VDD VSS sram_cell10t
XR13C10 WWL13 RWL13 WBL10 WBLB10 RBL10 RBLB10 VDDC10 VDD VSS sram_cell10t
XR13C11 WWL13 RWL13 WBL11 WBLB11 RBL11 RBLB11 VDDC11 VDD VSS sram_cell10t
XR13C12 WWL13 RWL13 WBL12 WBLB12 RBL12 RBLB12 VDDC12 VDD VSS sram_cell10t
XR13C13 WWL13 RWL13 WBL13 WBLB13 RBL13 RBLB13 VDDC13 VDD VSS sram_cell10t
XR13C14 WWL13 RWL13 WBL14 WBLB14 RBL14 RBLB14 VDDC14 VDD VSS sram_cell10t
XR13C15 WWL13 RWL13 WBL15 WBLB15 RBL15 RBLB15 VDDC15 VDD VSS sram_cell10t
XR14C0 WWL14 RWL14 WBL0 WBLB0 RBL0 RBLB0 VDDC0 VDD VSS sram_cell10t
XR14C1 WWL14 RWL14 WBL1 WBLB1 RBL1 RBLB1 VDDC1 VDD VSS sram_cell10t
XR14C2 WWL14 RWL14 WBL2 WBLB2 RBL2 RBLB2 VDDC2 VDD VSS sram_cell10t
XR14C3 WWL14 RWL14 WBL3 WBLB3 RBL3 RBLB3 VDDC3 VDD VSS sram_cell10t
XR14C4 WWL14 RWL14 WBL4 WBLB4 RBL4 RBLB4 VDDC4 VDD VSS sram_cell10t
XR14C5 WWL14 RWL14 WBL5 WBLB5 RBL5 RBLB5 VDDC5 VDD VSS sram_cell10t
XR14C6 WWL14 RWL14 WBL6 WBLB6 RBL6 RBLB6 VDDC6 VDD VSS sram_cell10t
XR14C7 WWL14 RWL14 WBL7 WBLB7 RBL7 RBLB7 VDDC7 VDD VSS sram_cell10t
XR14C8 WWL14 RWL14 WBL8 WBLB8 RBL8 RBLB8 VDDC8 VDD VSS sram_cell10t
XR14C9 WWL14 RWL14 WBL9 WBLB9 RBL9 RBLB9 VDDC9 VDD VSS sram_cell10t
XR14C10 WWL14 RWL14 WBL10 WBLB10 RBL10 RBLB10 VDDC10 VDD VSS sram_cell10t
XR14C11 WWL14 RWL14 WBL11 WBLB11 RBL11 RBLB11 VDDC11 VDD VSS sram_cell10t
XR14C12 WWL14 RWL14 WBL12 WBLB12 RBL12 RBLB12 VDDC12 VDD VSS sram_cell10t
XR14C13 WWL14 RWL14 WBL13 WBLB13 RBL13 RBLB13 VDDC13 VDD VSS sram_cell10t
XR14C14 WWL14 RWL14 WBL14 WBLB14 RBL14 RBLB14 VDDC14 VDD VSS sram_cell10t
XR14C15 WWL14 RWL14 WBL15 WBLB15 RBL15 RBLB15 VDDC15 VDD VSS sram_cell10t
XR15C0 WWL15 RWL15 WBL0 WBLB0 RBL0 RBLB0 VDDC0 VDD VSS sram_cell10t
XR15C1 WWL15 RWL15 WBL1 WBLB1 RBL1 RBLB1 VDDC1 VDD VSS sram_cell10t
XR15C2 WWL15 RWL15 WBL2 WBLB2 RBL2 RBLB2 VDDC2 VDD VSS sram_cell10t
XR15C3 WWL15 RWL15 WBL3 WBLB3 RBL3 RBLB3 VDDC3 VDD VSS sram_cell10t
XR15C4 WWL15 RWL15 WBL4 WBLB4 RBL4 RBLB4 VDDC4 VDD VSS sram_cell10t
XR15C5 WWL15 RWL15 WBL5 WBLB5 RBL5 RBLB5 VDDC5 VDD VSS sram_cell10t
XR15C6 WWL15 RWL15 WBL6 WBLB6 RBL6 RBLB6 VDDC6 VDD VSS sram_cell10t
XR15C7 WWL15 RWL15 WBL7 WBLB7 RBL7 RBLB7 VDDC7 VDD VSS sram_cell10t
XR15C8 WWL15 RWL15 WBL8 WBLB8 RBL8 RBLB8 VDDC8 VDD VSS sram_cell10t
XR15C9 WWL15 RWL15 WBL9 WBLB9 RBL9 RBLB9 VDDC9 VDD VSS sram_cell10t
XR15C10 WWL15 RWL15 WBL10 WBLB10 RBL10 RBLB10 VDDC10 VDD VSS sram_cell10t
XR15C11 WWL15 RWL15 WBL11 WBLB11 RBL11 RBLB11 VDDC11 VDD VSS sram_cell10t
XR15C12 WWL15 RWL15 WBL12 WBLB12 RBL12 RBLB12 VDDC12 VDD VSS sram_cell10t
XR15C13 WWL15 RWL15 WBL13 WBLB13 RBL13 RBLB13 VDDC13 VDD VSS sram_cell10t
XR15C14 WWL15 RWL15 WBL14 WBLB14 RBL14 RBLB14 VDDC14 VDD VSS sram_cell10t
XR15C15 WWL15 RWL15 WBL15 WBLB15 RBL15 RBLB15 VDDC15 VDD VSS sram_cell10t

.ends sram_array
