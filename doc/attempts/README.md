# Attempts on ladclk_vco

This folder holds a reworked ladclk_vco that was simulated but not installed, with the two hand benches that use its inner nets. It is the record of the attempts on the VCO's bias noise, temperature drift, VREF impedance, shared gate area and code 7 (the open items `vco-*` in `signoff/pending`). The benches run as `bench/run.sh doc/attempts/ladclk_vco_filtered_bias_noise.sp CORNER`.

## The reworked cell

The ring references are split into a fixed and a steered pair, each copied from the core through a 10 MOhm res_xhigh_po line filtered by a PMOS capacitor, which removes the bias noise above a few kHz. A change detector on EN and each band bit closes bypass switches across the filters for about 0.4 to 0.7 us, so the bias still settles within the 0.5 us given after EN and after a band change. VREF comes from a divider that is low in impedance while the bias settles and is switched to a quiet tap afterwards. Every device shared by all stages has at least 200 um2 of gate, and the starving devices are 1 um long.

## Results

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

## Drift

Several sizings of the references, mirrors and ladder of this cell were simulated against the drift, and the best reached 13.8% at the worst corner (ss) against 5%. Their figures were not kept, so they do not count as recorded attempts. A trial build showed the cause: at tt, code 4, the ring's own drift at fixed current is 6.1% at 1.71 V, 12.5% at 1.80 V and 19.9% at 1.89 V, so no single temperature slope of I_B can hold every supply corner. A regulated ring supply, or a starving current that tracks the supply, is the next step.
