# channel: transient too slow for CI

## Seen
A 100 us run of the whole channel with the 2.56 MHz clock as an analog pulse source took 228 s of CPU, about 100 time points per microsecond, so the 2.5 ms channel run would take about 95 minutes. With `xtrtol=7` the analog-clock deck still needed 46,724 time points and 983 s of CPU for 520 us at tt.

## Cause
Every corner of the clock pulse is a breakpoint, and each one restarts the time step small. With XSPICE devices in the circuit ngspice also cuts trtol from 7 to 1. The channel run was also long, 2.5 ms, because the ripple loop needed about 1.2 ms after settle at the slow corner.

## Fix
The clock and reset are made inside Icarus by the bench wrapper sequencer_clock, so ngspice meets only the phase edges (notes "sequencer: time reversal in d_cosim with the clock inside Icarus" and "sequencer: phase edges met after a long step"). The same 520 us then took 8,969 points and 283 s at tt. `.options xtrtol=7` restores the usual truncation tolerance. The resistor strings of the ripple loop and the inverting stage are one kit device each, and the ripple loop runs four times faster for the 4 periods after settle, so the channel run ends at 1.625 ms with its window from 0.82 ms. Copies of the channel deck extended to 1.72 ms took 1,094 s of CPU at tt and 1,091 s at slow (37,248 and 37,583 time points, eight runs sharing the 8 cores), and the committed 1.625 ms run took 860 s at tt and 934 s at slow in the sign-off run of e9a4765. About 1,600 of the 1,900 accepted points of each spinning period are steps under 1 ns at the four clusters of phase edges.

Four ways to fewer points were tried on the first 120 us at tt and did not serve. `chgtol=1e-13` cut the points by 40 % at tt but stopped with "timestep too small" in the hall_bias npn13G2 during the supply ramp at slow and fast, and 3e-13 stopped at tt. `reltol=1e-3` halved the CPU at tt and stopped in the same device at slow and fast, as it had in the first cut. With KLU the run had not finished the 120 us after 29 minutes of CPU, where Sparse took 100 s, and 20 ns edges from the dac_bridge changed nothing, because the kit buffers sharpen them again.

With both level shifter changes (notes "level_shifter: latches powered up against their input" and "level_shifter: long pmos in the delay lines stopped Newton at phase edges"), copies of the channel decks at reltol 1e-3 still stopped in the supply ramp, at 8.448 us at tt (named at the settle phase driver, 435 points) and at 2.977 us at slow (named at the hall_bias npn13G2, 62 points). At both points the bias blocks were still starting up. A deck of the phase drivers and level shifters alone took 32,451 points at tt and 33,987 at slow over the 1.625 ms, nearly all of the channel's 35,000 to 37,000, so the clusters of short steps come from the phase drivers and level shifters themselves.

Trapezoidal integration in place of gear took 25,886 time points for the channel at tt (`signoff sim`, commit 74530cc with only the method changed), where gear runs of the channel took 34,000 to 37,000 at every corner, and 27,658 for the step bench's Hall-gain transient at tt. It ran through both at tt. In the sign-off run of bcf05ba, which also brought the phases in through real_to_v ramps, four transients stopped in the supply ramp, between 2.03 and 3.07 us (the channel at fast, the Hall-gain transient at slow, the step transients at tt and fast). With real_to_v and gear (3ee5bbe) one transient stopped in the ramp, and with the dac_bridge and gear (dcd181e) none. The two changes were not run apart in a sign-off run, so the spinning transients stay on gear (note "channel: transients stopped at a phase edge in the hall_bias bandgap").

In the sign-off run of `.ci/run` on a clean clone of commit 8a80cb8, with the phases driven through 1 kOhm and a 1 fF node floor in the spinning transients (note "channel: transients stopped at a phase edge in the hall_bias bandgap"), every channel and step transient took 386 to 483 s of CPU and 32,170 to 41,235 time points, the spec group 20.1 minutes and the whole of `.ci/run` 21.1 minutes with 136 minutes of user CPU time. These are within the plan's aims. The time points fell by about 4 to 6 % against the run of dcd181e, and the CPU time of each transient by about half, which the time points do not explain and which was not looked into.
