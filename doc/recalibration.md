# Recalibration

A code kept at start-up can be too weak once the supply or the temperature has moved, so sram_cal_ctrl runs the calibration again when RECAL rises. It reads row 0 into a register, repeats the start-up search from code 0, writes row 0 back with a normal write at the new code and raises READY again. Calibration writes only row 0, so rows 1 to 15 keep the user's data as long as their half-selected cells hold, which the specification's half-select rows cover.

## Request

RECAL is taken at CLK rise like the core's inputs, and compared at the following fall with its copy from the rise before. A request is a rise of RECAL seen while READY is high. The copy follows RECAL in every state, so a level held through reset, a calibration or a recalibration never counts as a new request, and an edge made while READY is low is dropped rather than kept for later.

The access registered at the rise that samples RECAL completes in that high phase. READY falls at the next fall, and from then on the port select gives the core to the controller, so a request launched at that fall is ignored.

| Port | Dir | Clock edge | Function |
|---|---|---|---|
| RECAL | in | sampled at CLK rise | Rising edge starts a recalibration while READY is high |
| READY | out | launched at CLK fall | Low from the fall after the request until row 0 is written back |
| CAL_FAIL | out | launched at CLK fall | Result of the last calibration, updated as it ends |
| ACODE[2:0] | out | launched at CLK fall | Code in use, stepped during a search and kept after it |

## Sequence

| State | Cycles | Core access | Next |
|---|---|---|---|
| DONE | any | external port | SAVE on a request |
| SAVE | 1 | read row 0, normal | RUN at code 0, q stored in the row register |
| RUN | 2 to 6 a code | stressed writes of 0xAAAA, 0x5555, 0xAAAA to row 0, each read back | next code on a mismatch, RESTORE when a code passes or code 7 fails |
| RESTORE | 1 | normal write of the stored word to row 0 at the kept code | DONE, READY high |

The search is the start-up one. The first passing code plus one is kept (7 stays 7), and CAL_FAIL rises with code 7 kept when no code passes. A recalibration that passes clears CAL_FAIL. Row 0 is written back after a CAL_FAIL too. A reset during a recalibration starts the start-up calibration, which writes nothing back, so row 0 then holds 0xAAAA.

READY stays low for 8 cycles when code 0 passes, and for at most 2 + 8 x 6 = 50 cycles.

The controller has 30 registers after Yosys's generic synthesis (`synth -top sram_cal_ctrl -flatten`): the state (3), step (3), code (3), the recalibration flag, the stored row (16), READY, CAL_FAIL and the two RECAL samples. Only the RECAL sample is clocked at the rise.

## Transistor run

`make recal_run` runs benches/recal.sp once at sf_cold, outside CI: the whole macro with the array extracted (capacitance only) and the periphery as schematic, the controller and a stimulus in d_cosim. The supply is 1.0 V through reset and calibration, and falls to 0.8 V between 480 and 680 ns. From 720 ns the stimulus writes the checkerboard into rows 0 to 15 and raises RECAL with the write of row 15. After READY returns it reads rows 0 to 15, writes the inverse and reads rows 15 to 0, and every read is judged at Q and at the StrongARM outputs by the macro bench's checks. The first read after the recalibration is row 0, which the calibration has left at 0xAAAA, so it passes only if the stored 0x5555 was written back.

| Figure | Value |
|---|---|
| Code kept at start-up, 1.0 V | 1 (READY at 361.5 ns) |
| Supply when RECAL rose | 0.8 V (RECAL at 1241.4 ns) |
| READY low | from 1281.6 to 1601.6 ns, 8.0 cycles |
| Code a cycle and a half after READY fell | 0 |
| Code kept by the recalibration, CAL_FAIL | 1, 0 |
| Bit errors over 32 reads | 0 |
| Access, RWL to Q, worst read | 2.13 ns |
| Least read split at SAE | 220.2 mV |

These come from `signoff sim signoff/sram10t.toml recal --corner sf_cold --samples 0 -j 1`, extracted array, 30.0 minutes of one core. An earlier run of the same deck gave the same figures, but its search for READY's fall found the bridge's start from mid-rail at 0.02 ns, so that search now starts after READY's first rise.

The run shows the request, the saved row and its write-back on transistors. It does not show the code moving with the supply, because the stressed write passes at code 0 at sf_cold on both supplies, so code 1 is kept before and after. The drift after which a recalibration is needed is a figure of the model.

## Controller bench

ctrl_sim runs two Icarus benches. ctrl_reset_tb checks that no output is unknown after reset and prints x_outputs. ctrl_tb drives the controller against sram10t_model, loaded with the model's tt parameter file, at 25 MHz, and prints errors.

ctrl_tb plans the whole expected calibration when it starts (at RST_N release or at the fall of READY), from row 0 as it stands and the model's own write rule for each cell at each code. At every CLK rise with READY low it checks the core's access against that plan: write or read, row 0, data, CAL and the code. With READY high it checks that the core takes the external port unchanged, follows each write, and checks each read's Q at the next fall. When READY rises the plan must be used up and the code and CAL_FAIL must match it. Any change of a controller output away from a CLK fall is an error (reset aside), and so is a fall of READY without a RECAL edge taken while READY was high. After each recalibration every row is read back through the port and compared with what the port last wrote. In some cases the external port carries random requests at odd times while READY is low.

Most cases set the model's margins so that a chosen code is the first to pass the stressed write: 10 mV above zero at that code, 10 mV below at the code under it, a 20 mV step, 60 mV of stress and a sigma of 1 mV. Each code's drift from the model's reference conditions is taken off, so the choice holds at the supply and temperature given.

| Case | What it shows |
|---|---|
| startup_first_code_3 | Search from the power-up state, code 4 kept, port noise ignored |
| port_served_after_ready | Writes and reads served after READY |
| startup_first_code_0 | Code 1 kept, port noise ignored |
| startup_first_code_6 | Code 7 kept |
| startup_saturation_at_7 | Code 7 passes first and stays 7, no CAL_FAIL |
| startup_cal_fail | No code passes: CAL_FAIL, code 7 |
| startup_model_margins | The parameter file's own margins, sigma and row 0's offsets decide the code |
| recal_basic | Recalibration from code 3 to code 5, port noise ignored, rows kept |
| recal_drift | Calibrated at 1.0 V and 85 C, recalibrated at 0.8 V and -20 C with code 3 first |
| recal_during_write | RECAL with a write to row 0 in flight: the new word is stored and written back, a write launched as READY falls is ignored |
| recal_during_read | RECAL with a read in flight: its data reaches Q |
| recal_held_high | RECAL held 20 cycles past READY: one recalibration, a new edge starts the next |
| recal_high_through_reset | RECAL high through reset and after: start-up alone |
| reset_inside_recal | Reset in a recalibration: start-up calibration, nothing written back |
| recal_while_not_ready | RECAL pulses in start-up and inside a recalibration are dropped |
| recal_cal_fail | A recalibration with no passing code raises CAL_FAIL and writes row 0 back; the next one clears it |

With the model's tt parameters every case passes (errors = 0, x_outputs = 0), and both benches take well under a second. The planted fault that takes RECAL on its level fails recal_held_high and recal_high_through_reset, with 11 errors; with the retention cases added it also fails recal_high_at_entry, 14 errors in all (CI run of 44ec5da).
