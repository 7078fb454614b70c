# Crossings of the ranges

The five sign-off corners pair slow devices with cold and fast devices with hot. Each block's shortest bench was also run once at the four crossings that the specification's ranges allow, all at 0.8 V:

| Crossing | MOS | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|
| ss_cold_bcs | ss | -20 C | best case |
| ff_hot_wcs | ff | 85 C | worst case |
| sf_hot | sf | 85 C | typical |
| fs_cold | fs | -20 C | typical |

The corners are defined in crossings/sram10t_crossings.toml, and `make crossings` runs every bench below at all four, nominal, into build/crossings/BENCH. The runs are kept out of CI. The array is the extracted layout (capacitance only) and the periphery is schematic.

## Results

The figures are from the cell with 0.15/0.28 pull-ups and 0.30/0.18 access devices. The offset figures come from the sense amplifier alone, which that change does not touch, and were not run again. The wm, pulse and read_split rows were run again at ef7f0c6, with the write pulse line as signed off and every estimated wire load of the periphery, those inside the pulse line included (Estimated wire loads, in the design notes); before that run the read_split row held figures of an earlier replica (least splits of 218.2 to 321.1 mV). The snm and leakage rows, whose benches hold no periphery line, were not run again.

| Bench, figure | Row and bar | ss_cold_bcs | ff_hot_wcs | sf_hot | fs_cold |
|---|---|---|---|---|---|
| snm, hold_snm_mv | hold SNM, 80 mV at mean minus 4 sigma | 369.0 | 315.9 | 337.0 | 347.9 |
| snm, vddc7_mv (code 7's VDDC) | | 636.0 | 593.3 | 664.7 | 352.7 |
| snm, hs_snm_mv | half-select, 0 mV at mean minus 4 sigma | 290.8 | 242.7 | 293.6 | 90.8 |
| wm, kept code | | 1 | 1 | 1 | 1 |
| wm, vddc_mv (VDDC in the write at the kept code) | | 779.2 | 772.4 | 779.8 | 769.1 |
| wm, wm_mv (write margin at the kept code) | write margin, mean at least 60 mV | 367.4 | 378.0 | 363.5 | 385.4 |
| offset, sigma of 30 samples (mV) | 12 mV | 9.46 to 10.33 over the four, the largest at ff_hot_wcs | | | |
| leakage, leak_ua | retention leakage, 1 uA at ff_hot | 0.00008 | 0.575 | 0.044 | 0.0012 |
| read_split, split_min_mv | own row split_min, 100 mV | 449.4 | 448.6 | 394.4 | 522.6 |
| read_split, sae_delay_ns (RWL to SAE) | | 2.22 | 0.74 | 1.17 | 1.22 |
| pulse, flip_margin_stress_ns (word line past the slowest of 16 flips, calibration write) | own row write_pulse_margin, 1 ns | 6.43 | 3.74 | 4.59 | 5.05 |
| pulse, restore_lead_ns (VDDC back before the word line falls) | own row write_vddc_restored, 0 ns | 2.79 | 1.20 | 1.64 | 1.92 |
| pulse, stray_pulses | own row write_stray_pulses, 0 | 0 | 0 | 0 | 0 |
| snm, retention_snm_mv (hold at 0.6 V, write bitlines at 0 V) | own rows retention_snm, 80 mV at mean minus 4 sigma | 266.9 | 244.0 | 242.8 | 249.5 |
| leakage, ret_leak_ua (array in retention at 0.6 V) | own row retention_array_current, 0.15 uA at ff_hot | 0.00001 | 0.269 | 0.038 | 0.0003 |
| read_split, wake_read_cycles (first right read after RET falls) | own row wake_read_cycles, 1 | 1 | 1 | 1 | 1 |
| read_split, wake_bitline_min_mv (lowest bitline at the first rise after RET falls) | own row wake_bitline_min, 790 mV | 800.0 | 799.9 | 800.0 | 800.0 |
| retention, ret_macro_ua (whole macro in retention, clock stopped) | own stretch row retention_macro_current | not settled | 2.767 | 0.786 | not settled |

Runs: `make crossings`, benches snm, wm, offset, leakage and read_split with `--samples 0`; the pulse, wm and read_split rows from `signoff sim crossings/sram10t_crossings.toml pulse --corner ss_cold_bcs,ff_hot_wcs,sf_hot,fs_cold --samples 0` and the same command for wm and read_split at ef7f0c6, with the write delay line as signed off and its nets loaded (Estimated wire loads); before those loads, at 8ff7482, the pulse margins were 5.76, 3.41, 4.15 and 4.56 ns, and the write timers of the failure notes gave 5.31, 4.21, 4.97 and 4.18 ns at 8c05f96; `signoff sim crossings/sram10t_crossings.toml snm --corner fs_cold --samples 30` for the half-select spread at fs_cold; `signoff sim crossings/sram10t_crossings.toml offset --samples 30`, on the earlier cell, for the offset sigma. Extracted cell and array (capacitance only), schematic periphery.

The retention rows come from `signoff sim crossings/sram10t_crossings.toml BENCH --corner ss_cold_bcs,ff_hot_wcs,sf_hot,fs_cold --samples 0` for snm, leakage and retention at e47d8ef, and for read_split on the tree of 2de9c8c with CE held low in the retention cycle (Design failures, Wake-up read ran after an unblocked read), which gives the same wake figures as the run at e47d8ef. At the two cold crossings the retention bench gives no whole-macro figure, because its floating nodes still move by more than 2% between its two readings after 12 us; the currents there are 1.0 and 4.7 nA, and the leakage bench, which runs to 1 s, settles.

## Findings

- fs_cold is the deepest collapse of the assist. Fast NMOS code units pull against a slow PMOS keeper, and the cold PMOS clamp barely conducts, so code 7 takes VDDC to 353 mV against 594 to 665 mV at the other crossings. The half-selected cell keeps 90.8 mV nominal. In 30 mismatch samples at fs_cold the half-select mean is 84.2 mV and its sigma 9.1 mV, so mean minus 4 sigma is 47.8 mV (8 mV with the earlier cell's minimum-length pull-ups). The row holds there, with the least margin of any corner or crossing.
- The write margin at the kept code lies between 363.3 and 385.4 mV at the crossings, with code 1 kept at all four: the stressed write passes at code 0 everywhere.
- At sf_hot the floating bitlines settle high (read bitlines at 475 mV, write bitlines at 347 mV), because the fast PMOS precharge devices leak more than the slow read stacks and access devices; the whole macro draws 0.786 uA there in retention against 0.990 uA in standby at 0.8 V.
- Every other figure lies between the sign-off corners' figures or close to them. Leakage follows temperature and the MOS corner alone, so ff_hot_wcs repeats ff_hot to the last digit.
