# ladclk

ladclk is an integer-N charge-pump PLL on SKY130 that clocks the transmit serializer of a low-rate serial link. From a 40 MHz reference it gives 480 to 720 MHz with N from 12 to 18, and it ships at 640 MHz (N = 16). It runs from 1.8 V ±5% over -40 to 125 C and drives the serializer's 100 fF clock input.

The ring oscillator's range is split into eight bands by its bias current, which is Vgs/R with R a res_high_po ladder selected by the band code. The ladder's temperature coefficient is set against the ring's own drift, so that one code holds its band across temperature, and the pump current is mirrored from the same bias, so that the loop gain follows the band.

```
             +-----+  UP,DN  +----+         +---------------------------+  CKV  +-----+
 CKREF ----->| PFD |-------->| CP |--VCTRL--| VCO: band bias and ladder,|--+--->| BUF |---> CKOUT (100 fF)
 40 MHz   +->|     |         |    |    |    | start-up, steering, ring  |  |    +-----+
          |  +-----+         +----+   LPF   +---------------------------+  |
          |                  ^   ^                 ^ BAND0..2    | IBCP    |
          |        ICP0..4,  |   +---------------------------------+       |
          |        PARK, EN  |                                             |
          +-- CKFB ------------------------ DIV (TSPC, /12 to /18) <-------+
                                                  ^ NDIV0..4
```

## Blocks

Each block is a hand-written SPICE subcircuit in `spice/`, with the reason for every device size beside it. Until a block is drawn its schematic carries estimated wire loads (`cw*`: 10 fF on each ring node, 3 fF on other inner nets, 5 fF on each port net) and junction areas on every device.

| Cell | Function |
|---|---|
| ladclk_pfd | tri-state detector of dynamic edge stages, reset by the NOR of the two, 215 ps reset at tt |
| ladclk_cp | current-steering pump of (ICP+1)/16 times the band current, replica amplifier holding the idle branch at VCTRL, park divider to 0.47 VDD, VCTRL grounded while EN is low |
| ladclk_lpf | 8 kOhm res_high_po with C1 of 66 pF and C2 of 4.1 pF in cap_mim_m3_1 units |
| ladclk_vco | Vgs/R band bias with an eight-tap ladder and decoder, start-up, steering pair referenced to VREF, five-stage current-starved ring, restore to CKV, IBCP to the pump |
| ladclk_div | 2/3 true single-phase prescaler and a self-correcting divide-by-6 counter (N = 12 + S), every NDIV code clamped to 12 to 18, ratio copied at 62 to 73% of the count |
| ladclk_buf | NAND with EN and a tapered chain into 100 fF, held low while EN is low |
| ladclk_core | the assembly, included by decks only |

## Results

Every figure below is from the schematic with estimated wire loads. No block is drawn yet, so no figure is from an extracted layout, and the model does not exist yet.

The figures of the transistor loop come from `signoff run signoff/ladclk.toml`, bench `loop`, at the three corners of the limits file (tt: 1.8 V, 27 C; ss: 1.71 V, 125 C, resistors and capacitors high; ff: 1.89 V, -40 C, low). At each corner the bench measures the tuning curve of band 4 with the real loads on CKV, presets VCTRL from it, steps CKREF by 2.5 ns and runs 1.5 us of settling and 20 reference cycles of measurement at N = 16 and ICP = 16.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| lock_typical, lock_corners: edge error over the last 20 cycles | at most 100 ps | 32.1 ps | 46.1 ps | 11.3 ps | met |
| ref_spur (stretch -35 dBc) | at most -33 dBc | -67.1 dBc | -60.7 dBc | -68.9 dBc | met |
| power, analog blocks and buffer | at most 12 mW at tt | 3.37 mW | 2.74 mW | 4.14 mW | met |
| preset VCTRL and final VCTRL | | 0.765, 0.767 V | 0.932, 0.936 V | 0.645, 0.646 V | |
| VCO gain of band 4 at 640 MHz | | 389 MHz/V | 299 MHz/V | 588 MHz/V | |
| CPU time of the 2 us transistor run | | 842 s | 758 s | 930 s | |

The whole loop bench takes 17 to 21 minutes a corner, of which 4 to 5 minutes measure the tuning curve, so it is over the 15 minutes above which the specification's two-run substitute (a behavioural settling run and ten transistor cycles) would serve. The substitute comes with the model, and the item stands in `signoff/pending`. Every other row of the limits file is open there too, with the part that will bring it.

Figures of the blocks from their hand benches (`bench/run.sh DECK CORNER`), schematic:

