# Calibration stress

At start-up sram_cal_ctrl writes row 0 with CAL high and steps the assist code up from 0. The first code whose stressed writes all read back is kept plus one, saturating at 7. CAL raises STRESS in every write driver, and an NMOS follower from VDD then holds the low write bitline above ground against the driver's stack. The stress is what turns a pass on sixteen cells into margin on 256, so its size follows from the specification's write margin and not from the assist.

## Sizing

A pass at code c says that the weakest of row 0's sixteen cells writes under the stress. The expected least of 16 normal draws is -1.77 sigma and of 256 draws -2.80 sigma, so the weakest cell of the array sits about one sigma below the weakest of row 0. At the kept code c + 1 that cell must still have the specification's 60 mV, so the stress must take at least 60 mV plus one sigma out of the write margin, less the step from c to c + 1.

- The write-margin sigma at the kept code is 14.9 to 16.0 mV over the five corners (CI run of revision af9f8af, 100 samples).
- The step from code 0 to 1 in the model's parameter files is 2.7 mV (ss_cold) to 23.6 mV (tt), and ss_cold's step from 1 to 2 is -1.3 mV. We take no credit for the step.
- The stress must therefore cost at least 76 mV at every corner.

The cost was measured on the seventeenth cell of the wm bench. Its butterfly is taken twice at the kept code, once with its driver's STRESS low and once high (`--at butterfly_stress=1`), and the difference is what the stress takes out. The level is the low bitline with Q forced to 0. All figures are at 0.8 V on nominal devices, from the schematic periphery and the extracted cell, with the follower width edited for each run.

| Follower (um) | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| 0.2 | 46.7 (52) | 25.8 (38) | 59.5 (70) | 60.0 (43) | 51.9 (64) |
| 0.4 | 63.8 (74) | 47.1 (57) | 77.1 (96) | 128.8 (62) | 67.6 (89) |
| 0.6 | 85.0 (98) | 85.3 (79) | 97.1 (125) | 186.8 (84) | 84.9 (117) |
| 0.8 | 109.0 (119) | 167.2 (97) | 115.5 (149) | 212.6 (102) | 99.9 (141) |
| 1.0 | 143.7 (137) | 213.4 (112) | 133.8 (170) | 234.8 (118) | 113.1 (161) |

Each cell of the table gives the margin taken out in mV, with the bitline level in mV in parentheses. Runs: `signoff sim signoff/sram10t.toml wm --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 0 --at butterfly_stress=1`, with the bench of revision d62d80c, and the same without the option for the unstressed margins.

- The follower and the stack are both NMOS, so the level moves little with the skewed corners. What it costs does move, because the cell's pull-up and access devices do not track it. The cost is far from linear in the level at the cold corners. At sf_cold it doubles between 0.2 and 0.4 um, where the old state's lobe closes.
- The corner that gets the least from a given follower changes with the size (ss_cold at 0.2 um, fs_hot at 0.6 um and above).
- The follower is 0.8 um. Its least cost is 99.9 mV at fs_hot, 24 mV above the need. At 0.6 um the least is 84.9 mV, less than 10 mV above it.
- At the crossings 0.8 um takes 173.9 mV (ss_cold_bcs), 115.7 mV (ff_hot_wcs), 166.2 mV (sf_hot) and 87.5 mV (fs_cold), so fs_cold is the least, still 11 mV above the need if its sigma matches the others. Run: `signoff sim crossings/sram10t_crossings.toml wm --corner ss_cold_bcs,ff_hot_wcs,sf_hot,fs_cold --samples 0`, with and without `--at butterfly_stress=1`.
- At 1.0 V the level rises to 218 mV at ff_hot and 182 mV at tt and takes 149.2 and 142.2 mV out of 465.0 and 470.3 mV. The stressed write keeps more than 315 mV there.

## Write margin with the new stress

The wm bench keeps code 1 at every corner, as before, because code 0 still passes the stressed write at 0.8 V. A normal write has no stress, so the margin at the kept code is unchanged.

| Corner | Kept code | VDDC (mV) | Write margin (mV) |
|---|---|---|---|
| tt | 1 | 773.1 | 380.91 |
| ss_cold | 1 | 778.7 | 367.24 |
| ff_hot | 1 | 771.1 | 378.14 |
| sf_cold | 1 | 780.6 | 355.40 |
| fs_hot | 1 | 769.0 | 389.39 |

