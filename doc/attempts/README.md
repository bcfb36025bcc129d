# Attempts on ladclk_vco

This folder holds the reworked ladclk_vco cells, with the hand benches that use their inner nets. Attempts 1 and 2 were not installed. Attempt 3 is installed, with fewer fingers on its static devices and without wire loads, as `spice/ladclk_vco.spice`, and drawn by `layout/ladclk_vco.py`. It is the record of the attempts on the VCO's bias noise, band hold over temperature, bias start-up, shared gate area and code 7 (the open items `vco-*` in `signoff/pending`). The decks run as `bench/run.sh doc/attempts/DECK CORNER`. The other hand benches (`bench/ladclk_vco_tune.sp`, `_step`, `_drift`, `_band`) were run on each cell with their include pointed at it, and the sign-off benches with a configuration whose ladclk_vco schematic is the cell, at one corner and with `--samples 0`.

| Attempt | Cell | Decks |
|---|---|---|
| 1 | `ladclk_vco_filtered_bias.spice` | `ladclk_vco_filtered_bias_noise.sp`, `ladclk_vco_filtered_bias_startup.sp` |
| 2 | `ladclk_vco_steered_bias.spice` | `ladclk_vco_steered_bias_noise.sp` |
| 3 | `ladclk_vco_buffered_tails.spice` | `ladclk_vco_buffered_tails_noise.sp` |

## Attempt 1: filtered fixed share

### Cell

The ring references are split into a fixed and a steered pair, each copied from the core through a 10 MOhm res_xhigh_po line filtered by a PMOS capacitor, which removes the bias noise above a few kHz. A change detector on EN and each band bit closes bypass switches across the filters for about 0.4 to 0.7 us, so the bias still settles within the 0.5 us given after EN and after a band change. VREF comes from a divider that is low in impedance while the bias settles and is switched to a quiet tap afterwards. Every device shared by all stages has at least 200 um2 of gate, and the starving devices are 1 um long.

### Results

All figures are from the schematic with wire loads, from `bench/run.sh` with the decks named.

| Figure | tt | ss | ff |
|---|---|---|---|
| code 0 bottom, VREF, top (MHz) | 335, 458, 582 | 275, 385, 499 | 403, 546, 693 |
| code 4 bottom, VREF, top (MHz) | 503, 683, 824 | 429, 590, 722 | 601, 821, 987 |
| code 7 bottom, VREF, top (MHz) | 688, 908, 1056 | 596, 782, 915 | 825, 1109, 1279 |
| span, code 7 to code 0 | 1.533 to 1.736 | 1.535 to 1.813 | 1.550 to 1.719 |
| step | 1.098 to 1.107 | 1.094 to 1.118 | 1.105 to 1.107 |
| VCO power at code 4 and code 7 (mW) | 2.05, 2.72 | 1.52, 2.01 | 2.76, 3.68 |
| error 20 ns after a 50 mV VCTRL step | -0.15% | -0.48% | -0.13% |
| bias frequency noise at 10 kHz, 100 kHz, 1 MHz (Hz/rtHz) | 49.7, 23.6, 18.0 | 40.5, 22.7, 19.3 | 66.7, 28.1, 19.0 |
| drift of codes 0, 4, 7 from -40 to 125 C | 11.3, 7.8, 16.9% | not run, 21.0, 23.6% | 23.6, 9.5, 5.2% |

The cell meets the step and shared-area items and comes within 30% of the noise target (about 14 Hz/rtHz at 1 MHz), led by the steered NMOS reference XNS. It was not installed, for three reasons:

- the transistor loop at tt (`signoff sim signoff/ladclk.toml loop --corner tt`) missed lock at 152.5 ps against 100 ps, with band 3 and ICP 17 from a trim table fitted to the first cut;
- the drift grew at ss (code 4 21.0%, code 7 23.6%);
- with EN and the band bits already high as the supply rose, the change detector gave no bypass pulse, so the bias settled through 10 MOhm and code 7 did not start after a 100 ns ramp. The detector's delay now runs from the true signal, which has not been simulated.

