# Controller flow, timing and power

sram_cal_ctrl goes through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) from the RTL as it stands in rtl/. The flow's configuration is in flow/sram_cal_ctrl: a 50 MHz clock, CORNERS = slow fast with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, and an on-chip-variation derate of 5% early and late in the SDC. `make ctrl_flow` runs it under build/ctrl_flow, and the bench ctrl_flow runs the same script under signoff. The routed netlist (the flow's 6_final.v) is committed as flow/sram_cal_ctrl/sram_cal_ctrl_routed.v and renewed by `make ctrl_netlist`.

The controller and all of its registers run on CLK fall, so the kit's rising-edge registers (sg13g2_dfrbpq_1) each get a local clock inverter. The port budgets follow the macro's clock edges:

| Ports | Budget |
|---|---|
| RST_N, RECAL, RET, CE, WE, A, D | launched 20% of the period after CLK fall |
| Q | valid 30% of the period after CLK rise (6 ns at 50 MHz) |
| every output | captured by the core at CLK rise, 20% of the period of setup |

We follow the kit's traps for this platform: clock-tree clusters of 8 against the Liberty fanout limit, tracks at 0.48 um by 0.42 um on Metal1 to Metal5, a global-routing layer adjustment of 0.3, no decap cells as fill, and a hold margin of 0.1 ns. After routing, the script loads each corner alone with the routed odb, the flow's SDC and its OpenRCX SPEF, and takes the worst setup and hold slack with the derate applied.

## Results

| Figure | Limit | Routed, worst of slow and fast |
|---|---|---|
| Setup slack | at least 0 ns | 1.392 ns (slow) |
| Hold slack | at least 0 ns | 0.0995 ns (fast) |
| Violations | 0 | 0 |
| Derate, early and late | at least 5% | 5% |

Run: `signoff sim signoff/sram10t.toml ctrl_flow --corner tt --samples 0 -j 1` on the controller with RET (revision e47d8ef), Liberty timing of the routed layout with OpenRCX parasitics. The violation count is the detailed router's DRC count, plus the antenna nets of check_antennas, plus the slew, capacitance and fanout violators at either corner. `make ctrl_netlist` runs the same flow in 50 s of wall time (2 threads allowed). The routed netlist has 355 cell instances and 32 registers.

The worst setup path at the slow corner is RET to CORE_CE through the gate in front of the port mux, a half-period path whose slack is set by the two port budgets, like D to CORE_D (1.401 ns before RET). The hold slack is the flow's own repair margin.

| Revision | Cells | Registers | Setup slack | Hold slack |
|---|---|---|---|---|
| 07c8130, before RECAL | 220 | 15 | 1.398 ns | 0.100 ns |
| 521c762, RECAL and the saved row 0 | 329 | 30 | 1.401 ns | 0.097 ns |
| RET added | 355 | 32 | 1.392 ns | 0.0995 ns |

## Delay at 0.8 V

The kit ships no Liberty below 1.08 V, so the controller's timing at 0.8 V comes from a transistor bench. benches/ctrl_path.sp rebuilds the routed worst register path at the slow corner from the kit's own cell netlists: a sg13g2_dfrbpq_1 clock to Q, then nor2b_2, or4_1, nor4_1, nand3_1, and3_1 and o21ai_1 into the capturing register, on the same pins and with each stage's fanout as kit inverters. Wire capacitance is left out. The bench measures CLK to the last gate's output for both edges of Q at the slow Liberty corner's conditions and at 0.8 V. `make ctrl_delay_ratio` runs it (flow/ctrl_path.toml holds the two extra corners) and takes the largest ratio.

| Condition | Q falling (ns) | Q rising (ns) |
|---|---|---|
| ss, 1.08 V, 125 C (slow Liberty) | 1.190 | 1.699 |
| ss, 0.8 V, -20 C (ss_cold) | 3.783 | 5.604 |
| ss, 0.8 V, 85 C | 3.015 | 4.412 |

The ratio is 3.30, at -20 C on the rising edge. The cold end is the worse one at 0.8 V. As a check of the bench, the same path in the flow's slow corner takes 1.94 ns from CLK to the capturing D with wire loads and the 5% derate, against 1.70 ns on transistors without wires.

