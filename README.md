# edehallcoilsense

edehallcoilsense is a contactless current-sensing front end on IHP SG13G2 for a
motor-control microcontroller. One channel measures the field of a phase
conductor with two sensors: a spinning-current Hall plate carries DC to a few
kHz with a low offset, and a pick-up coil carries the rest up to several MHz.
Both paths end as currents in the virtual ground of one class-AB
transimpedance combiner, whose R0 || C0 feedback sets a 2 kHz crossover. The
output is 200 V/T differential over +-5 mT for the microcontroller's ADC.

The ripple-reduction loop of the Hall path also senses the coil path's V_OH,
a flat copy of the field above the servo corner, with the opposite sign. The
field then cancels at the loop's integrator and only ripple is left, so the
loop cuts no notch into the combined response near the spinning frequency.

## 1 Block diagram

    hall_a..d - spin_switch - ccia (x-100) - demodulator - inverting_stage (x-20) - R_L -+
                  |                                           |  ^                        |
              hall_bias (trim[6:0])                           +- ripple_loop -+           +- combiner - out_p/out_n
                                                                 ^ (field-cancelling)     |   (R0 || C0)
    coil_p/n - coil_gm (G_mc) - V_OH - C_AC ---------------------+------------------------+
                                  +- coil_servo (buffers V_OH) --+
    clk, rst_n (1.2 V) - sequencer - level shifters - phases of spin_switch, demodulator,
                                                      inverting_stage, ripple_loop, ccia, coil_servo

Each block is one hand-written SPICE subcircuit in `circuits/` on sg13_hv
devices at 3.3 V, rppd and rhigh resistors and cap_cmim capacitors.
`circuits/channel.spice` holds the instances only. The spinning-phase
sequencer is synthesisable SystemVerilog in `rtl/sequencer.sv`. The Hall plate
and the coil are bench models in `benches/models/`, outside the IP. coil_gm
is also drawn, by `layout/coil_gm.py` (section 6).

## 2 Results

The figures below come from the sign-off run of `.ci/run` on a clean clone
of commit 8a80cb8 (its spec/values.csv and the command and post logs of each
run). The channel benches simulate the schematic netlists, except coil_gm,
which they simulate from its merged extraction (section 6). Later commits
changed only documents, comments in two bench files and the pending list.
Where a row also runs at -40 C and 105 C, the worse of the two is given. Rows
that are not met or not measured are on the pending list.

The block rows are given in the following table.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| trim_low | at most -25 % | -25.531 % | -25.521 % | -25.536 % | trim |
| trim_high | at least 25 % | 25.141 % | 25.130 % | 25.148 % | trim |
| trim_step | at most 1 % | 0.3995 % | 0.3993 % | 0.3995 % | trim |
| bias_startup | at most 20 us | 8.43 us | 10.12 us | 7.38 us | startup |
| servo_corner (105 C) | at most 50 Hz | 16.64 Hz | 11.58 Hz | 26.23 Hz | servo |
| ccia_phase_margin | at least 45 deg | 61.72 | 61.49 | 61.35 | stab_ccia |
| ccia_cm_phase_margin | at least 45 deg | 55.74 | 57.89 | 53.35 | stab_ccia |
| inverting_phase_margin | at least 45 deg | 88.20 | 88.20 | 88.24 | stab_inverting |
| inverting_cm_phase_margin | at least 45 deg | 80.48 | 81.68 | 78.75 | stab_inverting |
| integrator_phase_margin (both modes) | at least 45 deg | 89.64 | 89.68 | 89.59 | stab_integrator |
| integrator_cm_phase_margin (both modes) | at least 45 deg | 112.51 | 113.35 | 111.84 | stab_integrator |
| combiner_phase_margin | at least 45 deg | 89.02 | 90.07 | 87.54 | stab_combiner |
| combiner_cm_phase_margin | at least 45 deg | 67.56 | 70.32 | 64.15 | stab_combiner |
| servo_phase_margin | at least 45 deg | 75.41 | 66.42 | 83.07 | stab_servo |

