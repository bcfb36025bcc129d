# ladclk_ctrl

ladclk_ctrl powers the loop up, searches the band with VCTRL parked, loads the pump trim for the band and N, and watches lock and the reference on the divider clock. It is synthesisable SystemVerilog in `rtl/`, one block a file, with `ladclk_ctrl` as the top. The registers, the sequencer, the search window and the trim table run on CKREF. The search counter, the lock detector and the reference-loss detector run on CKFB, which is timed at 154 MHz (6.5 ns). That is 1.2 times the fastest ring at any corner and temperature divided by 12 (the drawn VCO reaches 1543 MHz at ff and 125 C, 128.6 MHz after division by 12), because the divider clock runs that fast during acquisition.

## Ports

| Port | Direction | Function |
|---|---|---|
| CKREF | in | 40 MHz reference, also the bus clock |
| CKFB | in | divider output |
| RST_N | in | asynchronous reset, released in step with each clock |
| PSEL, PENABLE, PWRITE, PADDR[5:0], PWDATA[15:0] | in | APB, bridged into the CKREF domain by the SoC |
| PRDATA[15:0], PREADY, PSLVERR | out | APB. PREADY is always high, and PRDATA is 0 unless a mapped register is read |
| EN | out | enables bias, ring, pump and buffer |
| BAND[2:0] | out | band code |
| ICP[4:0] | out | pump trim, Icp = (ICP + 1)/16 times the band current |
| NDIV[4:0] | out | division ratio, launched on the falling edge of CKREF |
| PARK | out | holds VCTRL at VPARK |
| LOCK | out | lock flag |

## Registers

The register map, with each field's reset value and access, is in the datasheet (`doc/datasheet.md`, Registers).

## Sequencer

| STATE | Name | PARK | Leaves for |
|---|---|---|---|
| 0 | OFF | low | BIAS while CTRL.EN is set |
| 1 | BIAS | high | SEARCH after 20 reference cycles |
| 2 | SEARCH | high | CLOSE with the chosen code, or CALFAIL when that code is out of reach |
| 3 | CLOSE | high | WAIT_LOCK after one cycle, in which ICP is loaded |
| 4 | WAIT_LOCK | low | LOCKED on lock, CALFAIL after 256 reference cycles without it |
| 5 | LOCKED | low | SEARCH on a loss of lock with AUTO_RELOCK set |
| 6 | CALFAIL | high | SEARCH on START |

Clearing CTRL.EN returns every state to OFF, which drops EN. From SEARCH, CLOSE, WAIT_LOCK and LOCKED the sequencer returns to SEARCH on START, on an accepted change of N and when the reference comes back after a loss. A change of N in OFF or BIAS only moves NDIV, and in CALFAIL the sequencer still waits for START. Without AUTO_RELOCK a loss of lock leaves the sequencer in LOCKED with LOL set, and LOCK returns when the detector sees lock again. In CALFAIL VCTRL stays parked with the chosen code applied.

In auto mode ICP comes from `ladclk_trim_icp(N, BAND)`, the trim table in `rtl/ladclk_trim.svh`, which is generated from the model by `python/ladclk/trim.py` and included inside the module.

## Band search

Each step applies a code with VCTRL parked, waits 8 reference cycles for park settling, and then counts CKFB edges over a window of 32 reference cycles. The window is a CKREF-domain level that reaches the CKFB counter through two flops, and the counter reports back through a done flag and two CKREF flops, so one step takes about 45 reference cycles. A result that has not come back 16 cycles after the window closes is taken as a count of 0, which is what a ring that does not run gives.

The first three steps are binary and try code 4, then code 2 or 6, then an odd code, going down when the count is above 32 and up otherwise. The neighbour step tries the code on the other side of 32 from the third, and runs only when that code has not been counted yet, which in practice means code 0. The search takes the code whose count is nearest 32 among those counted, and a tie goes to the higher code. A search therefore takes 3 steps, or 4 when it ends near code 0.

The search ends in CALFAIL only when the chosen code is an end code whose count lies beyond its reach, above 45 at code 0 or below 29 at code 7. Any other count closes the loop as usual, and if the ring cannot reach the target WAIT_LOCK ends in CALFAIL after its time-out.

