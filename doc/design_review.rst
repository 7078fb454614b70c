Design review
=============

The plan was reviewed before design work by reading and arithmetic, and later by a second
reading of the plan against the specification. The table keeps each finding with its failing
case, its severity, the fix (or the reason for none) and the test or run that covers it. Findings
met while building the first cut are added at the end.

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 10 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The assist has no DC level per code
     - Header off and pull-downs on leave nothing sourcing VDDC, so VDDC sits at 0 V for codes 1 to 7 and the butterfly does not depend on the code
     - blocks release
     - Ratioed collapse: a weak keeper stays on and binary pull-down units of 1, 2 and 4 set equal VDDC steps, with code 7 between 0.52 and 0.65 V over the corners; a diode clamp is the floor below which no code can pull VDDC
     - snm bench (hs_snm_mv at code 7's level), wm bench (vddc_mv)
   * - 2
     - One guard step cannot meet mean minus 4 sigma
     - Where a corner's margin sits on a code boundary the samples split between two codes, sigma grows to about 55 mV and mean minus 4 sigma goes negative
     - blocks release
     - Small code steps and a stressed calibration write (shortened WWL and AEN pulses when CAL is high)
     - wm rows at every corner; the model record across code boundaries is not built yet
   * - 3
     - The wm bench trimmed each sample to itself
     - A sample calibrated on its own cell sits one step above its own pass point, so the rows measure the step, not the die's tail
     - costs wm rows
     - Each wm sample holds a row 0 of sixteen cells with their own drivers and assists, and a seventeenth cell whose butterfly is taken at the kept code
     - wm bench
   * - 4
     - Calibration writes a cell in one direction only
     - With 0x5555 then 0xAAAA, a cell that powered up at 1 never has its 1-to-0 write tried
     - costs margin
     - Each code writes 0xAAAA, 0x5555 and 0xAAAA, each followed by a read
     - ctrl_sim; macro bench from a pseudo-random power-up state; pattern_mismatch
   * - 5
     - Controller and core race on one clock edge
     - d_cosim outputs change at the CLK rise on which the core registers, leaving about 70 ps of hold at the slow corner
     - costs startup and pattern rows
     - Every controller output, READY and the port select included, is launched at CLK fall, and the bench changes its own inputs at CLK fall
     - macro bench
   * - 6
     - The CI schedule does not fit its budget
     - The whole-macro run was estimated at 11 to 92 minutes, past the default time-out
     - can block CI
     - A 10-cycle slice was timed at ss_cold first; KLU, reltol of 1e-3, a 1 ns step cap and saving only the measured nodes; the run ends when the stimulus raises done
     - README bench table
   * - 7
     - Access time is undefined when Q does not change
     - The last checkerboard read and the first inverse read return the same word, so no Q edge exists
     - costs access row
     - The inverse pass reads rows 15 down to 0, so every read flips all sixteen bits, and every read is also judged at the StrongARM outputs
     - macro bench (reads_measured, bit_errors)
   * - 8
     - The 8 mV offset target does not close with small latch pairs
     - Inputs of 0.6 um2 with minimum latch pairs give about 12 mV, and each input adds gate load that the replica lacks
     - costs margin
     - All four pairs budgeted (inputs 0.64 um2, latch NMOS 0.8 um2, PMOS 0.25 um2); the replica bitline carries a dummy input of the same size
     - offset bench
   * - 9
     - The assist code goes stale when supply or temperature drift after start-up
     - A die calibrated at 1.0 V and 85 C keeps a weak code that is 60 to 150 mV of margin short at 0.8 V and -20 C, with READY high and CAL_FAIL low
     - costs margin in the field
     - A rising edge of RECAL while READY is high saves row 0, repeats the calibration and writes row 0 back, after a CAL_FAIL too; a level held high does not start it again. The datasheet states the drift after which it is needed, from the model
     - ctrl_sim cases recal_basic to recal_cal_fail; `make recal_run` (sf_cold, calibration at 1.0 V, RECAL at 0.8 V, recorded in doc/recalibration.md); the model's drift record
   * - 10
     - The pattern test passes with address or data lines miswired
     - With A3 stuck low rows 8 to 15 alias rows 0 to 7, and a checkerboard still reads back correctly; swapped data bits pass 0xAAAA and 0x5555
     - costs the pattern rows
     - An addressing pass writes 1 << r to every row r and reads all rows back, then the same with the complement; each pass runs as two runs that write every row and read back half of them
     - addressing benches at tt (own rows pattern_addressing_one_low, _one_high, _zero_low and _zero_high)
   * - 11
     - The wm bench calibrates with pulses and loads that are not the macro's
     - Pulses from the stimulus can be shorter or longer than the ones ctrl_timing makes at a corner, and VDDC is taken settled without the column's other cells
     - costs wm rows
     - The wm bench takes its pulses from ctrl_timing's own pulse generator, loads each VDDC and write bitline as a full column, and takes the butterfly at the VDDC reached while WWL is up (row 17)
     - wm bench
   * - 12
     - Active power leaves out the calibration controller
     - The controller runs after READY, and as a d_cosim model it draws no current; about 22 uW is estimated, more than the 20 uW left in the budget
     - costs the power row
     - The power bench simulates the routed controller as kit-cell transistors on the measured supply, calibrating at tt and 0.9 V and then serving the port at the kept code (code 1); 135.4 uW with the controller
     - power bench (active_power)
   * - 13
     - The half-select margin is not taken with the write bitlines in their write state
     - A half-selected cell during a write sees one write bitline at 0 V, which leaks against its data near the retention voltage
     - costs half-select rows
     - hs_snm_mv is the worst of three butterflies at code 7's level: bitlines precharged, WBL low, and WBLB low
     - snm bench
   * - 14
     - AEN loaded by the long assist devices
     - With the long devices on AEN, the macro's AEN carried about 360 fF
     - costs the assist pulse
     - The long devices moved under the static ACODE lines
     - macro bench
   * - 15
     - SAE fired long after the read bitlines had split
     - A read bitline falls at about 0.6 V/ns at tt, the detector inverter cannot trip above VDD less the PMOS threshold, and the SAE buffer took 0.47 ns, so the least split at SAE was 640 to 789 mV against 170 mV designed
     - costs access time and read energy
     - Four replica stacks, a skewed detector and SAE driver, loads that match a column and a row, and the decoder's own rd_nand3 and rd_driver on the replica word line. The least split is 287 to 372 mV over the corners and 188 mV in the sf_cold mismatch samples
     - read_split bench at five corners, own rows split_min (macro, every corner) and split_min_mismatch (read_split, two samples at sf_cold)
   * - 16
     - The stressed calibration write was decided by its cut pulses, not by the code
     - In both fixed-seed mismatch samples at sf_cold, column 7 (and column 3 in the second) stays unwritten at every code. The cut AEN falls as WWL0 rises, so VDDC is back at 0.77 to 0.79 V during the write whatever the code
     - blocks release
     - AEN from CLK rise to TAP6, WEN from TAP2 to TAP7, and a calibration write with the normal pulses whose low write bitline is held about 60 mV above ground by an NMOS follower in each driver (STRESS, high from CLK rise to TAP7 when CAL is high)
     - wm bench, which prints each trial's code and wrong bits; macro bench in the two sf_cold mismatch samples
   * - 17
     - The wm bench now runs the macro's own pulses and loads
     - Row 11
     - costs wm rows
     - The bench clocks ctrl_timing's pulse generator (ctrl_pulses) and command latches with CAL high and drives WWL0 through the decoder's own gate and driver. Row 0 is sixteen cells with their own drivers and assists, and rows 1 to 15 of each column are a lumped idle cell of kit devices with the extracted column capacitance, which gave the full array's VDDC and margin within 0.5 mV at sf_cold. The code steps up from 0 as the controller does, and the butterfly holds VDDC at its lowest while WWL is up in a normal write at the kept code
     - wm bench
   * - 18
     - Half-selected cells see the collapse for longer once AEN leads WWL
     - AEN now lasts from CLK rise to TAP6 in every write, about three times as long as before
     - none
     - No change. hs_snm_mv is taken at code 7's DC level, which is the limit of any collapse time
     - snm bench
   * - 19
     - Macro runs stop with timestep too small in writes
     - At sf_cold (and once at tt and at 0.7 V) ngspice stops 3 to 6 ns after the CLK rise of a write, while a tap of the write delay line switches, so the rows there have no figure
     - costs the sf_cold rows
     - itl4 of 40 and 1 pS on every node in the macro benches cured the tt, 0.7 V and first-cut runs. The sf_cold stops remained after four recorded attempts; with the cell of row 22 every sf_cold run went through, but the 0.7 V stretch run stopped at 310.8 ns. The new write pulse line of row 26 stopped at ss_cold and sf_cold, 5 to 7 ns after a write's CLK rise, where one step jumped an AND output by 0.8 V; xtrtol of 4 in place of 7 ran the sf_cold deck through, and in the CI run of bb16635 every macro run, the 0.7 V stretch run included, went through. The cause is read as a truncation-error test too loose for small nodes, not proven
     - the macro rows in CI
   * - 20
     - The wm bench on the full array cannot run 500 times in CI
     - With ctrl_timing, the decoder and the extracted array in every sample a run took 5 to 13 minutes
     - can block CI
     - Lumped idle rows, ctrl_timing's pulse generator without the address and data latches, and a search that steps up from code 0: about 30 to 50 s a run
     - README bench table, pending row ci_time
   * - 21
     - The deepest collapse is at fs_cold, a crossing outside the sign-off corners
     - Fast NMOS code units against a slow PMOS keeper, with a cold clamp, take code 7's VDDC to 353 mV
     - costs half-select margin
     - None needed: 30 samples give a half-select mean of 63.7 mV and a sigma of 13.9 mV, 8 mV at mean minus 4 sigma
     - crossings table
   * - 22
     - The write margin at sf_cold cannot meet mean minus 4 sigma with minimum pull-up and access devices
     - With VDDC held at its in-pulse level, the minimum pull-up holds Q at 652 mV against the minimum access device at sf_cold, 98.6 mV of margin at code 1, and both devices move the margin by about 1 mV for each mV of threshold mismatch; 20 samples gave a mean of 121.9 mV and a sigma of 50.2 mV
     - blocks release
     - Pull-ups 0.15/0.28 and access devices 0.30/0.18 in the cell and its layout; 20 samples at sf_cold then give a mean of 351.5 mV and a sigma of 18.6 mV, all at code 1
     - wm rows and the goal write_margin_m4s
   * - 23
     - The planted circuit fault no longer reached any row
     - It widened the schematic cell's pull-downs, and every bench now simulates the extracted array
     - costs the fault check
     - The planted fault narrows the sense amplifier's input pair, a block that stays schematic, and the offset sigma row catches it (25.0 mV against 9.5 mV in 30 samples at ss_cold); the offset search now spans 200 mV either way so that a bad amplifier still gives a figure
     - faults check of signoff/sram10t.toml
   * - 24
     - The addressing run started last and ended last
     - signoff starts the runs in the order of the rows, the specification's first, so the addressing run, on an own row, started after the 500 wm runs had been taken and ran alone at the end
     - costs CI time
     - The walking-one and walking-zero passes are four benches, each with its own row, that write all 16 rows and read back half of them, so that they run side by side
     - own rows pattern_addressing_one_low, pattern_addressing_one_high, pattern_addressing_zero_low and pattern_addressing_zero_high
   * - 25
     - The calibration stress no longer decided a code
     - With the new cell the 0.2/0.13 follower took only 26 to 60 mV out of the write margin, and the stressed write passed at code 0 in every wm run made (five corners with 20 samples each, four crossings, sf_cold down to 0.65 V), so a pass on row 0 said nothing about the array's weakest cell
     - costs the assist's purpose
     - The array's weakest cell sits about one sigma below row 0's, so the stress must take out the specification's 60 mV plus one sigma (76 mV); the follower is now 0.8/0.13, which takes 99.9 mV (fs_hot) to 212.6 mV (sf_cold) and 87.5 mV at the fs_cold crossing. Code 0 still passes at 0.8 V at the nominal corners, so the search decides only where the cell is weaker: in the macro's sf_cold mismatch sample 2 of the CI run of 866381a, which kept code 2, at sf_cold below 0.53 V, and in a macro run at 0.8 V with the followers widened from the bench, where calibration kept code 7 and the pattern passed, the half-selected rows holding at that code
     - wm bench with its stressed butterfly (doc/calibration.md), `make stress_vmin`, `make macro_stress` at e2add6a, pattern_mismatch in CI
   * - 26
     - CI was over its 75-minute budget
     - Every macro cycle, read or write, rippled the seven-stage write delay line at CLK rise and again at CLK fall, and a third of a wm run's Newton iterations went into three cold-start operating points; the CI run of 1a3e3b1 took 92.9 minutes
     - costs CI time
     - The delay line starts only in a write cycle and CLK fall clears every tap at once (also no line power in reads); the assist's units are written with m; the wm butterfly takes both half-cell curves in one DC sweep; the addressing passes run as four runs of half the reads. The CI run of bb16635 took 79.5 minutes for 564 core-minutes, still over the budget. The CI run of af9f8af, with the model, the controller's flow and the controller in the power bench added and the macro unchanged, took 72.4 minutes for 479 core-minutes of benches, its macro runs 25.6 to 29.7 minutes on that machine. The macro deck's port inside the Icarus image, chk at the launching fall, vntol of 0.1 mV and a 2 ns step limit took about 9% of the iterations out of a tt run (189e02a) with no wall-time gain that a loaded machine shows. The CI run of 866381a took 119.8 minutes for 808 core-minutes, every bench 1.4 to 2 times slower, unchanged ones too, on a slower machine, where the tt macro deck of af9f8af took 42.1 minutes beside that of 866381a at 39.5: over the budget again and at the 120-minute cut of a CI run. The offset search then moved RBL with alter in place of a reset, which parsed the circuit again in every trial, and halted each trial once the latch had decided: the CI run of a8b766c took 109.6 minutes for 784 core-minutes, the planted faults 3.3 minutes after the spec in place of 11.5. Two macro runs back to back still set a floor near 90 minutes. Open
     - README bench table and CI wall time, pending row ci_time
   * - 27
     - The controller's timing at 0.8 V has no Liberty
     - The kit's slowest Liberty is 1.08 V and 125 C, so the flow's 1.401 ns of setup slack says nothing of 0.8 V; the kit's cells are 3.30 times slower at 0.8 V and ss_cold on transistors, and the read-back compare from Q to READY then misses by 1.72 ns at 50 MHz
     - costs the controller at low supply
     - The routed design is timed again at the slow corner with every cell delay scaled by the measured ratio: 2.28 ns of slack at 25 MHz, the macro's clock at 0.8 V. The datasheet gives 50 MHz at 0.9 V typical only
     - `make ctrl_delay_ratio` (benches/ctrl_path.sp and the scaled timing run), doc/controller.md
   * - 28
     - The replica could not see the array's weakest read stack
     - In sf_cold mismatch sample 1 of the macro one read stack with its access device 99.7 mV (3.6 sigma) slow kept 100.5 mV of split at SAE against 233.5 mV nominal, because four replica stacks against one column's load fired SAE after a quarter of a stack's discharge and the replica's average of four stacks cannot follow one cell
     - costs split margin under mismatch
     - Four replica stacks on against three columns' load, so the replica falls at 4/3 the rate of a read bitline. In the CI run of 866381a the macro's sf_cold samples read 225.6 and 223.6 mV, and the slowest access is 5.60 ns (ss_cold) against 3.68 ns before, within half of the 12 ns; twenty read_split samples at sf_cold and at ss_cold (3ce9258) read 226.4 and 238.3 mV at the least; split_min_mismatch now asks for the 150 mV that the replica is sized for, which also keeps the planted replica fault caught
     - own rows split_min_mismatch_macro and split_min_mismatch, `make read_split_mc` (doc/read_split.md)
   * - 29
     - The access figure passed when no read was measured
     - The macro bench took access only from reads in which all sixteen Q outputs changed and printed 0 ns when none did, so reads of words that share bits (a packet buffer's) gave reads_measured = 0 and an access of 0 ns, which the access row passes; a run cut short also printed bit_errors = 0 and a split of 1000 mV
     - blocks release
     - Each read's access runs from RWL to the later of every StrongARM decision and every changing Q, so every read gives a figure. A run with a read that gives none, or with fewer reads found than made, prints no access, bit error or split figure, and signoff fails those rows
     - macro runs in CI, and `make macro_repeat_bits` (a stimulus whose reads repeat bits, 1.766 ns against the pattern's 1.801 ns at tt, revision 189e02a)
   * - 30
     - signoff's netlists hold two copies of shared subcircuits
     - signoff writes each cell that a bench instances with every subcircuit below it, so rd_nand3 and rd_driver (under replica_bl and row_decoder) and kit cells such as sg13g2_buf_4 (under ctrl_timing and the bench) appear twice, and ngspice warns and keeps the first
     - cosmetic, both copies come from one source
     - The project's SPICE defines every subcircuit once and no kit cell, which tests/test_netlists.py checks; the copies are signoff's and stay in signoff/pending with a reason that starts with 'tool:'
     - tests/test_netlists.py, own pending row subckt_copies
   * - 31
     - The addressing check cost four runs and ran only at tt
     - The four walking-word runs took 63 core-minutes at the end of CI, and the slow corner saw no data but the checkerboard, which passes a row aliased to another of the same parity and two swapped bits of the same parity
     - costs CI time and coverage
     - One run at ss_cold writes sixteen seeded random words, no two rows alike and no two bit columns alike over the rows, in a shuffled order and reads all sixteen back in another (about 14 core-minutes at be0134b, 0 bits). A logic simulation of the stimulus against a plain array shows a same-parity alias and a same-parity bit swap passing the checkerboard and failing this run
     - own row pattern_addressing, tests/test_word_table.py
   * - 32
     - The periphery had no estimated wire loads
     - The lines across the sixteen columns, the data and address lines and the nets inside ctrl_timing and ctrl_pulses carried only their gates, against the specification's estimated wire loads
     - costs every macro figure
     - Loads from the drawn pitch and a worst-case 0.45 to 0.46 fF/um that Magic extracts from test lines with the kit's tech file, in sram_core, row_decoder, ctrl_timing, ctrl_pulses (from a two-row placement of its cells under the latches) and the pulse and wm benches (Estimated wire loads). The loads inside ctrl_pulses lengthen the write pulses by 0.3 to 0.9 ns
     - every bench that holds the core
   * - 33
     - The write pulse was never held against the cell's flip time
     - No bench compared the word-line pulse with the time the slowest cell takes to flip, so a shorter pulse or a slower cell would show only as a failed pattern at some corner
     - costs margin
     - The pulse bench writes row 0 twice normally and twice stressed at code 1 and measures the word-line width, the slowest of sixteen flips, the assist's lead, VDDC's return before the word line falls and stray pulses; the wm bench prints the width and the slowest flip of each of its 500 samples
     - own rows write_pulse_margin, write_vddc_restored, write_stray_pulses, write_in_high_phase
   * - 34
     - Timers in place of the delay line stopped the macro runs
     - Two starved NMOS timers on MIM capacitors kept the write sequence at every corner, crossing and mismatch sample of the pulse bench with 16% less switching energy, but their constant-current ramps let ngspice take steps across an inverter's threshold, and the macro runs stopped at the CI settings at four of five corners; at the defaults they ran through but cost half as much again
     - costs CI time
     - The delay line stays. Three attempts are recorded in the failure notes (feedback on the timer node, the defaults, a 0.5 ns step limit). Open
     - pending row ci_time

Retention mode
--------------

The plan of the 0.6 V retention mode (Retention mode) was reviewed before its design by one
reviewer who had no part in it and was given only the specification and the plan. The reviewer
worked supply ramps with a write in flight, RET in each state of the calibration and of a
recalibration, RET with CE high, one-cycle pulses, RET with RECAL, the clock stopping, the supply
returning before and after RET falls, and the first access after the mode. A write in flight, RET
with CE high, one-cycle pulses, the floating nodes and the clock running in retention worked
through without a fault. Eight faults were found.

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 10 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The plan did not say which RET reaches the core
     - If the core's RET and the CE gate came from the controller's register, RET launched low at a fall would still read high at the next rise, the access launched with it would be dropped with no precharge before it, and at the following fall the controller would advance as if it had run; in SAVE it would capture Q from a read that never ran and RESTORE would write that stale word into row 0
     - blocks release
     - CORE_RET and the CE gate come straight from the pin and are latched by the core at the same rise as CE; the register drives only the controller's hold
     - ctrl_sim cases for RET in SAVE (row 0 different from the last user read, checked after RESTORE) and in RESTORE
   * - R2
     - The precharge window after RET falls is shorter than half a period, and its worst start was not simulated
     - Precharge starts at RETL's fall, after the launch, input buffer and latch delays. A column whose stay-high bitline has leaked to 0 V while its falling one is still at the supply reads with a split of the wrong sign if the precharge is incomplete, and a first write with both write bitlines at 0 V has nothing to pull against
     - costs a row
     - read_split starts in retention with every column in that worst read state for its first row and every write bitline at 0 V, holds CE low while RET is high as the controller does, drives RET and CE through kit buffers with 200 ps edges, and measures the first read and the bitlines' shortfall from the supply at the first rise
     - own rows wake_read_cycles and wake_bitline_min at tt, ss_cold and ff_hot
   * - R3
     - The first-read row was looser than the promise
     - With a limit of 2 cycles, a first read that is wrong followed by a right second one passes while the datasheet and the model say the first is right
     - costs a row
     - The row is held to 1 cycle, the datasheet's figure, inside the mode's limit of 2
     - own row wake_read_cycles
   * - R4
     - The leakage arithmetic was wrong
     - The 0.8 V row left out 0.006 uA of word-line current, and the 14 nA left for the bitlines used the cell current of the precharged write bitlines; with both pairs floating the cell supply alone (0.178 uA) is above the 0.15 uA limit, so two of the three planned attempts were known misses
     - costs a row
     - Table corrected with the word lines; the attempts are ordered around the cell supply, each with its expected figure, and the limit's source is given as the mode's own figure list
     - leakage bench figures ret_leak_ua and its parts; the attempts in the failure notes
   * - R5
     - Retention figures were taken at nominal bias
     - The hold SNM sweep held the write bitlines at the supply, where in the mode they float near 0 V and each one node's access device leaks toward them at zero gate voltage; the retention band's lower end was not named
     - costs a row
     - The band is 0.60 to 0.63 V, so 0.6 V is its worst end for hold; the SNM sweep takes both write bitlines to 0 V; leakage is simulated at 0.6 V, and at 0.63 V the cells' own share is about 1% higher, from the latches' 0.136 uA at 0.6 V and 0.149 uA at 0.8 V; the two corners of least hold SNM at 0.6 V are named from the snm runs, and the macro bench runs the retention at all five corners
     - rows retention_snm_mean and retention_snm_sigma, goal retention_snm_m4s; macro runs
   * - R6
     - The earliest entry and exit were not simulated, and the hold was registered below the full supply
     - With VDD free to fall right after the first rise, the controller's hold at the next fall would be taken at 0.76 V, below the supply at which its timing is signed off
     - costs margin
     - VDD may leave only after the fall at which the hold is registered; the macro bench lowers the supply at that fall and launches RET low at the first fall half a period after the supply is back, the datasheet's earliest times
     - macro runs
   * - R7
     - A RECAL request inside a retention could be lost
     - RECAL high at entry (already taken), low and high again inside the retention: the held edge detector still holds its 1 and sees no edge
     - documentation
     - RECAL keeps being sampled in retention, and a request seen while the controller is ready but held sets a flag that is taken after RET falls
     - ctrl_sim cases for RECAL inside a retention
   * - R8
     - The sequence text contradicted itself
     - Step 4 and the timing table gave different exit times; a RET falling while the clock is stopped low opens the latch and turns on both precharges; Q was held in one section and not guaranteed in another; the current estimate held only with the clock stopped; "leaving 0.8 V" was ambiguous at 0.9 V
     - documentation
     - One timing table; RET may change only while the clock runs; Q is held in a pulse at the operating supply and not guaranteed after the ramps; the retention current is given with the clock stopped low, with the clock-running estimate beside it; times are counted from the operating value
     - datasheet, Retention mode
