# Read bitline split

A read raises RWL, and the read stack on the side that holds a one discharges RBL or RBLB. The replica bitline in replica_bl has 48 copies of the cell's read stack in three columns of 16, and the wire, precharge devices, equaliser drain and dummy sense-amplifier input of a column are repeated for each. Four of its stacks are on, so the replica falls at 4/3 the rate of a read bitline. When it crosses the detector's trip, SAE fires the sixteen StrongARM latches and ends RWL. The split at SAE must be at least 100 mV, 8 sigma of the specification's 12 mV offset bar.

## What sets the least split

- The weakest read stack of the array. A stack is two 0.15/0.13 um devices with a threshold sigma of 27.9 mV in the kit's mismatch model, and the access device counts most. In sf_cold mismatch sample 1 of the earlier replica (four stacks against one column), one stack with its access device 99.7 mV slow kept 100.5 mV where the nominal run had 233.5 mV.
- Coupling between columns. RBLB of each column runs beside RBLB of its mirrored neighbour (3.94 fF of 12.05 fF of extracted wire). Where the high side is RBLB, it follows about 0.21 of the neighbour's fall, 48 to 91 mV with the earlier replica and 87 to 165 mV with this one in that sample.
- The replica's own stacks and the SAE path, which move SAE for every column at once, by 3% in that sample.

The replica averages four stacks and cannot see the weakest one, so the discharge before SAE is made long enough for it.

## Corners

read_split reads rows 0, 5 and 10 with their power-up data. Nominal runs at revision c4f3564, `signoff sim signoff/sram10t.toml read_split --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 0 -j 1`, extracted array with the schematic periphery:

| Corner | Least split (mV) | Mean split (mV) | RWL to SAE (ns) |
|---|---|---|---|
| tt | 446.96 | 535.59 | 1.17 |
| ss_cold | 484.84 | 577.64 | 2.44 |
| ff_hot | 405.07 | 486.87 | 0.67 |
| sf_cold | 415.73 | 497.45 | 1.48 |
| fs_hot | 478.79 | 570.13 | 1.01 |

## Mismatch

`make read_split_mc` runs twenty fixed-seed samples at sf_cold and at ss_cold and writes doc/read_split.csv, one row a sample.

Twenty samples a corner at revision 3ce9258, `make read_split_mc` (`signoff sim signoff/sram10t.toml read_split --corner sf_cold,ss_cold --samples 20 -j 4`), extracted array with the schematic periphery, 0.8 V. The figures of each sample are in doc/read_split.csv; over the samples of a corner:

| Corner | Least split, mean (mV) | Least split, sigma (mV) | Least split, least (mV) | Mean split, mean (mV) | RWL to SAE, mean and range (ns) |
|---|---|---|---|---|---|
| sf_cold | 323.4 | 41.9 | 226.4 (sample 11) | 495.8 | 1.48, 1.30 to 1.67 |
| ss_cold | 362.7 | 54.9 | 238.3 (sample 11) | 569.7 | 2.44, 2.09 to 2.84 |

The least split of every sample is above the 150 mV that the replica is sized for, and the mean less four sigma of the least split is 155.8 mV at sf_cold and 143.1 mV at ss_cold. The samples of the same number draw the same mismatch at the two corners, and in 20 of 20 pairs the least split falls on the same cell, so the weakest read stack sets it at both. No sample stopped on a timestep.