Twenty fixed-seed samples at sf_cold all keep code 1, with a mean of 359.36 mV and a sigma of 16.97 mV (332.25 to 404.96 mV), so mean minus 4 sigma is 291.5 mV against the specification's 60 mV. Runs: `signoff sim signoff/sram10t.toml wm --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 0` and `signoff sim signoff/sram10t.toml wm --corner sf_cold --samples 20`, at revision d62d80c, schematic periphery with the extracted cell. The bench committed last is the same deck.

The macro itself, at sf_cold and 0.8 V with the 0.8 um follower, also keeps code 1:

| Figure | Nominal | Sample 1 |
|---|---|---|
| bit_errors | 0 | 0 |
| cal_fail | 0 | 0 |
| cal_code | 1 | 1 |
| t_access_ns | 2.140 | 2.287 |
| split_min_mv | 222.75 | 100.29 |
| ready_ns | 361.6 | 361.6 |

Run: `signoff sim signoff/sram10t.toml macro --corner sf_cold --samples 2 --at vdd=0.8 -j 2` at revision d45ba3b, schematic periphery with the extracted array. Sample 2 was stopped unfinished.

## Write Vmin against code

At 0.8 V the stress makes code 0 fail on no nominal wm run, so the supply was lowered with the code fixed (`--at fixed_code=N`, which runs one trial at that code in place of the search). Below about 0.6 V the word line at sf_cold rises after the 20 ns high phase of the 25 MHz clock, so these runs use a 1 MHz clock (`--at period=1e-6`), and the clock then decides no write. The supply is bisected on a 10 mV grid between 0.8 V and the lowest supply at which the word line still rises within the high phase (0.50 V at sf_cold, 0.45 V at fs_cold).

| Code | sf_cold, lowest pass (V) | sf_cold, highest fail (V) | fs_cold, lowest pass (V) | fs_cold, highest fail (V) |
|---|---|---|---|---|
| 0 | 0.53 | 0.52 | 0.45 | none found |
| 1 | 0.53 | 0.52 | 0.45 | none found |
| 2 | 0.53 | 0.52 | 0.45 | none found |
| 3 | 0.53 | 0.52 | 0.45 | none found |
| 4 | 0.53 | 0.52 | 0.45 | none found |
| 5 | 0.52 | 0.51 | 0.45 | none found |
| 6 | 0.52 | 0.51 | 0.45 | none found |
| 7 | 0.52 | 0.51 | 0.45 | none found |

The table is doc/stress_vmin.csv, typed out by scripts/stress_vmin.py (`make stress_vmin`) at revision 6855a3a, whose wm bench differs from the one committed last only in trtol (20 against 7), on nominal devices with the schematic periphery and the extracted cell. doc/plots/write_vmin.png draws it.

- At sf_cold the search decides in a 10 mV window. At 0.52 V codes 0 to 4 fail the first write (0x5555 to 0xAAAA) in eight cells, all of one polarity, and codes 5 to 7 pass, so calibration would keep code 6. VDDC falls from 514 mV at code 1 to 480 mV at code 6 and 472 mV at code 7, and the unstressed margin rises from 43 mV at code 1 to 80 mV at code 6. The assist acts, but each code adds only about 7 mV of collapse at this supply.
- Below 0.52 V at sf_cold no code writes under the stress. The cell's writability falls faster with the supply than the assist can make up, so all eight codes lie within 10 mV of supply.
- At fs_cold every code writes under the stress down to 0.45 V, with 235 mV of unstressed margin left at code 1. At 0.40 V the word line no longer rises within the 500 ns high phase, so the pulse generator fails before the stress decides anything at fs_cold.
- The same search with trtol 7 (the wm bench of revision d62d80c) gave the same supplies for every code at both corners.

## Macro run with a raised stress

In the CI run of 866381a (0.8 V, extracted array, schematic periphery) the macro's sf_cold mismatch sample 2 kept code 2 and passed the pattern with 0 bits: READY rose at 601.6 ns in place of 361.5 ns, six edges later, which fits code 0 failing only at its third read-back (six edges) and code 1 passing (six more). Its least read split was 223.6 mV and its access 3.54 ns. Sample 1 and every nominal corner kept code 1. That is the only run within the supply range in which the search chose a code above 1, and the read is untested below 0.7 V, so the macro was also run at 0.8 V with every follower widened from 0.8 to 4.5 um by `alter` in the deck (benches/macro_stress.sp, `make macro_stress`). In the wm bench at sf_cold and 0.8 V that width fails codes 0 and 1 and passes code 2, while 3.5 um fails code 0 alone and 6 um still passes code 5.

| Figure | sf_cold, nominal |
|---|---|
| bit_errors | 0 |
| cal_fail | 0 |
| cal_code | 7 |
| reads_measured | 32 |
| t_access_ns | 2.121 |
| split_min_mv | 221.06 |
| ready_ns | 841.6 |

