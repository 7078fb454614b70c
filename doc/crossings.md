# Crossings of the ranges

The five sign-off corners pair slow devices with cold and fast devices with hot. We also ran each block's shortest bench once at the four crossings that the specification's ranges allow, all at 0.8 V:

| Crossing | MOS | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|
| ss_cold_bcs | ss | -20 C | best case |
| ff_hot_wcs | ff | 85 C | worst case |
| sf_hot | sf | 85 C | typical |
| fs_cold | fs | -20 C | typical |

The corners are defined in crossings/sram10t_crossings.toml, and `make crossings` runs every bench below at all four, nominal, into build/crossings/BENCH. The runs are kept out of CI. The array is the extracted layout (capacitance only) and the periphery is schematic.

## Results

| Bench, figure | Row and bar | ss_cold_bcs | ff_hot_wcs | sf_hot | fs_cold |
|---|---|---|---|---|---|
| snm, hold_snm_mv | hold SNM, 80 mV at mean minus 4 sigma | 362.8 | 326.6 | 337.1 | 332.0 |
| snm, vddc7_mv (code 7's VDDC) | | 636.1 | 593.3 | 664.7 | 352.7 |
| snm, hs_snm_mv | half-select, 0 mV at mean minus 4 sigma | 274.6 | 253.1 | 290.7 | 74.0 |
| wm, kept code | | 1 | 1 | 1 | 1 |
| wm, wm_mv (write margin at the kept code) | write margin, mean at least 60 mV | 266.4 | 231.8 | 131.5 | 334.3 |
| offset, sigma of 30 samples (mV) | 12 mV | 9.46 to 10.33 over the four, the largest at ff_hot_wcs | | | |
| leakage, leak_ua | retention leakage, 1 uA at ff_hot | 0.00006 | 0.479 | 0.044 | 0.0009 |
| read_split, split_min_mv | own row split_min, 100 mV | 247.1 | 275.4 | 222.2 | 325.1 |
| read_split, sae_delay_ns (RWL to SAE) | | 1.29 | 0.45 | 0.68 | 0.75 |

Runs: `make crossings`, benches snm, wm, offset, leakage and read_split with `--samples 0`, and `signoff sim crossings/sram10t_crossings.toml offset --samples 30` for the offset sigma.

## Findings

- fs_cold is the deepest collapse of the assist. Fast NMOS code units pull against a slow PMOS keeper, and the cold PMOS clamp barely conducts, so code 7 takes VDDC to 353 mV against 594 to 665 mV at the other crossings. The half-selected cell keeps 74 mV nominal. In 30 mismatch samples at fs_cold (`signoff sim crossings/sram10t_crossings.toml snm --corner fs_cold --samples 30`) the half-select mean is 63.7 mV and its sigma 13.9 mV, so mean minus 4 sigma is 8 mV. The row holds there, with the least margin of any corner or crossing.
- The write margin is lowest at sf_hot (131.5 mV nominal), where the slow access NMOS meets a fast pull-up, but it stays above the nominal sf_cold figure of 98.6 mV.
- Every other figure lies between the sign-off corners' figures or close to them. Leakage follows temperature and the MOS corner alone, so ff_hot_wcs repeats ff_hot to the last digit.
