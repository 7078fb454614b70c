# Retention mode

A packet buffer spends most of its life holding a packet between bursts, so the macro has a retention mode in which the system lowers VDD to 0.6 V. While the RET input is high the macro takes no access, every word line stays low and neither bitline pair is precharged. The controller keeps READY, CAL_FAIL and ACODE, and the first access after RET falls is served without a new calibration.

This note is the plan of the mode, written before the mode was designed and revised after its review (Design review, the retention rows).

## The macro as it stands

- The core registers CE, WE, CAL, A and D in latches that are open while CLK is low and close at CLK rise. Inputs are launched at CLK fall.
- PRE_RN and PRE_WN are buffered copies of CLK, so both bitline pairs are precharged through PMOS devices (0.4 um read, 0.6 um write) whenever CLK is low.
- A read runs in the high phase: RWL rises after CLK rise, a replica bitline with its own three precharge devices on PRE_RN trips a detector that fires SAE, and Q is held by an SR latch until the next read. A write runs in the high phase too and ends 7.65 ns after CLK rise at tt and 0.9 V.
- The write assist's header holds every column's VDDC at VDD between writes.
- The controller (sram_cal_ctrl) runs its calibration on CLK fall, samples RECAL at CLK rise and passes the user's port straight to the core once READY is high.

## Ports

One new input. Everything else keeps its timing.

| Port | Dir | Clock edge | Function |
|---|---|---|---|
| RET | in | registered at CLK rise, like CE | Retention. While high, no access is taken, the core's bitlines are not precharged and the controller holds its state |

Inside the macro RET reaches the core straight from the pin, as CORE_RET, and the controller gates the core's CE with the pin itself, not with a register. The core's input latch takes CORE_RET at the same CLK rise as CE, so the cycle that RET covers and the cycle whose access is blocked are always the same one.

## Sequence

The baseline is that the system lowers VDD itself. Times are from the CLK edges of a running clock at the operating frequency of 0.8 V (25 MHz).

1. The system launches RET high at a CLK fall (F0), like any other input. An access launched at the same fall is not taken.
2. VDD may leave its operating value once the next CLK fall (F1) has passed. The controller's hold is registered at F1, so it is taken at the full supply. From F1 the clock may stop, low.
3. VDD falls to 0.60 to 0.63 V with a slew of at most 2 V/us and stays there for as long as the system wishes. The clock may run at up to 25 MHz or stand low.
4. VDD returns to its operating value with the same slew limit, and the clock runs. RET may be launched low at a CLK fall at least half a period after VDD is back within 10 mV of its operating value.
5. An access launched at the same CLK fall as RET's fall is served at the next CLK rise. This is the first cycle after RET falls, and its read data are correct.

| Figure | Limit or value |
|---|---|
| VDD slew, down and up | at most 2 V/us |
| VDD in retention | 0.60 to 0.63 V |
| RET launched high to VDD leaving its operating value | at least one clock period (the CLK fall F1) |
| Clock while VDD is below its operating value | running at up to 25 MHz, or stopped low |
| VDD within 10 mV of its operating value to the CLK fall that launches RET low | at least half a clock period |
| RET high | at least one CLK rise; no longest time |
| First access after RET falls | launched with RET's fall, served at the next CLK rise (1 cycle) |

RET is a synchronous input with the setup and hold of CE, and it may change only while the clock runs. With the clock stopped low the input latch is open, so a RET that fell there would turn both precharges on at once and raise the array's current to that of the precharged bitlines (0.401 uA at ff_hot), with the controller still holding. In a RET pulse at the operating supply Q keeps its last value. After the supply has been lowered, Q is not guaranteed until the next read.

## What each block does in retention

