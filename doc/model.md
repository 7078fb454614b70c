# Real-number model

rtl/sram10t_model.sv models the core for the controller's bench and for the datasheet: the read access time, writes that land or fail with the assist code, standby and retention leakage, and the wake-up from retention. It holds no transistor figure of its own. The model bench measures every parameter at a corner through that corner's header and netlist, and the model reads them from a parameter file (doc/model/params_CORNER.txt, typed out by python/sram10t/model_bench.py).

- Read access is the replica's discharge plus four stages, C ΔV / (k I) + t_wl + t_det + t_sae + t_latch. C is the replica bitline, ΔV the detector's drop from one step below the supply to its trip, I the current of one read stack over that swing and k the replica stacks that are on, counted from the netlist. The drop, the current and the sum of the four stages each move as exp(a ΔV + b ΔT).
- The model changes Q one access time after the read's CLK rise. The access time counts from RWL, so the model's Q comes earlier than the core's by the delay from CLK rise to RWL.
- A write at code c lands in a cell where its margin, wm_c plus linear supply and temperature terms, less the stress of a calibration write, plus the cell's own offset times sigma_c, stays above zero. A die draws the offsets of its 256 cells from one seed.
- Standby leakage, with the bitlines precharged, is exponential in supply and temperature. Retention leakage at 0.6 V is exponential in temperature alone.
- While RET is high at a CLK rise the model takes no access and Q keeps its value. A read at the first CLK rise with RET low returns unknown data when the wake-up time, the read bitlines' precharge from 0 V, does not fit between the later of CLK's and RET's fall and that rise.

## Parameter runs

Every run is made at the corner's supply and temperature. The drift coefficients come from the same runs at 1.0 V and at the other end of the temperature range (85 C for the cold and typical corners, -20 C for the hot ones).

| Parameter | Block run |
|---|---|
| rbl_cap_ff | replica bitline discharged by 4 uA over the detector's swing |
| det_drop_mv, wl_delay_ns, det_delay_ns, sae_delay_ns | replica_bl firing sixteen read columns, each with its precharge, the selected row's stacks, fifteen idle rows' stacks and its latch |
| read_current_ua | DC sweep of one read stack over the swing, taken as the steady current that discharges a fixed capacitance in the same time |
| latch_delay_ns | read of row 0 of the extracted array, SAE from the replica |
| wm_mv_c, stress_mv, vddc_mv_c | write butterflies of one cell at each code's settled VDDC, normal and stressed |
| wm_sigma_mv_c | 16 cells and 16 assists a code with the kit's mismatch models (seed 1) |
| leakage_ref_ua | the leakage bench's array, bitlines precharged at the corner's supply |
| ret_leak_ua | the same run, both bitline pairs floating at 0.6 V (no supply drift coefficient) |
| wake_ns | benches/model/wake.sp: one read column's precharge, sixteen idle read stacks, its wire and the latch inputs, both bitlines from 0 V, PRE_RN's fall to the later bitline at 90% of the supply |

## Access agreement

The model's access time is compared with a read of rows 0 and 15 of the core, word line to the slowest Q, each read moving all sixteen bits. The transistor figures are from the extracted array (capacitance only) with the schematic periphery.

| Corner | Model (ns) | Transistor (ns) | Error (%) | Wall time (s) |
|---|---|---|---|---|
| tt | 2.268 | 2.334 | 2.83 | 388 |
| ss_cold | 4.860 | 5.073 | 4.19 | 388 |
| ff_hot | 1.360 | 1.406 | 3.28 | 389 |
| sf_cold | 2.896 | 2.960 | 2.15 | 386 |
| fs_hot | 1.896 | 1.986 | 4.53 | 375 |

Run: the model bench in the CI run of 866381a (`signoff sim signoff/sram10t.toml model --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 0` within `signoff run`), on a full machine. The committed parameter files were typed out again with the retention parameters by the five-corner run named under Retention, at e47d8ef. Every access and write parameter in them is as from `make model_params` at 95db38c, whose circuit is that of 866381a. In the run at e47d8ef the transistor read is 2.390 ns at tt, 5.186 at ss_cold, 1.420 at ff_hot, 3.021 at sf_cold and 2.026 at fs_hot, so the model falls short by 4.1 to 6.4%.

