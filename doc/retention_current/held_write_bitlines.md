# Array current in retention: write bitlines held at a fixed level

Tried to cut the cells' access-device leakage by holding every write bitline at one level in retention, above the 35 to 90 mV where they float, so that the access device on each cell's one side sees a negative gate-source voltage.

The variant is the leakage bench of e47d8ef with every WBL and WBLB pin of the array, and the drains of the off write precharge devices, tied to one node held by a source (vhold) at 0.05, 0.1, 0.2, 0.3 or 0.6 V. Everything else, the read bitlines floating included, is as in the bench. It was run as a scratch deck under the leakage bench's ff_hot run folder and is not committed. The total is what the supplies deliver: the array total of the bench plus the holding source's current where it sources current.

| Level | Cell supply | Read precharge | Write precharge | Holding source | Total delivered |
|---|---|---|---|---|---|
| 0.05 V | 0.1881 uA | 0.0392 uA | 0.0519 uA | sinks 0.0113 uA | 0.2793 uA |
| 0.1 V | 0.1481 uA | 0.0392 uA | 0.0500 uA | 0.0564 uA | 0.2938 uA |
| 0.2 V | 0.1369 uA | 0.0392 uA | 0.0464 uA | 0.0965 uA | 0.3190 uA |
| 0.3 V | 0.1363 uA | 0.0392 uA | 0.0429 uA | 0.1222 uA | 0.3407 uA |
| 0.6 V | 0.1363 uA | 0.0392 uA | 0.0000 uA | 0.2256 uA | 0.4012 uA |

Above 0.1 V the cell supply falls to the latches' own 0.136 uA, but the access devices on each cell's zero side then leak from the held bitline, and that costs more than the one side saves. No level reaches the floating figure (0.269 uA), let alone 0.15 uA.
