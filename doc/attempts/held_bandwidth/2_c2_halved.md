# Held bandwidth at ff, attempt 2: C2 halved, with the trim

Change: C2 from two 2.05 pF units to one (the fitted C2 at each grid point times 0.5), R and C1 as they
were, every entry at its best code as in attempt 1.

Judged on the same grid as attempt 1 (working tree of commit 83c26da), the filter's fitted values scaled.

| Figure | Value | Case |
|---|---|---|
| Greatest bandwidth | 5.06 MHz | ff, 1.89 V, -40 C; N = 15, band 1 chosen at 125 C, ICP 17 |
| Least bandwidth | 0.96 MHz | ss, 1.71 V, -40 C; N = 18, band 6 held |
| Least phase margin | over 50 deg | every case |

Result: worse than attempt 1. A loop that peaks less needs more pump to reach 1 MHz at the low end
(ss, band 1 on the fit's curve for N = 15), which raises the held case at ff.