### Drift

Several sizings of the references, mirrors and ladder of this cell were simulated against the drift, and the best reached 13.8% at the worst corner (ss) against 5%. Their figures were not kept, so they do not count as recorded attempts. A trial build showed the cause: at tt, code 4, the ring's own drift at fixed current is 6.1% at 1.71 V, 12.5% at 1.80 V and 19.9% at 1.89 V, so no single temperature slope of I_B can hold every supply corner. A regulated ring supply, or a starving current that tracks the supply, is the next step.

## Attempt 2: steered share at twice the reference current

### Cell

Attempt 2 keeps the filters, change detector and VREF divider of attempt 1 and lowers the noise of the steered share at its cause. Attempt 1 ran its steered reference devices (tails XTA and XTB, pair, XPD, XQS, XNS) at about 0.8 of the ring's steered current, with XNS near weak inversion (gm/id 9.8/V). Attempt 2 doubles the tails and halves the ring's steered devices, so every shared steered device carries 1.4 to 1.7 times the ring's steered current and its relative thermal noise falls by about 1.4. XNS is 6 um long, which lowers its gm/id, and XRD is halved to keep full steering at VREF +- 0.4 V. XPD and XQS keep their 2 um length, because longer diodes at 300 um2 slowed the step bench to -0.84%.

| Device | Attempt 1 | Attempt 2 |
|---|---|---|
| XTA, XTB | w=34 l=8 | w=68 l=8 (544 um2) |
| XRD | w=1 l=16 | w=1 l=8 |
| XNS | w=50 l=4 | w=50 l=6 (300 um2) |
| XR1PS to XR5PS | w=20 l=1 | w=10 l=1 |
| XR1NS to XR5NS | w=6.5 l=1 | w=3.2 l=1 |

Every device shared by all stages has at least 200 um2 of gate: XMB 250, XMF, XMP1, XMP2, XQF, XNCF, XPA, XPB, XPD and XQS 200, XNS 300, XPF 400, XTA and XTB 544 and XNF 800 um2.

### Results

All figures are from the schematic with wire loads. Frequencies are at VREF - 0.4 V, VREF and VREF + 0.4 V (`ladclk_vco_tune.sp`), and power is the VCO's at VREF. The three noise rows and the three osc rows are from the cell as kept. The other rows are from the same cell before a correction of the junction perimeters of XR1NS to XR5NS, XTA and XTB, which moved the noise figures by under 3%.

| Figure | tt | ss | ff |
|---|---|---|---|
| code 0 bottom, VREF, top (MHz) | 308, 440, 569 | 247, 346, 454 | 377, 546, 705 |
| code 4 bottom, VREF, top (MHz) | 460, 646, 793 | 379, 520, 650 | 558, 806, 981 |
| code 7 bottom, VREF, top (MHz) | 631, 854, 1012 | 529, 697, 832 | 766, 1075, 1256 |
| span, code 7 to code 0 | 1.603 to 1.847 | 1.574 to 1.843 | 1.640 to 1.871 |
| step | 1.097 to 1.102 | 1.100 to 1.109 | 1.100 to 1.103 |
| VCO power at code 4 and code 7 (mW) | 2.33, 3.05 | 1.68, 2.21 | 3.19, 4.19 |
| VREF (V) | 0.851 | 0.810 | 0.893 |
| bias frequency noise at 10 kHz, 100 kHz, 1 MHz (Hz/rtHz) | 33.1, 16.0, 12.3 | 25.8, 14.5, 12.4 | 44.3, 19.1, 13.1 |
| leading devices at 1 MHz (Hz/rtHz) | XNS 7.2, XPD 5.8, XTA 4.9, XQS 4.9 | XNS 6.9, XPD 6.1, XQS 4.8, XTA 4.7 | XNS 8.0, XPD 5.8, XTA 5.7, XQS 5.0 |
| VCO gain from line sensitivities over the transient gain | 0.991 | 0.996 | 0.980 |
| error 20 ns after a 50 mV VCTRL step | -0.11% | -0.29% | -0.01% |
| drift of codes 0, 4, 7 from -40 to 125 C | 13.2, 5.1, 6.7% | 6.4, 10.3, 14.4% | 24.2, 14.3, 5.0% |
| tuning_low, tuning_high, band_overlap at -40, 27 and 125 C (osc) | 310.8, 948.9 MHz, 45.5% | 260.7, 716.8 MHz, 41.3% | 370.8, 1253.1 MHz, 51.5% |
| the same on the mismatch samples at tt (osc) | 307.0, 995.1 MHz, 47.7% | | |
| band step over -40, 27 and 125 C (osc) | 1.090 to 1.129 | 1.085 to 1.110 | 1.101 to 1.148 |
| band_hold_hot, band_hold_cold (osc_temp) | 22.2%, 17.4% | 21.7%, 3.64% | 10.0%, 28.1% |
| settle_us (startup) | 0.342 us | 0.359 us | not settled |

