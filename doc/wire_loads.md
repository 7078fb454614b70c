# Estimated wire loads

The array is drawn and simulated as Magic extracts it, but the periphery is still schematic. The lines between the blocks, and the longer runs inside row_decoder and ctrl_timing, therefore carry estimated loads. Each load is the kit's cparasitic to VSS, which scales with cap_cpara at every corner, and its value is a run length times a capacitance per micrometre. The loads of sram_core are typed out by scripts/gen_core.py, whose constants hold the floorplan and the figures below. The loads of row_decoder and ctrl_timing are written in their netlists with the same figures.

## Floorplan

The lengths follow from one placement of the blocks around the drawn array, whose pitch is 5.86 um a column and 3.10 um a row:

- The row decoder is placed left of the array along its 16 rows (49.6 um). Its predecoders sit at its foot, so only the predecoded lines and the two enables run its height.
- Each column's precharge, sense amplifier, output buffer, write driver and assist unit are placed below their own column.
- replica_bl takes three column pitches (17.6 um) between the decoder and column 0.
- ctrl_timing sits in the corner below the decoder. Every line from it enters the columns at column 0 and runs right, with a stub of 20 um past the replica and down into the driver. Its lines into the decoder's foot are 10 um.
- Inside ctrl_timing the 23 latches (sg13g2_dlhq_1, 8.16 um wide) stand in four rows of six, the last of five, so the block is 49 um wide. The pulse cells are in the rows below. Inputs come in at one side and outputs leave at the other, so a latch's input and output runs are half that width on average (25 um).
- The pulse cells (ctrl_pulses) stand in the two rows below the latches, each as wide as the block. One row holds the write delay line, its seven and2 and seven dlygate4sd3 in order (47.0 um); the other holds the clock inverters, the two precharge buffers, the decoding of CE and WE and the pulse gates, in the order of the netlist (49.0 um). A net between neighbouring cells is taken as 3 um with its pin drops, a net from one row to the other as its horizontal span plus 4 um.
- The macro's pins sit at ctrl_timing's edge, and each Q pin at the foot of its own column.

Horizontal runs over the column periphery are taken on Metal3 and vertical runs and the runs inside a block on Metal2.

## Capacitance per micrometre

We take a minimum-width line between two neighbours at minimum spacing and count its coupling to both as capacitance to ground. This is the worst case for a line whose neighbours hold still, and it covers the bends and pin drops that a floorplan leaves out. The figures come from the kit's Magic tech file (libs.tech/magic/ihp-sg13g2.tech, whose capacitance section is ihp-sg13g2-extract.tech). Its coefficients were applied by Magic itself to test lines: for each layer, five parallel lines 100 um long at minimum width and spacing, and one line alone, extracted with the settings used for the array (`extract do local`, `ext2spice cthresh 0`, no resistance), Magic 8.3 revision 629 with the kit's magicrc. The test lines are drawn by layout/wire_lines.tcl (`magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/wire_lines.tcl` in a scratch folder), which writes lines.spice with each line's capacitances.

| Layer | Width, spacing (um) | Area and fringe between neighbours (fF/um) | To each neighbour (fF/um) | Line alone (fF/um) | Worst case (fF/um) |
|---|---|---|---|---|---|
| Metal1 | 0.16, 0.18 | 0.0120 | 0.2210 | 0.0849 | 0.454 |
| Metal2 | 0.20, 0.21 | 0.0072 | 0.2277 | 0.0734 | 0.462 |
| Metal3 | 0.20, 0.21 | 0.0045 | 0.2216 | 0.0652 | 0.448 |

The tech file's sidewall terms (28.7, 41.0 and 37.7 aF/um over the spacing plus an offset, for Metal1 to Metal3) set almost all of the worst case. The OpenRCX rules that the kit ships for the digital flow (libs.tech/librelane/openrcx, the pattern rules) give 0.118 fF/um to each neighbour on Metal2 at 0.21 um, about half of Magic's figure, so these loads lie at the upper end.

## Loads

