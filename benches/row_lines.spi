* LINE LOADS
* The estimated wires of the lines that cross the sixteen columns, as sram_core and row_decoder
* carry them (scripts/gen_core.py and the decoder's netlist, Estimated wire loads in the design
* notes). WEN adds its run up the decoder and REN its runs to the replica and up the decoder.
XCWPRE_RN PRE_RN 0 cparasitic c=51.0f
XCWPRE_WN PRE_WN 0 cparasitic c=51.0f
XCWAEN AEN 0 cparasitic c=51.0f
XCWSTRESS STRESS 0 cparasitic c=51.0f
XCWACODE0 ACODE0 0 cparasitic c=51.0f
XCWACODE1 ACODE1 0 cparasitic c=51.0f
XCWACODE2 ACODE2 0 cparasitic c=51.0f
XCWWEN WEN 0 cparasitic c=78.5f
XCWREN REN 0 cparasitic c=36.5f