The bounds are written into `rtl/ladclk_ctrl.sv` by `make trim` from the block fits at tt, ss and ff on the extracted VCO. The reach of code 0 below VPARK and of code 7 above it is taken at each corner, and the least of each over the corners, counted in the 32-cycle window, is shortened by one count, so that an end code accepted at the bound keeps about 3% of reach beyond the target.

| Corner | Code 0 reach below VPARK | Code 7 reach above VPARK |
|---|---|---|
| tt, 27 C | 1.462 (46.8 counts) | 1.169 (27.4 counts) |
| ss, 125 C | 1.457 (46.6 counts) | 1.167 (27.4 counts) |
| ff, -40 C | 1.478 (47.3 counts) | 1.161 (27.6 counts) |

The bounds are therefore 45 (46.6 counts less one, rounded down) and 29 (27.6 counts plus one, rounded up). The fits run at the three CI corners only. At ss and -40 C the osc bench gave code 0 a reach of 1.348 (43.1 counts), so a count of 44 or 45 at code 0 there closes the loop and ends in the WAIT_LOCK time-out rather than at the search.

## Lock detector

LOCK needs both an edge count and a phase window. For 32 consecutive CKFB cycles the Gray count of reference edges must grow by 31 to 33, CKREF delayed by about 1.5 ns must sample low on CKFB, and CKREF must sample high on CKFB delayed by the same amount. The detector sets its flag at the end of such a run and drops it on the first cycle that misses the window, or at the end of a run whose count is outside 31 to 33. The count alone cannot tell lock from a ring 1 to 2% off, which slips a cycle every few microseconds while 32 CKFB cycles still hold 32 or 33 reference edges.

The two phase samples are taken by flops in `rtl/ladclk_lock_window.sv` and pass through two CKFB flops each, because they are asynchronous off lock. The delays are built by `ladclk_lock_delay`, which in silicon is a chain of three sky130_fd_sc_hd__dlygate4sd3_1 placed and kept by the flow. The kit's tables give about 1.5 ns for the chain at tt, 3.1 ns at ss (100 C, 1.60 V) and 1.05 ns at ff (-40 C, 1.95 V). The chain is three cells and not four because the window, twice the delay, must stay below the 8 ns by which a ring 1% off slips in 32 reference cycles. Four cells give 4.1 ns at ss, and a window run of the logic bench at that delay (`+window +lock_delay=4.1`) shows LOCK on a ring 1% off. Its RTL view in `rtl/ladclk_lock_delay.sv` is a plain wire, so that Verilator and synthesis take it, and every simulation compiles a timed model in its place (`tb/ladclk_lock_delay.sv` for the logic bench, a model of its own in the co-simulation). Note that a netlist synthesised from the RTL as it stands has no delay in the window, so its lock detector samples CKREF at the edge and cannot show lock reliably.

The lock detector is reset asynchronously while EN is low or PARK is asserted, and its release is synchronised to CKFB. When EN falls the ring and CKFB stop, and a detector cleared only by a CKFB edge would report the old lock during the next BIAS. LOCK is the AND of the sequencer's flag, which is set in LOCKED, and the CKFB-domain detector's flag, so it falls when the reference stops even though the CKREF domain has no clock then. STATUS.LOCK reads the synchronised copy.

## Reference loss

CKREF is seen in the CKFB domain only as a 3-bit Gray count of its edges through two CKFB flops, and the reference is lost when that count has not changed for 8 CKFB cycles. No detector samples CKREF's level at the edge, because in lock both clocks' edges coincide and a fixed-phase sample can stick or chatter. On a loss the CKFB domain asserts PARK directly, so CKOUT holds at the band's parked frequency and LOCK falls. The loss flag stays set until the sequencer, once CKREF runs again, sets REFLOST and enters SEARCH.

## Clock domain crossings

| Signal | From | To | Form |
|---|---|---|---|
| reference edge count | CKREF | CKFB | 3-bit Gray count, two flops |
| search window, detector clear | CKREF | CKFB | levels, two flops |
| search done, lock, reference lost | CKFB | CKREF | levels, two flops |
| search count | CKFB | CKREF | 7-bit bus read while search done is high, when it holds still |
| phase samples | CKFB and delayed CKFB | CKFB | two flops each |
| NDIV | CKREF rising | CKREF falling | half cycle, 12.5 ns from the divider's load in lock |
| RST_N | asynchronous | each domain | asserted at once, released through two flops of the domain |
| EN, PARK to the lock detector reset | both domains | CKFB | asynchronous assertion, release through two CKFB flops |