| Line | Netlist | Run | Length (um) | fF/um | Load (fF) |
|---|---|---|---|---|---|
| PRE_RN, PRE_WN, AEN, STRESS, ACODE0 to ACODE2 (each) | sram_core | 16 columns and the stub, Metal3 | 113.8 | 0.448 | 51.0 |
| WEN | sram_core | 16 columns and the stub, Metal3, and into the decoder, Metal2 | 113.8 and 10 | 0.448, 0.462 | 55.6 |
| WEN | row_decoder | 16 rows, Metal2 | 49.6 | 0.462 | 22.9 |
| REN | sram_core | to the replica, Metal3, and into the decoder, Metal2 | 20 and 10 | 0.448, 0.462 | 13.6 |
| REN | row_decoder | 16 rows, Metal2 | 49.6 | 0.462 | 22.9 |
| SAE | sram_core | 16 columns and a 6 um stub from the replica's driver, Metal3 | 99.8 | 0.448 | 44.7 in all, 30.3 added to the 14.4 in replica_bl |
| DLk (k = 0 to 15) | sram_core | stub and k + 0.5 column pitches, Metal3 | 22.9 (DL0) to 110.8 (DL15) | 0.448 | 10.3 to 49.7 |
| AL0 to AL3 (each) | sram_core | into the decoder, Metal2 | 10 | 0.462 | 4.6 |
| PL0 to PL3, PH0 to PH3 (each) | row_decoder | 16 rows, Metal2 | 49.6 | 0.462 | 22.9 |
| CLKB | ctrl_timing | along the four latch rows (five latch pitches in three, four in one), a trunk across three rows and a 4 um stub | 170.4 | 0.462 | 78.7 |
| CLK | ctrl_timing | to the latches' clock inverter and down to the pulse rows | 20 | 0.462 | 9.2 |
| CEL, WEL, CALL (each) | ctrl_timing | down to the pulse cells | 15 | 0.462 | 6.9 |
| CE, WE, CAL, A0 to A3, D0 to D15 (each) | ctrl_timing | block edge to the latch | 25 | 0.462 | 11.6 |
| AL0 to AL3, DL0 to DL15 (each) | ctrl_timing | latch to the block edge | 25 | 0.462 | 11.6 |
| CLK | ctrl_pulses | along the gate row to the clock inverter, both precharge buffers and the AEN and STRESS gates | 40 | 0.462 | 18.5 |
| CLKD | ctrl_pulses | along the delay row to the seven and2, and up to the REN gate | 41 and 4 | 0.462 | 20.8 |
| WR | ctrl_pulses | from its gate to the first and2 and the AEN, WEN and STRESS gates | 39 and 4 | 0.462 | 19.9 |
| IN3 | ctrl_pulses | from the third and2 up to the WEN gate | 17 and 4 | 0.462 | 9.7 |
| TAP6, TAP7 (each) | ctrl_pulses | from the sixth or seventh delay cell up to the AEN gate, or to the WEN and STRESS gates | 16 and 4 | 0.462 | 9.2 |
| RD | ctrl_pulses | from its gate past the WR gate to the REN gate | 5 | 0.462 | 2.3 |
| CKD1 to CKD3, IN1, IN2, IN4 to IN7, TAP1 to TAP5, RENN, AENN, WENN, STRESSW, STRESSC (each) | ctrl_pulses | between neighbouring cells | 3 | 0.462 | 1.4 |

A line that leaves ctrl_timing therefore carries both its local run and its run between the blocks. DL15, for example, carries 11.6 fF in ctrl_timing and 49.7 fF in sram_core.

The following lines carry no estimated load:

- SQ and Q, because the sense amplifier, its buffer and the Q pin share one column pitch.
- The replica's own lines (its word line, its bitline and the first 14.4 fF of SAE), which replica_bl loads itself.
- The word lines and bitlines, which are part of the extracted array.

The pulse and wm benches drive lumped columns with their own copy of the write path, and carry the sram_core loads of the lines that cross the columns (benches/row_lines.spi).

## Effect on the read

The read_split bench at tt, nominal, on revision be0134b without and with the loads (`signoff sim signoff/sram10t.toml read_split --corner tt --samples 0 -j 1`), extracted array with the schematic periphery:

| Figure | Without | With |
|---|---|---|
| Least split (mV) | 450.76 | 460.91 |
| Mean split (mV) | 540.29 | 551.71 |
| Largest split (mV) | 624.49 | 635.25 |
| Sigma of the 48 splits (mV) | 53.02 | 53.80 |
| RWL to SAE, slowest read (ns) | 1.18 | 1.20 |

The heavier SAE line fires the latches about 20 ps later, so the bitlines split about 10 mV further.

The model bench at tt on the same revisions (`signoff sim signoff/sram10t.toml model --corner tt --samples 0 -j 1`) reads the extracted core in 2.334 ns without the loads and 2.390 ns with them. Its block decks do not contain the core's wires, so the model's own access stays at 2.268 ns, and the disagreement grows from 2.83% to 5.10% against the 15% bar.

## Effect on the write pulses

The pulse bench without and with the loads inside ctrl_pulses (`signoff sim signoff/sram10t.toml pulse --corner tt,ss_cold --samples 0` on the tree of feb2db3 and at ef7f0c6, schematic periphery with the other estimated loads, extracted cell). Every stage of the delay line drives its next stage and now about 1.4 fF of wire, and CLKD, WR, IN3, TAP6 and TAP7 run across the block, so every tap comes later and the pulses grow longer:

| Figure | Without | With |
|---|---|---|
| Word line up in a normal write, tt (ns) | 5.23 | 5.57 |
| Word line up in a normal write, ss_cold (ns) | 7.21 | 8.09 |
| CLK rise to the word line's fall, tt (ns) | 9.95 | 10.82 |
| CLK rise to the word line's fall, ss_cold (ns) | 14.58 | 16.54 |
| CLK rise to the word line's fall, tt at 0.9 V (ns), own row write_in_high_phase, at most 10 | 7.03 | 7.65 |
| CLK rise to the word line's fall, ss_cold at 0.9 V (ns), no row | 9.23 | 10.23 |
| Pulse generator's energy a write cycle, tt (fJ) | 538 | 582 |
| Pulse generator's energy a write cycle, tt at 0.9 V (fJ) | 689 | 748 |

At 0.8 V the 20 ns high phase at 25 MHz still holds the write at every corner. At 0.9 V the write now ends 0.23 ns after the 10 ns high phase of 50 MHz at ss_cold; 50 MHz is stated for tt alone, and the row write_in_high_phase holds it there.