| Block | Figure | tt | ss | ff |
|---|---|---|---|---|
| ladclk_pfd, ladclk_cp | net charge per cycle at VREF - 0.4 V, VREF, VREF + 0.4 V (`make cp`) | 0.22, 0.80, 1.32 fC | 0.12, 0.50, 0.47 fC | -0.13, 0.59, 1.48 fC |
| | static offset, same points | 4.4, 16.1, 26.5 ps | 2.4, 9.9, 9.3 ps | -2.6, 11.9, 29.8 ps |
| | Icp at ICP = 16, I_B = 47 uA | 49.7 uA | 50.1 uA | 49.8 uA |
| | reset delay (`ladclk_pfd_reset.sp`) | 215 ps | 277 ps | 167 ps |
| ladclk_vco | band 4 at VREF - 0.4 V, VREF, VREF + 0.4 V (`ladclk_vco_tune.sp`) | 507, 671, 801 MHz | 449, 601, 713 MHz | 570, 757, 917 MHz |
| | code 0 bottom, code 7 top | 335, 1008 MHz | 295, 875 MHz | 371, 1187 MHz |
| | band step | 1.097 to 1.101 | 1.088 to 1.103 | 1.106 to 1.109 |
| | drift of band 4 at VREF, -40 to 125 C (`ladclk_vco_drift.sp`) | 4.9% | 10.6% | 16.8% |
| ladclk_div | counts every code at 1.6 GHz (`ladclk_div_count.sp`) | yes | yes, and at ss_rlow at 1.55 GHz | yes |
| ladclk_buf | rise, fall, duty into 100 fF at 640 MHz (`ladclk_buf_drive.sp`) | 87, 72 ps, 49.2% | | |

`doc/tuning_tt.png` shows the eight bands at tt from `make tune`, each point a transient of the whole core from its own operating point. The VCO's drift at ss and ff, its bias noise (139 Hz/rtHz at 1 MHz from `ladclk_vco_noise.sp`, about 12 times the budget), the span of code 7 and its power at code 7 miss the plan's budgets; they are listed in `signoff/pending` and are the next work on the block.

The transistor blocks replaced the stand-ins one at a time, each run by `PYTHONPATH=python python3 -m ladclk.loop --standin ...` at tt (schematic, N = 16):

| Transistor blocks | Edge error | Spur | CPU time |
|---|---|---|---|
| none | 25.2 ps | -69.3 dBc | 16 s |
| ladclk_lpf | 21.4 ps | -69.2 dBc | 21 s |
| and ladclk_pfd | 18.5 ps | -74.7 dBc | 76 s |
| and ladclk_cp | 16.9 ps | -74.0 dBc | 230 s |
| and ladclk_vco | 15.1 ps | -57.0 dBc | 415 s |
| and ladclk_div | 17.6 ps | -59.9 dBc | 782 s |
| and ladclk_buf (the CI loop) | 32.1 ps | -67.1 dBc | 842 s |

The behavioural stand-ins in `model/standin/` are XSPICE and B-source models with the blocks' ports. What broke on the way is in `doc/failures.md`.

## Running it

Two commands set up and check a fresh machine from the project's root. The first runs the main job, the typical-corner transistor lock, and writes `doc/lock_tt.png`; the second runs the tests.

```
make lock        # N=12..18 selects another ratio, default 16
make test
```

`make check` is what CI runs: the tests, then the whole sign-off, then the list of open items. `make cp` runs the pump and detector design bench at tt, ss and ff, `make tune` the tuning curves of the eight bands (`doc/tuning_tt.png`), and `bench/run.sh DECK CORNER` any hand bench of a block.

The project needs ngspice, the SKY130 PDK under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off command installed on this machine. `signoff run signoff/ladclk.toml` runs the benches at every corner and holds each figure to the limits in `signoff/ladclk.limits.toml`, an exact copy of the locked limits. Only a last line of SIGNOFF PASS is signed off. Until then every row that is not met, and every part of the specification that is not built, stands in `signoff/pending` with its figure or reason, and the run ends in SIGNOFF OPEN.

## Documents

| File | Contents |
|---|---|
| `doc/design_review.rst` | findings against the plan, their fixes and the runs that cover them |
| `doc/failures.md` | design failures met, with cause and fix |
| `doc/logic.md` | rules for ladclk_ctrl, which is not built yet |
| `doc/lock_tt.png` | lock transient at tt, made by `make lock` |
| `doc/tuning_tt.png` | tuning curves of the eight bands at tt, made by `make tune` |
