# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from the schematic with estimated wire loads unless an entry says otherwise.

## ladclk_vco

**Ring at free-running speed.** Copying the bias transistor's low-overdrive current density into the stage devices made each stage's rail capacitance larger than its node capacitance, so the ring ran at 1.0 to 1.37 GHz on every code. The ring now has its own high-overdrive references and small stage devices.

**Bursting ring.** MIM reservoirs on the stage rails, meant to make frequency linear in current, made the ring burst between 120 and 780 MHz at code 0, and shared rails did the same. Each stage has its own rail with no reservoir.

**Drift from a length mismatch.** A reference 7 um long feeding stage devices 1 um long gave +17% drift at tt, because the two lengths move differently with temperature. The references are 1 um long, which leaves them below the 200 um2 of gate that shared devices should have (see the open items).

**Start-up pull-up out of its model bin.** A 0.42/20 pull-up fell into a model bin with a negative Pclm at ss and aborted the run. Its 1/8 replacement overpowered a 2 um detector, so the injector stayed on in operation. The detector is now 10 um wide.

**Core loop ringing.** The loop between the follower and the bias transistor oscillated after power-up at code 0, with about 13 pF of copy gates on the gate node. A MIM capacitor at the follower's gate and 20 kOhm in front of the copy gates damp it.

**Resistor heads dilute the temperature slope.** The head resistance of res_high_po has no temperature coefficient, so short ladder sections would weaken the ladder's slope. Every section is 8 um long and its width sets its value.

**Sublinear tuning.** Frequency grows more slowly than stage current, so a steered share of 0.50 gave a span of only 1.34 to 1.47. The share was raised to about 0.65, and the ladder ratios were corrected per code from measured steps.

**Crowbar current with EN low.** With EN low a floating ring node drew 2.4 uA through the restore stage. A small PMOS clamp holds that node.

**Bench variables lost.** ngspice drops `let` vectors when the current plot changes, so `alter` silently used no value. The benches keep such values in `set` variables.

**Leakage into a filtered bias line.** Minimum-length clamps on a filtered 10 MOhm bias line (a reworked bias, not installed) leaked at ff and 125 C and pulled the line down, so code 4 fell to 505 MHz. Only the diode side of each filter is clamped.

**Mirror ratio drifting with temperature.** In the reworked bias, mirrors between 8 um long references and 1 um long stage devices shifted their ratio with temperature: the reference gate line stayed at 0.89 V from -40 to 125 C while the band current fell 13%. Lengths are matched where a ratio sets the drift.

**No bypass pulse at power-up.** The reworked bias's change detector ran its delay from the complement of EN, so with EN and the band bits already high as the supply rose it gave no pulse, the bias settled through 10 MOhm, and code 7 did not start after a 100 ns ramp. The delay now runs from the true signal, which has not yet been simulated.

**Drift follows the supply.** At tt, code 4, the ring's own drift at fixed current is 6.1% at 1.71 V, 12.5% at 1.80 V and 19.9% at 1.89 V (trial build of the reworked bias), so a temperature slope of the band current alone cannot hold every supply corner. The stages leave current-starved operation as VDD rises.

**Filtered line left short by the start-up window, slow and cold.** At ss_cold (ss, res and cap high, 1.71 V, -40 C) the change detector's window after EN ends 0.64 us after the ramp, while NF is still 18 mV under its diode NFR. The transmission gate XFN1 and XFN2 passes NF near mid-supply, where at ss and -40 C its devices have only 0.78 V (nmos) and 0.95 V (pmos) of gate drive, so NF closes on NFR slowly (104 mV short at 0.1 us after the ramp, 20 mV at 0.6 us). When the window closes NF holds its value behind the 10 MOhm filter, and at code 7 I_B stays at 50.2 uA, 10% under the operating point's 55.8 uA, for the filter's time constant. The startup bench then has no figure at ss_cold: code 0 settles in 0.25 us (fast ramp) and 0.32 us (slow ramp), and code 7 is still 10% off after 1.2 us (within 2% of its own end value after 0.56 and 0.65 us, against 0.5 us). At ss (125 C) the same probe leaves NF 0.7 mV from NFR when the window ends. Every other crossing meets the start-up row. Wider or low-threshold fast switches (XFN1, XFN2, XFP1, XFP2) or a longer window at the cold corner would mend it, but either changes the drawn cell, its extraction and the CI corners' start-up and fit figures, so the case is listed (`startup-ss-cold` in `signoff/pending`). Figures from `make crossings` on commit 467c90c (extracted VCO) and a probe of the startup deck at ss and ss_cold with FAST, NF, NFR, PF and PFR saved.

## ladclk_pfd and ladclk_cp

**Reset too long.** The first reset path (a NAND and three inverters, two of them long) gave 706 ps. The reset is now the NOR of the two edge-stage nodes with sized pull-ups, 215 ps at tt.

**Net names clash.** The inner net `park` was the port PARK, because ngspice names are case-insensitive, and an instance name was repeated. Both were renamed.

**Amplifiers collapse at the window bottom.** An lvt NMOS input pair left saturation at VCTRL = 0.45 V, and the replica and idle nodes fell to ground (-27 fC per cycle). Both amplifiers use complementary lvt pairs.

**PMOS switches break before make.** The PMOS steering switches conduct only in the bottom 0.4 V of their gate swing, so their source node rose 0.28 V and dumped 2 to 3 fC per cycle. Cross-coupled drivers made the pulses too short within the reset (+4.4 fC). The UPB driver is skewed instead (NMOS 0.6 um, PMOS 3 um), which is sensitive, at about 2 fC per 0.1 um of that NMOS.

**Supply current with EN low.** The replica amplifier's PMOS pair conducted backwards into its NMOS mirror, 34 uA with EN low. A foot switch opens that mirror while the pump is off.

**Park switch leakage at ff and 125 C.** The park switch (PMOS 40/0.15) leaked 1.75 uA into VCTRL, 44 fC per cycle. It is now 0.5 um long (0.2 nA), and the divider's top resistor was shortened to restore 0.47 VDD.

**UP current rising through a long pulse.** In a 5 ns UP pulse into the loop filter at tt and 50 uA, VCTRL rose 60 mV through C2 while the replica node vr, held back by XCR1, moved 4 mV. The replica amplifier answered the difference by pulling vbp down 21 mV, so the source current climbed through the pulse, by up to 45% at tt and 92% at ff and 95 uA, and the pulse's charge by 18% and 45%. In a DN pulse vbp rose 47 mV, which the idle source does not pass on, and the sink stayed within 2%. The amplifier now compares vr with VCTRL through a 0.3 us low-pass (XRS, XCS), which leaves the static current and the charge in lock as they were.

**Idle node droops in a long pulse.** While UP is on, the sink draws Icp from the idle node vx and the buffer returns at most Icp/4, so vx fell 370 mV in 5 ns on its 0.5 pF at tt and 50 uA, and rose 300 mV in a DN pulse. At the reset the sink's drain, left low, took its charge from VCTRL, and at the bottom of the window the sink left saturation. At ff and 95 uA this took the UP current 3.9% and the pulse's charge 6.8% below static. XCX1 is now 2 pF, which brings both within 2%.

## Loop

**Detector powered up with DN set.** In the first closed transistor loop the PFD's dynamic edge stages settled in the operating point with DN asserted, so the pump discharged VCTRL for 18 ns before the first reference edge and pulled it from 0.59 to 0.45 V. The loop slipped cycles and was still 78 ps off after 2 us, recovering with the time constant of R and C1. The loop bench now presets the detector idle, as a reset would leave it, together with the filter's preset.

**Edge pairing failed during acquisition.** Pairing every reference edge with a feedback edge within half a period failed on the cycle slips of that run, and so failed the whole measurement. The lock error is taken over the last 20 reference cycles only, where a missing partner is still an error, and the plot pairs the nearest edges without that rule.

