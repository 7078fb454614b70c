# Random-word case

The whole macro is run after calibration with seeded random words of the kind a packet buffer holds, so that consecutive words share most of their bits and no read flips every bit line. The case is tests/cases/macro_random.sp with the build/rtl/macro_stim_random.vvp image (the RANDOM_WORDS mode of tb/macro_stim.sv). It is kept out of CI.

## Sequence

The words and both orders come from seed 2 in python/sram10t/word_table.py, and scripts/gen_macro_words.py types them out into tb/macro_words.svh. The 34 operations on the port are:

- a write to each of the 16 rows in a shuffled order, with row 3 read straight after its write
- a read of each row in another shuffled order, with row 14 read twice in a row

No two rows hold the same word and no two bit columns read alike over the rows. Consecutive reads differ in 6 to 13 bits, except the repeated read of row 14, which changes none. The deck measures 18 reads (`reads`), and its time cap (`tcap`) of 6 us leaves room for the longest calibration ahead of them.

## Running it

`make macro_random` runs the case at tt, ss_cold, ff_hot, sf_cold and fs_hot, one run a corner, and scripts/random_words_table.py then writes doc/random_words.csv and the table below. A run passes when it reaches its last read with no bit error, an access figure for every read and no calibration failure. A run that stops early, on a timestep or at the time cap, prints no bit_errors and is entered as a failure with its stop, and any failed corner fails the target.

The first run of the five corners, at 8c05f96, had the write timers of the failure notes in place of the delay line, and four of its five runs stopped with timestep too small (tt at 308.6 ns, ss_cold at 313.4 ns, ff_hot at 945.9 ns, fs_hot at 508.6 ns; sf_cold passed with an access of 3.2227 ns), which is why the timers were taken out (Design failures, Write timers in place of the delay line). The table below is the run with the delay line and its estimated wire loads. Each run took 928 to 1055 s of analysis (35,132 to 40,727 Newton iterations) with eight other macro runs on the eight cores.

## Results

Typed out by scripts/random_words_table.py from the macro_random runs in build/macro_random at revision ef7f0c6, extracted array with the schematic periphery, 0.8 V. Every run must reach its last read and measure all 18 reads.

| Corner | Reached last read | Bit errors | Reads measured | Access (ns) | Calibration code | Verdict |
|---|---|---|---|---|---|---|
| tt | yes | 0 | 18 | 2.4963 | 1 | pass |
| ss_cold | yes | 0 | 18 | 5.6678 | 1 | pass |
| ff_hot | yes | 0 | 18 | 1.425 | 1 | pass |
| sf_cold | yes | 0 | 18 | 3.2298 | 1 | pass |
| fs_hot | yes | 0 | 18 | 2.0509 | 1 | pass |
