# Held margin with the loads on VCTRL, attempt 3: R 8.4 kOhm and C1 44 pF

Change: the zero resistor drawn 35.2 um long (8.4 kOhm with its heads) and C1 of 22 units (44 pF), which
puts the zero near 0.43 MHz; C2 one 1.76 pF unit. `make trim` with each held case's pump and loaded filter
read at its lock.

Judged by the CI run of commit 900bead (filter and table of commit 365fa09) on a clean clone; model of the
extracted VCO, other blocks schematic.

| Figure | Value | Case |
|---|---|---|
| Least phase margin, held | 50.66 deg | tt, 1.71 V, -40 C; N = 18, band 3 chosen at 125 C, ICP 11 |
| Least bandwidth, held | 1.021 MHz | ss, 1.71 V, -40 C; N = 17, band 5 chosen at 125 C |
| Greatest bandwidth, held | 4.267 MHz | ff, 1.89 V, -40 C; N = 15, band 1 chosen at 125 C |
| Jitter | 14.68, 15.48, 14.15 ps | tt, ss, ff (noise bench, estimate) |

Result: phase_margin_held met, but the jitter row lost at ss (15.48 against 15 ps). The sizing on the loaded
filter moved N = 16 in band 4 from ICP 13 to 11, which puts the noise bench's loop at ss at 1.20 MHz of
crossover, and the ring's share rose to 14.21 ps. The same sizing on the grid with R 8 kOhm and C1 42 pF
also takes that entry to ICP 11. The change is left out.
