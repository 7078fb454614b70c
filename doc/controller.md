# Controller flow, timing and power

sram_cal_ctrl goes through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) from the RTL as it stands in rtl/. The flow's configuration is in flow/sram_cal_ctrl: a 50 MHz clock, CORNERS = slow fast with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, and an on-chip-variation derate of 5% early and late in the SDC. `make ctrl_flow` runs it under build/ctrl_flow, and the bench ctrl_flow runs the same script under signoff. The routed netlist (the flow's 6_final.v) is committed as flow/sram_cal_ctrl/sram_cal_ctrl_routed.v and renewed by `make ctrl_netlist`.

The controller and all of its registers run on CLK fall, so the kit's rising-edge registers (sg13g2_dfrbpq_1) each get a local clock inverter. The port budgets follow the macro's clock edges:

| Ports | Budget |
|---|---|
| RST_N, RECAL, CE, WE, A, D | launched 20% of the period after CLK fall |
| Q | valid 30% of the period after CLK rise (6 ns at 50 MHz, about the ss_cold access of the core plus its decoder) |
| every output | captured by the core at CLK rise, 20% of the period of setup |

We follow the kit's traps for this platform: clock-tree clusters of 8 against the Liberty fanout limit, tracks at 0.48 um by 0.42 um on Metal1 to Metal5, a global-routing layer adjustment of 0.3, no decap cells as fill, and a hold margin of 0.1 ns. After routing, the script loads each corner alone with the routed odb, the flow's SDC and its OpenRCX SPEF, and takes the worst setup and hold slack with the derate applied.

## Results

| Figure | Limit | Routed, worst of slow and fast |
|---|---|---|
| Setup slack | at least 0 ns | 1.401 ns (slow) |
| Hold slack | at least 0 ns | 0.097 ns (fast) |
| Violations | 0 | 0 |
| Derate, early and late | at least 5% | 5% |

Run: `signoff sim signoff/sram10t.toml ctrl_flow --corner tt --samples 0 -j 1`, revision 521c762 (the controller with RECAL and the saved row 0), Liberty timing of the routed layout with OpenRCX parasitics. The violation count is the detailed router's DRC count, plus the antenna nets of check_antennas, plus the slew, capacitance and fanout violators at either corner. The run takes 73 s of wall time (2 threads allowed). The routed netlist has 329 cell instances and 30 registers.

The worst setup path at the slow corner is D to CORE_D through the port mux, a half-period path whose slack is set by the two port budgets. The hold slack is the flow's own repair margin.

Before RECAL, at revision 07c8130, the controller had 220 cells and 15 registers, with 1.398 ns of setup slack and 0.100 ns of hold slack.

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
| 25 MHz, the macro's clock at 0.8 V | 2.28 ns | Q to READY, read-back compare |
| 50 MHz | -1.72 ns | Q to READY, read-back compare |

Run: `make ctrl_delay_ratio` on revision 521c762 (ratio and slack; the transistor path is the one rebuilt from the routed netlist of 07c8130), kit cell netlists on transistors (no extraction) for the ratio, and Liberty timing of the routed layout for the slack. The three transistor runs and the two timing runs take 49 s on one core.

The simple estimate, period minus (period minus slack) times the ratio, does not apply here, because the worst paths start or end at a port whose budget is a share of the period, and the registers capture at CLK fall. The controller therefore meets timing at 0.8 V at the macro's 25 MHz, with 2.28 ns left on the read-back compare. At 50 MHz and 0.8 V the compare would miss by 1.72 ns, because Q is allowed until 6 ns after CLK rise and the compare then has only 4 ns to CLK fall. The macro is not run at 50 MHz below 0.9 V.

## Power with the controller

The power bench (benches/power.sp) simulates the routed controller as kit-cell transistors beside the core, both on the measured supply vcore. spice/sram_cal_ctrl_routed.spice is typed out from the committed routed netlist by scripts/gen_ctrl_spice.py, with each cell's pins in the order of the kit's SPICE. The bench releases RST_N through a kit buffer, the controller calibrates on the transistors, and the external port stays idle until the CLK fall after READY. The current is then averaged over sixteen alternating write and read cycles at the code that calibration kept. The run prints no power figure if READY rises after the external port has begun.

| Figure | Value |
|---|---|
| Active power, core and controller, tt, 0.9 V, 27 C, 50 MHz | 135.4 uW (limit 250 uW) |
| Code kept, CAL_FAIL | 1, 0 |
| READY | 181.4 ns, at the ninth CLK fall |

Run: `signoff sim signoff/sram10t.toml power --corner tt --samples 0 -j 1 --at vdd=0.9` on revision 44489d8, extracted array, schematic periphery, routed controller netlist (with RECAL, tied low through a kit buffer) without wire loads. The run took 15.0 minutes of wall time on a machine shared with four other runs, over the bench's 5-minute budget, because calibration adds ten cycles to the eighteen of the core-only run and the controller adds its cells as transistors.

The controller before RECAL (220 cells, 15 registers, revision 07c8130) gave 115.3 uW in the same bench. The 20 uW more are read as the fifteen registers added for the saved row and the RECAL samples, which are clocked every cycle, but no run separated them.

The controller's share is not separated. A zero-volt source in its supply, tried for that, made the run exceed signoff's 30-minute limit, so it was taken out again.