**Preset from a stepped tuning curve.** The loop bench first measured the tuning curve in one transient, with VCTRL stepped every 60 ns and the frequency read 25 to 60 ns after each step. The ring's frequency was still moving 60 ns after a step, so the curve read up to 5% fast. The preset VCTRL was 92 mV low at ss, the loop had to pull in 32 MHz, and it was still 485 ps off at the end of the run. Each point of the curve is now a transient of its own from its own operating point, which agrees within 0.1 MHz with an 800 ns run at a fixed VCTRL.

**Pump trim centred over tt, ss and ff (attempt).** `make trim` fits the blocks at tt, ss and ff on the extracted VCO and centres each entry's crossover, on a log scale, over the corners at which its band holds N × 40 MHz. No common target keeps every held entry inside 1.2 to 3.4 MHz of bandwidth, 54 degrees and 0.75 MHz of crossover. The least shortfall is at a target of 1.22 MHz, where N = 15 in band 1 (ICP 18), which holds 600 MHz at all three corners, crosses over at 0.73 MHz at ss and 1.98 MHz at ff, with 1.17 and 3.66 MHz of bandwidth and 53.5 degrees at ff. The entries held at all three corners spread by 1.79 to 2.71 in crossover. The bandwidth window is 2.83 wide, but the ratio of bandwidth to crossover (1.60 at ss, 1.85 at ff) narrows it to about 2.45 in crossover. The factors of G(s) for the widest entry, from the fits of `make trim`, are these.

| N = 15, band 1, ICP 18 | tt | ss | ff |
|---|---|---|---|
| Icp/I_B | 1.188 | 1.199 | 1.188 |
| Icp·R | 0.318 V | 0.294 V | 0.340 V |
| R·C1 | 528 ns | 708 ns | 390 ns |
| VCTRL at lock, from VPARK | +47 mV | +363 mV | -199 mV |
| Kvco/f at lock | 0.75/V | 0.40/V | 0.99/V |
| Crossover | 1.41 MHz | 0.73 MHz | 1.98 MHz |

Icp/I_B holds within 1%. R·C1 moves the zero from 225 to 408 kHz but not the crossover, because C1/(C1 + C2) is fixed. Icp·R moves by 1.16 from ss to ff, because I_B·R follows the Vgs of the bias device. The rest, a factor of 2.46, is the ring's relative gain at the lock point. The ring is slow at ss, so the lock point in band 1 sits near the top of the window, where kappa has fallen to 0.40/V, while at ff it sits below VPARK at 0.99/V. Over the bands and corners the fitted kappa runs from 0.65 to 1.41/V at the bottom of the window and from 0.07 to 0.54/V at its top. No pump code can centre such an entry, so the lever is a steering stage with a flatter kappa in `layout/ladclk_vco.py` and its extraction, which is not made yet. Note that the band search itself would take band 3 or 4 for N = 15 at ss, but the loop rows are judged at every band that holds N × 40 MHz. With the table the model bench gives bw_min 1.471, 1.171 and 2.021 MHz and pm_min 55.9, 55.9 and 53.5 degrees at tt, ss and ff, so the rows (1 to 4 MHz, 50 degrees) hold. With the pump's largest DAC leg at half size (the pump_dac_leg fault) bandwidth_low reads 0.900, 0.716 and 1.180 MHz, so the row fails at tt and ss. It still passes at ff, where the only entry held with a code of 16 or more is N = 18 at band 0 (ICP 17, 2.02 MHz without the fault).

## ladclk_div and ladclk_buf

**Ratio copy too late.** The first cut copied NDIV as counter state 5 began and used it in the same prescaler cycle, so at 1.55 GHz the state-0 decision missed the new copy and NDIV steps gave mixed ratios. The copy is now taken as state 4 begins, and state 5 repeats state 4's decision, which leaves a whole prescaler cycle of slack.

**Decision logic too slow at ss.** At 1.55 GHz every ratio with a divide-by-3 cycle after a divide-by-2 cycle counted one short, because the path from the counter clock to the modulus flop took 1.08 ns against a 1.29 ns cycle. The decision stacks were widened to 0.84 um, the NAND5 NMOS to 1.26 um, and the counter's output inverters strengthened.

**Charge sharing in the prescaler flop.** At 640 MHz and tt, code 16 divided by 12, because the inner node of a PMOS stack shared charge into a floating node when B fell during evaluation. The clock transistor is now next to the output node in stages 1 and 3 of both prescaler flops.

**Buffer device on a model-bin edge.** An NMOS of w = 7 with nf = 4 sits on the 7 um bin edge and fails BSIM4's parameter check (negative u0). It is 7.2 um wide.

**Copy edge against the NDIV launch.** Copying the ratio exactly mid-count would put the copy where NDIV moves in lock, 12.5 ns after the load. The two ratio samples are taken 2 to 6 CKV periods after CKFB rises, clear of that launch, and a change that meets a sample only delays the new ratio by one count.

**Copy taken from bits in motion.** In the divider bench, with the ring at code 7 and VCTRL at VDD, an NDIV step that reached the divider 0.59 to 0.63 of the way through a count, where the copy flops were clocked, left some copy bits old and some new. The next count took a third ratio (at tt a step from 16 to 15 gave 12, at ff a step from 12 to 18 gave 16). In lock NDIV is launched at half the count and missed the copy, but while the loop is unlocked the launch can fall anywhere. The ratio is now sampled by two sets of latches, which close as counter states 1 and 2 begin, and the copy is loaded in state 4 only when the two samples agree. A change that meets a sample delays the new ratio by one count, and every change takes hold from the second end of count.

## ladclk_ctrl

**Lock window too wide at the slow corner.** With four sky130_fd_sc_hd__dlygate4sd3_1 the phase window's delay was 2.0 ns at tt but 4.1 ns at ss (from the kit's Liberty tables), so a ring 1% off stayed inside the window for 32 cycles and the logic bench showed LOCK. The window, twice the delay, must stay under the 8 ns that a 1% error slips in 32 reference cycles. The chain is three cells (1.5 ns at tt, 3.1 ns at ss, 1.05 ns at ff), and the bench checks rings 1% slow and fast at the ss and ff delays.

**Aperture model resolved nothing at random in lock.** The bench's random-resolving synchroniser compared its input with the value held at the clock edge. In lock the Gray count changes in the same time step as that edge, so only 17 samples in 200 us resolved at random. The model now tracks its input in a process of its own, and 3201 samples resolve at random.

**Held band at the top of its window.** The sequencer keeps its band while it stays locked, and the trim table was centred over tt, ss and ff at their own temperatures only. The model_held bench fits each corner at -40 C and 125 C, takes each N's band as the search takes it at either end and evaluates the loop at both ends. With the table centred over the three corners it gave 0.752 MHz at ss (`signoff sim signoff/ladclk.toml model_held --corner ss` on the working tree of be002dc with the bench added). N = 18 in band 6, chosen at 125 C with ICP 9, locks at 1.13 V at -40 C, where the ring gives 198 MHz/V against 469 MHz/V near VREF (N = 12 in band 3 at 0.79 V), because the ring at ss runs about 11% slower cold than hot. The same cases taken on the fit's curve alone, from the same fits, gave 0.53 MHz and 48.5 degrees at N = 17 in band 5 at 1.19 V, because the quadratic through a band's three points misses the ring's local slope. The secant of two ring runs 40 mV apart against the fit's slope at some of the held cases (the ring's frequencies taken to the running lines, MHz/V):

| Case | Locked VCTRL | Fit | Ring |
|---|---|---|---|
| ss, -40 C, N = 17, band 5 chosen at 125 C | 1.192 V | 123 | 192 |
| ss, -40 C, N = 15, band 4 chosen at 125 C | 1.034 V | 280 | 232 |
| ss, 125 C, N = 16, band 7 chosen at -40 C | 0.455 V | 424 | 239 |
| ff, -40 C, N = 17, band 2 chosen at 125 C | 0.707 V | 639 | 873 |
| tt, 125 C, N = 16, band 3 chosen at -40 C | 0.765 V | 615 | 765 |

