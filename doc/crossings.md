# Crossings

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
