Design review
=============

Before design work the plan was checked against the requirements by working concrete cases through it by hand and by arithmetic, without circuit simulation. Each finding below is such a case, worked until it failed, with the change made to the plan or the design, and the test or run that covers it. Findings R1 to R9 and m1 to m5 were fixed in the plan before design work began. Findings S1 to S4 come from a second check of the plan and were held against the design as it stands.

"Covered by" names a run that exists now only where it is in CI or in the Makefile today. Where the part is not built yet, the row says which part brings the test, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a band span of 1.30, a step of 1.13 and 5% drift, the code chosen at -40 C keeps only 1.6 to 2.2% of margin at 125 C, and a searched code with one count of error leaves its band when the die heats.
     - serious
     - The band plan must meet U/(sqrt(s)(1+d)) >= 1.05. The steering share is 0.50 (span at least 1.45 at every corner), the step 1.10 (1.09 to 1.11), drift 3% as target and 5% as bound, and search ties go to the higher code.
     - The osc_temp rows at every process and supply corner, and a model make target that ramps the fitted drift from -40 C to 125 C in lock. Both come with the osc_temp bench and the model (pending).
   * - R2
     - The tuning-range bounds had no margin: code 0 bottom at 400 MHz times 1.20 of spread is exactly 480 MHz, and code 7 top fell to 659 MHz at ss.
     - serious
     - At tt the code 0 bottom is at most 360 MHz and the code 7 top at least 1000 MHz, which covers 22% process and passive spread, 5% drift and 2% mismatch.
     - The osc rows at three temperatures and on mismatch samples, and the ff, 1.71 V, 125 C crossing as a recorded make target, with the osc bench (pending). The hand bench ``bench/ladclk_vco_tune.sp`` measures the codes now.
   * - R3
     - At ff with N = 12 code 0 counts 36.8 and no code brackets 32, so a search that needs a bracket ends in CALFAIL although code 0 reaches 469 MHz.
     - serious
     - The search takes the code whose count at VPARK is nearest 32, ties to the higher code. The CALFAIL bounds were widened again by S2.
     - Model lock runs at N = 12 and 18 at every corner, and logic bench cases at the CALFAIL bounds, with the model and ladclk_ctrl (pending).
   * - R4
     - In lock CKFB coincides with CKREF, so an NDIV launched on CKREF changes 0.3 to 1.5 ns after the divider's end of count. A change from 15 to 16 flips all five bits and a load in the middle can divide by 3.
     - serious
     - NDIV is launched on CKREF's falling edge, the divider copies the ratio mid-count and loads it at the end, every 5-bit code divides by 12 to 18, and the CKFB-domain detectors are cleared on entry to SEARCH.
     - ``ladclk_div`` copies the ratio at 62 to 73% of the count, clear of an NDIV launched 12.5 ns after the load, and clamps every code to 12 to 18, shown by the hand bench ``bench/ladclk_div_count.sp``. The divider row's NDIV steps from kit flops at 16 offsets, and the logic bench check of the launch edge, are pending.
   * - R5
     - A CKFB-domain detector that samples CKREF's level reads the same in lock and with the reference stopped high. A toggle sample inside the flop's aperture resolves at random and fires a false REFLOST about every 6 us.
     - serious
     - CKREF is seen in the CKFB domain only as a 3-bit Gray count of its edges through two flops, and the reference is lost after 8 CKFB cycles without a change.
     - Logic bench cases with CKREF stopped high and low, and an offset sweep with a random-resolving synchroniser, with ladclk_ctrl (pending).
   * - R6
     - A die with slow transistors and low-resistance poly runs the ring about 1.3 times faster than the ss corner while its divider is the slowest, and no CI corner drove that divider.
     - serious
     - A fourth corner, ss_rlow (ss, 1.71 V, 125 C, res and cap low), for the divider row, and the CKFB domain timed from the fastest ring at any corner.
     - ``divider_fastest`` at ss_rlow, with the divider bench (pending). The hand bench runs at ss_rlow now.
   * - R7
     - A net charge error Q per cycle is cancelled in lock by a one-sided pulse of Q/Icp, so 5 fC at 50 uA is 100 ps of edge error, the whole lock limit.
     - serious
     - At most 2 fC over the window at every corner, from a replica-matched pump with a transistor unity-gain amplifier, Icp 50 uA with R 8 kOhm, and the 100 ps split into 55 ps offset, 25 ps skew and 20 ps ripple and settling.
     - ``make cp`` (charge per cycle and offset at the window ends and VREF, at tt, ss and ff), and the loop's lock rows in CI.
   * - R8
     - With starving devices 0.3 um long the kit's flicker alone gives about -91 dBc/Hz at 1 MHz and 13 ps of jitter at the lowest crossover.
     - serious
     - Starving devices at least 1 um long, every device shared by all stages at least 200 um2 of gate, and the ring budgeted at -97 dBc/Hz with flicker.
     - The sizes are in ``spice/ladclk_vco.spice``. The noise row at ss, tt and ff, with a known-answer test of its integrator, comes with the noise bench (pending).
   * - R9
     - The plan's own CI estimate was 35 minutes, and a 2.5 us transistor loop costs 11 to 18 minutes a corner.
     - serious
     - A 2.0 us transistor run (1.5 us settling and 20 reference cycles measured), the two-run substitute above 15 minutes a corner, and the slow start-up ramp as a make target.
     - The loop bench prints ``cpu_s`` at each corner, and the README records it.
   * - m1
     - The closed-loop bandwidth was stated as 2.0 MHz, but the plan's G(s) gives 2.46 MHz with 1.8 dB of peaking, because the crossover formula dropped C1/(C1+C2).
     - minor
     - The loop was resized to fc 1.2 MHz, bandwidth 2.0 MHz, R 8 kOhm, C1 66 pF and C2 4.1 pF.
     - ``spice/ladclk_lpf.spice`` holds these values. The bandwidth rows come with the model (pending).
   * - m2
     - VPARK cannot settle C1 in 8 reference cycles, because C1 follows through R with 455 ns.
     - minor
     - VPARK holds VCTRL within 20 mV at the first count, which is what the search needs, and C1 has settled before CLOSE.
     - The bring-up's change of N, comparing the first search count with a repeated one, with the bring-up code (pending).
   * - m3
     - At 1.71 V the tuning window is 0.40 to 1.20 V, so the pump must comply down to 0.40 V.
     - minor
     - The window is stated as VREF +- 0.40 V.
     - ``make cp`` at the window ends, and the osc bench printing the span at 1.71 and 1.89 V (pending).
   * - m4
     - Three binary-weighted ladder sections make R linear in the code, so the step runs from 1.085 to 1.173.
     - minor
     - Eight taps, one switched to ground per code through a decoder.
     - ``spice/ladclk_vco.spice``, and the steps printed by ``bench/ladclk_vco_tune.sp``.
   * - m5
     - A crossover bound of +-25% cannot be held by a trim table made at tt, because kappa moves by up to 1.2 across the lock point and the trim steps by +-8%.
     - minor
     - The bound is the range in which the phase margin stays at least 54 degrees (0.75 to 1.8 MHz), with a 5-bit trim in steps of at most 10%.
     - The model's bandwidth and phase-margin rows over N and band (pending).
   * - S1
     - The lock detector sees CKREF only as an edge count. With the ring stuck at 633.6 MHz and N = 16, 32 CKFB cycles hold 32.3 reference edges, read as 32 or 33, so LOCK stays set while the loop slips a cycle every 2.5 us. A ring 2% off at CLOSE can raise LOCK before the edge error is small, and the lock-time row passes on a false flag.
     - serious
     - The lock detector adds a phase window: for 32 consecutive CKFB cycles, CKREF delayed by about 2 ns samples low on CKFB, and CKREF samples high on CKFB delayed by about 2 ns. The Gray count stays for reference loss only.
     - Not built yet. The rule is in the description of ladclk_ctrl in ``doc/logic.md``, and a logic bench case with a 1% frequency error comes with ladclk_ctrl (pending).
   * - S2
     - At the slow limit code 7's top is 726 MHz and VPARK gives 605 MHz, a count of 26.9 at N = 18, below the old bound of 28. At the fast limit code 0 counts 39.2 at N = 12, above 38. Both dies cover the range and would refuse to start.
     - serious
     - The search ends in CALFAIL only above 41 or below 26 counts. Otherwise the loop is closed, and WAIT_LOCK falls to CALFAIL after a time-out.
     - Not built yet. The rule is in ``doc/logic.md``, and logic bench cases at counts 26, 27, 41 and 42 come with ladclk_ctrl (pending).
   * - S3
     - Shared bias current noise modulates the ring directly. At 47 uA one mirror pair with 0.4 V of overdrive gives 2.3 pA/rtHz, 31 Hz/rtHz at 640 MHz and 11 ps at a 0.75 MHz crossover, and a 15 kOhm ladder adds 5 ps, against 4 ps budgeted.
     - serious
     - The ladder, the bias transistor, the band mirrors and the steering stage run at eight times the band current, and the stage and pump mirror ratios are scaled down to match.
     - ``spice/ladclk_vco.spice`` runs its core at 7.6 times I_B, but ``bench/ladclk_vco_noise.sp`` still gives 139 Hz/rtHz at 1 MHz at tt, about 12 times the aim, so the case stays open as ``vco-bias-noise`` in ``signoff/pending``. The noise row comes with the noise bench (pending).
   * - S4
     - After CTRL.EN is cleared in LOCKED the ring and CKFB stop, so the CKFB-domain lock detector has no clock to drop LOCK. The next enable reads the old LOCK during BIAS, and the serializer is released before the band search.
     - serious
     - The lock detector is reset asynchronously while EN is low or PARK is asserted, with its release synchronised to CKFB. The bring-up test gains a disable and re-enable step.
     - Not built yet. The rule is in ``doc/logic.md``, and the bring-up step comes with the bring-up code (pending).