**Controller.** RET is sampled at CLK rise into a register. At a CLK fall the controller holds every register of its sequence when the sample taken at the rise before shows RET high. RECAL's edge detector keeps running. Because the core's CE is gated with RET at that same rise, a command that the controller issued was executed exactly when the controller then advances on its result, and a command that RET blocked is issued again at the first rise with RET low.
- RET during the calibration or a recalibration: the search stops at the cycle RET blocks, keeps its code and step, and goes on from the same command when RET falls. READY stays low for as many cycles longer as RET was high. Row 0 keeps the data of the last stressed write through the retention, because the mode holds data.
- RET during SAVE or RESTORE of a recalibration: the read of row 0 (SAVE) or the write back (RESTORE) is repeated after RET falls, so saved data are never taken from a blocked read.
- RET with CE high and READY high: the access is not taken.
- RECAL while RET is high: RECAL is still sampled, and a rising edge seen while the controller is ready but held sets a request flag, which is taken once RET has fallen and cleared then. A RECAL pulse that starts and ends inside a retention, or a level that was high at entry and falls and rises again inside, is therefore taken after RET falls. An edge while READY is low is dropped, as outside the mode.
- RET pulse of one cycle: the access of that cycle is not taken, and the next cycle is normal.

**ctrl_timing.** RET gets an input latch like CE (RETL). PRE_RN and PRE_WN become CLK OR RETL, so neither bitline pair is precharged in a low phase that RET covers. RETL also reaches the core through CE: the controller has already gated CE, so REN, WEN, AEN and STRESS stay low. The replica's precharge stays on while RETL is high (its gate is CLK AND NOT RETL), because a replica bitline left to leak down would trip the detector, fire SAE and hold the detector's inverter near its threshold with a crowbar current. Its 48 stacks leak from a precharged bitline, about as much as three columns' read stacks.

**Row decoder and word-line drivers.** REN and WEN stay low, so every RWL and WWL is held low by its driver. Nothing changes in the block.

**Write assist.** AEN is low, so the header holds VDDC at VDD (0.6 V) and no pull-down is on. The code lines keep ACODE.

**Write drivers.** WEN and STRESS are low, so the pull-down stacks and followers are off and the write bitlines float.

**Sense amplifiers.** SAE is low, so the StrongARM is reset with its tail off. The read bitlines that float on its inputs open no DC path.

**Array.** The cells hold their data at 0.6 V. The read bitlines float and settle where the precharge devices' off current equals the read stacks' current: about 20 mV at ff_hot, and several hundred mV at sf_hot, where the fast PMOS devices leak more than the slow stacks. The write bitlines float and settle where the off current of the write precharge devices and of the access devices of the cells that hold a one on that side equals that of the cells that hold a zero.

**After RET falls.** The first low phase after RET's fall precharges both pairs from wherever they settled, from RETL's fall (the launch, input buffer and latch delays after CLK fall) to CLK rise. The worst start for a read is a column whose bitline that must stay high has leaked to 0 V while the one that must fall is still at the supply, so that an incomplete precharge leaves a split of the wrong sign. The worst start for a write is both write bitlines at 0 V, which leaves the write driver nothing to pull against. The read_split bench starts every column in the worst read state for its first row and every write bitline at 0 V, holds CE low while RET is high as the controller does, drives RET and CE through kit buffers with real edges, and holds the bitlines' shortfall from the supply at the first CLK rise to 10 mV, so that a first write meets the bitlines of any other write. The start-up of the sense amplifiers' inner nodes couples the bitlines that start at 0 V up to about 0.3 V by the time RET falls (0.28 V at ss_cold, 0.31 to 0.33 V at ff_hot), so the first read starts about 0.5 V apart against the sign it must read, not the full supply.

## Supply: lowered by the system, or a source inside the macro

| | System lowers VDD (baseline) | Source inside the macro for the array |
|---|---|---|
| What is lowered | Everything: array, periphery and controller | The array's cell supply alone; the periphery stays at 0.8 V |
| Leakage | Array and periphery both at 0.6 V | Periphery leaks at 0.8 V; the bitline precharge devices still leak from 0.8 V into the array |
| Area | One latch, two gates for the precharge and a few gates in the controller | A header or regulator for 256 cells with a reference; the specification takes references from the bench, so a diode-drop source would vary by about 0.1 V over the corners |
| Risk | The system must keep the sequence; a RET that falls before VDD is back runs the first access at a low supply | The array's supply is a new net through the 16 VDDC headers; the retention voltage spreads over the corners; a new block needs its own start-up and stability case |