With EN and the band bits high as the supply rises, the change detector gives its bypass pulse (from 70 to 309 ns after the start of a 100 ns ramp at ff, code 7). At ff the start-up bench found I_B 1.74% (code 0) and 2.10% (code 7) above its final value 1.49 us after that ramp, while both cases with EN raised at the end of the 10 us ramp settled. A band change from code 4 to 6 with VCTRL parked (`bench/ladclk_vco_band.sp`) is compared with a copy of the cell held at code 6. The first cut, at tt, is 0.64% slow 200 ns after the change and 0.13% slow over the next 500 periods.

| Band change, code 4 to 6 | tt | ss | ff |
|---|---|---|---|
| error 200 ns after the change | -1.06% | -1.91% | -0.18% |
| error over the next 500 periods | -0.37% | -0.67% | -0.16% |

The tt column is from the cell before the perimeter correction, and ss and ff from the cell as kept. The worst, 0.67% at ss, is about a fifth of a count in the 32-cycle window.

The cell meets the noise aims (14 Hz/rtHz at 1 MHz, 56 Hz/rtHz at 10 kHz), the step and the shared-area item at tt, ss and ff, and the start-up at tt and ss. It was not installed, for these reasons:

- the top of the covered range at ss is 716.8 MHz at -40 C against 720 MHz (osc bench), where the first cut gives 759 MHz.
- the bias does not settle within 0.5 us after a 100 ns ramp at ff.
- band_hold_cold at ss is 3.64%, below the first cut's 4.60%, although the worst hold figure over the corners rises from 0.27% to 3.64%.
- code 7 draws 3.05 mW at tt against 3 mW, and 4.19 mW at ff.
- the band step leaves 1.09 to 1.11 away from 27 C (1.085 at ss and -40 C, 1.148 at ff and 125 C), because the drift grows with the code.
- VCTRL reaches the filtered line NF through the tails, as below, so the VCO gain above the filter's corner is 1.36 to 1.46 times the static gain that the block fit measures.

### VCTRL coupling into the filtered line

The tails XTA and XTB sit with their gates on NF, behind the 10 MOhm filter, and their drains on SA and SB, which follow VCTRL. At VREF the tails are at the edge of saturation (0.25 V across XTA against a saturation voltage of 0.28 V at ff), so their gate-drain capacitance is 0.5 to 0.8 pF each. A move of VCTRL is then copied onto NF and held there for the filter's time constant of about 70 us. In a rerun of the start-up deck at ff (fast ramp, code 7, with the last trial below), VCTRL rose by 42 mV through the loop filter after the bypass pulse had ended, NF followed to 4 mV above its diode NFR, and I_B, which the pump reference XIB takes from NF, rose by 1.9%. The same path makes the VCO gain of the noise bench's AC run (10 kHz, above the corner) 1.36 to 1.46 times the gain from a DC step, and attempt 1 shows 1.33. A larger pair at 1 um length with 200 um2 tails at 4.9 um (not recorded at ss and ff) kept the tails saturated at VREF and lowered the ratio to 1.22 at tt, but raised the noise to 13.1 and 43.3 Hz/rtHz at 1 MHz and 10 kHz. The tails need a gate line that is low in impedance at the loop's frequencies and still quiet, or a drain held apart from VCTRL.

