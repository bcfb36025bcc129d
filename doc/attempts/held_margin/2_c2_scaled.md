# Held margin with the loads on VCTRL, attempt 2: C2 at 0.9 of its value

Change: C2 from 1.76 to 1.58 pF, about the least that keeps the pump within 5% through a 5 ns pulse at
ss_rlow by the crossings runs at 1.44 and 1.76 pF (5.18% and 4.15%). R 8 kOhm and C1 42 pF. Every trim
entry with held cases takes its best code as in attempt 1.

Judged on the grid of attempt 1 with the filter's fitted C2 scaled, the loads at VCTRL kept and the pump's
change taken as there, on the working tree of commit 259a576; model of the extracted VCO, other blocks schematic.

| Figure | Value | Case |
|---|---|---|
| Least phase margin | 49.6 deg | tt, 1.71 V, -40 C; N = 18, band 3 chosen at 125 C |

Result: phase_margin_held missed.
