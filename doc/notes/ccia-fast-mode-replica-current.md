# ccia: extra replica current in the fast mode

## Seen
The first cut of the ccia's fast-mode DC path added a switched nmos sink of 540 nA (4.5u/40u from ibias, 596 nA in a standalone op at tt) to vpr while fast was high. In a standalone op at tt, 27 C it lowered vpr by 99 mV and cut the pair's resistance from 4.4 GOhm to 0.40 GOhm. In the channel leaving reset with 5 mT present (`signoff sim signoff/coilsense.toml channel --corner tt --at field_mt=5 --samples 0`, 1266 s of CPU) the ripple in the window rose to 173.68 uT, from 128.3 uT without the sink (908.61 uT in the window's first period and 61.64 uT in its last). Read from the run's waveforms, the ccia output decayed within each half period of the fast mode with a time constant of about 13 us instead of the intended 0.1 ms. The fast mode therefore passed little of the Hall square wave (the inverting stage's differential mean over each period of the fast mode fell from about 0.87 V to between 0.27 and 0.38 V), and when fast fell the ccia took a new DC level of -34.4 mV, close to the 41 mV level that the fix was meant to remove.

## Cause
The replica XMrr draws its current from vcm, and vcm is the midpoint of a 500 kOhm divider in the bias block with a source resistance of 250 kOhm. The extra 0.6 uA pulls vcm down by about 0.15 V (an estimate from the divider, since the channel bench does not save vcm), and with it the reference of every stage. The ccia outputs follow vcm through the common-mode loop while the virtual grounds are held by the 24 pF Cin, so each pseudo-resistor pair is driven into its exponential region. That would account for a conductance far above the tenfold one of the standalone op, but it was not checked in a run of its own. A level left at ccia output that decays within a half period is nearly the whole Hall swing, and it stays when fast falls.

## Fix
The DC path is raised without any current from vcm. A second pseudo-resistor pair on each side, 0.5u/2.5u against the pair's 0.5u/17u, takes vpr on its gates through a pmos switch while fast is high and is held off at vdd otherwise (note "ccia DC path with settle low", section 5). vpr and vcm keep their levels in both modes.