We take the baseline. The datasheet gives the sequence and the limits above.

## Leakage

A probe of the leakage bench at ff_hot and 85 C (extracted array, schematic precharge, scratch deck of revision 6e1ccae, current read after 28 us at 0.6 V when the floating bitlines have settled) splits the array's current:

| Condition | Cell supply | Read bitline supply | Write bitline supply | Word lines | Array total |
|---|---|---|---|---|---|
| 0.8 V, every bitline precharged (the present standby) | 0.149 uA | 0.420 uA, both pairs together | | 0.006 uA | 0.575 uA |
| 0.6 V, read bitlines floating, write bitlines precharged | 0.136 uA | 0.039 uA | 0.226 uA | 0.000 uA | 0.401 uA |
| 0.6 V, both pairs floating | 0.178 uA | 0.039 uA | 0.052 uA | 0.000 uA | 0.269 uA |

At 0.8 V most of the bitline current flows through the write access devices into the cells that hold a zero on that side, not through the read stacks (0.262 uA against 0.158 uA, split in the leakage bench at e47d8ef). The floating read bitlines settle at about 20 mV and the floating write bitlines at about 55 mV. Floating write bitlines move part of the current to the cell supply, because each cell's one node now leaks into a low bitline through an access device at zero gate voltage, but they cut the total by a third. Both pairs therefore float in the mode.

The mode's own limit on the array is 0.15 uA at ff_hot and 85 C (Figures and budgets below). The latches alone draw 0.136 uA at 0.6 V against 0.149 uA at 0.8 V, so lowering the supply buys little at 85 C, and with both pairs floating the cell supply alone (0.178 uA) is already above the limit. The baseline misses by 0.119 uA, and no bias of the bitlines can take the cell supply below the latches' own 0.136 uA. We expect the row to miss, and will record these attempts with their figures:
1. Both pairs floating, the baseline: 0.269 uA.
2. The write bitlines held at a fixed level in retention, swept from 0.05 to 0.6 V. Above the 55 mV where they float, the one-side access devices are cut off by a negative gate-source voltage, but the zero-side ones leak more. We expect no level below 0.2 uA.
3. The precharge devices taken out of the bitlines' supply altogether, the bound that a header in their source line could approach. This removes at most the 0.091 uA that they feed, so we expect about 0.18 uA.

The array's own leakage can only be lowered further by a change of the cell (longer access and pull-down devices) or by a raised cell ground in retention, which is a new block with its own review, outside this mode.

## Figures and budgets

Figures are at 0.6 V in retention unless stated. 0.6 V is the low end of the retention band and the worst case for hold. Leakage is simulated there as well. At the band's upper end the latches' share is about 1% higher, from their 0.136 uA at 0.6 V and 0.149 uA at 0.8 V (ff_hot).

| Row | Limit | Expected | Where, and the bench |
|---|---|---|---|
| Checkerboard written at 0.8 V, held through RET and the ramps to 0.6 V and back, 256 bits read correct | 0 bits | 0 bits | the macro bench: every macro run, so tt, the two corners with the least hold SNM at 0.6 V and the others, extracted array |
| No word line rises while RET is high, with CE high through the retention | 0 pulses | 0 | the same macro runs |
| Hold SNM at 0.6 V with both write bitlines at 0 V, mean minus 4 sigma of 100 samples a corner | at least 80 mV | about 190 mV | the snm bench, a second sweep at 0.6 V in each of its runs at the five corners |
| Array current in retention | at most 0.15 uA | 0.27 uA, expected to miss | the leakage bench, a second figure, ff_hot |
| Whole-macro supply current in retention with the clock stopped low, routed controller as transistors, and the array's share | report | below 1 uA | a retention bench at ff_hot, 85 C |
| First correct read after RET falls | at most 2 cycles; held to the 1 cycle that the datasheet gives | 1 cycle | tt, ss_cold and ff_hot, the read_split bench from the worst floating start |
| Lowest read or write bitline at the first CLK rise after RET falls, from 0 V | at least 790 mV, within 10 mV of the 0.8 V supply | within 1 mV of the supply | the same read_split runs |

