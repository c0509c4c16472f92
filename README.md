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

The figures below come from the sign-off run of commit dcd181e, `signoff run
signoff/coilsense.toml` on a clean clone (its spec/values.csv and the command
and post logs of each run). The channel benches simulate the schematic
netlists, except coil_gm, which they simulate from its merged extraction
(section 6). The later commits changed only the channel post's handling of
repeated time points, documents and the pending list, and `.ci/run` on a
clean clone of commit 9d98141 gave the same figures, sample 1 of the mismatch
run included. Commits bcf05ba to 675367a changed the sequencer model and the
integration method of the spinning transients and then restored both (note
"channel: transients stopped at a phase edge in the hall_bias bandgap").
Where a row also runs at -40 C and 105 C, the worse of the two is given. Rows
that are not met or not measured are on the pending list.

The block rows are given in the following table.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| trim_low | at most -25 % | -25.531 % | -25.521 % | -25.536 % | trim |
| trim_high | at least 25 % | 25.141 % | 25.130 % | 25.148 % | trim |
| trim_step | at most 1 % | 0.3995 % | 0.3993 % | 0.3995 % | trim |
| bias_startup | at most 20 us | 8.96 us | 10.32 us | 7.85 us | startup |
| servo_corner (105 C) | at most 50 Hz | 16.64 Hz | 11.58 Hz | 26.23 Hz | servo |
| ccia_phase_margin | at least 45 deg | 61.72 | 61.49 | 61.35 | stab_ccia |
| ccia_cm_phase_margin | at least 45 deg | 55.74 | 57.89 | 53.35 | stab_ccia |
| inverting_phase_margin | at least 45 deg | 88.20 | 88.20 | 88.24 | stab_inverting |
| inverting_cm_phase_margin | at least 45 deg | 80.48 | 81.68 | 78.75 | stab_inverting |
| integrator_phase_margin (both modes) | at least 45 deg | 89.64 | 89.68 | 89.59 | stab_integrator |
| integrator_cm_phase_margin (both modes) | at least 45 deg | 112.51 | 113.35 | 111.84 | stab_integrator |
| combiner_phase_margin | at least 45 deg | 89.02 | 90.07 | 87.53 | stab_combiner |
| combiner_cm_phase_margin | at least 45 deg | 67.55 | 70.32 | 64.15 | stab_combiner |
| servo_phase_margin | at least 45 deg | 75.41 | 66.42 | 83.07 | stab_servo |

