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
and the coil are bench models in `benches/models/`, outside the IP.

## 2 Results

All figures are from the schematic netlists, since no layout is drawn yet,
and come from the sign-off run of `.ci/run` on a clean clone of commit
e9a4765 (its spec/values.csv and the command and post logs of each run). The
commit after it changed only comments, documents and the Python that writes
the settle decks, which it writes unchanged. Where a row also runs at -40 C
and 105 C, the worse of the two is given. Rows that are not met or not
measured yet are on the pending list.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| trim_low | at most -25 % | -25.53% | -25.52% | -25.54% | trim |
| trim_high | at least 25 % | 25.14% | 25.13% | 25.15% | trim |
| trim_step | at most 1 % | 0.3995% | 0.3993% | 0.3995% | trim |
| bias_startup | at most 20 us | 8.96 us | 10.32 us | 7.845 us | startup |
| servo_corner (105 C) | at most 50 Hz | 16.63 Hz | 11.57 Hz | 26.21 Hz | servo |
| ccia_phase_margin | at least 45 deg | 61.76 | 61.52 | 61.4 | stab_ccia |
| ccia_cm_phase_margin | at least 45 deg | 55.75 | 57.9 | 53.37 | stab_ccia |
| inverting_phase_margin | at least 45 deg | 88.2 | 88.2 | 88.24 | stab_inverting |
| inverting_cm_phase_margin | at least 45 deg | 80.48 | 81.68 | 78.75 | stab_inverting |
| integrator_phase_margin (both modes) | at least 45 deg | 89.64 | 89.68 | 89.59 | stab_integrator |
| integrator_cm_phase_margin (both modes) | at least 45 deg | 112.51 | 113.35 | 111.84 | stab_integrator |
| combiner_phase_margin | at least 45 deg | 88.97 | 90.02 | 87.49 | stab_combiner |
| combiner_cm_phase_margin | at least 45 deg | 67.53 | 70.29 | 64.13 | stab_combiner |
| servo_phase_margin | at least 45 deg | 64.23 | 60.28 | 66.71 | stab_servo |

The stability rows of the ccia take the lower margin of settle low and settle
high, for the ccia cell with the replica-biased DC path (below); each of its
runs found the operating point by Newton. The servo and combiner margins are taken
about the end of a 1 ms pseudo-transient, not a DC solution (pending rows
stab_servo_operating_point and stab_combiner_operating_point).

The whole-channel rows come from the same sign-off run.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| supply_current (tt) | at most 5.5 mA | 2.10 mA | 1.58 mA | 2.93 mA | channel |
| offset | -150 to 150 uT | -2.05 uT | -1.48 uT | -2.45 uT | channel |
| ripple | at most 100 uT | 1.09 uT | 0.72 uT | 1.52 uT | channel |
| gain_typical (tt) and gain | 190 to 210 V/T at tt, 140 to 260 V/T | 194.79 V/T | no value | no value | step |
| step_settle | at most 1 us | 0.136 us | no value | no value | step |

On the five mismatch samples at tt the offset was 2.09, -17.84, -28.71 and
-39.16 uT and the ripple 12.75, 12.34, 6.77 and 6.56 uT (samples 1, 2, 3 and
5). Sample 4 and the step transients at slow and fast stopped with "timestep
too small" in the hall_bias bandgap (note "channel: transients stopped at a
phase edge in the hall_bias bandgap"), so those values are missing and stand
on the pending list. The step bench's notes give trim codes of 70 at tt, 46 at
slow and 103 at fast,
with coil path gains of 197.14, 165.52 and 236.33 V/T and Hall path gains at
code 64 of 192.51, 178.15 and 204.69 V/T. The 1 mT step settled at 194.97 mV
at tt, and V_OH reached at most 0.255 V differential over the
+5 mT and -5 mT levels.

