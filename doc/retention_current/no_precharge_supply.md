# Array current in retention: precharge devices taken out

The bound that a header in the precharge devices' supply could approach if it cut them off completely in retention. The off precharge devices feed 0.091 uA into the floating bitlines of the design, and this attempt removes that path.

The variant is the leakage bench of e47d8ef with the 32 precharge instances deleted, so every bitline floats from the start and is held only by the array's own devices. It was run as a scratch deck under the leakage bench's ff_hot run folder and is not committed.

| Part | ff_hot, 85 C, 0.6 V | tt, 27 C, 0.6 V |
|---|---|---|
| Cell supply | 0.2112 uA | 1.81 nA |
| Read and write bitline supplies | none | none |
| Array total | 0.2112 uA | 1.81 nA |

With nothing pulling the bitlines up, the write bitlines float lower, the access devices on each cell's one side leak more into them, and the cell supply rises from 0.178 to 0.211 uA. The total falls by 0.058 uA against the design and stays 0.061 uA above 0.15 uA, so no precharge header can meet the limit. What is left is the cells' own leakage at 0.6 V and 85 C.