With the clock running at 25 MHz the macro's clocked latches and the controller's registers add a dynamic current. About 0.5 pF of clock load at 0.6 V and 25 MHz gives about 7.5 uA, far above the leakage, so the retention current is specified with the clock stopped.

In the macro bench the retention sits between the inverse write and the inverse read, so the inverse read is the read after retention. The bench keeps the datasheet's earliest times. The stimulus launches RET high at a CLK fall (F0) with CE high and reads through the retention, and the supply starts to fall at F1 over 100 ns (2 V/us). It holds 0.6 V until the third CLK fall after F1 (20 ns) and rises over 100 ns, and RET is launched low with the first read of the inverse pass at the first CLK fall at least half a period after the supply is back, seven cycles after it rose. The supply source follows the stimulus with the set slew.

## Run cost

| Run | Added |
|---|---|
| Macro, every run | 7 cycles without access (40 + 100 + 20 + 100 + 20 ns), about 6% of each run |
| snm | two more sweeps a sample, about 20% of each run |
| leakage | a longer transient, a few seconds |
| read_split | one more cycle in each run, and three nominal runs at tt, ss_cold and ff_hot, about 1 minute each |
| retention | one run at ff_hot with the clock stopped, expected 2 to 3 minutes |

The sum is about 35 core-minutes on top of the 376.2 of the CI run of 7bc510f. The CI run of 44ec5da, after the retention in the macro runs was cut from ten cycles to seven, measured 26.1 core-minutes more (402.3) and 58.4 minutes of wall time against 55.1.

## Model and datasheet

The model gains the retention leakage against temperature at 0.6 V, fitted to the leakage bench's retention figure as the 0.8 V standby curve is, and the wake-up: a read in the first cycle after RET falls is right only if a read bitline precharges from 0 V within the low phase, with that time from a block run of one column. The datasheet gets RET in the port table, the sequence and its timing, and the retention current against temperature beside the 0.8 V standby curve.

## Results

The mode was built as planned after the review, with the fixes of its eight findings (Design review, Retention mode). The figures below are from the CI run of 44ec5da, extracted array with schematic periphery, unless named otherwise.

| Row | Limit | Figure |
|---|---|---|
| Checkerboard through RET and the ramps | 0 bits | 0 at every corner, at 1.0 V and 0.7 V and in both sf_cold mismatch samples; the supply reached 600 mV in each run |
| No word line while RET is high, CE high | 0 | 0 at every corner |
| Hold SNM at 0.6 V, mean minus 4 sigma | at least 80 mV | 192.1 mV; corner by corner sf_cold 198.8 mV and fs_hot 199.6 mV are the least |
| Array current in retention, ff_hot | at most 0.15 uA | 0.269 uA, not met, three attempts recorded (Design failures, Retention current of the array) |
| Whole-macro current in retention, ff_hot, clock stopped | reported | 2.77 uA, against 3.74 uA in standby at 0.8 V |
| First correct read after RET falls | at most 2 cycles, held to 1 | 1 cycle at tt, ss_cold and ff_hot |
| Lowest bitline at the first rise after RET falls | at least 790 mV | 799.9 mV |

The controller's bench passes all 28 of its cases, twelve of them with RET, and the reset test finds no unknown output with RET high through reset. The routed controller has 355 cells and 1.392 ns of setup slack, and the planted logic fault fails the bench with 14 errors. At the four crossings (at e47d8ef) the retention figures lie with those of the corners, and at the two cold crossings the retention bench's floating nodes had not settled after 12 us, so it gave no whole-macro figure there (Crossings of the ranges).