- The model is short of the transistor read at every corner, by 2.2 to 4.5% against the specification's 15%.
- Part of the shortfall is in the discharge term. C ΔV / (k I) gives 0.755 ns at tt where the replica's own discharge in the same run takes 0.780 ns, and 0.611 against 0.660 ns at fs_hot (the worst corner). The stack current is taken with the word line fully up, while the replica starts to fall as RWL is still rising, which is read as the cause; with the replica's longer discharge the gap is a smaller share than with the earlier replica of four stacks against one column (0.342 against 0.394 ns at tt, run of 167d628). This reading was not tested apart.
- The latch stage is the largest term, 0.72 ns (ff_hot) to 2.51 ns (ss_cold) on the extracted array. On the lumped columns it is 1.06 ns at tt against 1.13 ns and 1.71 ns at ss_cold against 2.51 ns, so the array read sets it.
- A corner took 6.3 to 6.5 minutes of one core in that run, against the bench's 10 minutes. In the run of 167d628, on a lightly loaded machine, it took about 4 minutes, most of it in the transistor read (70 to 78 s) and the array latch read (59 to 69 s).

## Records

`make model_records` runs the model under Icarus with the five parameter files above, 200 dies where dies are drawn, at revision aa3b7de, with the stress of the 0.8/0.13 follower (the model bench's stress_mv of 94.0 mV at tt to 155.9 mV at sf_cold). Every figure below is from the model. The records are in doc/model/, typed out by scripts/model_records.py.

| Record | Contents |
|---|---|
| drift.csv | calibration at 0.8, 0.9 and 1.0 V and at -20, 27 and 85 C, then normal writes at the kept code from 0.8 to 1.0 V and -20 to 85 C |
| boundary.csv | a corner's margins shifted together so that the stressed margin at code 0 sweeps from -100 to +100 mV |
| leakage.csv | standby leakage from -20 to 85 C at 0.8, 0.9 and 1.0 V, and retention leakage at 0.6 V over the same range |
| failure.csv | normal and stressed write failure rates of one cell against code at 0.8 V, -20, 27 and 85 C |

- Drift. No die fails calibration, every die keeps code 1 at every calibration point and corner, and no write at the kept code fails. The least margin over a die's 256 cells is lowest at 0.8 V and -20 C whatever the calibration point: 286.2 mV at sf_cold, 300.1 mV at ss_cold and 315.1 to 327.8 mV at the other corners. At sf_cold the fall from 1.0 V to 0.8 V costs 86.5 mV of it, and the fall from 85 C to -20 C 9.4 mV.
- Boundary. At tt every die ends in CAL_FAIL while the stressed margin at code 0 is -40 mV or less, because code 7 stands only 45.7 mV above code 0, so its stressed margin is at most 5.7 mV at the mean and sixteen cells of 13.2 mV sigma seldom all pass; at -35 mV the model lets 4 dies through. Calibration stops failing at +5 mV (tt and sf_cold), +15 mV (ss_cold) and +25 mV (ff_hot and fs_hot). Wherever every die calibrates, the normal margin at the kept code is at least 72.5 mV (fs_hot) at mean minus 4 sigma, above the specification's 60 mV, because the stress takes more out of the margin than the one sigma by which the array's weakest cell falls below row 0's. Most code steps are 2 to 5 mV, single steps of 17 to 24 mV occur at tt, ss_cold and sf_cold, and ss_cold has one step of -1.3 mV (code 1 to 2), so the margin is not monotonic in the code there. With the earlier stress of about 42 mV at tt the same 60 mV needed a stressed margin of 55 mV (tt) to 95 mV (ss_cold) at code 0 (record of 587f72e).
- Leakage. 0.58 uA at ff_hot, 0.8 V and 85 C, as the leakage bench gives, and 0.64 uA at 1.0 V. At -20 C ss_cold leaks 0.08 nA and sf_cold 0.52 nA. In retention at 0.6 V the model gives 0.269 uA at ff_hot and 85 C, and 0.014 nA at ss_cold and -20 C. The leakage record was typed out again with the retention curve from the parameter files of e47d8ef, and the other three records are unchanged by those files.
- Failure. With margins of 338 to 407 mV at 0.8 V and sigmas of 10.8 to 21.6 mV, the largest failure rate of a stressed write at any code is 3.2e-19 a cell (sf_cold, code 0, -20 C), against 1.4e-43 with the earlier stress. The macro's sf_cold mismatch sample 2 in the CI run of 866381a failed the stressed write at code 0 on row 0 (it kept code 2), which a rate of that size does not predict; the model's stressed margin at sf_cold is taken from nominal block runs, and the difference is not located.

## Recalibration

Within the operating range (0.8 to 1.0 V, -20 to 85 C) no drift after calibration makes a write at the kept code fail in the model, so RECAL is not needed for writes after supply or temperature drift inside the range. Every calibration point keeps the same code, and the least margin left is 286.2 mV (sf_cold, used at 0.8 V and -20 C). The model's margins are linear fits over the range and give no drift figure outside it.

The drift record was run again with the stress of the 0.8/0.13 follower (revision aa3b7de) and gives the same kept code and least margins as before, to 0.01 mV.

## Retention

The leakage bench measures the array in standby and in retention in one run. For the first 40 ns both bitline pairs are precharged at the corner's supply, and leak_ua, cell_supply_ua and bitline_ua are read as before. Then the read and write precharge gates, which have their own sources, are raised, the supplies fall to 0.6 V over 200 ns and both pairs float with every word line off. Each column's precharge block is placed twice, once feeding its read pair from one supply and once its write pair from another, so that the two bitline currents are measured apart. The standby figures move by less than 0.01% with this.

The floating bitlines take about 10 us to settle at ff_hot, 1 ms at tt and half a second at ss_cold, so the transient runs for 1 s and every current is averaged over 0.45 to 0.5 s and over 0.95 to 1 s. When any part moves by more than 1% between the two windows the retention figures are not printed, and every row or model run that reads them fails. The largest move seen is 0.28% (ss_cold, -20 C). A run costs about 14 s of one core, against 8 s before.

| Figure | ff_hot, 85 C | tt, 27 C |
|---|---|---|
| Standby at 0.8 V, leak_ua | 0.575 uA | 5.37 nA |
| Retention at 0.6 V, ret_leak_ua | 0.269 uA | 2.38 nA |
| Cell supply, ret_cell_supply_ua | 0.178 uA | 1.46 nA |
| Read bitline supply, ret_read_bitline_ua | 0.039 uA | 0.38 nA |
| Write bitline supply, ret_write_bitline_ua | 0.052 uA | 0.53 nA |

Runs: `signoff sim signoff/sram10t.toml leakage --corner ff_hot --out build/model/leak` and the same at tt, at e47d8ef, extracted array with the schematic precharge. The word lines carry the rest of the total (0.04 nA at ff_hot).

The model takes ret_leak_ua at the corner's temperature and its coefficient from the same deck at the other end of the range, as it does for standby. The wake-up is taken from wake.sp at the corner's supply, at 1.0 V and at the other temperature.

| Corner | ret_leak_ua | ret_leak_per_c (1/C) | wake_ns | wake_per_v (1/V) | wake_per_c (1/C) |
|---|---|---|---|---|---|
| tt | 2.38e-3 | 0.0470 | 0.764 | -3.11 | -0.00142 |
| ss_cold | 1.40e-5 | 0.0524 | 1.337 | -4.33 | -0.00184 |
| ff_hot | 0.269 | 0.0442 | 0.462 | -2.32 | -0.00098 |
| sf_cold | 2.37e-4 | 0.0484 | 0.660 | -3.15 | -0.00113 |
| fs_hot | 0.0620 | 0.0501 | 0.848 | -3.04 | -0.00156 |

Run: `signoff sim signoff/sram10t.toml model --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 0 -j 3 --out build/model/params` at e47d8ef, whose parameter files are the committed ones. Every access and write parameter came out as before. The standby leakage moved by less than 0.01% at the cold corners and at tt, where the currents are below 6 nA.

- The longest wake-up is 1.34 ns at ss_cold, against a low phase of 20 ns at 25 MHz, so the model's first read after RET is correct at every corner.
- The leakage bench swept over temperature (`signoff sim signoff/sram10t.toml leakage --corner tt,ss_cold,ff_hot --at temp=-20,0,27,55,85 --samples 0 -j 2 --out build/model/datasheet/leakage` at e47d8ef) shows where the single exponential departs from the transistors. Between its two temperatures the model's retention current is 14 to 20% low at ff_hot and up to 31% high at ss_cold. At tt the model extrapolates below 27 C and is 48% high at -20 C, where the bench gives 0.18 nA. doc/plots/leakage_temperature.png draws these runs at both supplies with the model's tt curves (`scripts/plot_datasheet.py --only-leakage --build build/model/datasheet`).
- Retention cuts the array's current at ff_hot, 85 C by 53% against standby, and the 0.269 uA stays above the mode's 0.15 uA.

## Planted fault

tests/faults/replica_all_stacks.patch turns all 48 replica stacks on in place of four, and the row split_min_mismatch catches it. The figures are from the CI run of 866381a, `signoff sim signoff/sram10t.toml read_split --corner sf_cold --samples 2` as signoff runs it, in the tree and in the copy that signoff patches, schematic periphery with the extracted array.

| Figure | Without the patch | With the patch |
|---|---|---|
| read_split, split_min_mv at sf_cold, samples 1 and 2 (mV) | 380.64, 356.57 | 135.18, 126.80 |
| read_split, sae_delay_ns (RWL to SAE), samples 1 and 2 | 1.60, 1.61 | 0.64, 0.68 |

Both samples fall below the row's 150 mV, by 14.8 mV at the nearest. The model bench was not run on the patched copy of this replica.
