# Crossings

Each block's shortest bench runs once at four crossings of the specification's ranges: slow and cold (ss_cold), fast and hot at the low supply (ff_hot), and passives against transistors (ss_rlow, ff_rhigh). CI runs the divider bench alone at ff_hot and ss_rlow. The benches that hold the VCO (divider, startup and osc) simulate its extraction, build/extracted/ladclk_vco.spice, and each of their decks is checked for it. The other blocks are simulated from their schematics.

This file is written by `python3 -m ladclk.crossings` (`make crossings`). The runs were made on commit 50fd791 with uncommitted changes.

| Crossing | Transistors | Resistors and capacitors | VDD (V) | Temperature (C) |
|---|---|---|---|---|
| ss_cold | ss | high | 1.71 | -40 |
| ff_hot | ff | low | 1.71 | 125 |
| ss_rlow | ss | low | 1.71 | 125 |
| ff_rhigh | ff | high | 1.89 | -40 |

## Limits

A row of signoff/ladclk.limits.toml judges the benches that CI also runs. The detector, pump and buffer decks are held to the bounds of their blocks, and the filter's values have no bound of their own. The pump runs at 20.89 and 49.54 uA, the lowest and the highest current that the trim table gives at any corner. A run that stops or lacks a figure has failed.

| Bench | Limit | From |
|---|---|---|
| divider | count_errors at most 0 | row divider_fastest |
| startup | settle_us at most 0.5 | row bias_startup |
| osc | cover_low_mhz at most 480 | row tuning_low |
| osc | cover_high_mhz at least 720 | row tuning_high |
| osc | overlap_min_pct at least 5 | row band_overlap |
| cp_charge | \|offset_low_ps\| at most 55 | pump offset |
| cp_charge | \|offset_mid_ps\| at most 55 | pump offset |
| cp_charge | \|offset_high_ps\| at most 55 | pump offset |
| cp_charge | \|q_low_fc\| at most 2 | pump charge |
| cp_charge | \|q_mid_fc\| at most 2 | pump charge |
| cp_charge | \|q_high_fc\| at most 2 | pump charge |
| cp_pulse | \|pulse_worst_pct\| at most 5 | pump pulse |
| pfd_reset | reset_ps from 150 to 300 | detector reset |
| pfd_reset | dn_width_ps from 150 to 300 | detector reset |
| buf_drive | hold_max_mv at most 171 | buffer hold |
| buf_drive | hold_max_mv at most 189 | buffer hold |

## Results

Of 40 runs, 39 pass, 0 miss and 1 failed, for 3131 s of CPU in all.

### Divider

| Crossing | count_errors | n_periods_checked | ring_fastest_mhz | clock_mhz | Verdict | cpu_s |
|---|---|---|---|---|---|---|
| ss_cold | 0 | 157 | 824.2 | 989.1 | pass | 157.3 |
| ff_hot | 0 | 162 | 1513 | 1815 | pass | 138 |
| ss_rlow | 0 | 160 | 1124 | 1349 | pass | 133.2 |
| ff_rhigh | 0 | 159 | 1220 | 1464 | pass | 399.2 |

### Bias start-up

| Crossing | settle_us | ib_c0_ua | ib_c7_ua | Verdict | cpu_s |
|---|---|---|---|---|---|
| ss_cold | - | - | - | failed: exit 1: startup: fast ramp, code 7: I_B is 50.19 uA 1.194 us after the ramp ends, -10.04% from its final 55.80 uA, so it has not settled within the record; slow ramp, code 7: I_B is 50.67 uA 1.191 us after EN rises, -9.20% from its final 55.80 uA, so it has not settled within the record; no figure settle_us, ib_c0_ua, ib_c7_ua | 524.1 |
| ff_hot | 0.1775 | 31.14 | 60.95 | pass | 144.9 |
| ss_rlow | 0.2287 | 31.75 | 62.62 | pass | 112.1 |
| ff_rhigh | 0.18 | 29.46 | 56.49 | pass | 185.1 |

### VCO