Every stability run reached its operating point by Newton or by stepping
that completed, and the stability script refuses a pseudo-transient one.
stab_servo and stab_combiner seed every node of the coil path from a settle
run of their own (note "stab_servo and stab_combiner: operating point seeded
from a settle run").

The whole-channel rows are given in the following table.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| supply_current (tt) | at most 5.5 mA | no value | 1.583 mA | 2.933 mA | channel |
| offset | -150 to 150 uT | no value | -1.38 uT | -2.27 uT | channel |
| ripple | at most 100 uT | no value | 0.26 uT | 0.79 uT | channel |
| gain_typical (tt) and gain | 190 to 210 V/T at tt, 140 to 260 V/T | no value | 165.12 V/T | 237.50 V/T | step |
| step_settle | at most 1 us | no value | 0.143 us | 0.138 us | step |

At tt the channel bench stopped with "timestep too small" at 0.519633 ms, a
phase edge ("trouble with node demod"), and the step bench's Hall-gain
transient at 69.6331 us, named at the hall_bias bandgap transistor, so the tt
figures of both benches are missing (note "channel: transients stopped at a
phase edge in the hall_bias bandgap"). The same benches met every row at tt
in the sign-off run of 880b14b (offset -1.87 uT, ripple 0.37 uT, supply
2.098 mA, gain 197.02 V/T, settle 0.138 us), with coil_gm's schematic and
without the level shifters' power-up caps and the hall_bias kick load. With
the circuits of dcd181e and the sequencer's phases brought in through
real_to_v ramps in place of the dac_bridge, the sign-off run of 3ee5bbe met
them at tt too (offset -1.90 uT, ripple 0.35 uT, supply 2.0975 mA, trim code
74, gain 197.06 V/T, settle 0.139 us), but stopped the channel at slow in the
supply ramp, mismatch sample 1 and the step bench at slow, so the benches
went back to the dac_bridge. These are the best figures of the rows on the
pending list, after three recorded attempts at the stops.

On the five mismatch samples at tt the offset was -20.08, 1.35, 19.74, 3.85
and -18.98 uT and the ripple 23.10, 6.60, 3.36, 19.31 and 21.67 uT. Every
sample ran to its end. Sample 1's record holds two time points 1e-16 s apart,
printed as one time, which the channel post refused in that run, and its
figures come from the same record read again by the post of the next commit,
which keeps the later of two equal times. The trim codes were 49 at slow and
107 at fast, with coil path gains at 200 kHz of 165.57 and 236.83 V/T and Hall
path gains at code 64, read with the coil active, of 176.07 and 201.77 V/T.
The 1 mT step settled at 165.42 mV at slow, and V_OH reached at most 0.310 V
differential over the +5 mT and -5 mT levels (fast).

The channel bench also prints the ripple of the first and last period of its
window. These were 0.51 and 0.14 uT at slow and 2.21 and 0.62 uT at fast. Leaving reset with 5 mT present (`make ripple-field`,
tt, on the tree of commit 880b14b) gave 56.74 uT of ripple over the window,
212.79 uT in its first period and 2.58 uT in its last. The ccia's fast-mode DC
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
ran on a clean clone of commit 4219df8, with coil_gm extracted, while `.ci/run`
used the same 8 cores. Under that load trim at ff, 3.6 V, -40 C had not
finished within signoff's 30 minutes, and it was run again alone (66 s).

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
3.6 V, -40 C and was refused (note "Coil servo: corner bench at -40 C"). The
channel bench at ff, 3.6 V, -40 C
(`signoff sim signoff/coilsense.toml channel --corner fast --at vdd=3.6 --at
temp=-40 --samples 0`) ran through on a clean clone of commit 675367a, whose
circuits and benches are those of dcd181e: offset -2.49 uT, ripple 0.98 uT,
supply 2.2108 mA, 1,107 s of CPU and 37,254 time points. On the trees of
880b14b and 3ee5bbe it had stopped with "timestep too small" at a phase edge.

## 3 Use

The simulations need the tools of this machine image: ngspice with its
d_cosim code model, Icarus Verilog, Yosys with read_slang, and the IHP SG13G2
kit under `$PDK_ROOT`. `signoff` is the project's sign-off tool and must be
installed. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is on the pending list.

Build the views (the sequencer for d_cosim, its synthesis check and the
coil_gm layout) and run the whole channel spinning at typical:

    make channel

Each run takes about 15 minutes of CPU (section 5). After reset is released
the sequencer holds settle for 4 spinning periods and the fast mode of the
ripple loop for 4 more, up to 0.796 ms, so the output is valid 0.8 ms after
reset, and the offset window runs from 0.82 ms to 1.62 ms.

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
| channel, 1.625 ms | stopped at 0.52 ms | 836 s, 37,076 points | 749 s, 34,122 points | 767 to 889 s, 35,313 to 35,549 points |
| step, Hall-gain transient, 1.72 ms | stopped at 0.07 ms | 837 s, 39,471 points | 807 s, 36,319 points | |
| step, step transient, 1.65 ms | not run | 912 s, 37,283 points | 859 s, 34,548 points | |
| held, settle run, -40 C | 669 s | 479 s | 638 s | |
| held, settle run, 105 C | 259 s | 173 s | 299 s | |

The step bench at slow took about 31 minutes of CPU with its coil-gain runs,
just over the aim of 30.

Each run's elapsed time, from the times of the files in its run folder, adds
up to 220 minutes for signoff/coilsense.toml (channel 102, step 62, held 51,
the block benches 6), against the budget of about 200, with the channel and
step runs at tt stopped early (a whole run of each took about 15 and 30
minutes at the other corners). With eight runs sharing the 8 cores, elapsed
time is close to CPU time. The spec group took 35.4 minutes. The CPU time of
each run, the step bench at slow and the whole are still over the plan's
aims (pending rows long_run_cpu and signoff_time). About 1,600 of the 1,900
accepted time points of each spinning period are steps under 1 ns at the
four clusters of phase edges, where the kit buffers and the level shifters
switch. The looser tolerances that would halve that stopped every channel
run in the supply ramp (note "channel: transient too slow for CI").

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