### Drift

The drift at VPARK grows with the code at every corner, by 2 to 3% a code, and its level moves with the supply. At tt, code 4, the ring runs at 594, 633 and 633 MHz at -40, 27 and 125 C with a 1.71 V supply and at 640, 642 and 581 MHz at 1.89 V, so the same cell drifts +6.5% at the low supply and -9.1% at the high one (`ladclk_vco_drift.sp` with `vdd=`). At the code nearest 640 MHz this is +15% at ss and -19% at ff, which needs a reach of about 1.3 from VPARK in both directions at a step of 1.10. Attempt 2 reaches 1.21 above VPARK at ss (code 6 at -40 C) and 1.33 at ff (code 2 at 125 C), and both hold rows at those corners are limited by the top of the band.

### Trials not recorded at every corner

These sizings were simulated at one or two corners only, so they do not count as recorded attempts.

| Trial | Change against attempt 2 | Figures |
|---|---|---|
| steered diodes at 4 um | XPD and XQS 300 um2 at l=4, XNS 300 um2 at l=8, tails at 1.5 times attempt 1 | tt: 12.4 Hz/rtHz at 1 MHz, step error -0.91% with a 300 um2 pair and -0.84% with the 200 um2 pair |
| fixed share up 7% | XR1NF to XR5NF w=7.7, XR1PF to XR5PF w=15.4 | hot and cold hold 32.4% and 23.6% at tt, 11.3% and 0.69% at ss (code 5 chosen at 125 C) |
| VREF below the middle of the steering | XPB 1.26 times XPA with the fixed share up 7%, or 2 times XPA alone | at 1.26 times, hot and cold hold 11.5% and 0.41% at ss. At 2 times, 7.5% and 16.1% at ff, and at ss the osc_temp bench stopped because code 0 at VPARK and -40 C gave 6 of the 7 edges it needs |
| half the fixed reference | XQF at l=1.42 and XNF w=50 | code 4 at VREF fell to 596 MHz at tt and 686 MHz at ff |
| faster PF slewing | XNCF and XPF twice as wide | ff start-up: code 0 settled, code 7 still 1.77% high at 1.49 us |

## Attempt 3: tails on a line of their own

### Cell

Attempt 3 keeps the filters, change detector, VREF divider and steered share of attempt 2 and removes the coupling of VCTRL into the filtered lines at its cause. The tails XTA and XTB move off NF onto NT, the gate line of a diode XTR that matches XNF and carries the band current from XTF, a PMOS copy of the filtered line PF. Their gate-drain capacitance now works into the diode's own impedance instead of 10 MOhm, so a move of VCTRL no longer reaches NF or PF. NT carries the noise of XTR and XTF into the steered share unfiltered, which is why both carry the whole band current. XTF is 4 um long, half the length of XPF, to keep the gate on PF small. The tails are left at the edge of saturation, because at 1.71 V a cascode has no headroom above SA.

The tails took about 9 pF of gate off NF, so the 1000 um2 MOS capacitor XCNF now sets NF's filter corner. XCPF is removed, because XTF's gate would otherwise double the capacitance on PF and slow a band change. The bypass switches are four times wider for the same reason. Every ladder section is 5% wider, which raises every band by about 5% and gives the top of the covered range its margin at ss and -40 C.

