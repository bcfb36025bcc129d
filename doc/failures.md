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

## ladclk_pfd and ladclk_cp

**Reset too long.** The first reset path (a NAND and three inverters, two of them long) gave 706 ps. The reset is now the NOR of the two edge-stage nodes with sized pull-ups, 215 ps at tt.

**Net names clash.** The inner net `park` was the port PARK, because ngspice names are case-insensitive, and an instance name was repeated. Both were renamed.

**Amplifiers collapse at the window bottom.** An lvt NMOS input pair left saturation at VCTRL = 0.45 V, and the replica and idle nodes fell to ground (-27 fC per cycle). Both amplifiers use complementary lvt pairs.

**PMOS switches break before make.** The PMOS steering switches conduct only in the bottom 0.4 V of their gate swing, so their source node rose 0.28 V and dumped 2 to 3 fC per cycle. Cross-coupled drivers made the pulses too short within the reset (+4.4 fC). The UPB driver is skewed instead (NMOS 0.6 um, PMOS 3 um), which is sensitive, at about 2 fC per 0.1 um of that NMOS.

**Supply current with EN low.** The replica amplifier's PMOS pair conducted backwards into its NMOS mirror, 34 uA with EN low. A foot switch opens that mirror while the pump is off.

**Park switch leakage at ff and 125 C.** The park switch (PMOS 40/0.15) leaked 1.75 uA into VCTRL, 44 fC per cycle. It is now 0.5 um long (0.2 nA), and the divider's top resistor was shortened to restore 0.47 VDD.

## Loop

**Detector powered up with DN set.** In the first closed transistor loop the PFD's dynamic edge stages settled in the operating point with DN asserted, so the pump discharged VCTRL for 18 ns before the first reference edge and pulled it from 0.59 to 0.45 V. The loop slipped cycles and was still 78 ps off after 2 us, recovering with the time constant of R and C1. The loop bench now presets the detector idle, as a reset would leave it, together with the filter's preset.

**Edge pairing failed during acquisition.** Pairing every reference edge with a feedback edge within half a period failed on the cycle slips of that run, and so failed the whole measurement. The lock error is taken over the last 20 reference cycles only, where a missing partner is still an error, and the plot pairs the nearest edges without that rule.

**Preset from a stepped tuning curve.** The loop bench first measured the tuning curve in one transient, with VCTRL stepped every 60 ns and the frequency read 25 to 60 ns after each step. The ring's frequency was still moving 60 ns after a step, so the curve read up to 5% fast. The preset VCTRL was 92 mV low at ss, the loop had to pull in 32 MHz, and it was still 485 ps off at the end of the run. Each point of the curve is now a transient of its own from its own operating point, which agrees within 0.1 MHz with an 800 ns run at a fixed VCTRL.

## ladclk_div and ladclk_buf

**Ratio copy too late.** The first cut copied NDIV as counter state 5 began and used it in the same prescaler cycle, so at 1.55 GHz the state-0 decision missed the new copy and NDIV steps gave mixed ratios. The copy is now taken as state 4 begins, and state 5 repeats state 4's decision, which leaves a whole prescaler cycle of slack.

**Decision logic too slow at ss.** At 1.55 GHz every ratio with a divide-by-3 cycle after a divide-by-2 cycle counted one short, because the path from the counter clock to the modulus flop took 1.08 ns against a 1.29 ns cycle. The decision stacks were widened to 0.84 um, the NAND5 NMOS to 1.26 um, and the counter's output inverters strengthened.

**Charge sharing in the prescaler flop.** At 640 MHz and tt, code 16 divided by 12, because the inner node of a PMOS stack shared charge into a floating node when B fell during evaluation. The clock transistor is now next to the output node in stages 1 and 3 of both prescaler flops.

**Buffer device on a model-bin edge.** An NMOS of w = 7 with nf = 4 sits on the 7 um bin edge and fails BSIM4's parameter check (negative u0). It is 7.2 um wide.

**Copy edge against the NDIV launch.** Copying the ratio exactly mid-count would put the copy edge where NDIV moves in lock, 12.5 ns after the load. The copy is taken 15.6 to 18.3 ns after CKFB rises instead, and NDIV must not change within about one CKV period of it.