The CKFB-domain detectors are cleared on entry to SEARCH, held for the 8 settling cycles of the first step. The divider copies NDIV 15.6 to 18.3 ns after CKFB rises, clear of the launch at 12.5 ns.

## Parameters

| Parameter | Value | Meaning |
|---|---|---|
| BIAS_CYCLES | 20 | reference cycles in BIAS |
| SETTLE_CYCLES | 8 | park settling before each count |
| COUNT_CYCLES | 32 | reference cycles in the search window |
| TARGET_COUNT | 32 | count at the target frequency |
| RESULT_TIMEOUT | 16 | reference cycles allowed for a count to come back |
| CALFAIL_ABOVE | 45 | code 0 counts above this are out of reach |
| CALFAIL_BELOW | 29 | code 7 counts below this are out of reach |
| LOCK_TIMEOUT | 256 | reference cycles in WAIT_LOCK before CALFAIL |

## Bring-up code

The C bring-up code in `sw/` drives the register block over APB. `sw/ladclk_driver.c` holds the driver and `sw/ladclk_bringup.c` the bring-up sequence. Both are plain C built with g++, and they reach the bus only through `struct ladclk_bus`, whose read and write return 0, 1 for PSLVERR, or 2 when PREADY has not come within 16 edges, and whose idle waits whole CKREF cycles. Every wait in the driver is a poll of STATUS whose limit is a count of reads, never a time. A STATUS read takes two CKREF cycles and each poll waits two more, so the 160 polls of a lock wait cover 640 reference cycles, more than BIAS, a four-step search and the WAIT_LOCK time-out together.

| Call | Action |
|---|---|
| `ladclk_init(pll, bus)` | binds the driver to a bus |
| `ladclk_enable(pll)` | sets CTRL.EN and AUTO_RELOCK, keeping MANUAL |
| `ladclk_disable(pll)` | clears CTRL.EN |
| `ladclk_start(pll)` | writes START, which searches again from any state but OFF and BIAS |
| `ladclk_set_ratio(pll, n)` | writes DIVN. The value is not checked here, because the block refuses one outside 12 to 18 |
| `ladclk_read_status(pll, &status)` | reads STATUS and keeps it in `pll->status` |
| `ladclk_wait_state(pll, state, polls)` | polls until STATE reaches `state` |
| `ladclk_wait_lock(pll, polls)` | polls until LOCK is set |
| `ladclk_wait_status(pll, mask, polls)` | polls until a STATUS bit of `mask` is set |
| `ladclk_clear_flags(pll, flags)` | writes ones to LOL and REFLOST |
| `ladclk_read(pll, address, &value)`, `ladclk_write(pll, address, value)` | one register transfer |

The calls other than `ladclk_init` return one of these codes.

| Code | Name | Returned when |
|---|---|---|
| 0 | `LADCLK_OK` | the call did what it must |
| 1 | `LADCLK_TIMEOUT` | a poll reached its limit, or PREADY never came |
| 2 | `LADCLK_REFUSED` | the transfer ended with PSLVERR, and the block kept its old value |
| 3 | `LADCLK_CALFAIL_SEEN` | a poll read CALFAIL in STATUS or in STATE |

The bring-up sequence `ladclk_bringup()` runs these steps in order and prints one line for each, with its verdict, its start and end in us, its code and the values it read. A last line gives the count of failed steps and of STATUS reads.

| Step | Action | Must hold |
|---|---|---|
| power_up | DIVN = 16, enable | STATE leaves BIAS |
| band_search | wait for WAIT_LOCK | no CALFAIL, COUNT within 3 of 32 (half the widest band step, 1.16, is 2.6 counts) |
| lock | wait for LOCK | LOCK set in LOCKED |
| repeat_search | START | the same code and a count within one of the first search, although C1 started from ground at power-up, then lock |
| refused_writes | DIVN = 11, then 19 | both refused, DIVN, BAND and ICP unchanged, LOCK still set |
| change_n | DIVN = 18 | DIVN reads 18, LOCK reads 0 on the next read, then lock |
| reference_loss | poll for REFLOST while CKREF is stopped | REFLOST set with LOCK low, lock again, LOL and REFLOST cleared by writing ones |
| disable_enable | clear EN, eight STATUS reads, enable | STATE OFF on the eight reads, LOCK 0 on every read from the disable until the new lock, which must follow a read with BUSY set |