| Device | Attempt 2 | Attempt 3 |
|---|---|---|
| XTA, XTB gates | NF | NT |
| XTF | | w=100 l=4 (400 um2), gate on PF |
| XTR | | w=100 l=8 (800 um2), diode on NT |
| XEN6 | | clamp of NT while EN is low |
| XCNF | | w=50 l=20 (1000 um2) on NF |
| XCPF | w=80 l=20 on PF | removed |
| XFN1, XFP1 and XFN2, XFP2 | w=2 and w=4 | w=8 and w=16 |
| XRL0 to XRL7 | | 1.05 times the widths of attempt 2 |

Every device shared by all stages has at least 200 um2 of gate: the list of attempt 2 stands, with XTF at 400 and XTR at 800 um2.

The noise deck takes the line sensitivities in the order NS, PS, PF, NF and subtracts every term already known, because a current into PF now also moves NS and PS through NT.

### Results

All figures are from the schematic with wire loads. The hand benches ran on the cell as kept, through `bench/run.sh` with copies of `bench/ladclk_vco_tune.sp`, `_step`, `_drift` and `_band` whose include points at it, and the noise rows come from `ladclk_vco_buffered_tails_noise.sp`. The osc, osc_temp and startup rows are from `signoff sim` with a configuration whose ladclk_vco schematic is the cell, at one corner a run and with `--samples 0`, so the mismatch samples were not run.

| Figure | tt | ss | ff |
|---|---|---|---|
| code 0 bottom, VREF, top (MHz) | 327, 473, 609 | 263, 374, 491 | 399, 586, 750 |
| code 4 bottom, VREF, top (MHz) | 486, 684, 837 | 402, 554, 690 | 589, 854, 1032 |
| code 7 bottom, VREF, top (MHz) | 663, 894, 1055 | 556, 730, 868 | 805, 1125, 1309 |
| span, code 7 to code 0 | 1.592 to 1.862 | 1.560 to 1.866 | 1.627 to 1.880 |
| step | 1.092 to 1.098 | 1.094 to 1.105 | 1.096 to 1.100 |
| VCO power at code 4 and code 7 (mW) | 2.86, 3.74 | 2.08, 2.72 | 3.90, 5.10 |
| VREF (V) | 0.851 | 0.810 | 0.893 |
| bias frequency noise at 10 kHz, 100 kHz, 1 MHz (Hz/rtHz) | 39.1, 18.7, 13.5 | 30.6, 16.7, 13.3 | 53.2, 22.6, 14.7 |
| leading devices at 1 MHz (Hz/rtHz) | XNS 7.3, XPD 5.8, XTA 5.5, XQS 4.9, XTR 4.2 | XNS 6.9, XPD 6.1, XTA 5.3, XQS 4.9, XTR 3.7 | XNS 8.1, XTA 6.2, XPD 5.9, XTR 5.4, XQS 5.0 |
| VCO gain from line sensitivities over the transient gain | 0.990 | 0.993 | 0.987 |
| VCO gain at 10 kHz, above the filter corner, over the static gain | 1.003 | 1.001 | 1.004 |
| error 20 ns after a 50 mV VCTRL step | +0.04% | -0.11% | +0.05% |
| drift of codes 0, 4, 7 from -40 to 125 C | 11.1, 4.0, 8.2% | 6.8, 11.9, 15.0% | 21.6, 11.2, 3.4% |
| tuning_low, tuning_high, band_overlap at -40, 27 and 125 C (osc) | 327.9, 987.6 MHz, 45.2% | 275.0, 746.4 MHz, 41.2% | 392.3, 1304.3 MHz, 50.7% at -40 and 27 C, none at 125 C |
| band step over -40, 27 and 125 C (osc) | 1.088 to 1.125 | 1.082 to 1.106 | 1.098 to 1.116 at -40 and 27 C |
| VREF less VPARK over -40, 27 and 125 C (osc) | 1.3 to 7.6 mV | 1.2 to 11.4 mV | 7.1 to 11.9 mV at -40 and 27 C |
| band_hold_hot, band_hold_cold (osc_temp) | 30.9%, 22.9% | 16.0%, 8.11% | 6.78%, 21.6% |
| settle_us (startup) | 0.123 us | 0.154 us | 0.118 us |

