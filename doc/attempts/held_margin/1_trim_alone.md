# Held margin with the loads on VCTRL, attempt 1: the pump trim alone

Change: none to the circuit (R 8 kOhm, C1 42 pF, C2 1.76 pF). Every trim entry with held cases takes the
code with the most room to 1 to 4 MHz and 50 deg over its cases and corners, with each held case judged on
the pump's currents and R, C1 and C2 fitted to the admittance at VCTRL of the filter, the pump and the
ring, read at its lock.

Judged on one run of the trim generator's grid (block fits, ring gains and the admittance at VCTRL at each
lock over tt, ss and ff at 1.71 and 1.89 V and -40, 27 and 125 C) on the working tree of commit 259a576,
with the pump's change over its window taken at every corner as a quadratic through the three points of
`make cp` at tt on 0dd4fdd (-3.4% at VREF - 0.4 V, +0.8% at VREF + 0.4 V), not read at each case's corner;
model of the extracted VCO, other blocks schematic.

| Figure | Value | Case |
|---|---|---|
| Least phase margin | 49.2 deg | tt, 1.71 V, -40 C; N = 18, band 3 chosen at 125 C, ICP 12 |
| Greatest bandwidth | 4.37 MHz | ff, 1.89 V, -40 C; N = 15, band 1 chosen at 125 C |

Result: phase_margin_held missed. N = 18 in band 3 has no code that keeps its case at tt over 50 deg and
its case at ff, 1.89 V, -40 C under 4 MHz.