In the co-simulation `model/ladclk_ctrl_bringup.sv` wraps ladclk_ctrl for d_cosim and calls `ladclk_bus_edge` through DPI at each rising edge of CKREF, from the fourth edge after reset release. The registers take transfers from the third rising edge of CKREF after RST_N rises, once the CKREF-domain reset has passed its two flops, and a transfer that ends on the first or second edge is ignored without PSLVERR. `model/ladclk_ctrl_bringup.c` runs the sequence as a coroutine (ucontext), which returns to the wrapper at each bus phase and idle cycle, so the driver stays sequential code. The bus stops with CKREF. Verilator compiles the C sources with g++ inside `ngspice vlnggen`, but vlnggen links only its shim, the runtime and the Verilated model, so `behavioural.build_logic` links the library again with the C objects and with `--no-undefined`.

The command bench `bringup` (`PYTHONPATH=python python3 -m ladclk.bringup`) fits the blocks at its corner as the model bench does, without the ring's kick, and runs the sequence in the behavioural loop until the program ends or 60 us have passed. CKREF is stopped low from 24 us to 29 us. The bench prints `failures`, the duration of each step that ran (`power_up_us` and so on), `first_lock_us` from reset release, and `cpu_s`. A failed step, a step that did not run, a report line that cannot be read and a missing or disagreeing last line each count as a failure. So does a LOCK pin that does not fall once and then rise once in the disable step, with the rise at most 8 reference cycles before the program reads the new lock.

The runs of `signoff sim signoff/ladclk.toml bringup` on the extracted VCO gave these figures. The tt and ss runs shared the machine with each other.

| Corner | failures | First lock | Band and count | change_n | repeat_search | disable_enable | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | 0 | 4.93 us | 2, 32 | 4.9 us | 5.4 us | 6.45 us | 94 |
| ss | 0 | 6.13 us | 4, 31 | 5.6 us | 5.6 us | 6.75 us | 78 |
| ff | 0 | 6.73 us | 0, 32 | 4.5 us | 6.3 us | 5.55 us | 144 |

At ff the block fits take 120 s of the 144 s, the Verilator build about 14 s and the sequence 9 s. The fits at ff took from 120 to 146 s over three runs on this machine.

## Verification

The command bench `logic` (`PYTHONPATH=python python3 -m ladclk.logic`) lints the RTL with Verilator (`-Wall`), builds three Icarus runs and prints `failures`, `reset_unknowns` and `cpu_s`. It fails when a tool is missing, a build warns or fails, or a log lacks its final count. `--include DIR` adds a folder to search for `ladclk_trim.svh`.

The closed-loop bench `tb/ladclk_ctrl_tb.sv` runs ladclk_ctrl against `tb/ladclk_core_model.sv`, a behavioural core with a tri-state detector, a pump of (ICP + 1)/16 times a band current that follows the band, the loop filter's R, C1 and C2, a ring whose frequency at VPARK steps by 1.10 a code with the least reach of the drawn ring (1.163 above, 1.347 below), a divider that copies NDIV at two thirds of its count, and the park and EN behaviour. Times are in real units, and only the aperture run below draws random numbers, from a fixed seed. Each case starts from reset, and the bench prints each failed check and a final count.

