# sram10t datasheet

sram10t is a 256-bit single-port SRAM macro (16 words of 16 bits) in 10T cells on IHP SG13G2, for the packet buffer of a battery-powered radio. It runs from one supply of 0.8 to 1.0 V over -20 to 85 C and uses sg13_lv devices only. The cell has a separate read port of two NMOS stacks, so a read never disturbs the stored data, and a write assist lowers the selected column's cell supply (VDDC) to a level set by a 3-bit code. The macro picks that code itself at start-up and again on request. It takes the weakest code at which a stressed write to row 0 succeeds, plus one step of guard.

## Ports

| Port | Dir | Clock edge | Function |
|---|---|---|---|
| CLK | in | | Clock, 25 MHz at 0.8 V, 50 MHz at 0.9 V typical. The macro evaluates while CLK is high and precharges while it is low |
| RST_N | in | asynchronous assertion | Active low; its release starts the calibration |
| CE | in | registered at CLK rise | Access request |
| WE | in | registered at CLK rise | Write when high, read when low |
| A[3:0] | in | registered at CLK rise | Word address |
| D[15:0] | in | registered at CLK rise | Write data |
| RECAL | in | sampled at CLK rise | A rising edge while READY is high starts a recalibration |
| RET | in | registered at CLK rise | Retention. While high, no access is taken, the bitlines are not precharged and the controller holds its state, so VDD may be lowered to 0.6 V |
| Q[15:0] | out | valid in the high phase of the read | Read data, held until the next read |
| READY | out | launched at CLK fall | High once a calibration has ended, pass or fail |
| CAL_FAIL | out | launched at CLK fall | High when no code passed the last calibration |
| ACODE[2:0] | out | launched at CLK fall | Assist code in use, for test |
| VDD, VSS | supply | | One supply, 0.8 to 1.0 V |

Inputs should change at CLK fall, so they have half a period of setup and of hold at the rise that registers them. Requests are ignored while READY is low.

## Operation

| RET | READY | CE | WE | Cycle |
|---|---|---|---|---|
| 1 | x | x | x | Retention: no access, bitlines floating, calibration held where it stands |
| 0 | 0 | x | x | Ignored; the controller owns the core |
| 0 | 1 | 0 | x | Idle, bitlines precharged |
| 0 | 1 | 1 | 0 | Read of word A. Q changes one access time after RWL rises, and RWL follows CLK rise by the input latches, the pulse generator and the decoder |
| 0 | 1 | 1 | 1 | Write of D to word A |

- **Read.** Precharge ends at CLK rise and the addressed read word line (RWL) rises. A replica column with four stacks on against the load of three data columns discharges at 4/3 the rate of a data column, and when it trips its detector the sense enable (SAE) fires all sixteen StrongARM latches and ends RWL. Q changes once the SR latch behind each StrongARM has flipped.
- **Write.** The write drivers pull one write bitline of each column low, and the write word line (WWL) rises. Within the pulse each column's header opens and the code's pull-downs lower VDDC against a keeper, and the header restores VDDC before WWL falls. Half-selected cells in the same column see the lowered VDDC with their WWL off.
- **Calibration.** After RST_N rises, the controller writes 0xAAAA, 0x5555 and 0xAAAA to row 0 with a stressed write, reads each back, and steps the code from 0 until all three reads pass. It keeps that code plus one (7 stays 7) and raises READY. When code 7 fails, CAL_FAIL rises with code 7 kept. Row 0 holds 0xAAAA afterwards. The stress holds the low write bitline up through an NMOS follower in each write driver, which takes 100 to 213 mV out of the write margin at 0.8 V, more than the 76 mV by which the array's weakest cell can fall short of row 0's weakest (Calibration stress).
- **Recalibration.** A rising edge of RECAL while READY is high completes the access in flight, lowers READY at the next CLK fall, saves row 0, repeats the search and writes row 0 back, after a CAL_FAIL too, before READY rises again. READY is low for 8 cycles when code 0 passes and at most 50. A level held high does not start it again, and an edge while READY is low is dropped.

In the model, a calibration made anywhere in 0.8 to 1.0 V and -20 to 85 C keeps code 1 on every one of 200 dies at every corner, and a normal write at that code still has at least 286.2 mV of margin on the weakest of the 256 cells after any drift inside the range (sf_cold, used at 0.8 V and -20 C; model drift record of revision aa3b7de). No drift inside the operating range therefore requires RECAL. RECAL is for a supply or temperature that leaves the range the macro was calibrated for, and for a host that wants the code taken again after a long idle period. The model gives no figure outside the range.