The noise is given at the frequency of code 4 at VREF (684, 554 and 854 MHz at tt, ss and ff), as for attempt 2. At ff the 1 MHz figure is 14.7 Hz/rtHz against the aim of 14, and 11.0 Hz/rtHz when scaled to 640 MHz.

The osc bench at ff and 125 C stopped at its first window end (code 0 with VCTRL at VREF + 0.4 V), where CKV ran at 609.74 MHz and then 607.78 MHz, a change of 0.32% against the bench's 0.3%. That run gives no tuning figures, and the cause is not yet known. The osc_temp bench at ff, which runs code 1 at 125 C, settled.

| Band change, code 4 to 6 | tt | ss | ff |
|---|---|---|---|
| error 200 ns after the change | -0.31% | -0.75% | -0.24% |
| error over the next 500 periods | -0.28% | -0.73% | -0.24% |

At ss the error over the count window comes mostly from an offset between the bypassed and the filtered lines rather than from settling. In a trial with the same filters at ss, the held copy's NF, PF and NT sat 2 to 3 mV from the changed copy's 400 ns after the change, with the bypass still closed, and stayed there after it opened. Leakage into the filtered lines at 125 C across the 10 MOhm resistors is the probable cause, which has not been checked.

### Status

The cell removes the coupling of VCTRL into the filtered lines (gain ratio 1.001 to 1.004, start-up settled in 0.118 to 0.154 us), gives the top of the covered range 3.7% of margin at ss and -40 C, holds both band_hold rows above 5% at tt, ss and ff, and keeps every shared device at 200 um2 or more. It is not ready to install, for these reasons:

