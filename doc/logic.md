# ladclk_ctrl

ladclk_ctrl is not built yet. This page holds the rules that its design must follow, so that the first version carries them. Each rule has a pending row of its own until the logic bench shows it.

## Domains

Registers, the sequencer, the search window and the trim table run on CKREF. The search counter, the lock detector and the reference-loss detector run on CKFB, which is timed at 125 MHz (8 ns) because the divider clock runs that fast during acquisition. CKREF is seen in the CKFB domain only as a 3-bit Gray count of its edges through two CKFB flops, and no detector samples CKREF's level. NDIV is launched on the falling edge of CKREF.

## Sequencer

The sequencer goes OFF, BIAS, SEARCH, CLOSE, WAIT_LOCK, LOCKED. A change of N, or a loss of lock with AUTO_RELOCK set, returns it to SEARCH. When CKREF stops, the CKFB-domain detector asserts PARK directly, so CKOUT holds at the band's parked frequency, and the sequencer searches again when CKREF returns.

## Band search

With VCTRL parked, the search counts CKFB edges over 32 reference cycles for each code it tries, and takes the code whose count is nearest 32, ties going to the higher code. The search ends in CALFAIL only when that code is an end code and its count lies above 41 (code 0) or below 26 (code 7). With the plan's reach from VPARK to a band's ends of 1.2 above and 1.25 below, a count of 26 or 27 at code 7, or 40 or 41 at code 0, can still reach the target. In that case the loop is closed as usual, and WAIT_LOCK falls to CALFAIL after a time-out, set from the model's lock time, if lock is not reached. In CALFAIL VCTRL stays parked with that code applied, and the sequencer waits for START.

The bounds follow the reach of the ring as built, which is not the plan's 1.2 and 1.25. The hand bench `bench/ladclk_vco_tune.sp` at tt gives code 7 888 MHz at VREF and 1008 MHz at VREF + 0.4 V, a reach of 1.135 above, and code 0 458 MHz at VREF and 335 MHz at VREF - 0.4 V, a reach of 1.37 below. Code 7 can therefore still lock from a count of 28.2 and code 0 up to 43.8, so a count of 26 or 27 at code 7 ends in the WAIT_LOCK time-out at tt. The bounds are to be checked against the reach of the end codes at every corner when the search is built.

## Lock detector

LOCK needs both an edge count and a phase window. For 32 consecutive CKFB cycles the Gray count must show 31 to 33 reference edges, CKREF delayed by about 2 ns must sample low on CKFB, and CKREF must sample high on CKFB delayed by about 2 ns. The count alone cannot tell lock from a ring that is 1 to 2% off, which slips a cycle every few microseconds while 32 CKFB cycles still hold 32 or 33 reference edges. The Gray count serves reference-loss detection, which fires after 8 CKFB cycles without a change.

The lock detector is reset asynchronously while EN is low or PARK is asserted, and its release is synchronised to CKFB. When EN falls the ring and CKFB stop, so a detector cleared only by a CKFB edge would hold LOCK high with no output clock and report the old lock during the next BIAS.

## Bring-up

The bring-up sequence includes a disable and re-enable step, in which LOCK must read 0 from the disable until the new lock.