Every stability run reached its operating point by Newton or by stepping
that completed, and the stability script refuses a pseudo-transient one.
stab_servo and stab_combiner seed every node of the coil path from a settle
run of their own (note "stab_servo and stab_combiner: operating point seeded
from a settle run").

The whole-channel rows are given in the following table.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| supply_current (tt) | at most 5.5 mA | 2.098 mA | 1.582 mA | 2.933 mA | channel |
| offset | -150 to 150 uT | -1.55 uT | -1.07 uT | -1.77 uT | channel |
| ripple | at most 100 uT | 0.41 uT | 0.29 uT | 0.81 uT | channel |
| gain_typical (tt) and gain | 190 to 210 V/T at tt, 140 to 260 V/T | 197.18 V/T | 165.20 V/T | 237.69 V/T | step |
| step_settle | at most 1 us | 0.139 us | 0.143 us | 0.138 us | step |

Every transient of the run went to its end. The supply current is printed at
every corner and judged at tt only.

The mismatch samples at tt are given in the following table.

| Row | Limit | Sample 1 | Sample 2 | Sample 3 | Sample 4 | Sample 5 |
|---|---|---|---|---|---|---|
| offset_mismatch | -150 to 150 uT | -0.65 uT | 3.26 uT | 10.17 uT | -27.25 uT | -29.66 uT |
| ripple_mismatch | at most 100 uT | 25.03 uT | 14.36 uT | 11.52 uT | 14.37 uT | 4.89 uT |

The samples are a new draw. The 32 transistors of the kit buffers that drove
the phases are gone from the netlist, which most likely moved the draws of
the devices after them. The trim codes were 74 at tt, 49 at
slow and 107 at fast, with coil path gains at 200 kHz of 197.29, 165.57 and
236.83 V/T and Hall path gains at code 64, read with the coil active, of
189.67, 176.17 and 201.94 V/T. The 1 mT step settled at 197.54 mV at tt,
and V_OH reached at most 0.309 V differential over the +5 mT and -5 mT
levels (fast).

The channel bench also prints the ripple of the first and last period of its
window. These were 0.91 and 0.32 uT at tt, 0.53 and 0.15 uT at slow and
2.24 and 0.67 uT at fast. Leaving reset with 5 mT present (`make
ripple-field`, tt, on a clone of commit 8a80cb8) gave 56.65 uT of ripple
over the window, 212.95 uT in its first period and 2.43 uT in its last. The
target also runs the five mismatch samples, whose ripple was 42.38 to 81.97
uT. It ends with an error, because the offset rows read the 5 mT field as
offset (4.53 to 4.87 mT) and miss, and only its ripple is judged. The ccia's fast-mode DC
path clears the level that the field leaves in the ccia when settle falls,
and what remains is the slow loop taking over from the fast one (note
"ripple_loop: ripple after the fast mode with a field present").

The held bench gives these figures at each temperature end.

| Row | Limit | tt -40 C | tt 105 C | slow -40 C | slow 105 C | fast -40 C | fast 105 C |
|---|---|---|---|---|---|---|---|
| bandwidth | at least 1 MHz | 6.98 MHz | 6.81 MHz | 6.52 MHz | 6.38 MHz | 7.51 MHz | 7.30 MHz |
| noise (estimate) | at most 60 uT rms | 27.26 uT | 44.36 uT | 30.01 uT | 47.10 uT | 24.57 uT | 41.48 uT |
| ccia error, worse side | at most 30 mV | 0.224 mV | 0.169 mV | 0.075 mV | 0.240 mV | 0.071 mV | 0.029 mV |
| ccia error, differential | at most 5 mV | 0.025 mV | 0.035 mV | 0.083 mV | 0.053 mV | 0.083 mV | 0.028 mV |
| ripple integrator output, differential | half its range | 11.38 mV | 12.00 mV | 6.19 mV | 9.68 mV | 14.05 mV | 12.45 mV |

The bandwidth is 8 to 9 % below the schematic figures of the sign-off run of
880b14b (7.03 to 8.20 MHz), which is coil_gm's own loss on extraction.

The bandwidth stretch row (3 MHz) was met everywhere and the noise stretch
row (25 uT) only at fast, -40 C. The noise is an estimate from .noise with
the switches held. Each source is weighted by its transfer in spinning
operation: the ripple integrator's outputs are held at AC ground for the
sweep, because spinning its choppers move baseband noise away from it. Held
in phase 1 with the loop closed the same estimate gave 186.07 uT rms at tt,
-40 C in the sign-off run of 880b14b. The chopped stages' flicker generators are removed, except those of
the inverting stage's gain resistors and the ripple loop's Rc, which carry
baseband signal outside the choppers. Their flicker alone was 0.005 to
0.009 uT rms at every corner and temperature in that run, because it follows the DC
current in them, which is near zero without a field. The ccia's
pseudo-resistor noise is kept at full weight, although spinning moves it to
f_spin, so that share is pessimistic. The coil transconductor gave most of
the figure in that run (23.84 uT of 27.28 at tt, -40 C, the ccia 12.48 uT,
and 41.04 and 22.03 uT at slow, 105 C).

At tt, 105 C the held operating point was reached by ngspice's dynamic gmin
stepping, ending in Newton at the circuit's gmin. At slow, 105 C it needed
the stepping with 1e-12 S from every node to ground, which puts about 20 pA
through each ccia DC hold, about 2 mV across it (section 4). Every settle run
started from the supply ramp from zero.

### Crossed corners

Each block's shortest bench was run once outside CI at the crossings that
the specification's ranges allow (`make crossed`, configuration
`benches/crossed.toml`). The locked corners are unchanged. The block benches
ran on a copy of commit 082d466, with coil_gm extracted, and gave the same
figures as on commit 4219df8, whose circuits and block benches are the same.