| Crossing | cover_low_mhz | cover_high_mhz | overlap_min_pct | f_c0_bottom_mhz | f_c0_vpark_mhz | f_c7_top_mhz | Verdict | cpu_s |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 283 | 791.4 | 40 | 283 | 381.4 | 791.4 | pass | 34.79 |
| ff_hot | 403.6 | 1453 | 46.83 | 403.6 | 612.2 | 1453 | pass | 28.39 |
| ss_rlow | 416 | 1089 | 34 | 416 | 574.6 | 1089 | pass | 31.05 |
| ff_rhigh | 305 | 1109 | 55.14 | 305 | 456.5 | 1109 | pass | 57.66 |

### Detector and pump

| Crossing | Icp (uA) | icp_ua | offset_low_ps | offset_mid_ps | offset_high_ps | q_low_fc | q_mid_fc | q_high_fc | Verdict | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 20.89 | 20.88 | -0.8147 | 16.97 | 13.21 | -0.01701 | 0.3543 | 0.2759 | pass | 34.6 |
| ss_cold | 49.54 | 48.17 | 14.12 | 14.21 | -4.66 | 0.68 | 0.6845 | -0.2245 | pass | 36.2 |
| ff_hot | 20.89 | 22.15 | -23.21 | -7.264 | 41.53 | -0.5141 | -0.1609 | 0.9197 | pass | 32.9 |
| ff_hot | 49.54 | 50.64 | 4.553 | 13.3 | 26.18 | 0.2306 | 0.6737 | 1.326 | pass | 32.7 |
| ss_rlow | 20.89 | 22.02 | -42.84 | -22.56 | 36.56 | -0.9433 | -0.4968 | 0.805 | pass | 33.5 |
| ss_rlow | 49.54 | 50.07 | 2.476 | 9.874 | 9.886 | 0.124 | 0.4944 | 0.4949 | pass | 34.9 |
| ff_rhigh | 20.89 | 21.93 | -36.1 | -16.89 | 32.23 | -0.7916 | -0.3704 | 0.7068 | pass | 33.1 |
| ff_rhigh | 49.54 | 50.25 | -2.331 | 11.67 | 29.34 | -0.1171 | 0.5862 | 1.474 | pass | 42.4 |

| Crossing | Icp (uA) | pulse_worst_pct | charge_worst_pct | Verdict | cpu_s |
|---|---|---|---|---|---|
| ss_cold | 20.89 | 1.788 | 1.653 | pass | 109.2 |
| ss_cold | 49.54 | 2.632 | 1.806 | pass | 108.2 |
| ff_hot | 20.89 | 1.764 | 1.666 | pass | 79.9 |
| ff_hot | 49.54 | 3.522 | 2.683 | pass | 107.8 |
| ss_rlow | 20.89 | 1.953 | 1.943 | pass | 97.9 |
| ss_rlow | 49.54 | 4.149 | 3.027 | pass | 99.3 |
| ff_rhigh | 20.89 | 1.538 | 1.231 | pass | 97.7 |
| ff_rhigh | 49.54 | 2.097 | 1.575 | pass | 109 |

| Crossing | reset_ps | dn_width_ps | lead_up_ps | lag_dn_ps | Verdict | cpu_s |
|---|---|---|---|---|---|---|
| ss_cold | 292 | 294.7 | 1282 | 1311 | pass | 22.3 |
| ff_hot | 210.7 | 212.6 | 1192 | 1219 | pass | 22.9 |
| ss_rlow | 277.2 | 279.9 | 1260 | 1290 | pass | 23 |
| ff_rhigh | 166.8 | 168.1 | 1160 | 1181 | pass | 22.5 |

### Filter

| Crossing | r_kohm | c1_pf | c2_pf | c_total_pf | Verdict | cpu_s |
|---|---|---|---|---|---|---|
| ss_cold | 8.776 | 47.11 | 1.981 | 49.09 | pass | 0.2 |
| ff_hot | 7.282 | 37.15 | 1.562 | 38.72 | pass | 0.2 |
| ss_rlow | 7.169 | 37.15 | 1.562 | 38.72 | pass | 0.2 |
| ff_rhigh | 8.914 | 47.11 | 1.981 | 49.09 | pass | 0.2 |

### Buffer