## Timing

```
           rise         fall         rise         fall
CLK   ____/------------\____________/------------\______
CE,WE,A,D  ------------X=====================X----------
                       launched at fall      registered at rise
PRE_N ____/------------\____________/------------\______   precharge while CLK is low
RWL   ______/--------\________________/--------\________   ends at SAE
AEN   ____/------\______________________________________   write: assist, from CLK rise
WWL   ______/---\_______________________________________   write: after VDDC settles, ends after AEN
SAE   _______________/-\_____________________/-\________
Q     ===============X===============================X====   valid access time after RWL
READY ____________________________________/-------------   launched at fall
```

| Figure | Condition | Value | Source |
|---|---|---|---|
| Clock | 0.8 V | 25 MHz | pattern runs |
| Clock | 0.9 V, tt | 50 MHz | power run |
| Read access, RWL to latched Q, worst read | 0.8 V, worst corner (ss_cold) | 5.72 ns (limit 12 ns) | CI, extracted array |
| Start-up, RST_N release to READY | tt, 0.8 V, 25 MHz, code 0 passing | 271.6 ns (RST_N released at 90 ns, READY at 361.6 ns) | CI, extracted array |

The write pulses come from the delay line in ctrl_timing, so they follow the kit cells' speed. The pulse bench writes row 0 twice normally and twice under the calibration stress at code 1 and holds the word line against the slowest of the sixteen cells' flips (`signoff sim signoff/sram10t.toml pulse --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 0` on the tree of e47d8ef, schematic periphery with estimated wire loads, the pulse line's own included, extracted cell; the CI run of 44ec5da printed the same figures for the pulse rows):

| Figure (ns) | tt | ss_cold | ff_hot | sf_cold | fs_hot | tt, 0.9 V |
|---|---|---|---|---|---|---|
| AEN rise to WWL rise (VDDC settling) | 4.23 | 6.60 | 2.89 | 4.56 | 3.97 | 2.91 |
| WWL width, normal write | 5.59 | 7.94 | 4.13 | 5.60 | 5.64 | 4.08 |
| Slowest flip of 16 cells, calibration write | 0.82 | 1.52 | 0.48 | 0.99 | 0.67 | 0.55 |
| VDDC within 10 mV of VDD before WWL falls | 1.76 | 2.81 | 1.20 | 1.84 | 1.69 | 1.19 |
| CLK rise to WWL fall | 10.84 | 16.55 | 7.65 | 11.31 | 10.53 | 7.66 of the 10 ns high phase |

At 0.9 V the other corners end the write 5.98 (ff_hot) to 10.29 ns (ss_cold) after CLK rise, so 50 MHz at 0.9 V holds at tt and not at ss_cold.

No write or assist pulse opens in a read cycle or at CLK fall.

The controller's own timing at 0.8 V is in the controller notes (Delay at 0.8 V). Its read-back compare has 2.28 ns of setup slack at 25 MHz and 0.8 V and would miss by 1.72 ns at 50 MHz, so the macro is clocked at 25 MHz at 0.8 V. The controller has run at 50 MHz on transistors only at 0.9 V and tt, in the power run, where it calibrates and then serves the port.

## Retention

Between bursts the system can hold the buffer's data at 0.6 V. RET is launched high at a CLK fall like any other input, and the access launched with it is not taken. From the CLK fall after that, VDD may be lowered, and the clock may run or stop low. The core takes no access and precharges neither bitline pair, so the read stacks and the write access devices leak only what the off precharge devices feed them, while every word line stays low and the write assist holds VDDC at VDD. The controller holds its sequence, so READY, CAL_FAIL and ACODE keep their values, and a calibration or recalibration that RET interrupts goes on from the command it had reached. A RECAL edge seen in retention is taken after RET falls.

```
           F0      F1                                             Fn      Rn+1
CLK   __/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__   may stop low from F1 to the ramp up
RET   ____/------------------------------------------------------------\________   launched at F0 and at Fn
VDD   ------------\                                          /----------------    0.8 V, 0.60 to 0.63 V in between
                   \________________________________________/
CE, A ====X=========================================================X=========   access launched at Fn served at Rn+1
```

| Figure | Limit or value |
|---|---|
| VDD in retention | 0.60 to 0.63 V |
| VDD slew, down and up | at most 2 V/us |
| RET launched high to VDD leaving its operating value | at least one clock period (the CLK fall after RET's) |
| Clock while VDD is below its operating value | running at up to 25 MHz, or stopped low |
| VDD within 10 mV of its operating value to the CLK fall that launches RET low | at least half a clock period |
| RET high | at least one CLK rise; no longest time |
| First access after RET falls | launched with RET's fall, served at the next CLK rise |

RET has the setup and hold of CE and may change only while the clock runs. With the clock stopped low the input latches are open, and a RET that fell there would turn both precharges on at once. In a RET pulse at the operating supply Q keeps its last value. After the supply has been lowered, Q is not guaranteed until the next read. A supply that comes back after RET falls is outside these conditions, and the macro does not detect it.

| Figure | Condition | Value | Limit | Source |
|---|---|---|---|---|
| Checkerboard held through RET and the ramps to 0.6 V and back, bit errors | every corner of the macro runs, earliest datasheet times, 2 V/us, clock running, CE high | 0 | 0 | CI, extracted array |
| Word lines raised while RET is high | every corner | 0 | 0 | CI, extracted array |
| Hold SNM at 0.6 V, write bitlines at 0 V, mean minus 4 sigma of 100 samples | worst of the five corners (least mean at fs_hot, greatest sigma at sf_cold) | 192.1 mV | 80 mV | CI, extracted cell |
| Array current in retention, both bitline pairs floating | ff_hot, 85 C, 0.6 V | 0.269 uA (standby at 0.8 V 0.575 uA) | 0.15 uA, not met | CI, extracted array |
| Whole-macro current in retention, clock stopped low | ff_hot, 85 C, 0.6 V | 2.77 uA (standby at 0.8 V, RET low, 3.74 uA) | reported | CI, extracted array, routed controller as transistors |
| Whole-macro current in retention, clock stopped low | sf_hot, 85 C, 0.6 V | 0.786 uA (standby at 0.8 V 0.990 uA) | reported | crossings at e47d8ef, extracted array |
| First correct read after RET falls, from the worst floating bitlines | tt, ss_cold, ff_hot | 1 cycle | 2 cycles | CI, extracted array |
| Read bitline precharge from 0 V to 90% of VDD (model parameter wake_ns) | ff_hot to ss_cold | 0.46 to 1.34 ns | half a period | model bench at e47d8ef, schematic column |

"CI" is the run of 44ec5da. With the clock running at 25 MHz in retention the clocked latches of the core and the controller's registers add a dynamic current, estimated at about 7.5 uA from 0.5 pF of clock load at 0.6 V, so the retention current is given with the clock stopped. In the whole macro the kit cells of the controller and ctrl_timing draw most of the retention current (Design failures, Whole-macro retention current), and the array's own share is set by the cells' leakage at 0.6 V, which is nearly that at 0.8 V at 85 C.

## Results

Every figure is at 0.8 V unless stated. "CI" is the sign-off in `.ci/run` on a clean clone of revision 44ec5da, with the array as Magic extracts it (capacitance only) and the periphery as schematic with estimated wire loads. Model figures come from rtl/sram10t_model.sv with the parameter files that the model bench takes at each corner.

| Figure | tt 27 C | ss_cold -20 C | ff_hot 85 C | sf_cold -20 C | fs_hot 85 C | Limit | Source |
|---|---|---|---|---|---|---|---|
| Checkerboard and inverse, bit errors | 0 | 0 | 0 | 0 | 0 | 0 | CI, extracted array |
| Code kept at start-up | 1 | 1 | 1 | 1 | 1 | | CI, extracted array, nominal devices |
| Read access (ns) | 2.49 | 5.73 | 1.42 | 3.23 | 2.04 | 12 | CI, extracted array |
| Least read split at SAE (mV) | 453.9 | 483.6 | 413.8 | 413.6 | 486.5 | 100 | CI, extracted array |
| Read access, model (ns) | 2.268 | 4.860 | 1.360 | 2.896 | 1.896 | | model, parameters of the model bench in CI |
| Read access, model bench's transistor read (ns) | 2.390 | 5.186 | 1.420 | 3.021 | 2.026 | | model bench in CI, extracted array |
| Model against transistors (%) | 5.10 | 6.29 | 4.25 | 4.12 | 6.42 | 15 | model bench in CI |
| Sense amplifier offset sigma (mV) | 8.50 | 8.06 | 9.17 | 8.11 | 9.12 | 12 | CI, schematic, 100 samples a corner |
| Write margin at the kept code, mean and sigma (mV) | 379.8, 14.8 | 370.0, 15.8 | 377.7, 14.1 | 354.3, 15.5 | 389.0, 14.1 | | CI, extracted cell, 100 samples a corner |
| Half-select SNM at code 7, mean and sigma (mV) | 243.8, 10.0 | 280.4, 8.7 | 228.4, 12.8 | 278.9, 9.6 | 168.0, 12.8 | | CI, extracted cell, 100 samples a corner |

The macro's access is the worst of 32 pattern reads, each taken from RWL to the later of every StrongARM decision and every Q that changes, and the model bench's is the slower of two reads that move all sixteen bits, to the slowest Q, so the two rows differ. At ff_hot and 1.0 V the pattern passes with an access of 0.86 ns. In the two sf_cold mismatch samples of the macro the pattern passes at code 1, with accesses of 3.43 and 3.35 ns. In those samples the least read split at SAE is 243.5 and 207.5 mV (own row split_min_mismatch_macro, at least 100 mV). The retention's new devices changed the order in which mismatch is drawn, so these samples are not the dies of the runs before it, one of which kept code 2. Over twenty mismatch samples of three reads the least split is 226.4 mV at sf_cold and 238.3 mV at ss_cold (Read bitline split, at 3ce9258, before the wire loads).

| Figure (100 samples a corner, worst corner) | Mean minus 4 sigma | Limit | Source |
|---|---|---|---|
| Hold SNM | 271.8 mV | 80 mV | CI, extracted cell |
| Half-select SNM at code 7's collapse | 116.6 mV | 0 mV | CI, extracted cell |
| Write margin at the calibrated code | 291.0 mV | 60 mV | CI, extracted cell, lumped columns |

| Figure | Condition | Value | Limit | Source |
|---|---|---|---|---|
| Array retention leakage | ff_hot, 85 C | 0.575 uA | 1 uA | CI, extracted array |
| Active power, core and controller | tt, 0.9 V, 50 MHz alternating write and read, code kept by calibration | 163.8 uW | 250 uW | CI, extracted array, routed controller as kit-cell transistors |

## Curves

Each plot is drawn by scripts/plot_datasheet.py (`make datasheet`) from the runs named under it.

![Access time against temperature](plots/access_temperature.png)

Access time against temperature at 0.8 V. Lines are the model with each corner's parameter file swept over temperature, and points are the model bench's transistor read of the extracted array at the corner's own temperature (model bench at aa3b7de, `make datasheet`).

![VDDC against code](plots/vddc_code.png)

VDDC settled within the write pulse against the code at 0.8 V, from the model bench's assist runs at aa3b7de (schematic assist and column loads).

![Write Vmin against code](plots/write_vmin.png)

Lowest supply at which the stressed calibration write passes on row 0 at each fixed code, at sf_cold and fs_cold on nominal devices, with a 1 MHz clock so that the word line rises within the high phase at these supplies (`make stress_vmin` at 6855a3a, wm bench, extracted cell with the schematic periphery). At 0.8 V every code passes, so calibration keeps code 1. At sf_cold codes 0 to 4 fail at 0.52 V and codes 5 to 7 still pass, and calibration there would keep code 6. At fs_cold every code still passes at 0.45 V.

![Butterflies](plots/butterflies.png)

Hold butterfly at full VDDC, half-selected butterfly at code 7's collapse with WBLB low, and the write butterfly at the kept code (code 1), tt, nominal devices (snm and wm benches at aa3b7de, extracted cell). The snm run gives 353.97 mV of hold SNM and 254.58 mV of half-select SNM, and the wm run 380.91 mV of write margin at VDDC 773.09 mV.

![Leakage against temperature](plots/leakage_temperature.png)

Array leakage against temperature with the word lines off: standby at 0.8 V with the bitlines precharged, and retention at 0.6 V with both bitline pairs floating behind their off precharge devices (leakage bench at e47d8ef, `signoff sim signoff/sram10t.toml leakage --corner tt,ss_cold,ff_hot --at temp=-20,0,27,55,85`, extracted array with schematic precharge, at the tt, ss and ff process corners), with the model's exponentials at tt. At 85 C the array draws 0.575 uA in standby and 0.269 uA in retention at ff, and 84.0 and 36.3 nA at tt. At 0.6 V the latches themselves leak nearly as much as at 0.8 V, so most of the saving is in the bitline paths (Design failures, Retention current of the array).

![Offset histogram](plots/offset_histogram.png)

Input offset of the sense amplifier, 100 mismatch samples at tt (offset bench at aa3b7de, schematic), sigma 8.50 mV and mean +1.80 mV.

![The drawn array](sram_array_layout.png)

The 16 x 16 array as drawn by layout/sram_array.tcl, 4798 um2.
