# Held bandwidth at ff, attempt 1: the pump trim alone

Change: none to the circuit (R 8 kOhm, C1 66 pF, C2 4.1 pF). Every trim entry with held cases takes the
code with the most room to 1 to 4 MHz and 50 deg over its cases, among the codes that keep its corners
(tt 1.8 V, ss 1.71 V, ff 1.89 V at their own temperatures, on the fit's curve) inside those bounds.

Judged on one run of the trim generator's grid: the block fits and the ring's gain at each lock over tt,
ss and ff at 1.71 and 1.89 V and -40, 27 and 125 C, with the search's second count, on the working tree
of commit 83c26da; model of the extracted VCO, other blocks schematic.

| Figure | Value | Case |
|---|---|---|
| Greatest bandwidth | 4.52 MHz | ff, 1.89 V, -40 C; N = 15, band 1 chosen at 125 C, ICP 16 |
| Least bandwidth | 1.00 MHz | ss, 1.71 V, -40 C; N = 18, band 6 held |
| Least phase margin | 48.1 deg | ss, 1.89 V, 125 C; N = 18, band 6 held |

Result: bandwidth_high_held and phase_margin_held missed.