| Bench and figure | ss, 3.0 V, 105 C | ff, 3.0 V, 105 C | ff, 3.6 V, -40 C | tt, wcs passives | tt, bcs passives |
|---|---|---|---|---|---|
| trim low / high / step (%) | -25.521 / 25.131 / 0.3994 | -25.526 / 25.133 / 0.3995 | -25.534 / 25.146 / 0.3994 | -25.532 / 25.141 / 0.3994 | -25.529 / 25.140 / 0.3994 |
| startup bias_us | 9.446 | 6.520 | 7.378 | 8.913 | 8.271 |
| servo corner_hz | 11.57 | 27.17 | 18.63 | 9.55 | 21.57 |
| stab_ccia dm / cm (deg) | 61.49 / 58.65 | 60.70 / 54.62 | 61.99 / 53.35 | 62.27 / 57.29 | 60.39 / 53.97 |
| stab_inverting dm / cm (deg) | 88.61 / 81.68 | 88.61 / 78.49 | 88.24 / 81.21 | 88.38 / 82.84 | 88.40 / 79.69 |
| stab_integrator dm / cm (deg) | 89.68 / 119.09 | 89.59 / 116.77 | 89.70 / 111.84 | 89.73 / 116.77 | 89.65 / 114.84 |
| stab_combiner dm / cm (deg) | 90.07 / 70.32 | 86.57 / 63.88 | 89.28 / 65.79 | 91.54 / 70.73 | 87.52 / 65.15 |
| stab_servo (deg) | 75.40 | 84.35 | 83.07 | 76.73 | 82.22 |

Every row was met at every crossing. Before the servo bench was seeded from
a settle run, as stab_servo is, it fell back to the pseudo-transient at ff,
3.6 V, -40 C and was refused (note "Coil servo: corner bench at -40 C").

The channel bench ran at two crossings on a copy of commit 082d466, whose
circuits and benches are those of the sign-off run above (`signoff sim
signoff/coilsense.toml channel --corner fast --at vdd=3.6 --at temp=-40
--samples 0`, and `--corner slow --at temp=105`, four runs sharing the 8
cores). Both ran to their end and met every channel row.