The same script then times the routed design at the slow corner again, with every cell delay and timing check scaled by the ratio on top of the 5% derate, wire delays unscaled, and the port budgets at their share of the period.

| Clock at 0.8 V | Setup slack | Worst path |
|---|---|---|
| 25 MHz, the macro's clock at 0.8 V | 2.27 ns | Q to ACODE, read-back compare |
| 50 MHz | -1.73 ns | Q to ACODE, read-back compare |

Run: `PYTHONPATH=python python3 scripts/ctrl_delay_ratio.py` (the script of `make ctrl_delay_ratio`, on the routed design of the ctrl_netlist run above) for the controller with RET, kit cell netlists on transistors (no extraction) for the ratio, and Liberty timing of the routed layout for the slack. The transistor path is still the one rebuilt from the routed netlist of 07c8130. The three transistor runs and the two timing runs take 45 s on one core. At revision 521c762 the same script gave 2.28 ns and -1.72 ns, on Q to READY.

The simple estimate, period minus (period minus slack) times the ratio, does not apply here, because the worst paths start or end at a port whose budget is a share of the period, and the registers capture at CLK fall. The controller therefore meets timing at 0.8 V at the macro's 25 MHz, with 2.28 ns left on the read-back compare. At 50 MHz and 0.8 V the compare would miss by 1.72 ns, because Q is allowed until 6 ns after CLK rise and the compare then has only 4 ns to CLK fall. The macro is not run at 50 MHz below 0.9 V.

## Retention input

RET puts the macro in retention. The controller blocks every access at the core while RET is high and holds its sequence, so a calibration, a recalibration or the user's port carries on after RET falls as if the cycles under RET had not been there.

| Port | Direction | Function |
|---|---|---|
| RET | in | Retention. Launched at CLK fall like CE, sampled at CLK rise into ret_sampled |
| CORE_RET | out | RET passed straight to the core, which latches it at CLK rise like CE |

CORE_CE is gated combinationally with RET, ahead of the port mux, so no command from either the sequence or the external port reaches the core at a rise with RET high. The same rise sets ret_sampled. At the fall after it the sequence holds every one of its registers (state, step, ACODE, the recalibration flag, the saved row 0, READY and CAL_FAIL). The command that RET blocked is therefore issued again, unchanged, at the first rise with RET low, and the sequence moves on its result at the fall after that. This matters in two places:
- In SAVE, the read of row 0 is repeated. A blocked read leaves Q at the last word the user read, and that word would otherwise be written back as row 0.
- In RESTORE, the write-back of row 0 is repeated.

A calibration or recalibration that RET interrupts therefore ends with the same code and CAL_FAIL as without it, and READY rises later by exactly the number of rises at which RET was high. With READY high, an access launched with RET high is not taken and Q keeps its last word. An access launched at the CLK fall where RET falls is served at the next rise.

RECAL's edge detector keeps running in retention (recal_sampled and recal_seen follow RECAL as usual). A request that DONE meets at a held fall sets recal_pending. At the first fall that is not held, DONE takes either a new request or the pending one, and clears the flag. A RECAL pulse that rises and falls inside a retention, or a RECAL that was high at entry and falls and rises again inside it, starts a recalibration at the first fall after RET falls. An edge while READY is low is dropped, with or without RET, as before. Reset clears ret_sampled and recal_pending, and a RET held high through the release of reset holds START until RET falls.

### Cases

The controller bench (tb/ctrl_tb.sv) runs the controller with the behavioural core model and checks the following on every rise and fall, in every case:
- CORE_RET equals RET, and CORE_CE is low at every rise with RET high.
- The sequence's registers are unchanged at every fall after a rise with RET high, and the command RET blocked is the command served at the next rise.
- READY, CAL_FAIL and ACODE are the same when RET falls as at its first rise.
- A RECAL edge met in DONE under RET lowers READY at the first fall after RET falls, and at no other fall.