- the bias noise at 1 MHz at ff is 14.7 Hz/rtHz against 14, because XTR and XTF add their noise to the steered share (5.4 Hz/rtHz from XTR alone at ff).
- the osc bench at ff and 125 C gave no figures (code 0 at the top of the window did not settle to the bench's 0.3%).
- after a band change at ss the ring is 0.75% slow 200 ns after the change, against 0.5%, and 0.73% slow over the count window, about a quarter of a count.
- the drift is not reduced (6.8, 11.9 and 15.0% at codes 0, 4 and 7 at ss), so the hold rows rest on where the codes fall on the 640 MHz grid. band_hold_hot at ff (6.78%) is the least margin.
- code 7 draws 3.74 mW at tt and 5.10 mW at ff, against 3 mW, because XTR adds about the band current and the wider ladder raises every current by about 5%.
- the mismatch samples, the crossings and the startup bench's CPU time (232, 154 and 515 s a run at tt, ss and ff against about 120 s) were not addressed.

### Installing the cell

An installation must change these files with it:

- `spice/ladclk_vco.spice` takes this cell, and `layout/ladclk_vco.py` must draw XTF, XTR, XCNF and XEN6, the wider bypass switches and the wider ladder.
- `python/ladclk/noise.py` assumes the two ring reference lines nr and pr of the first cut (`REFERENCES`). This cell has four, NF, PF, NS and PS, with NT behind NS and PS, and its bias noise must be weighted by the line sensitivities as in `ladclk_vco_buffered_tails_noise.sp`. The hand bench `bench/ladclk_vco_noise.sp` reads the same two lines and must change with it.
- The CALFAIL bounds in `rtl/ladclk_ctrl.sv` follow the ring's reach from VPARK. The osc bench gives code 0 a reach below VPARK of 1.349 to 1.467 and code 7 a reach above it of 1.173 to 1.206 over the corners and temperatures that ran, against 1.37 and 1.135 for the first cut at tt, so CALFAIL_ABOVE and CALFAIL_BELOW must be set again from these, and the logic bench's cases with them.
- The divider must count the fastest ring. Code 7 reaches 1360 MHz at ff and 27 C with VCTRL at VREF + 0.4 V (osc), above the first cut's 1187 MHz, so the divider bench must run on this cell at every corner, ss_rlow included, and the CKFB domain's 8 ns must still cover the fastest ring divided by 12.
- The pump trim table (`make trim`), the block fit and the loop bench must be run again, because I_B and the VCO gain change with the ladder and the steered share.

### Installed

The cell is installed as `spice/ladclk_vco.spice` with the same devices, each static device cut to fewer fingers at the same W, L and gate area (the ladder switches from 30 fingers to 6, the bias mirrors from 10 or 14 to 4, the shared references and capacitors to 1 or 2), because Magic extracts every finger as a device, and without its wire loads. `layout/ladclk_vco.py` draws it, and every bench of the models configuration runs on its extraction. The files listed above were changed with it. Its figures on the extraction are the rows of the README and the datasheet, and the open items in `signoff/pending` quote them.

### Trials not recorded at every corner

These cells were simulated at one or two corners only, on the way to the cell above, so they do not count as recorded attempts. The first two have the ladder of attempt 2.

| Trial | Change against attempt 3 | Figures |
|---|---|---|
| tail line at half the band current | XTR w=50, XTF w=100 l=8, XCPF kept, no XCNF, narrow switches | tt: gain ratio 1.003, 14.6 and 46.9 Hz/rtHz at 1 MHz and 10 kHz, XTR 6.3 Hz/rtHz |
| tail line at the band current, XTF 8 um long | XTF w=200 l=8, XCPF kept, no XCNF, narrow switches | tt: 13.6 and 44.9 Hz/rtHz, code 7 at 3.54 mW. With the wider ladder, ff start-up 0.163 us |
| half the fixed reference, 1600 um2 line capacitors | as the last with the wider ladder, and XQF w=100 l=1 (100 um2), XNF w=50 and XCNF w=80 l=20 | tt: 13.5 and 36.0 Hz/rtHz, step error +0.11%, band change -3.83% at 200 ns. Hold 29.1 and 21.8% at tt, 16.0 and 7.09% at ss, 5.04 and 21.3% at ff. Drift at ss 6.7, 11.3, 14.7% |
| the same with wide switches | XFN1, XFP1 w=8 and XFN2, XFP2 w=16 | tt: band change -1.26% |
| XTF 8 um long without XCPF | as the last, XCNF w=50 l=20 | band change -0.49, -1.41, -0.16% at tt, ss, ff. Noise 13.4 and 36.6 Hz/rtHz at tt, 15.1 and 50.7 at ff |
| tail line at 1.5 times the band current | as the last, XTR w=150, XTF w=150 l=4 | 13.3 and 38.1 Hz/rtHz at tt, 15.1 and 53.1 at ff |
| XTF 4 um long with half the fixed reference | the cell with XQF w=100 l=1 and XNF w=50 | 13.4 and 39.6 Hz/rtHz at tt, 15.3 and 55.9 at ff. Band change at ss -0.88% at 200 ns and -0.74% over the window |
| switches at twice attempt 2 | as the last, XFN1, XFP1 w=4 and XFN2, XFP2 w=8 | ss: band change -1.14% at 200 ns |

Halving XQF and XNF did not move code 4 at VREF (682 MHz at tt), but left XQF at 100 um2, under the area rule, so the cell keeps both at their size in attempt 2.

`held_bandwidth/` holds the records of the three attempts on the greatest bandwidth of the held bands at ff, which the `bandwidth_high_held` row of `signoff/ladclk.toml` names in its `out_of_reach`; the story is in `doc/failures.md` (Loop gain over held bands at the supply crossings).

`held_margin/` holds the records of the three attempts on the least phase margin of the held bands with the ring's steering gate and the pump on VCTRL, which the `phase_margin_held` row of `signoff/ladclk.toml` names in its `out_of_reach`; the story is in `doc/failures.md` (Held margin with the loads on VCTRL).