| Crossing | rise_ps | fall_ps | duty_pct | delay_ps | power_mw | hold_max_mv | Verdict | cpu_s |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 107.6 | 77.13 | 48.49 | 319.2 | 0.3367 | 0.005557 | pass | 1 |
| ff_hot | 88.81 | 79.33 | 48.72 | 246.2 | 0.3552 | 0.2769 | pass | 1 |
| ss_rlow | 104.5 | 93.51 | 49.24 | 323.2 | 0.3474 | 0.01363 | pass | 1 |
| ff_rhigh | 73.99 | 55.12 | 48.98 | 199.7 | 0.4149 | 0.007009 | pass | 1 |

## Temperature ramp in the behavioural loop

The blocks are fitted on the extracted VCO at tt and 1.80 V, at -40 C and at 125 C. The behavioural loop locks at -40 C at N = 16 from reset release, band search included, and the oscillator's tuning curves are then moved from the -40 C fit to the 125 C fit in 40 us, held for 5 us and moved back in 40 us, which is 4.12 C/us each way, far faster than any die heats. The ramp starts 15 us after reset release. The pump, filter, detector, park divider and the ring's kick stay at their -40 C fit.

Lock holds when LOCK stays high and the band unchanged from the start of the ramp to 5 us after its end, VCTRL stays inside VREF ± 0.40 V with VREF taken between the two fits, and the edge error stays below 6.25 ns. Each reference edge is paired in turn with the next CKFB edge, so a slipped cycle would add a whole reference period to the error.

| Figure | Value |
|---|---|
| Band found at -40 C | 3 |
| LOCK after reset release | 5.73 us |
| Band 3 at VPARK, -40 C and 125 C | 655.5 and 692.4 MHz (+5.6%) |
| VREF, -40 C and 125 C fits | 0.8497 and 0.8514 V |
| VCTRL for 640 MHz from the fits, -40 C and 125 C | 0.8060 and 0.7649 V |
| VCTRL during the ramp, lowest and highest | 0.7647 and 0.8065 V |
| Least margin of VCTRL to the window | 313.3 mV |
| Largest edge error during the ramp | 79.7 ps over 3599 reference edges |
| Largest edge error while heating and while cooling | -75.4 and 79.6 ps |
| Time with LOCK low during the ramp | 0.000 us |
| Cycle slips | 0 |
| CPU time of the run | 216 s |

Lock holds. From the fits, VCTRL for 640 MHz stays inside the window from -40 to 125 C. Run: `make drift-ramp` on commit a5fc5dd.

## Temperature ramp in the behavioural loop at ss

The blocks are fitted on the extracted VCO at ss and 1.71 V, at -40 C and at 125 C. The behavioural loop locks at -40 C at N = 16 from reset release, band search included, and the oscillator's tuning curves are then moved from the -40 C fit to the 125 C fit in 40 us, held for 5 us and moved back in 40 us, which is 4.12 C/us each way, far faster than any die heats. The ramp starts 15 us after reset release. The pump, filter, detector, park divider and the ring's kick stay at their -40 C fit.

Lock holds when LOCK stays high and the band unchanged from the start of the ramp to 5 us after its end, VCTRL stays inside VREF ± 0.40 V with VREF taken between the two fits, and the edge error stays below 6.25 ns. Each reference edge is paired in turn with the next CKFB edge, so a slipped cycle would add a whole reference period to the error.

| Figure | Value |
|---|---|
| Band found at -40 C | 7 |
| LOCK after reset release | 5.23 us |
| Band 7 at VPARK, -40 C and 125 C | 662.9 and 808.2 MHz (+21.9%) |
| VREF, -40 C and 125 C fits | 0.8076 and 0.8094 V |
| VCTRL for 640 MHz from the fits, -40 C and 125 C | 0.7398 and 0.4547 V |
| VCTRL during the ramp, lowest and highest | 0.4529 and 0.7424 V |
| Least margin of VCTRL to the window | 43.5 mV |
| Largest edge error during the ramp | 448.3 ps over 3599 reference edges |
| Largest edge error while heating and while cooling | -434.0 and 447.8 ps |
| Time with LOCK low during the ramp | 0.000 us |
| Cycle slips | 0 |
| CPU time of the run | 174 s |

Lock holds. From the fits, VCTRL for 640 MHz stays inside the window from -40 to 125 C. Run: `make drift-ramp DRIFT_CORNER=ss` on commit 0639be3.
