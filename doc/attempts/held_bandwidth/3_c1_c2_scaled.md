# Held bandwidth at ff, attempt 3: C1 and C2 at 0.7 and 0.5 of their values, with the trim

Change: C1 at 0.7 and C2 at 0.5 of their fitted values at each grid point (the zero near 0.35 MHz at tt),
R as it was, every entry at its best code as in attempt 1.

Judged on the same grid as attempt 1 (working tree of commit 83c26da), the filter's fitted values scaled.

| Figure | Value | Case |
|---|---|---|
| Greatest bandwidth | 4.45 MHz | ff, 1.89 V, -40 C; N = 15, band 1 chosen at 125 C, ICP 15 |
| Least bandwidth | 0.99 MHz | ss, 1.71 V, -40 C; N = 17, band 5 held |
| Least phase margin | over 50 deg | every case |

Result: bandwidth_high_held missed. After it the filter was installed at C1 42 pF (21 units) and C2
1.76 pF (one unit), 4.45 MHz on the same grid; `make trim` on commit 0dd4fdd and model_held in the CI run
of 0dd4fdd gave 4.49 MHz at ff, 1.89 V, -40 C for the same entry, with every other row of the held
bands met.