| Case | RET | Checked | Result |
|---|---|---|---|
| ret_calibration_write | 3 rises from a stressed write at code 3, with a RECAL pulse inside | code and length against a run without RET, and the pulse dropped | pass |
| ret_calibration_read | 2 rises from a read-back at code 2 | code and length against a run without RET | pass |
| ret_pulse_calibration | two pulses of one rise, port noisy | code and length against a run without RET | pass |
| ret_recal_search | 4 rises from a write in a recalibration's search | code, length, every row after READY | pass |
| ret_save | 3 rises from the read of row 0 in SAVE, row 0 unlike Q | row 0 written back as the user wrote it | pass |
| ret_restore | 3 rises from the write-back | code, length, every row after READY | pass |
| ret_port_blocked | a write and a read launched with RET high, after a failed calibration | the rows unchanged, Q kept, CAL_FAIL and code 7 kept | pass |
| ret_pulse_done | one rise on a read | the read launched again with RET's fall is served | pass |
| access_at_ret_fall | a read, then a write, launched at RET's fall | both served at the next rise | pass |
| recal_inside_retention | RECAL rises and falls under RET | one recalibration after RET falls | pass |
| recal_high_at_entry | RECAL high at entry, low and high again under RET | one recalibration after RET falls | pass |
| reset_in_retention | a RECAL request under RET, then reset under RET, RET high for 3 rises after the release | no recalibration, start-up 3 cycles longer with the same code | pass |

The reset bench (tb/ctrl_reset_tb.sv) holds RET high through the first reset and its release, pulses it once in the calibration and once on an external read, and finds no unknown output bit. RET is never left unknown there, because it reaches CORE_RET straight.

Run: `signoff sim signoff/sram10t.toml ctrl_sim --corner tt --samples 0 -j 1` on the RTL with RET, Icarus with the model's tt parameter file: `errors = 0` over all 28 cases of the bench (14 retentions, 43 held falls) and `x_outputs = 0`. With tests/faults/recal_level.patch applied to a copy of the RTL, the same bench gives `errors = 14`, in recal_held_high, recal_high_through_reset and recal_high_at_entry.

## Power with the controller

The power bench (benches/power.sp) simulates the routed controller as kit-cell transistors beside the core, both on the measured supply vcore. spice/sram_cal_ctrl_routed.spice is typed out from the committed routed netlist by scripts/gen_ctrl_spice.py, with each cell's pins in the order of the kit's SPICE. The bench releases RST_N through a kit buffer, the controller calibrates on the transistors, and the external port stays idle until the CLK fall after READY. The current is then averaged over sixteen alternating write and read cycles at the code that calibration kept. The run prints no power figure if READY rises after the external port has begun.

| Figure | Value |
|---|---|
| Active power, core and controller, tt, 0.9 V, 27 C, 50 MHz | 163.8 uW (limit 250 uW) |
| Code kept, CAL_FAIL | 1, 0 |
| READY | 141.5 ns, at the seventh CLK fall |

Run: `signoff sim signoff/sram10t.toml power --corner tt --samples 0 -j 1 --at vdd=0.9` on the tree of e47d8ef (RET in the controller and in the core's periphery), extracted array, schematic periphery, routed controller netlist without wire loads. The controller's RET pin is tied low through a kit buffer and its CORE_RET drives the core's RET. The run took 12.2 minutes of wall time on a machine shared with three other runs.

The CI run of 7bc510f gave 158.8 uW in the same bench. The 5.0 uW more come with RET in both the controller (26 cells and 2 registers more, ret_sampled clocked every cycle) and the core's periphery, and no run separated them. At revision 44489d8, before the bench's 2 ns step limit and the earlier reset release, the bench gave 135.4 uW with READY at the ninth CLK fall.

The controller before RECAL (220 cells, 15 registers, revision 07c8130) gave 115.3 uW in the bench of that time. The 20 uW up to the 135.4 uW of 44489d8 are read as the fifteen registers added for the saved row and the RECAL samples, which are clocked every cycle, but no run separated them.

The controller's share is not separated. A zero-volt source in its supply, tried for that, made the run exceed signoff's 30-minute limit, so it was taken out again.