| Case | What is checked |
|---|---|
| lock at N = 12 to 18 | lock within 10 us of reset release, the code nearest 32 within one count, COUNT, ICP from the table, CKFB at 40 MHz, no LOL or REFLOST over 3 us |
| change of N while locked | LOCK falls, relock at 12, 18, 15 and 16, LOL stays clear |
| reference stopped high and low for 5 us | PARK, LOCK low, VCTRL parked, CKFB at the parked frequency, relock and REFLOST after the return, both sticky bits cleared by writing ones |
| calibration out of reach | one count beyond either bound (28 at code 7, 46 at code 0, from the RTL's parameters) ends in CALFAIL with VCTRL parked and the code applied, and START with a good ring locks |
| counts at the bounds | 29 at code 7 and 45 at code 0 lock with enough reach, and 29 at code 7 with too little reach ends in the WAIT_LOCK time-out without LOCK |
| ties | counts 30 and 34 go to the higher code, with the higher code counted last and first |
| ring 1 and 2% slow and fast | LOCK never rises, and WAIT_LOCK ends in CALFAIL |
| disable and enable | LOCK, EN and CKFB stop at the disable, LOCK stays low through the next search, lock after the enable |
| register errors | DIVN of 11, 19 and 31 refused with PSLVERR and the old value kept, writes to COUNT and to BAND outside MANUAL refused, unmapped and unaligned reads refused |
| MANUAL | BAND and ICP as written, lock without a search |
| loss of lock | a 10% step of the ring sets LOL, with AUTO_RELOCK a new search, without it the sequencer stays in LOCKED |

The lock window runs with a delay of 1.5 ns in these cases. Two further runs repeat the lock at N = 16 and the rings 1% slow and fast with the chain's delay at ss (3.1 ns) and at ff (1.05 ns).

Through every case the bench also counts LOCK high while EN is low or PARK is asserted, NDIV moving other than on a falling edge of CKREF, and NDIV moving within 2 ns of the divider's copy while locked. Each must be zero.

A second build replaces `rtl/ladclk_sync.sv` with `tb/ladclk_sync_aperture.sv`, whose first flop resolves at random when its input moves inside a 100 ps aperture around the clock edge. It holds lock for 200 us with CKFB set at -100, -50, 0, 50 and 100 ps from CKREF, and fails on any drop of LOCK, LOL, REFLOST or PARK.

The reset test `tb/ladclk_reset_tb.sv` runs the RTL as it is, reads every register in turn, and counts the outputs that hold an unknown bit in the 20 reference cycles after reset release with CKFB still and in the 40 cycles after CKFB starts.

The deliberate fault `tests/faults/logic_phase_window_or.patch` accepts a lock cycle when either phase sample passes. The logic bench fails with it, in the 1 and 2% cases and in relocks that report lock before CKFB has settled.

## Flow

`flow/ladclk_flow.py` runs the stock OpenROAD flow on ladclk_ctrl for sky130hd through routing, with `flow/config.mk` and `flow/ladclk_ctrl.sdc`, and then runs KLayout's DRC on the GDS. It is the command bench `flow` and `make flow`, and works in `$SIGNOFF_DIR` or `build/flow`. CKREF is constrained at 25 ns and CKFB at 6.5 ns. The two clocks are asynchronous groups, because every crossing is a Gray count, a level through two flops of the receiving clock or the search count read while it holds still. NDIV must reach the divider within 3.1 ns of the falling edge of CKREF that launches it, which is an output delay of 9.4 ns. The APB inputs and every other output are given 5 ns against CKREF, and RST_N is not timed. The flow repairs at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners together, with margins of 0.4 ns for setup and hold over the derate below.

The lock delay is built from `flow/ladclk_lock_delay.sv`, a structural view of three sky130_fd_sc_hd__dlygate4sd3_1 that replaces the RTL's wire in synthesis. Its cells carry keep through synthesis and are set dont_touch before floorplanning, so that the resizer does not remove them as buffers. The clock tree builder takes the first cell of each chain as a sink of its clock and must rewire its input, so that cell is released for the tree and set dont_touch again after it. The builder also runs without insertion delay, because it otherwise delays the whole CKFB register tree by the chain's 3 ns to balance it, which left 0.02 ns on the early side of the lock window at the fast corner. The script fails unless the routed netlist holds both chains of three cells, each driving the next.

The routed design is judged with one corner's Liberty loaded at a time, the flow's extracted parasitics, propagated clocks and a derate of 0.95 early and 1.05 late on cells and nets. The slack of a corner is the worst of setup and hold over every timed path, recovery and removal included. Violations add the router's DRC count, its antenna violations and KLayout's DRC items. A failed step or a missing or unreadable report fails the bench. The script also prints the sides of the lock window in the routed design, measured from the arrival of both clocks' edges together at the ports to each phase flop.

| Figure | slow | fast |
|---|---|---|
| worst setup slack | 0.051 ns | 2.271 ns |
| worst hold slack | 1.165 ns | 0.375 ns |
| lock window, early side | 3.40 ns | 1.22 ns |
| lock window, late side | 3.14 ns | 1.11 ns |

These come from `signoff sim signoff/ladclk.toml flow` on commit 88ac906, which gave 0 violations (router, antenna and KLayout), 0.051 ns at the slow corner and 0.375 ns at the fast corner, with 235 s of CPU. Pin access took 77 s of it and detailed routing 70 s. The window of 6.5 ns at the slow corner stays below the 8 ns by which a ring 1% off slips in 32 reference cycles.