Leaving reset with 5 mT present (`make ripple-field` on commit caf8c98, whose
circuits and channel deck are these, tt) gave 189.85 uT of
ripple in the window, against the specification's 100 uT, and 2.10 mA of
supply current. The ripple fell to 52.5 uT in the last period of the fast
mode, jumped to 415 uT when it ended and decayed to 85.2 uT by the last period
of the window (note "ripple_loop: ripple after the fast mode with a field
present"). The offset figure of that run is the field itself at code 64.

The held benches give these figures at each temperature end.

| Row | Limit | tt -40 C | tt 105 C | slow -40 C | slow 105 C | fast -40 C | fast 105 C |
|---|---|---|---|---|---|---|---|
| bandwidth | at least 1 MHz | 7.62 MHz | 7.48 MHz | 7.14 MHz | 7.03 MHz | 8.20 MHz | 8.00 MHz |
| noise (estimate) | at most 60 uT rms | 27.26 uT | 44.32 uT | 30.01 uT | 47.06 uT | 24.57 uT | 41.44 uT |
| settled ccia input to output (bandwidth run) | at most 30 mV | 0.28 mV | 0.17 mV | 0.07 mV | 0.20 mV | 0.13 mV | 0.08 mV |
| settled inverting stage split (bandwidth run) | at most 0.5 V | 10.7 mV | 11.3 mV | 7.6 mV | 8.2 mV | 11.3 mV | 12.3 mV |

The noise is an estimate from .noise with the switches held. Each source is
weighted by its transfer in spinning operation: the ripple integrator's
outputs are held at AC ground for the sweep, because spinning its choppers
move baseband noise away from it. Held in phase 1 with the loop closed the
same estimate gives 186.09 uT rms at tt, -40 C. The chopped stages' flicker
generators are removed. That removal also takes out the flicker of the
inverting stage's gain resistors and the ripple loop's Rc, which carry
baseband signal outside the choppers, and their share has not been measured.
The ccia's pseudo-resistor noise is kept at full weight, although spinning
moves it to f_spin, so that share is pessimistic. The coil transconductor
gives most of the figure (23.8 uT of 27.2 at tt, -40 C, the ccia 12.5 uT). At
slow, 105 C the coil transconductor adds 40.9 uT and the ccia 22.0 uT.

The held operating point is judged at the end of the settle run. The ccia's
virtual grounds sat within 0.28 mV of their outputs at every corner and
temperature (table above). The ccia's DC path is a replica-biased
pseudo-resistor pair of about 4.5 GOhm with its wells at the outputs, and no
junction on the virtual grounds carries bias (note "ccia DC path with settle
low"). With the 240 fF Cf that puts the stage's high-pass corner at 149 Hz at
tt, 27 C and between 95 Hz (fast, -40 C) and 223 Hz (fast, 105 C), so a 10 kHz
square wave sags 4.6 % over each half period at tt and 2.9 % to 6.8 % over the
corners. These corner figures come from an .ac of the stage alone on a
standalone deck, which is not committed; they were not measured in the
channel. At slow, 105 C Newton and ngspice's own stepping do not find the
held operating point, and the bandwidth run used the stepping with 1e-12 S from
every node to ground, which put 19.7 pA through each ccia DC hold, about 2 mV
across it (section 4). At tt, 105 C dynamic gmin stepping found it.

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
benches those of their settle run.

| Run | tt | slow | fast | Mismatch samples 1, 2, 3, 5 |
|---|---|---|---|---|
| channel, 1.625 ms | 860 s, 35,294 points | 934 s, 35,655 points | 910 s, 33,644 points | 917 to 1,029 s, 34,996 to 35,584 points |
| step, Hall-gain transient, 1.72 ms | 891 s, 37,420 points | stopped (see section 2) | stopped | |
| step, step transient, 1.65 ms | 932 s, 35,875 points | stopped | stopped | |

The slow corner's whole channel run sets the cap. It took 15.6 minutes of CPU,
within signoff's default of 30 minutes a run but over the budget of 15
minutes (pending row long_run_cpu). The step bench runs two such transients
after its coil gain and sets its limit to 60 minutes. About 1,600 of the 1,900
accepted time points of each spinning period are steps under 1 ns at the four
clusters of phase edges, where the kit buffers and the level shifters switch.
For comparison, 520 us of the channel at tt took 983 s and 46,724 points with
the clock as an analog pulse, and 283 s and 8,969 points with the clock inside
Icarus (note "channel: transient too slow for CI").

The settle runs of the held benches, for the start that went through, took
these CPU times in the same run.

| Bench | tt -40 C | tt 105 C | slow -40 C | slow 105 C | fast -40 C | fast 105 C |
|---|---|---|---|---|---|---|
| bandwidth | 615 s | 216 s | 397 s | 164 s | 414 s | 312 s |
| noise | 686 s | 238 s | 504 s | 196 s | 984 s | 365 s |

Starts that failed before it add their own time (at slow, -40 C three, at
fast, -40 C two in the bandwidth run). The benches set signoff's limit to 45
minutes a run. The whole sign-off took 47.8 minutes, over the aim of 45
(pending row signoff_time).