Run: `make macro_stress`, that is `signoff sim signoff/sram10t.toml macro_stress --corner sf_cold --samples 0 -j 1`, at revision e2add6a, schematic periphery with the extracted array, 38.5 minutes.

- READY rose 18 falling edges after the search started. A passing code takes six and a code whose first write fails takes two, so codes 0 to 5 failed at their first write, code 6 passed and code 7 was kept. No other split of the 18 edges ends at code 7.
- The checkerboard and its inverse then read back without error at code 7, so the fifteen half-selected rows of every column held through the stressed calibration writes and the pattern's writes at the strongest code.
- The macro needed four codes more than the wm bench at the same width. Under this stress the margin changes steeply with the level, so a few mV of difference between the lumped columns and the extracted array move the first pass by several codes. The waveforms of this run were not saved, so the difference is not located.

## Code 2 kept in the macro's sf_cold sample 2

The deck of that CI run (866381a, sf_cold, seed 2, extracted array, schematic periphery) was run again outside signoff up to 660 ns, after READY, with row 0's Q and QB and every column's WBL, WBLB and VDDC saved. The three calibration writes at code 0 gave 0xAAAA, 0x5555 and then 0xAEAA: the cell of column 10 kept its one in the third write, the first that asked it to flip from one to zero. Power-up had left it at zero, so the first write of 0xAAAA asked nothing of it. At code 1 every cell flipped both ways and the controller kept code 2.

In that third write the driver held WBL10 at 186 mV through the follower, and Q fell only to 0.59 V while QB rose to 0.22 V, where the cell stalled until WWL fell and it went back. The high bitline is not driven in a write: WBLB10 floated from its precharge and the cell's low node pulled it down through the access device, from 0.86 V to 0.27 V within 3 ns of WWL rising, while WWL was still up, so the access device on the QB side gave less and less help. In column 8, which flipped, WBLB fell only to 0.42 V, because QB rose and stopped the pull within 1.5 ns. Both bitlines also start the write about 50 mV above VDD (0.85 V): they rise by 25 mV in the half nanosecond after CLK rises, before STRESS does, and by as much again while STRESS and AEN rise. Which couplings carry the rise was not separated, because the precharge gates were not saved.

The search thus did what it is for: a weak cell of row 0 failed the stressed write at code 0 and passed at code 1, and the pattern then passed at code 2. No wm sample at sf_cold failed code 0 (100 samples of 16 cells). Whether that cell's draw is rare, or the macro's stressed write is harder than the wm bench's, as in the raised-stress run above where the macro needed four codes more, is not known: the cell's mismatch parameters were not printed. A driven high bitline, held at VDD through the write, would keep the help on the QB side in every write; it is not built.

## wm bench cost

The bench spends its time in device evaluation, at about 6 ms a Newton iteration (tt, nominal, ngspice's resource report):

| Part | Iterations | Time (s) |
|---|---|---|
| Netlist parse and expansion | | 3.2 |
| Transient's operating point | 201 | 1.6 |
| Two write cycles, 252 time points | 1,306 | 7.2 |
| Butterfly's operating point | 205 | 1.3 |
| 81 further butterfly points | 265 | 1.7 |

With every die now passing at code 0, the search already takes the fewest cycles it can, one write of each polarity. Three cuts were tried, and none is kept.

- trtol of 20 in place of 7 cut the time points to 148 and the iterations by 11 to 19%, with the kept code unchanged and the margin 0.6 to 1.2 mV lower at tt and sf_cold. It took CPU time from 18.0 and 15.1 s to 13.3 and 12.3 s at tt, and from 17.7 and 15.8 s to 15.0 and 14.4 s at sf_cold (two runs of each deck in turn, ngspice alone). In 20 fixed-seed samples at sf_cold, however, samples 16 and 17 stopped with "timestep too small" in the first write (at 7.02 ns on the bench's clock buffer and at 5.52 ns on its input), where the bench with trtol 7 ran all 20.
- The trapezoidal method with trtol of 20 took 26% fewer iterations at tt, but the gear method is what cured the timestep stops on this kit.
- Butterfly steps of 40 mV in place of 20 mV moved the tt margin by 6.6 mV.

The cost a sample therefore stays at 13 to 18 s of CPU on this machine's present load. Runs: the decks of revision d62d80c and 6855a3a run by ngspice alone, and `signoff sim signoff/sram10t.toml wm --corner sf_cold --samples 20` at revision 6855a3a.