The bench therefore reads each held band's Kvco on the ring at its locked VCTRL, and `make trim` takes the same cases. An entry whose centred code leaves one of them outside 1 to 4 MHz or 50 degrees moves to the code with the most headroom against the aim among those that keep its own corners within the bounds. Five entries moved: N = 14 in band 3 from 11 to 14, N = 15 in band 1 from 18 to 16, N = 15 in band 4 from 10 to 14, N = 17 in band 5 from 10 to 16 and N = 18 in band 6 from 9 to 14. The common target (1.22 MHz) and the CALFAIL bounds did not change. The bench then gave 1.026 MHz and 53.5 degrees at ss (signoff sim, same tree), and 1.18 to 3.04 MHz with 53.8 degrees at tt and 2.28 to 4.24 MHz with 51.7 degrees at ff (`python3 -m ladclk.model --held` by hand on the extraction). The pump's current at 1.19 V and -40 C at ss is within 0.3% of its value at VREF, so the fit's pump current serves at every held case.

**Loop gain over held bands at the supply crossings.** The entries raised for the held bands were sized on the fit's tuning curve, whose slope misses the ring's (model-kvco-slope), at tt 1.8 V, ss 1.71 V and ff 1.89 V only. Spread over 1.71 and 1.89 V at -40, 27 and 125 C with the ring's own gain, the model_held bench gave 46.7 degrees at ss, 1.89 V and 125 C (N = 18 in band 6 chosen at -40 C, ring 691 MHz/V), 4.68 MHz at ff, 1.89 V and -40 C (N = 16 in band 2 chosen at 125 C), and 0.996 MHz, 4.30 MHz and 48.5 degrees at tt, 1.71 V and -40 C (`python3 -m ladclk.model --held` by hand on the extraction, commit 83c26da). The bench now takes every code that the search can end on, each count being the whole CKFB periods in the gate or one more, so that at ss, 1.71 V and 125 C N = 18 can take band 5 or 6; and it reads up to four pairs of ring runs about a lock, because at ff, 1.71 V and -40 C N = 12 in band 0 locks where band 0 flattens and needed a fourth. The cause is the spread of Kvco x Icp over one entry's cases. For N = 15 in band 1 the ring gives 818 MHz/V at ff, 1.89 V and -40 C (held from 125 C, 43 uA) and the fit's curve 241 MHz/V at ss and 125 C (26 uA), where the locked bandwidth_low row judges every band that holds N x 40 MHz, a gain ratio of 5.6. With the zero at 0.25 MHz and C2 a sixteenth of C1, a crossover of 0.64 MHz gives 1 MHz of bandwidth, and 4 MHz or 50 degrees come at about 2.2 and 1.7 MHz of crossover, a span of under 3. The attempts were each judged on one run of the trim generator's grid (its fits and ring gains at 1.71 and 1.89 V, -40, 27 and 125 C, working tree of 83c26da with the search's second count) with the filter's fitted values scaled and every entry at its best code, its corners kept inside the rows: (1) the trim alone, 4.52 MHz at ff, 1.89 V, -40 C (N = 15, band 1), 1.00 MHz and 48.1 degrees at ss (N = 18, band 6); (2) C2 halved, 5.06 MHz and 0.96 MHz, because a loop that peaks less needs more pump at the low end; (3) C1 at 0.7 and C2 at 0.5 of their values, 4.45 and 0.99 MHz with every margin over 50 degrees. C1 of 21 units (42 pF) and C2 of one 1.44 pF unit, which put the zero near 0.45 MHz and let the low end peak to 1 MHz at less crossover, gave 4.40 MHz on the grid, and after `make trim` 4.48 MHz by hand at ff, 1.89 V, -40 C with every other held case inside, 14.21, 14.81 and 14.08 ps of jitter at tt, ss and ff (17.27 ps at ss before), and spurs of -58.7, -51.1 and -52.3 dBc. But VCTRL then moved so far through a 5 ns pulse that the pump's current left its 5% bound at ss_rlow (5.18% at 49.34 uA, `python3 -m ladclk.crossings` on the working tree of 83c26da with that filter), so C2 is one 1.76 pF unit (4.45 MHz on the grid). `make trim` on it leaves only held cases at ff and 1.89 V over 4 MHz (4.49 MHz for N = 15 in band 1 and 4.13 MHz held at 27 C, 4.04 MHz for N = 18 in band 3). By hand on the extraction with that filter and table, model_held gave 1.54 to 3.87 MHz and 57.4 degrees at ss, 1.89 V, 125 C, 1.15 to 3.82 MHz and 50.04 degrees at tt, 1.71 V, -40 C, and 2.63 to 4.49 MHz and 55.2 degrees at ff, 1.89 V, -40 C; the model bench 1.32 to 3.50, 1.003 to 2.55 and 1.99 to 3.63 MHz with 53.0, 54.6 and 52.8 degrees at tt, ss and ff; the noise bench 14.93, 14.95 and 14.20 ps; the loop bench spurs of -58.2, -51.3 and -53.8 dBc (-63.1, -55.0 and -60.0 before) and agreements of 7.2, 6.2 and 6.1%. That bench took the filter's model from ladclk_lpf alone (see Held margin with the loads on VCTRL).

**Held margin with the loads on VCTRL.** model_held took Z(s) from the fit of ladclk_lpf alone and the pump's current at VREF. On VCTRL the ring's steering gate (XPA) adds 0.41 pF from 3 to 100 MHz and the pump's sensing line (300 kOhm into 1 pF) a lossy branch near 0.5 MHz, 1.40 pF in all at 1 kHz (tt, 1.71 V, -40 C, VCTRL at 1.06 V, band 3, an AC analysis about the idle operating point on the extraction). At the case below the gate costs 0.93 degrees and the sensing line 0.12. With the pump's currents and the filter's admittance read at each case's lock, N = 18 in band 3, chosen at 125 C and held at tt, 1.71 V and -40 C, gave 49.10 degrees (VCTRL 1.072 V, ring 285 MHz/V, 33.6 uA, C2 with its loads 2.18 pF; `python3 -m ladclk.model --held` by hand on the extraction, commit 259a576) against 50.04 on the filter alone. The entry's cases at ICP 12 ran from 1.14 MHz there to 4.01 MHz at ff, 1.89 V and -40 C. The attempts, with the trim generator's held cases taken on the same readings, are recorded in `doc/attempts/held_margin/`: (1) the trim alone, 49.2 degrees; (2) C2 at 0.9 of its value, 49.6 degrees (both on the grid, with the pump's change over its window taken from `make cp` at tt for every corner); (3) R 8.4 kOhm and C1 44 pF, which held every case at 50.66 degrees or more but moved N = 16 in band 4 from ICP 13 to 11 and took the jitter at ss to 15.48 ps against 15 (CI run of 900bead). On the grid the loaded sizing moves that entry to ICP 11 with the installed filter too. The jitter row counts for more than a held case 0.9 degrees short, so the filter and the trim table stay as they were, and phase_margin_held stands in `signoff/pending` with its figures, 49.10 degrees at that case and 49.78 at ff, 1.71 V, 27 C (N = 12 in band 0, CI run of ae1222b).

## Benches and model

**Fit point read before the ring settles at ff.** With R 8.4 kOhm and C1 44 pF (commit 365fa09) the whole transistor loop at ff stopped at its block fit, because its first tuning run read 709.47 MHz over cycles 3 and 4 and 711.74 MHz over cycles 5 and 6 (0.32% against 0.3%). The same run with the installed filter reads 0.24%. Both records show the ring's period dipping from 1413 to 1398 ps over cycles 5 to 8 and settling at 1412.5 ps after cycle 12, so a fit point at ff can read about 0.3% fast although it passes the check. Reading two cycles later gives 0.40% there. The fit is unchanged.

**Pump current read at the filter.** The pulse bench first read the pump's current in the filter's branch, which ran about 3% low in both directions, because the pump's own capacitance on VCTRL takes its share while VCTRL slews through C2. The bench reads the channel currents of the two output switches instead.

**Undriven pump switches.** A fit fixture that left UP, UPB, DN and DNB floating had not finished 40 ns of transient after 12 minutes of CPU. With every pump input driven by a kit cell the same point takes 23 s.

**Two oscillators in one operating-point deck.** A detector fixture with its own VCO in the deck of operating points raised each operating point from about 0.4 to 1.2 s, because each needs dynamic gmin stepping. The detector runs in its own short deck.

**Whole divider on CKV.** The whole ladclk_div took 13 of the 23 s of a 40 ns tuning point and tripled the osc bench's time. The oscillator benches load CKV with a copy, taken from the netlist under test, of the divider's devices with a gate on CKV and the devices they drive. At tt, code 4 at VPARK reads 670.35 MHz with the copy and 670.33 MHz with the whole divider.

**Ring still settling at 125 C.** The osc benches first skipped seven CKV cycles after each operating point, and at 125 C code 7 still moved from 899 to 902 MHz across the window, which the bench's check of its two half-windows refused. The first 15 ns are skipped as well.

**Pump measured at two codes only.** The block fit first drew Icp as a line through ICP = 7 and 31. A pump DAC leg drawn at half its size moved the bandwidth at ss by only 14% in the model, because the line hid the leg. The fit now measures every code that the trim table gives each band and uses those currents as measured.

**Reference sensitivity scattered by 8%.** In the noise bench v(nr) and v(pr) ripple 6 to 7 mV at the ring frequency, and averaging them over windows that were not whole cycles changed the v(nr) slope by 8% for 0.2 mV of VCTRL. They are averaged over whole ring cycles, and two runs agree within 0.02%.

**nan noise at ff.** At -40 C the kit's model gives a decoder PMOS at zero current (xvco.xdc3) a channel thermal component of nan, which ngspice leaves out of that device's total. The noise bench uses device totals and flicker only, fails on any other value that is not finite, and names such components in a note.

**Slow noise analyses.** Keeping every noise plot in one ngspice run made 240 analyses take 115 s. Destroying each plot after it is written brings the frozen-ring run to 7 s.

**Kick phases clustered.** Charge kicks spaced by the 640 MHz period landed in pairs of phases because the ring ran 0.4% off. The kicks are scheduled from the period measured in a free run.

**Same node name in analog and digital.** In the behavioural loop a d_pulldown tie named `zero` merged with the filter's analog node `zero`, so C1 floated and the model locked 3.76 ns off. Analog and digital nodes have distinct names.

**adc_bridge timing.** CKFB reached the behavioural detector 6 to 125 ps late and varied from edge to edge, because the bridge reports at the first time point after a crossing. The oscillator model halves the time step towards each CKFB edge down to 1 ps, which leaves under 1 ps.

**OpenVAF and ceil().** OpenVAF failed on `ceil()` ("intrinsic llvm.ceil.f64 not found"). The oscillator model takes its fractional phase from atan2 of sine and cosine.

**Lock delay without a delay in co-simulation.** rtl/ladclk_lock_delay.sv is a wire, so LOCK could never rise in the behavioural loop. The co-simulation wrapper carries a timed 1.5 ns view of it, built with --timing.

**Divider power-up count.** The transistor divider's first whole count after power-up was 12 rather than 16 in one tt run, and the model, started at a whole count, gave an agreement of 255.6%. The model is given the first count that the transistor divider gave, which brought that run to 8.6%.

**Preset refined on the oscillator alone.** A single 45 ns transient of the oscillator fixture read the ring 0.6% slow against the loop, so refined presets landed 6 to 10 mV from the settled VCTRL while the fit's own value landed within 0.3 to 3 mV. The preset is taken from the fit, and the model starts at the same offset.

**Divider bench time.** At 30 steps a CKV period the divider bench took 813 to 1028 s a corner. KLU and a looser truncation tolerance (trtol = 25) with a tenth of a period as the largest step halve it at tt and ss_rlow, and every held ratio still counts right, but at ff a time point costs about 38 ms.

**Divider bench at -40 C.** At ff the divider bench took four times as long as at the other corners, with 1.7 times the time points at 2.3 times the cost each. At -40 C a step of a tenth of a CKV period fails Newton at every ring edge, so the step is cut by eight and 17% of the points are rejected (14.6 iterations a point against 6.7 at tt); the ring and its bias alone do the same at -40 C and not at 27 C. The bench runs a 12 ns probe at ten points a period and takes twenty points a period when the probe needs more than twelve iterations a point, which took ff from 1700 to 683 s.

**NDIV steps on a fixed time grid.** A step that lands after the divider's first ratio sample takes hold one count later, which moves every later count by the difference of the two ratios, so a schedule fixed in time reached only 9 to 13 of the 16 offset bins. The bench stops after each change, finds the CKFB edge that starts the second count after it, and places the next launch from that edge, so every step lands in its bin.

**Device bypass.** ngspice's bypass option cut the divider bench's time by a quarter, but at ff it started the ring at a period of 1.20 ns instead of 0.79 ns, and the ring took 500 ns to recover. Bypass is not used. On the noise bench's kick transient at tt it took 11 to 15% off, but gave an rms impulse sensitivity 3.9 times too high and moved the reference slopes by up to 36%. Tried again on single runs of the CI's decks at tt and ff, it took 15% off an osc point pair at tt while moving both periods by 0.11 to 0.13%, 18% off the divider's count run at tt while moving its power-up count by two CKFB edges, and made the statics sweep at ff slower (87 s against 65 s of CPU, with 167 fallbacks to gmin stepping against 61).

**Filtered bias line moved by VCTRL.** In the two reworked VCO cells in doc/attempts/, the steering tails hold their gates on the 10 MOhm filtered line while their drains follow VCTRL near the edge of saturation. Their gate-drain capacitance (0.5 to 0.8 pF each) copies each VCTRL move onto the filtered line for about 70 us, so the VCO gain above the filter's corner is 1.36 to 1.46 times the static gain and I_B creeps 2% after start-up at ff. Neither cell was installed. The tails need a gate that is low in impedance and quiet, or a drain held apart from VCTRL.

**Step bench window.** The step bench's window before the step ran past the step on a ring below about 515 MHz, so its measure failed. The window starts at 35 ns.

**Start-up bench without a figure.** With the first-cut VCO the bias was still 1 to 8% off at the end of the 0.6 us record, so the start-up bench failed without a figure. A case that has not settled in that record is run again with a 1.2 us record, so the figure is printed, and the row fails on it. The bench now runs records of 0.35, 0.6 and 1.2 us in turn, and a case goes on to the next only while its bias has not held for 0.1 us.

**Model agreement at ff blamed on the tuning window.** The model's phase-step response at ff differed from the transistor loop's by 28.6% of the step, which was put down to VCTRL leaving the fitted window. VCTRL in fact stayed within 0.09 V of its preset. The three-point quadratic understated the slope near lock by 6 to 9%, and the ring lags VCTRL: it slows at first while VCTRL rises (3.5 ns) and catches up as VREF settles back through its 42 kOhm divider (21 ns). The fit takes a fourth point for a shape term and a 5 ns VCTRL ramp for two lag terms, which the Verilog-A oscillator carries. The same ff record now gives 10.5%, and a new ff run 2.78%.

**Transistor loop hung at its operating point.** At ff the loop's operating point converges at some VCTRL presets and not at others a millivolt away, and ngspice's fallback, a 10 us transient of the running ring, did not end in 10 minutes. The loop runs take a 1 ps fallback, a failed point shows in VCTRL or the supply current at time zero, and the preset moves 1 mV at a time, at most 11 tries.

**Latch-up spacing in the VCO's layout.** Rows of 20 um devices tapped from one rail only left diffusion more than 15 um from a tap (LU.2, LU.3). Taps stand between the devices, and a tap strip runs beside rows whose sources are not on a rail.

**Ladder implants too close.** Ladder resistors 0.3 um apart left their psdm 0.08 um and npc 0.11 um apart (psdm.1, npc.2). One psdm and one npc cover the whole ladder row.

**PMOS gate contact near diffusion.** The pfet's gate contact sat 0.19 um from p diffusion against the 0.235 um of licon.9 with psdm.5a. The pfet's gate bar is offset by 0.235 um.

**via2 enclosure.** A via2 with 0.06 um of met2 on every side failed via2.5, which needs 0.085 um on two adjacent sides. via2 lands on 0.4 um pads.

**Rise from the MIM plate.** The met4 rise from the core capacitor's top plate first landed with a via3 of its own on the plate, which gave a via3 that was not rectangular and a met3 pad over the VSS bottom plate. The rise joins the plate's met4 directly.

**Extraction too slow to simulate.** Magic extracts each finger as a device, so the first cut's extraction holds 468 devices against 122 in the schematic, mostly the ladder switches (30 fingers each) and the bias mirrors, and the tuning bench runs 5 times slower on it (462 s against 91 s at tt). Merging the fingers afterwards is not the same device in ngspice with this kit's models (a two-finger device draws 3% more than two one-finger devices), so the static devices are to be drawn with fewer fingers in the schematic and the layout alike.

**Tail gates on a filtered line.** The third reworked VCO cell moves the steering tails' gates from the 10 MOhm filtered line to a diode line of their own (NT, from XTR fed by XTF from the filtered PMOS line), so their gate-drain capacitance works into the diode. The VCO gain at 10 kHz over the static gain is 1.001 to 1.004, and the bias settles in 0.118 us at ff.

**A filtered line loses its corner when a load leaves it.** Moving the tails took about 9 pF off the filtered NMOS line, and the noise at 10 kHz rose (44.9 Hz/rtHz at tt in a trial). A MOS capacitor (XCNF) restores the line's corner.

**Line capacitance behind a diode slows a band change.** With 1600 um2 capacitors on both filtered lines and an 8 um XTF, the ring was 3.83% slow 200 ns after a band change at tt. XCPF is removed, XTF is 4 um long and the bypass switches are four times wider, which gives -0.31% at tt and -0.75% at ss against 0.5%.

**Noise bench on the first band that held.** With the reworked VCO the noise bench took the first band that held 640 MHz, which left the ring near the bottom of its window, where the fitted curve missed the ring by 2.5 to 4.7% (the bench's limit is 2%). The bench now walks on to the band whose frequency at VPARK lies nearest the carrier, as the band search does.

**Slow share fitted to a quiet VREF.** The reworked VCO's steering pair moves VREF by only 0.6 mV on the fit's 100 mV ramp, and the recovery fit of that trace gave a time constant with no meaning, so the two lag shares came out as -37 and +28 and the fit failed. The slow share is fitted only where VREF moves by at least 2% of the ramp, and is zero otherwise.

**Operating points that overflow on the extraction.** On the extracted VCO at ss, at ff and at 125 C, the first plain Newton pass of some operating points overflowed the voltage coefficient of the 10 MOhm res_xhigh_po ("out of range for ^", with "singular matrix" warnings). ngspice then converged by gmin stepping to the same waveforms, but the error line voids the run. The decks set noopiter, so every operating point starts with gmin stepping.

**Filtered bias lines kicked at the end of the fast window.** On the extracted VCO at ff, I_B stepped +2.2% (code 0) and +1.5% (code 7) when the change detector's window closed, and stayed there behind 10 MOhm, so the start-up bench failed. The layout script raised every net that spans several bias channels in one met3 bundle at 0.8 um pitch and ran each channel track out to it, which laid NF for 190 um between FASTDB and NFR, and PF between NT and PFR (NF had 62.6 fF to switching nets, and the edge of FASTDB put 3.3 mV on it). NF, NFR, PF and PFR now rise in a column of their own between VSS lines, each of their channel tracks lies between two VSS shield tracks, and their landings keep 3 um from other drops. NF has 27.7 fF to switching nets and PF 13.4 fF, the step is -0.2%, and the bench settles in 0.125 us at ff.

**Filtered lines drift in transients at the default reltol.** With the ring running at fixed VCTRL from its running lines (tt, band 2, the lines probe of `python/ladclk/lines.py` run for 0.3 to 0.6 us at 55 steps a cycle), PF drifted -1.28 mV/us at ngspice's default reltol of 1e-3, -0.15 mV/us at 1e-4 and -0.022 mV/us at 1e-5, while NF moved +0.07, +0.08 and +0.016 mV/us. The cause is the 1 Ohm through which the decks feed VDDA from an ideal source. VDDA is then solved only to 1 Ohm times the tolerance on the supply current (reltol times a few mA), and PF's gate load (XTF and the ring's PMOS tails, about 4 pF) sits on VDD, so the charge that every time step leaves on it stays behind the 10 MOhm filter. NF's MOS capacitor sits on VSS, which the source sets exactly. Through 1 mOhm, PF drifts -0.19 mV/us at 1e-3 and -0.028 mV/us at 1e-4, and the ring's frequency +321 and +45 ppm/us over 0.6 us, against +1584 and +331 ppm/us through 1 Ohm over 0.5 us. The whole loop and its lines probe now feed VDDA through 1 mOhm.

| Supply | Setting (reltol 1e-3 unless given) | PF (mV/us) | NF (mV/us) |
|---|---|---|---|
| 1 Ohm | none | -1.28 | +0.07 |
| 1 Ohm | reltol 1e-4 | -0.15 | +0.08 |
| 1 Ohm | reltol 1e-5 | -0.022 | +0.016 |
| 1 Ohm | abstol 1e-15 | -1.05 | +0.05 |
| 1 Ohm | Gear's method | -0.78 | +0.10 |
| 1 Ohm | xmu 0.4 (ring 1.8% faster) | -0.96 | +0.05 |
| 1 Ohm | trtol 1 | -1.24 | +0.15 |
| 1 Ohm | half the largest step | -0.75 | +0.60 |
| 1 Ohm | Sparse 1.3 in place of KLU | -1.27 | +0.07 |
| 1 Ohm | ground moved to VDD | -1.30 | +0.07 |
| 1 Ohm | ground moved to PF's level | -1.44 | +0.12 |
| 100 mOhm | none | -0.56 | +0.04 |
| 10 mOhm | none | -0.21 | +0.035 |
| 1 mOhm | none | -0.19 | +0.025 |
| 1 mOhm | reltol 1e-4 | -0.028 | +0.015 |
| 1 mOhm | Gear's method | -0.07 | +0.054 |
| 1 mOhm | trtol 1 | -0.11 | +0.061 |
| 1 mOhm | half the largest step | -0.56 | +0.098 |
| 1 mOhm | ground moved to VDD | -0.27 | +0.046 |
| 1 mOhm | ground moved to 0.8 V | -0.15 | +0.023 |
| 1 uOhm | none | -0.19 | +0.026 |

None of the options that both runs of a pair would carry removes the drift through 1 Ohm. The step control on the MOS capacitors' charge is not the cause, because a seven times tighter truncation tolerance (trtol 1) leaves the drift as it was, and neither is the tolerance on the lines' own voltage, because moving the deck's ground to PF's level does not reduce it. Below 10 mOhm the supply no longer matters, and about 0.16 mV/us of PF's drift at 1e-3 is still numerical. It moves with the step and shifts to NF under Gear's method and trtol 1, and no setting was found that removes it. At reltol 1e-5 both lines move less than 0.025 mV/us, which bounds the physical part.

**Mismatch samples stalled by the trapezoidal rule.** On the extracted VCO, two of the osc bench's eight mismatch samples at tt did not finish: one stopped on "timestep too small" at a pass gate of the change detector (its body node), at four points, and the other ran for more than 30 minutes on its fifth point. With Gear's method both samples ran, and so did the six others. The oscillator fixture's decks (osc, osc_temp, startup) take Gear's method.

**Filtered lines kicked at the ring's start.** An operating point sets NF and PF equal to their diodes with the ring stopped. When the ring starts from it, its gate charge kicks PF 1.9 mV above its diode's running value at tt (NF 0.1 mV below), and the line creeps back through its 10 MOhm filter for about 70 us, so every run from an operating point measured a ring 0.51% slower at tt, 0.28% at ss and 1.03% at ff (band 4 at VPARK, extracted VCO, two-run probes of `python/ladclk/lines.py`) than the chip's ring after the change detector's window. The block fits and the transistor runs start the lines from initial values found by two short runs of the ring, which leave each line within 0.005 mV of its diode's running value.

**Whole loop depends on the simulator's tolerance.** The whole transistor loop at tt from the 2.5 ns step (extracted VCO, band 2, ICP 14, N = 16, started from the running lines) must give lock errors within 10 ps and agreements within 3 points at reltol 1e-3 and 1e-4. On commit fa23ee1 it gave 88.7 and 51.2 ps (agreement 6.3 and 5.3%, 2373 and 4165 s of CPU), with CKFB settling 40 to 80 ps ahead of CKREF while VCTRL fell 1.5 and 0.7 mV/us. Two causes were found in the deck. VDDA came through 1 Ohm, which let PF drift with the tolerance (see above). Once that was fixed, the divider's power-up count, which the operating point sets, came out 18 at 1e-3 and 16 at 1e-4, so the 1e-3 run met a step 3.1 ns larger and gave 109.4 against 60.3 ps. The whole loop now feeds VDDA through 1 mOhm, lets the reference meet CKFB's first rise and steps 2.5 ns ahead of CKFB's second rise. That rise is found by a short run whose reference meets the first, because a held reference lets the pump slow the ring and puts the second rise about 2 ns late. The model is given the divider's count from the step on.

| Figure (`make loop-tolerance` on commit d0dfb1a) | reltol 1e-3 | reltol 1e-4 |
|---|---|---|
| Lock error (ps) | 85.9 | 60.5 |
| Agreement with the model (%) | 6.8 | 5.7 |
| Spur (dBc) | -58.2 | -61.2 |
| Power (mW) | 3.29 | 3.29 |
| Step (ps) | 2387 | 2383 |
| Divider's power-up count | 18 | 16 |
| VCTRL over the last 20 cycles (mV/us) | -1.50 | -0.75 |
| CPU (s) | 1001 | 1819 |

The lock errors still differ by 25.4 ps, so the pair stands open. In the closed loop the lines drift more than in the ring's fixture at fixed VCTRL, at both tolerances. Over 0.1 to 0.5 us of the transistor deck rerun with the lines saved, NF rises 0.09 and 0.13 mV/us and PF falls 0.65 and 0.26 mV/us at 1e-3 and 1e-4, against +0.025 and -0.19 mV/us at 1e-3 and +0.015 and -0.028 mV/us at 1e-4 at fixed VCTRL. PF's numerical drift in the loop is thus about 0.4 mV/us at 1e-3, more than twice the fixture's, and a further drift that the tolerance does not set comes with the closed loop. Its source was not found. It is not the step's excursion of VCTRL (about 35 mV in the first 0.3 us), because the same deck with every reference edge on CKFB's rises, where VCTRL stays within 2 mV, drifts as much (NF +0.07 and +0.13 mV/us, PF -0.83 and -0.38 mV/us at 1e-3 and 1e-4). Six of the differences between the closed loop and the fixture were added to the fixture (1 mOhm supply, 0.3 us) and change nothing.

| Added to the fixture | NF at 1e-3, 1e-4 (mV/us) | PF at 1e-3, 1e-4 (mV/us) |
|---|---|---|
| nothing | +0.025, +0.015 | -0.19, -0.028 |
| pump switching every 25 ns | +0.032, +0.015 | -0.20, -0.029 |
| VCTRL left on the filter | +0.026, +0.015 | -0.195, -0.027 |
| the whole divider at N = 16 | +0.022, +0.014 | -0.19, -0.013 |
| breakpoints where the reference's fall | +0.036 | -0.18 |
| the loop deck's first step of 5 ps and its operating-point fallback | +0.025 | -0.19 |
| detector, pump and whole divider on a 40 MHz reference, VCTRL on a source | +0.024, +0.013 | -0.15, -0.011 |

The drift that the closed loop adds thus needs the loop itself, with VCTRL moved by the pump through the filter.

The closed-loop deck was then run to 0.5 us with NF, PF and their diodes (NFR, PFR) saved, changing one setting at a time. The stepped runs take the reference falls that CKFB's rises gave at reltol 1e-3 with the 30 ps largest step, and a setting that moves CKFB's second rise changes the step (2.35 to 2.88 ns). The run stepped on its own rises finds them at its own tolerance, as the whole loop does, and the locked runs do so too and place every reference edge on CKFB's rises. Drifts are straight-line fits over 0.1 to 0.5 us, and the CPU times (of the 0.5 us run alone) were taken with 8 to 11 other simulations on the machine.

| Run at tt (reltol 1e-3, trapezoidal rule, 30 ps largest step unless given) | NF (mV/us) | PF (mV/us) | CPU (s) |
|---|---|---|---|
| stepped | +0.087 | -0.72 | 190 |
| stepped, Gear's method | +0.11 | -0.36 | 213 |
| stepped, chgtol 1e-16 | +0.25 | -0.85 | 330 |
| stepped, largest step 10 ps | +0.72 | -0.44 | 377 |
| stepped, largest step 5 ps | +0.18 | -0.10 | 655 |
| stepped, reltol 1e-5 (divider's power-up count 12, VCTRL 52 mV low) | +0.051 | -0.48 | 817 |
| stepped on its own rises, reltol 1e-5 | +0.040 | -0.16 | 770 |
| stepped, reltol 1e-6 | +0.025 | +0.013 | 1546 |
| locked | +0.066 | -0.83 | 169 |
| locked, reltol 1e-4 | +0.12 | -0.35 | 323 |
| locked, reltol 1e-5 | +0.040 | -0.23 | 761 |

At reltol 1e-6 the closed loop holds both lines within 0.03 mV/us, as the fixture does at 1e-5, although VCTRL makes about the same excursion as at 1e-3 (up 18 mV within 0.1 us against 20 mV at 1e-3, and back within 5 mV of its start by 0.5 us). With the step placed about as the whole loop places it, PF drifts -0.72, -0.16 and +0.013 mV/us at 1e-3, 1e-5 and 1e-6, so its extra drift in the closed loop is numerical and not a property of the circuit. The filter carries none of it, because the mean of PFR minus PF stayed between -0.08 and +0.24 mV in every run that saved it, which moves PF by less than 0.01 mV/us through 10 MOhm. It is charge that the integration leaves on PF's gate load. In the locked runs it falls only slowly with the tolerance (-0.83, -0.35 and -0.23 mV/us at 1e-3, 1e-4 and 1e-5), and a locked run at 1e-6 was not made. For 0.5 us the stepped deck costs 4.3 times the CPU of 1e-3 at 1e-5 and 8.1 times at 1e-6.

No setting removes it at 1e-3, so the whole loop's deck is unchanged. The largest step moves the drift between the lines in no order (NF +0.09, +0.72 and +0.18 mV/us, PF -0.72, -0.44 and -0.10 mV/us at 30, 10 and 5 ps), as half the largest step did in the fixture, and 5 ps costs 3.4 times the CPU. Gear's method halves PF's drift but puts CKFB's first two rises 0.5 ns later, and chgtol 1e-16 leaves PF's drift as it was and triples NF's.

**Short run's correction read after the loop had undone it.** The loop bench's short transistor run first judged the correction by VCTRL over the last reference cycle against the last cycle before the 400 ps step. Once the block fits took the ring to its running lines, the short run started within 2 ps of lock, and the loop undid the phase step within its 11 cycles: VCTRL rose 2.6 to 3.8 mV over the cycles after the step and came back to within 0.01 mV of its start, so the bench reported a wrong correction at tt although the edge error fell from 429 to 16 ps in six cycles. A phase step leaves the frequency as it was, so the bench now reads VCTRL over the two cycles after the step (+3.1 mV in that record).

**Divider powered up mid-count.** At ff the short transistor run failed because the divider's first count after its operating point was 12, not 16, so the second reference edge, placed N CKOUT periods after the first, did not fall on CKFB's second rise. The first two reference edges are now placed on CKFB's first two rises, and the step comes after two more cycles in lock.

**Block fits read too few edges.** When the fits' tuning runs were shortened to read four cycles, the ring's first edge still came 2 to 3 ns after the start, and some runs ended with too few edges, so the model bench stopped at tt. Each run is now read over the same four cycles from the second cycle after its first edge, and its length allows for the first edge.

**Divider bench's count run at six steps a CKV period.** To save CPU, the divider bench's count run was tried at six time steps a CKV period above 0 C in place of ten. It cost 0.62 to 0.67 of the ten-step run and counted every N and NDIV step with no error at all five corners, but against runs at 20 and 40 steps single CKFB edges came up to 120 ps off, a fifth of the fastest CKV period, against at most 53 ps at ten steps. That error is larger than the 20% by which the bench overclocks the divider, so the count run keeps ten steps at every corner, and only the stop at each possible second end of count was kept (0.88 of the earlier cost at tt).

**Start-up judged before the bypass window closes.** A start-up bench that ended each case as soon as the bias had held for 0.1 us cost 0.6 to 0.8 of the staged records, with the same figures, but it stopped before the change detector's bypass window closed, whose close once kicked I_B by 2.2% at ff. The staged records stay. Note that the first record (0.35 us) holds the close at ff (0.31 us after the ramp) but not at tt (0.43 us, a kick of -0.15% in a longer run) or ss (0.59 us, about -0.1%), both well inside the 2% that the row allows.

**Statics sweep falls back to gmin stepping.** The block fit's DC sweep of the band and pump currents holds 100 states in one sweep. ngspice tries a plain Newton step from the previous point at each state, and where that fails it makes a fresh gmin-stepped operating point, about 1 s each: 38 of 100 points at tt and 61 at ff, mostly at a change from UP to DN at one code and after each band switch. Other orders (pump code in Gray order, DN before UP, all UP then all DN, one sweep a code), itl1 40, itl2 150 and rshunt gave no fewer fallbacks or cost more, and dropping the trim codes that a band cannot hold saved 3% while moving the pump line by 0.2%. At ff, itl2 200 took 102 s against 65 s with as many fallbacks, and source stepping in place of gmin stepping (gminsteps 0, srcsteps 3) failed at a point and fell back to a transient operating point. gminsteps 10 made the osc bench's operating points at ff and -40 C twice as fast with the same solutions (about 0.7 s saved a point, 1 to 2% of a CI run) and the other corners' slightly slower, and sent the statics sweep at ff into the same transient fallback, so it is not used. The sweep stays as it is.

**Statics sweep overflowed at its first point.** With the pump's largest DAC leg at half size (the pump_dac_leg fault), the block fit's statics sweep at ss stopped on "out of range for ^" in the res_xhigh_po between BAND0 and the change detector's delay net dl0. The decks set noopiter, but ngspice starts a DC sweep with a plain Newton pass at its first point whatever that option says, and turns to gmin stepping only when the pass fails. From the junction guesses the nets behind the long res_xhigh_po lines (dl0 to dl2, dle, and the filtered lines nf and pf) have almost no conductance, so that pass sent them far enough to overflow the model's voltage coefficient. A sweep that first raised every source from zero in six steps overflowed at ss even without the fault (on nf's line), so it was dropped. The sweep now sets a nodeset on those nets, the delay nets at their inputs' levels and the filtered lines at their means in the tuning run, which ngspice holds only through the first iterations of a point that starts from the junction guesses and then releases, so the converged currents do not depend on it. At ss under the fault the sweep then runs through with the same 17 fallbacks to gmin stepping and the same currents as the run that overflowed.

**Short run through 1 mOhm.** With the loop bench's short run and its lines probe fed through 1 mOhm as the whole loop is, the model's agreement with the short run read 30.5, 5.2 and 38.6% at tt, ss and ff, against 13.0, 26.8 and 22.5% through 1 Ohm (CI run of 7f98f7e), with the lock error, spur and power as before. The short run's drift in lock moved to 11.2, -1.3 and 24.7 ps a cycle, and the agreement follows that drift: the model takes it as a frequency error, but the transistor core does not hold it through the step. The change is not installed, and model_agreement stays open with the 1 Ohm figures.

**Statics sweep fallbacks traced to leakage-held nets.** The gmin fallbacks in the block fit's statics sweep do not come from the ring's DC point. Holding the ring node RN1 with a source gave 40 fallbacks against 38 at tt and a slower sweep, and a schematic VCO without its ring still gave 33. The pump alone, fed an ideal band current for each band, gives 11 fallbacks in about 9 s, and 34 with the VCO attached even when XIB's gate is buffered, so the pump's Newton steps fail on what the VCO feeds back through XIB. Several nets are set only by leakage (the fast VREF divider while FAST is low, the decoder's PMOS tree and the pump's buf_dp), and a gmin-stepped solution leaves them about 0.1 mV off, so the next one or two points fail again. Tying them fixed a sweep of unchanged sources but not the real sweep (38 fallbacks). A 1 kOhm bypass of each filtered line halved the sweep's CPU at tt (24.2 to 12.3 s, every figure within 1.4e-5), but at ss and 125 C it moved the band and pump currents by -0.27% and bw_min by -0.25%, because each 10 MOhm line carries about 20 pA of junction leakage. One sweep a band gave the same figures and 29 fallbacks at tt (17.5 against 24.2 s), but cost more at ss (16.6 against 10.4 s) and ff (60.8 against 53.7 s), because every `dc` command repeats the model set-up and each band starts with a plain Newton pass. A nested sweep padded to 16 states a band took 108 s at ff. Holding the ring in the detector run raised its CPU from 4.0 to 4.8 s. None is used. Runs: the model bench on af97861 under shared load, and the sweep and detector decks from its run folders run alone.

**Kicked points read past their last edge.** A kicked osc point ran to its sized end, 7.3 to 10.4 periods, and was read over every rising edge it held, while the reading needs four periods from the third rise. Each point now pauses on CKV crossings and stops at its seventh rise. The pauses add no time step, so the record is the same as before up to that edge. The runs took 9 to 11% fewer time points in osc and 16 to 20% fewer in osc_temp, frequencies moved by at most 0.037% and band ratios by at most 0.041% (osc and osc_temp at tt and ss, two mismatch samples at tt), and the osc bench's CPU fell 6 to 8% (122.9 to 114.4 s at tt, 113.3 to 106.4 s at ss, old and new run side by side, commit 7dd8fe3). Note that ngspice starts a transient again from zero when it is resumed after its end or after a pause at its operating point, so the first stop waits for a time step, a run that has reached its end is never resumed, and the fixture fails if a run starts again.

**Start-up bench cost.** At tt, ss and ff every case settles within the first 0.35 us record, so no case is run again and continuing a late case would save nothing in CI. The cost is in the slow ramp's 0.35 us after EN rises, where trtol 7 sets steps of 25 to 37 ps and rejects about 30% of them. Raising trtol at EN's rise with a pause and resume changed nothing (7,937 and 12,349 points as before), because a resumed run keeps the trtol that it started with.

**Coarser step in the loop bench's settling run.** The settling run's largest step was raised from 100 ps to cut its steps by a third or more (tt: 28,364 steps at 100 ps, 17,315 at 200 ps and 15,207 at 250 ps). Replays of the bench's own settling decks gave lock errors of 10.66, 10.96, 10.19 and 10.72 ps at tt for 100, 150, 200 and 250 ps, 9.37, 9.47, 9.37 and 9.62 ps at ff, and 13.18, 13.77 and 17.73 ps at ss for 100, 200 and 250 ps. At 250 ps the ss record was still at -17.9 ps twenty cycles before its end, so the coarse step moves the slow tail itself. KLU alone moved the tt figure to 11.09 ps. The settling run keeps its 100 ps step and the default solver. A replay of the ff short run in one piece, with only its breakpoints different, moved edge errors by up to 6.6 ps and the spur by 0.49 dB, so the short run's steps and start are left as they are.

**Plain Newton on the frozen ring.** With a plain Newton pass before source stepping, each frozen-ring operating point of the noise bench took 31 iterations instead of 107 at tt and gave the same noise. At ff every one failed and fell back to ngspice's transient operating point, which raised the 120 analyses from 21 to 87 s of CPU. The frozen ring keeps noopiter with three source steps, which also beat one, two and four steps at tt and ff.

**Noise plots in ascii.** Writing and reading the frozen ring's 120 noise plots, each of 3677 vectors, as ascii cost about 1.5 s of ngspice and 1.7 s of Python at tt. The plots are written as binary raw files, which give the same values to 6e-16, and the noise bench's figures are unchanged at tt, ss and ff (commit 2b1891c). The cut is about 3 s a corner, within the load's own scatter.

**Divider bench's NDIV flops.** The divider bench's count run took NDIV from five kit dfrtn_1 flops clocked by CKREF, each with its own data driver, plus a reset driver. Together they held about 30% of the transistors of a deck whose time goes mostly into loading devices, while only each flop's output stage, an inv_1, reaches the divider. Each bit is now a bench source into that inv_1 and changes at the launch, and the NDIV edges stay within 10 ps of the flop's (138 and 106 ps against 145 and 115 ps at tt). The count run's equations fell from 3052 to 2248, and the bench's CPU from 186 to 142 s at tt, 271 to 200 s at ff and 187 to 132 s at ff_hot (commit e42e0bb, each run alone). Every figure is unchanged except n_periods_checked (two fewer at tt, ff and ff_hot, because the change now lands about 15 ps after the launch rather than 245 ps) and settled_n12 at ff_hot (18 against 19). A launch margin cut from 1 to 0.2 ns gave 3 to 4% fewer time points but moved n_periods_checked to 155, so the margin stays at 1 ns. ff costs the most because a time point takes 9.2 Newton iterations there against 6.2 at tt. Cutting ladclk_buf to its input stage moved CKFB edges by up to 31 ps, and reltol 2e-3, vntol 1e-4 and abstol 1e-10 saved 1 to 5% of the iterations, so none is used.

**Short run's step smaller than its own drift.** The loop bench first stepped the short transistor run by 400 ps, sized against the 25 ps that a residual frequency error of 0.1% moves in ten cycles. Started in lock from the running lines and a secant preset, the run still drifts by 10.2 ps a cycle at tt, 2.2 at ss and 30.8 at ff, so over the 11 cycles after the step the drift was as large as the step at ff, and the agreement with the model, which takes the drift as a frequency error, followed it (25.86, 9.82 and 23.57% at tt, ss and ff, CI run of a3b8306). Earlier attempts on this row were the fit's shape point and lag terms (Model agreement at ff blamed on the tuning window), the fits from the running lines (Filtered lines kicked at the ring's start), and the short run through 1 mOhm (Short run through 1 mOhm). The short run now takes the plan's 2.5 ns step, as the whole loop does, and gives 6.88, 4.81 and 6.73% at tt, ss and ff (the loop bench on commit a3b8306 with the step changed alone), while lock_error_ps, power_mw and the count and correction checks are unchanged and the spur moves by at most 1.2 dB (-63.1, -55.0 and -60.0 dBc). The same model agrees with the whole transistor loop from a 2.5 ns step within 6.4% at tt (`make lock` on af97861).

## Open rows

These rows and the CI time are still unmet and stand in `signoff/pending` with their best figures. Each has the analysis below and at least three recorded attempts, named by their entries above or in `doc/attempts/README.md`.

### Whole loop against the simulator's tolerance (whole-loop-tolerance)

The whole loop's lock error at tt moves with reltol, because PF's numerical drift in the closed loop sets CKFB's steady offset. The attempts were the 1 mOhm supply feed and the step placed on CKFB's second rise (Filtered lines drift in transients at the default reltol, Whole loop depends on the simulator's tolerance), then Gear's method, chgtol 1e-16 and largest steps of 10 and 5 ps on the closed-loop deck (same entry). The pair stands at 87.5 and 60.1 ps (`make loop-tolerance` on 2e0d4f9, 85.9 and 60.5 ps on d0dfb1a). Only reltol 1e-6 holds PF within 0.03 mV/us, at eight times the CPU of 1e-3. On commit 0dd4fdd, with C1 42 pF and C2 1.76 pF, the run at 1e-3 gave 43.1 ps and the run at 1e-4 stopped before its transistor run, because its running lines' two probes, 0.7 mV apart, read the ring's gain as 223 MHz/V against the fit's 474 MHz/V, so the pair was not read on that filter.

### Band hold over temperature (band_hold_hot, band_hold_cold)

At ss the code chosen at -40 C keeps 3.70% of margin at 125 C and the code chosen at 125 C misses 640 MHz at -40 C by 0.27% (CI runs of 2e0d4f9 and 38babd1). The ring's drift at fixed current moves with the supply (Drift follows the supply), so one temperature slope of the band current cannot hold every process and supply corner. The three reworked cells of `doc/attempts/README.md` were the attempts, and the third is installed. In the behavioural loop at ss the drift of band 7 (+21.9% from -40 to 125 C) still leaves lock held through the ramp (`doc/crossings.md`), but without the row's 5% margin. The remedy is a regulated ring supply.

### Held bandwidth at ff (bandwidth_high_held)

N = 15 in band 1, chosen at 125 C at ff and 1.89 V and held at -40 C, gives 4.49 MHz against 4 MHz (model_held by hand on the extraction, see Loop gain over held bands at the supply crossings). The same entry serves band 1 at ss and 125 C, which the locked bandwidth_low row judges on the fit's curve at 241 MHz/V, against the ring's 818 MHz/V at the ff case. The attempts are those of that entry (the trim alone, C2 halved, C1 and C2 at 0.7 and 0.5); the installed filter, C1 42 pF and C2 1.76 pF, gives 4.45 MHz on the same grid. R 8.4 kOhm and C1 44 pF with the trim sized on the loads at each lock gave 4.27 MHz (CI run of 900bead) but lost the jitter row at ss (see Held margin with the loads on VCTRL). One code cannot span a gain ratio of 5.6 with the filter's span of about 3 of crossover; the remedy is a ring whose relative gain is flatter over its window, or a tuning-curve model whose slope follows the ring near the window ends (`model-kvco-slope` in `signoff/pending`).

### CI time (ci-cpu-time)

CI must stay within 150 CPU-minutes where the yardstick takes 314 s. The CI run of 2e0d4f9 took 87.0 CPU-minutes against a yardstick of 134 s, 1.36 times its budget of 64 CPU-minutes, down from 102.5 CPU-minutes and 1.7 times in the CI run of 92bb215. The CI run of 38babd1, which adds the model_held bench (882 CPU-s), took 153.8 CPU-minutes against a yardstick of 155 s, 2.08 times its budget of 74 CPU-minutes, and the benches it shares with the run of 2e0d4f9 took 1.2 to 1.9 times their CPU there, more than the yardstick moved. The CI run of 66e45cf an hour later took 183.3 CPU-minutes against a yardstick of 227 s, 1.69 times its budget of 108 CPU-minutes, with model_held at 1153 CPU-s. The CI run of 0dd4fdd, whose model_held takes every band that the search can take at 1.71 and 1.89 V and three temperatures (18 runs), took 152.4 CPU-minutes against a yardstick of 127 s, 2.51 times its budget of 61 CPU-minutes, with model_held at 4334 CPU-s, 47% of the run, and 370 s at ff, 1.89 V and -40 C, over the 364 s a corner that the same scaling allows. The CI run of ae1222b, whose model_held also reads the pump and the admittance at VCTRL at each lock, took 264.2 CPU-minutes against a yardstick of 182 s, 3.03 times its budget of 87 CPU-minutes, with model_held at 8072 CPU-s, 51% of the run, and 692 s at ff, 1.89 V and -40 C, over the 523 s a corner that the same scaling allows. Every bench runs at the corners of its rows, and benches share no results, so the block fit is made 24 times a run (model, loop, noise and bringup at three corners, model_held twice at each, and the two circuit faults' reruns of the model bench), about a third of the whole. The attempts that were kept are the osc benches read over four periods in one ngspice process, the divider clocked from a kit-buffered source with its NDIV drivers cut to the flop's output stage, the loop bench's two-run substitute with KLU in its short run, the noise bench's source-stepped frozen ring, and the kicked points stopped at their last edge. The attempts tried and rejected, each with its figures above, are bypass, six steps a CKV period in the divider, start-up cases ended early, every statics option and order of the fit's sweep, the ring held in the statics and detector decks, a coarser settling step, and plain Newton on the frozen ring. A tuning point of the fit costs about 0.5 s of operating point and 2.0 s of transient, 93% of it device evaluation (model bench at tt on af97861).
