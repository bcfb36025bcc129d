Design review
=============

Before design work the plan was checked against the requirements by working concrete cases through it by hand and by arithmetic, without circuit simulation. Each finding below is such a case, worked until it failed, with the change made to the plan or the design, and the test or run that covers it. Findings R1 to R9 and m1 to m5 were fixed in the plan before design work began. Findings S1 to S4 come from a second check of the plan and were held against the design as it stands. Findings V1 to V4 come from reading the netlists of the first closed loop and rerunning its block benches, W1 to W5 from a check of the revised plan against the work that followed it, and X1 to X10 and Y1 to Y5 from runs of the drawn VCO in the loop and a check of the third revision of the plan. Z1 comes from running the README's first command on a clean clone, Z2 from the loop bench's figures in CI, and Z3 from the loop of a band held over temperature.

"Covered by" names a run that exists now only where it is in CI or in the Makefile today. Where the part is not built yet, the row says which part brings the test, and the item stands in ``signoff/pending``. The benches named are those of ``signoff/ladclk.toml``.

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
     - The ``osc_temp`` bench at tt, ss and ff (``band_hold_hot``, ``band_hold_cold``). ``make drift-ramp`` locks the behavioural loop at -40 C at tt and N = 16 and ramps the ring's fitted curves to their 125 C fit and back at 4.1 C/us, with its result in ``doc/crossings.md``.
   * - R2
     - The tuning-range bounds had no margin: code 0 bottom at 400 MHz times 1.20 of spread is exactly 480 MHz, and code 7 top fell to 659 MHz at ss.
     - serious
     - At tt the code 0 bottom is at most 360 MHz and the code 7 top at least 1000 MHz, which covers 22% process and passive spread, 5% drift and 2% mismatch.
     - The ``osc`` bench at three temperatures of tt, ss and ff and on eight mismatch samples (``tuning_low``, ``tuning_high``, ``band_overlap`` and their mismatch rows). The ff, 1.71 V, 125 C crossing is not yet run (``crossings``).
   * - R3
     - At ff with N = 12 code 0 counts 36.8 and no code brackets 32, so a search that needs a bracket ends in CALFAIL although code 0 reaches 469 MHz.
     - serious
     - The search takes the code whose count at VPARK is nearest 32, ties to the higher code. The CALFAIL bounds were widened again by S2.
     - The ``model`` bench locks the behavioural loop with ladclk_ctrl at every N from 12 to 18 at tt, ss and ff (``lock_time``), and the ``logic`` bench locks at counts 26 and 41 and ends in CALFAIL at 25 and 42, with VCTRL parked.
   * - R4
     - In lock CKFB coincides with CKREF, so an NDIV launched on CKREF changes 0.3 to 1.5 ns after the divider's end of count. A change from 15 to 16 flips all five bits and a load in the middle can divide by 3.
     - serious
     - NDIV is launched on CKREF's falling edge, the divider copies the ratio mid-count and loads it at the end, every 5-bit code divides by 12 to 18, and the CKFB-domain detectors are cleared on entry to SEARCH.
     - ``ladclk_div`` samples the ratio twice early in the count, loads it in state 4 only when the two samples agree, and clamps every code to 12 to 18. The ``divider`` bench steps NDIV 15 to 16 and 12 to 18 through the kit flop's output stage (inv_1), driven at each launch, at 16 offsets across a count at all five corners, and the ``logic`` bench checks that NDIV moves only on CKREF's falling edge.
   * - R5
     - A CKFB-domain detector that samples CKREF's level reads the same in lock and with the reference stopped high. A toggle sample inside the flop's aperture resolves at random and fires a false REFLOST about every 6 us.
     - serious
     - CKREF is seen in the CKFB domain only as a 3-bit Gray count of its edges through two flops, and the reference is lost after 8 CKFB cycles without a change.
     - The ``logic`` bench stops CKREF high and low for 5 us while locked, and holds lock for 200 us with CKFB -100 to +100 ps from CKREF through synchronisers that resolve at random inside their aperture.
   * - R6
     - A die with slow transistors and low-resistance poly runs the ring about 1.3 times faster than the ss corner while its divider is the slowest, and no CI corner drove that divider.
     - serious
     - A fourth corner, ss_rlow (ss, 1.71 V, 125 C, res and cap low), for the divider row, and the CKFB domain timed from the fastest ring at any corner.
     - ``divider_fastest`` at ss_rlow as well as tt, ss and ff, with the ring itself at code 7 and VCTRL at VDD driving the divider.
   * - R7
     - A net charge error Q per cycle is cancelled in lock by a one-sided pulse of Q/Icp, so 5 fC at 50 uA is 100 ps of edge error, the whole lock limit.
     - serious
     - At most 2 fC over the window at every corner, from a replica-matched pump with a transistor unity-gain amplifier, Icp 50 uA with R 8 kOhm, and the 100 ps split into 55 ps offset, 25 ps skew and 20 ps ripple and settling.
     - ``make cp`` (charge per cycle and offset at the window ends and VREF, at tt, ss and ff), and the loop's lock rows in CI.
   * - R8
     - With starving devices 0.3 um long the kit's flicker alone gives about -91 dBc/Hz at 1 MHz and 13 ps of jitter at the lowest crossover.
     - serious
     - Starving devices at least 1 um long, every device shared by all stages at least 200 um2 of gate, and the ring budgeted at -97 dBc/Hz with flicker.
     - The starving devices are 1 um long in ``spice/ladclk_vco.spice``. The ``noise`` bench lists each source from ISF and .noise, flicker included, weighted by the fitted loop at tt, ss and ff (``jitter``), and ``tests/test_noise.py`` checks its integrator against a 1/f^2 source through a known high-pass.
   * - R9
     - The plan's own CI estimate was 35 minutes, and a 2.5 us transistor loop costs 11 to 18 minutes a corner.
     - serious
     - A 2.0 us transistor run (1.5 us settling and 20 reference cycles measured), the two-run substitute above 15 minutes a corner, and the slow start-up ramp as a make target.
     - The threshold of the two-run substitute is 30 minutes a corner (see the correction below). Every bench prints ``cpu_s``, and the README records the whole run's time.
   * - m1
     - The closed-loop bandwidth was stated as 2.0 MHz, but the plan's G(s) gives 2.46 MHz with 1.8 dB of peaking, because the crossover formula dropped C1/(C1+C2).
     - minor
     - The loop was resized to fc 1.2 MHz, bandwidth 2.0 MHz and R 8 kOhm; C1 and C2 are now 42 pF and 1.76 pF (Z4).
     - The ``model`` bench evaluates the closed-loop bandwidth from H(s) at every N and band after trim (``bandwidth_low``, ``bandwidth_high``).
   * - m2
     - VPARK cannot settle C1 in 8 reference cycles, because C1 follows through R with 336 ns.
     - minor
     - VPARK holds VCTRL within 20 mV at the first count, which is what the search needs, and C1 has settled before CLOSE.
     - The fitted park source (0.6 to 0.9 kOhm) is part of the ``model`` bench's behavioural loop. The ``bringup`` bench's repeat_search step compares a first and a repeated search (the same band and a count within one) at tt, ss and ff.
   * - m3
     - At 1.71 V the tuning window is 0.40 to 1.20 V, so the pump must comply down to 0.40 V.
     - minor
     - The window is stated as VREF +- 0.40 V.
     - ``make cp`` at the window ends, and the ``osc`` bench at VREF -+ 0.40 V, which is 0.40 to 1.20 V at 1.71 V.
   * - m4
     - Three binary-weighted ladder sections make R linear in the code, so the step runs from 1.085 to 1.173.
     - minor
     - Eight taps, one switched to ground per code through a decoder.
     - ``spice/ladclk_vco.spice``, and each step printed by the ``osc`` bench.
   * - m5
     - A crossover bound of +-25% cannot be held by a trim table made at tt, because kappa moves by up to 1.2 across the lock point and the trim steps by +-8%.
     - minor
     - The bound is the range in which the phase margin stays at least 54 degrees (0.75 to 1.8 MHz), with a 5-bit trim in steps of at most 10%.
     - The ``model`` bench over every N and every band that holds N x 40 MHz at tt, ss and ff, with the trim table of ``python/ladclk/trim.py`` (``bandwidth_low``, ``bandwidth_high``, ``phase_margin``).
   * - S1
     - The lock detector sees CKREF only as an edge count. With the ring stuck at 633.6 MHz and N = 16, 32 CKFB cycles hold 32.3 reference edges, read as 32 or 33, so LOCK stays set while the loop slips a cycle every 2.5 us. A ring 2% off at CLOSE can raise LOCK before the edge error is small, and the lock-time row passes on a false flag.
     - serious
     - The lock detector adds a phase window: for 32 consecutive CKFB cycles, CKREF delayed by about 2 ns samples low on CKFB, and CKREF samples high on CKFB delayed by about 2 ns. The Gray count stays for reference loss only.
     - The ``logic`` bench runs rings 1% and 2% slow and fast, which must never show LOCK, also with the phase window's delay at its ss and ff values. The fault ``tests/faults/logic_phase_window_or.patch`` must be caught by it.
   * - S2
     - At the slow limit code 7's top is 726 MHz and VPARK gives 605 MHz, a count of 26.9 at N = 18, below the old bound of 28. At the fast limit code 0 counts 39.2 at N = 12, above 38. Both dies cover the range and would refuse to start.
     - serious
     - The search ends in CALFAIL only above 41 or below 26 counts. Otherwise the loop is closed, and WAIT_LOCK falls to CALFAIL after a time-out.
     - The ``logic`` bench locks at counts 26 and 41 and ends in CALFAIL at 25 and 42 and after the WAIT_LOCK time-out. Counts 27 and 40 are not run.
   * - S3
     - Shared bias current noise modulates the ring directly. At 47 uA one mirror pair with 0.4 V of overdrive gives 2.3 pA/rtHz, 31 Hz/rtHz at 640 MHz and 11 ps at a 0.75 MHz crossover, and a 15 kOhm ladder adds 5 ps, against 4 ps budgeted.
     - serious
     - The ladder, the bias transistor, the band mirrors and the steering stage run at eight times the band current, and the stage and pump mirror ratios are scaled down to match.
     - The ``noise`` bench at tt, ss and ff gives the bias and shared mirrors their own share (``rj_bias_ps``).
   * - S4
     - After CTRL.EN is cleared in LOCKED the ring and CKFB stop, so the CKFB-domain lock detector has no clock to drop LOCK. The next enable reads the old LOCK during BIAS, and the serializer is released before the band search.
     - serious
     - The lock detector is reset asynchronously while EN is low or PARK is asserted, with its release synchronised to CKFB. The bring-up test gains a disable and re-enable step.
     - The ``logic`` bench's disable and re-enable case, in which LOCK must read 0 from the disable until the new lock. The ``bringup`` bench's disable_enable step at tt, ss and ff, which reads LOCK at 0 on the pin from the disable until the new lock.
   * - V1
     - The ring's feed gave 139 Hz/rtHz at 1 MHz and 837 Hz/rtHz at 10 kHz at tt, mostly the flicker of two 4.2 um2 ring references, worth about 43 ps at tt and 49 ps at ss against the 15 ps row.
     - serious
     - The bias and shared mirrors are held to about 4 ps at the lowest trimmed crossover (14 Hz/rtHz at 1 MHz and 56 Hz/rtHz at 10 kHz at 1.1 MHz).
     - The ``noise`` bench's bias share (``rj_bias_ps``) at tt, ss and ff, and ``bench/ladclk_vco_noise.sp`` with its per-device breakdown.
   * - V2
     - Code 4 at VREF drifted 4.9% at tt, 10.6% at ss and 16.8% at ff from -40 to 125 C, and the band-hold rows need at most 8% with the built reach and step.
     - serious
     - The drift is found and fixed at its cause. The 5% bound stands.
     - ``bench/ladclk_vco_drift.sp`` at codes 0, 4 and 7, and the ``osc_temp`` bench at tt, ss and ff.
   * - V3
     - The 42 kOhm VREF divider against the steering pair's gate left the ring's frequency moving 60 ns after a VCTRL step, a pole near the loop's bandwidth.
     - serious
     - VREF is held low in impedance, so that the frequency is within 1% of its final value 20 ns after a 50 mV step and VREF settles within the 0.5 us of the bias step.
     - ``bench/ladclk_vco_step.sp`` at tt, ss and ff, and the ``loop`` bench's agreement between model and transistors (``model_agreement``).
   * - V4
     - The ring references of 4.2 and 8.6 um2 were shared by every stage and were V1's main source.
     - serious
     - Every device shared by all stages has at least 200 um2 of gate.
     - ``spice/ladclk_vco.spice`` and the ``noise`` bench.
   * - W1
     - At 22 to 37 s a point on the whole core, the oscillator and model benches alone would take 370 to 450 core-minutes.
     - serious
     - The oscillator is measured alone with its next stages' inputs as loads, with three points a band for fits, and every bench prints its CPU time.
     - ``cpu_s`` of every bench, and the CI time recorded in the README.
   * - W2
     - 20 Hz/rtHz at 1 MHz and 80 Hz/rtHz at 10 kHz integrate to 8.4 to 9.6 ps at a crossover of 0.75 to 0.8 MHz, twice the bias budget.
     - serious
     - The bias target is stated in ps at the lowest trimmed crossover.
     - The ``noise`` bench weights each source by the fitted loop at its corner.
   * - W3
     - A drawn VCO simulated as its bare schematic after its wire loads are removed would read fast in every bench.
     - serious
     - The run's notes must no longer list ladclk_vco as simulated from SPICE, and the benches fail without an extracted VCO.
     - Every bench of both configurations that holds the VCO refuses a netlist whose ladclk_vco holds named devices, ``cw_`` loads or fewer than 20 capacitors (``python/ladclk/netlist.py``, ``tests/test_netlist.py``, ``tests/test_blocks.py``, ``tests/test_osc.py``), and ladclk_vco has its layout in ``signoff/ladclk.toml``, so the run's notes list only the other blocks as simulated from SPICE.
   * - W4
     - A fault patching ``spice/ladclk_vco.spice`` is no longer simulated once the layout lands.
     - serious
     - Both circuit faults are on blocks that stay schematic.
     - The two circuit faults of ``signoff/ladclk.toml`` patch the pump and the loop filter.
   * - W5
     - A fixed 1.5 us of settling leaves 44 ps of a 2.5 ns step at a crossover of 0.92 MHz and 71 ps at 0.75 MHz, which with offset and skew exceeds the 100 ps lock row.
     - serious
     - The transistor loop settles until the model's residual at that corner is under 10 ps, and prints that residual.
     - The ``loop`` bench (``settle_us``, ``residual_ps``).
   * - X1
     - The 10 MOhm filtered lines NF and PF drift in the transistor loop. The operating point sets them with the ring stopped, the ring's start kicks PF about 2 mV above its diode's running value (1.9 mV at tt), and the line then creeps back through its filter for about 70 us, while at ngspice's default tolerance the tails' switching currents add a numerical drift. The lock error at tt rose from 32 to 109 ps.
     - serious
     - Every run that holds the extracted ring and must start as the chip does starts the lines at the values the change detector's window gives them with the ring running, found by two short runs of the ring at its band (``python/ladclk/lines.py``). The ring then runs 0.51% faster at tt, 0.28% at ss and 1.03% at ff (band 4 at VPARK) than from its operating point.
     - ``tests/test_lines.py``; the block fits of the ``model``, ``noise`` and ``loop`` benches, the short transistor run of the ``loop`` bench, and the whole loop of ``make lock``, ``make loop-corners`` and ``make loop-tolerance``, whose tolerance pair is recorded in ``doc/failures.md``.
   * - X2
     - The trim table, fitted at tt alone, extrapolated the bands that the search takes at ss and ff. The model bench gave 1.00 MHz of bandwidth at ss and up to 3.94 MHz at ff, nearly the whole 4:1 window, and the pump fault's row had no margin left to move.
     - serious
     - ``make trim`` fits the blocks at tt, ss and ff and centres each entry's crossover, on a log scale, over the corners at which its band holds N x 40 MHz. The aim of 1.2 to 3.4 MHz and 54 degrees is not reached, because the ring's relative gain at the lock point moves by 2.46 between ss and ff, so a steering stage with a flatter kappa remains the fix.
     - ``tests/test_trim.py``; the ``model`` bench at tt, ss and ff (``bandwidth_low``, ``bandwidth_high``, ``phase_margin``); the fault ``tests/faults/cp_dac_leg.patch``, caught at tt and ss.
   * - X3
     - The pump's UP current rose through a long pulse (61 to 102 uA over 4.5 ns at ff), because the replica amplifier compared its node with VCTRL, which runs ahead during a pulse, and pulled the source's gate with it. A phase step's charge was then larger than the model's.
     - serious
     - The replica amplifier sees VCTRL through a 0.3 us low-pass (300 kOhm and 1 pF), and the idle node's capacitor is 2 pF, so the sink's drain charge no longer reaches VCTRL at the reset. Through a 5 ns pulse the source and sink stay within 1.8% of their static value at tt, ss and ff, at the window's ends and VREF, and at the lowest and highest Icp of the trim table.
     - ``make cp`` (``bench/ladclk_cp_pulse.sp``, figures by ``python/ladclk/pump.py``, ``tests/test_pump.py``).
   * - X4
     - The bench package held an import circle. The loop bench was also the home of the ngspice runner, the bit helpers, the set-up and the error that the fits and fixtures imported, while it imported them back, and the model bench skipped its lock figure when the behavioural model did not import.
     - minor
     - The shared ground is in modules of its own (``spicerun``, ``blocks``), the package reads in floors, and every import is a plain one, so a missing part is an error.
     - ``tests/test_imports.py`` reads the package's imports with ``ast`` and fails on a circle, with planted circles as known answers.
   * - X5
     - The README's generated table described the first-cut VCO's schematic, with the drawn cell's figures in a second, hand-kept table, and the tuning and lock plots were the first cut's.
     - minor
     - One generated table from one complete CI run of the landed code, and the plots drawn again on the extraction with their view in the title.
     - ``make datasheet`` from the CI run named above the table, ``make tune`` and ``make lock``.
   * - X8
     - The noise bench stopped at ff because the fitted VCTRL put its own ring 2.3% off 640 MHz, so the jitter row had no ff figure.
     - serious
     - The noise bench starts from the running lines and sets VCTRL on its own ring for 640 MHz, and the fit's error is printed as a check of the fit.
     - The ``noise`` bench at tt, ss and ff (``jitter``).
   * - X9
     - ``make lock`` on a clean clone stopped at once, because it ran the loop on the drawn VCO without drawing it.
     - minor
     - Every make target that runs a bench holding the VCO depends on the layout.
     - ``tests/test_setup.py::test_lock_draws_the_layout_before_the_loop`` (``make -n lock`` on a fresh clone lists the layout before the loop).
   * - X10
     - A CI run on the drawn VCO took about 520 CPU-minutes on a machine of this kind, and the loop bench had not finished in 45 minutes at any corner.
     - serious
     - The lock rows take the specification's two-run substitute, the whole transistor loop is a make target, the extracted-VCO benches are made cheaper, and CI must stay within 150 CPU-minutes where the yardstick (the osc bench of d36e39d at tt and 27 C) takes 314 s, scaled by the yardstick elsewhere, with no bench over 15 minutes a corner there.
     - ``.ci/run`` prints the run's wall and CPU time with the yardstick's figure (``.ci/yardstick``), and every bench prints ``cpu_s``. The README records the run: the CI run of 38babd1 took 153.8 CPU-minutes against a budget of 74 where the yardstick takes 155 s, with no bench over the 444 s a corner that this scaling allows, so the item stands open in ``signoff/pending`` (``ci-cpu-time``).
   * - Y1
     - Running the change detector's window inside the closed loop moves the ring about 0.7% under the loop, which leaves 130 to 200 ps after 1 us, while the model starts from one VCTRL offset.
     - serious
     - One short run of the ring gives the lines' running values, and the block fits and the transistor runs start from them, so that model and transistors see the same ring.
     - As X1.
   * - Y2
     - The pump was checked at ICP 16 and 47 uA only, while the trimmed loop runs it from about 20 uA at ss to 56 uA at ff, where the plan's 2 fC of charge error would be 100 ps of offset at the lowest current.
     - serious
     - ``make cp`` runs at the lowest and the highest pump current that the generated trim table gives at each corner (``ICP_RANGE_UA`` in ``python/ladclk/trim_table.py``). The static offset at the lowest current stays inside the 55 ps that the lock row leaves, so the loop is not rescaled.
     - ``make cp`` at tt, ss and ff, recorded in the README.
   * - Z1
     - ``make lock`` on a clean clone with an empty HOME stopped after its first two short runs, because their first CKFB rises, one with the reference held and one with the reference on that rise, came 1.0 ps apart against a hold of 1 ps. The hold judged the simulator's arithmetic and step control, not the deck.
     - minor
     - The hold is 1% of the 2.5 ns phase step (25 ps). A miss of that size changes the step by 1%, the lock error by under 0.1 ps and the agreement by under 1 point. A reference that misses the rise by more still stops the run with the same message.
     - ``tests/test_wholeloop.py`` (rises inside the hold pass, rises outside it stop the run), and ``make lock`` on a clean clone, recorded in the README.
   * - Z2
     - The short transistor run drifts in lock by 10 ps a cycle at tt and 31 ps at ff after its start, so over the 11 cycles after a 400 ps step the drift was as large as the step, and model_agreement read 25.9% at tt and 23.6% at ff although the model agrees with the whole loop within 6.4%.
     - serious
     - The short run takes the plan's 2.5 ns step, against which 11 cycles of drift are at most 14%.
     - The ``loop`` bench at tt, ss and ff (``model_agreement``).
   * - Z3
     - At ss, N = 18 in band 6, chosen at 125 C and held at -40 C, gets 0.75 MHz of bandwidth.
     - serious
     - The pump trim is sized over held bands.
     - The ``model_held`` bench at tt, ss and ff.
   * - Z4
     - Held bands: 46.7 deg at ss, 1.89 V, 125 C; 4.68 MHz at ff, 1.89 V, -40 C.
     - minor
     - C1 42 pF, C2 1.76 pF, trim over both supplies on the ring's gain.
     - ``model_held`` at tt, ss and ff.
   * - Z5
     - Held band at tt, 1.71 V, -40 C: 49.1 deg with the ring's gate and the pump on VCTRL.
     - minor
     - None kept. R and C1 at 1.05 times held it but cost jitter at ss (pending).
     - ``model_held`` at tt, ss and ff.