| Crossing | Offset | Ripple | Supply | CPU and time points |
|---|---|---|---|---|
| ff, 3.6 V, -40 C | -2.28 uT | 0.95 uT | 2.2081 mA | 441 s, 34,653 points |
| ss, 3.0 V, 105 C | -1.00 uT | 0.28 uT | 2.1249 mA | 389 s, 32,080 points |

On earlier trees the channel at ff, 3.6 V, -40 C had stopped with "timestep
too small" at a phase edge (880b14b and 3ee5bbe).

## 3 Use

The simulations need the tools of this machine image: ngspice with its
d_cosim code model, Icarus Verilog, Yosys with read_slang, and the IHP SG13G2
kit under `$PDK_ROOT`. `signoff` is the project's sign-off tool and must be
installed. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is on the pending list.

Build the views (the sequencer for d_cosim, its synthesis check and the
coil_gm layout) and run the whole channel spinning at typical:

    make channel

Each run takes about 7 minutes of CPU (section 5). After reset is released
the sequencer holds settle for 4 spinning periods and the fast mode of the
ripple loop for 4 more, up to 0.796 ms, so the output is valid 0.8 ms after
reset, and the offset window runs from 0.82 ms to 1.62 ms. That holds for the
benches' start, a supply ramp with reset held. At -40 C the coil servo's
pseudo-resistor nodes were still up to 1 V from their DC values at the end of
a 2 ms settle run with 1 fF more on each node (design review, section 6), so
after a cold power-up the coil path may need longer.

Run the measurement tests and the sign-off of every configuration:

    make test

These targets are outside CI, and their results are recorded in section 2.

| Target | What it runs |
|---|---|
| `make layout` | `layout/coil_gm.py` in KLayout, which writes `build/layout/coil_gm.gds` and the picture `layout/coil_gm.png` |
| `make merged` | `signoff extract` of coil_gm and `layout/coil_gm_merge.py`, which writes `build/merged/coil_gm.spice` for the channel benches |
| `make ripple-field` | the channel bench at tt leaving reset with 5 mT present |
| `make crossed` | each block's shortest bench at the crossed corners of section 2 |

`signoff/pending` lists every row that is not met yet and every part that is
not built yet, each with its reason. CI prints it after the sign-off.

## 4 Simulation notes

The transient benches start from a supply ramp with `uic`, with the
sequencer in reset until 20 us, because the operating point of the whole
channel with its phases at their power-up levels is not found by ngspice.
In reset the sequencer holds the ripple loop closed in phase 1, because a
blanked integrator has no DC path.

