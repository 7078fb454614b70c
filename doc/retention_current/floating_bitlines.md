# Array current in retention: both bitline pairs floating

The design as built. In retention PRE_RN and PRE_WN are held high, so the read and write precharge devices are off and both bitline pairs float. The leakage bench models this with the precharge gates on their own sources, raised after the 0.8 V standby window, and the supplies ramped to 0.6 V. The currents are averaged over 0.45 to 0.5 s and over 0.95 to 1 s, and a figure is printed only when the two agree within 1%.

Run: `signoff sim signoff/sram10t.toml leakage --corner ff_hot` at e47d8ef, extracted array with schematic precharge. The CI run of 44ec5da printed the same figures.

| Part | Current at ff_hot, 85 C, 0.6 V |
|---|---|
| Cell supply | 0.1783 uA |
| Read precharge devices (off) | 0.0392 uA |
| Write precharge devices (off) | 0.0516 uA |
| Word lines | 0.0000 uA |
| Array total (ret_leak_ua) | 0.2692 uA |

The floating read bitlines settle at about 20 mV and the write bitlines at 35 to 90 mV. The total misses the mode's 0.15 uA by 0.119 uA, and the cell supply alone is above it.