The sequencer runs in Icarus through d_cosim. Its clock and reset are made
inside Icarus by the bench wrapper `benches/models/sequencer_clock.sv` around
the unchanged `rtl/sequencer.sv`, so the d_cosim instance has outputs only and
ngspice meets only the phase edges. The d_cosim delay (1.25 us) is longer than
the largest time step (1 us), so d_cosim never shortens a step and Icarus is
never ahead of a step that ngspice rejects. Such a "time reversal" in the shim
would void a run. The wrapper runs its clock and reset early by that delay. Its
output `ahead` leads every phase change by 1 ns and sets a breakpoint there,
because edges met after a long step stalled the solver (notes "sequencer: time
reversal in d_cosim with the clock inside Icarus" and "sequencer: phase edges
met after a long step").

Each phase reaches its level shifter through 1 kOhm from a dac_bridge with
5 ns edges, the logic's output stage as a Thevenin source. Kit buffers stood
there before, and the first switching step of one at a phase edge failed
Newton at every step size, which voided one to five transients of each
sign-off. The bridges' high level is the final vddl, so the wrapper holds the
phases low until 12 us, after the supply ramp, and `ahead` leads that edge
too. The spinning transients (the channel deck and the step bench's two
transients) also set `cshunt=1e-15`, 1 fF from every node to ground, less
than any drawn node carries. Settle runs, operating points, .ac and .noise
keep their nodes as drawn and the held phases their kit buffers, because
there the added 1 fF moved the servo's pseudo-resistor nodes at the end of a
settle run and Newton failed from them (note "channel: transients stopped at
a phase edge in the hall_bias bandgap").

The step bench takes the coil path's gain from .ac at 200 kHz at the
operating point with settle high, where every node has a DC path, after a
2 ms settle run from the supply ramp. With settle high the servo is a fast PI
loop that shunts part of the coil current at lower frequencies, and the coil
path does not see the ccia's DC state. The Hall path's gain comes from a
spinning transient with the coil active, so that V_OH cancels the field at the
ripple integrator as in service, at +2 mT over one period one period into the
slow mode and at -2 mT over one period 0.6 ms after the reversal. The trim
code then makes the Hall gain equal to the coil gain, and a second transient
at that code applies the 1 mT step a quarter period into a phase, then +5 mT
and -5 mT.

The held bench holds the switches in phase 1 and the ripple loop closed in
phase 1 for the same reason, and gives bandwidth and noise from one settle
run. With settle low the ccia's virtual grounds and the servo integrator's
input have no DC path but their pseudo-resistors, so their DC level is set by
pA over time constants of up to a second, and a short pseudo-transient never
reaches it. `benches/channel_deck.py` therefore finds the held operating point
in ngspice runs of its own. The first settles the channel for 0.3 s from the
supplies ramped from zero in 10 us, with settle high for its first 1 ms. Where
that stops, it falls back to a short pseudo-transient start with 10 ns, then
2 ns steps, and last to the supplies ramped in 3 us. The end state of the
settle run is the DC state that is judged. The next run seeds every node with
that end state and finds the operating point with settle low, with a DC-only
hold (100 MOhm in series with 1e12 H) from each of the three pseudo-resistor
nodes to the other end of its element, without which Newton does not
converge. It tries three ways in turn: Newton followed by ngspice's gmin and
source stepping, the stepping alone from the seeds, and the first again with
1e-12 S from every node to ground (gshunt). Each of these ends in a Newton
solution. ngspice's last fallback, a pseudo-transient, does not and is
refused. An operating point that lies more than 50 mV from the settled state
on a main node of the channel is another DC state and is refused too. The
analysis then runs with the first way that gave one.

The held run fails at the end of the settle run beyond these limits.

| Figure | Limit |
|---|---|
| each ccia virtual ground against its output | 30 mV |
| ccia input-to-output error, differential | 5 mV |
| ripple integrator output, differential | half its range of vdd - 0.8 V |
| servo integrator input against its tap | 30 mV |

Held in phase 1, the integrator sets the inverting stage to follow V_OH at
DC, so the inverting stage split is printed but not judged. Each held run
also prints the way used and why the others were not, the shift of the
operating point from the settled state and the hold currents as notes.

The noise estimate reads the chopped stages at their white floor and weights
each source by its transfer in spinning operation (section 2). The gain
resistors of the inverting stage and the ripple loop's Rc lie outside the
choppers and carry baseband signal, so their flicker noise stays in the
estimate.

The transconductor bench of `signoff/coil_gm.toml` loads coil_gm with C_AC
and the combiner's virtual ground, and holds V_OH with the coil servo in its
settle-high state. Newton does not find its operating point from ngspice's own
start at -40 C, so it runs a 3 ms settle transient and seeds Newton from its
end state (note "Coil transconductor: operating point of the transconductor
bench"). It fails when V_OH sits more than 50 mV from the servo's target, and
reads the upper -3 dB point against the gain at 200 kHz.

## 5 CPU time

The long runs were timed by ngspice's own count (`rusage`) in the sign-off run
of section 2, eight runs at a time on 8 cores. The channel and step benches
print the CPU time and time points of their transients as notes, and the held
bench those of its settle run.

| Run | tt | slow | fast | Mismatch samples 1 to 5 |
|---|---|---|---|---|
| channel, 1.625 ms | 386 s, 33,794 points | 441 s, 34,769 points | 433 s, 32,170 points | 392 to 483 s, 33,414 to 33,953 points |
| step, Hall-gain transient, 1.72 ms | 419 s, 40,597 points | 438 s, 41,235 points | 430 s, 40,421 points | |
| step, step transient, 1.65 ms | 463 s, 34,127 points | 429 s, 35,229 points | 425 s, 32,708 points | |
| held, settle run, -40 C | 361 s | 263 s | 351 s | |
| held, settle run, 105 C | 115 s | 76 s | 180 s | |

Each run stays within the aim of 15 minutes of CPU, and the step bench at
slow took at most 15.5 minutes from its first file to its last (its two
transients 14.5 minutes of CPU), within its aim of 30.
The spec group of the sign-off took 20.1 minutes, and the whole of `.ci/run`
21.1 minutes with 136 minutes of user CPU time, within the aims of 45
minutes on 8 cores and about 200 CPU-minutes.

The channel runs took about 4 to 6 % fewer time points than in the sign-off
run of dcd181e (34,100 to 37,100), where kit buffers drove the phases and no
node had a floor. The CPU time of each transient fell by about half (from
749 to 912 s). That is more than the time points explain. Whether the
machine of the earlier run was slower or more loaded was not checked. In
earlier runs about 1,600 of the 1,900 accepted time points of each spinning
period lay at the four clusters of phase edges, and this was not counted
again. The looser tolerances that would cut them stopped every channel run
in the supply ramp in those runs (note "channel: transient too slow for CI").

## 6 Layout

coil_gm is the one drawn block. `layout/coil_gm.py` places the kit's PCells
with klayout.db and writes `build/layout/coil_gm.gds` and the picture
`layout/coil_gm.png` (`make layout`). The input pair and each mirror are rows
of common-centroid units with dummies at their ends, the pair's units each in
a well tied to its own source, R_deg is an interdigitated rppd pair, and the
1 MOhm input resistors are rppd strings. A vertical Metal3 channel beside the
rows carries every net, and every port is labelled on metal in the top cell.

`signoff/coil_gm.toml` signs the block off alone, with the extracted netlist
(capacitance only) in the transconductor bench. In the sign-off run of
`.ci/run` on commit 880b14b it had no DRC error and its LVS matched 42 devices
and 8 ports. The
planted layout fault (`tests/faults/pair_centroid_swap.patch`, one unit of the
pair entered as the other side's) was caught by LVS.

The transconductor bench gave these -3 dB bandwidths before and after
extraction. The schematic figures come from `signoff sim signoff/coil_gm.toml
transconductor --schematic` on commit 8ed2f67 with the same
block and bench, and the extracted ones from that run of `.ci/run`.

| Corner | schematic -40 C | schematic 105 C | extracted -40 C | extracted 105 C |
|---|---|---|---|---|
| tt | 7.726 MHz | 7.481 MHz | 7.117 MHz | 6.860 MHz |
| slow | 7.292 MHz | 7.072 MHz | 6.660 MHz | 6.425 MHz |
| fast | 8.217 MHz | 7.912 MHz | 7.636 MHz | 7.320 MHz |

The channel benches of `signoff/coilsense.toml` simulate coil_gm from its
layout too. Magic's extraction writes every drawn unit and every resistor
segment as a device of its own, which made a channel transient take 1.65
times the CPU, so `layout/coil_gm_merge.py` (`make merged`) joins the parallel
units and the series segments back into the schematic's devices and moves
all of Magic's capacitance onto the nets that remain. signoff takes that
netlist as coil_gm's `extracted` netlist after its own LVS match (note "Coil
transconductor: its extraction in the channel benches"). The merged netlist
gave 7.049 and 6.800 MHz in the transconductor bench at tt, -40 C and 105 C,
against 7.117 and 6.860 MHz for Magic's flat netlist, because the body
capacitance of each 1 MOhm input string sits at its two ends.
