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

The figures below come from the sign-off run of `.ci/run` on a clean clone of
commit 6ae1961, whose circuits and benches are these, on the schematic
netlists, since no layout is drawn yet (its spec/values.csv and the command
logs of each run). The bandwidth, noise, servo and stab_ccia figures were the
same in `signoff sim signoff/coilsense.toml BENCH --schematic` of each bench.
Where a row also runs at -40 C and 105 C, the worse of the two is given. Rows
that are not measured yet are on the pending list.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| trim_low | at most -25 % | -25.53% | -25.52% | -25.54% | trim |
| trim_high | at least 25 % | 25.14% | 25.13% | 25.15% | trim |
| trim_step | at most 1 % | 0.3995% | 0.3993% | 0.3995% | trim |
| bias_startup | at most 20 us | 8.96 us | 10.32 us | 7.845 us | startup |
| servo_corner (105 C) | at most 50 Hz | 16.63 Hz | 11.57 Hz | 26.21 Hz | servo |
| ccia_phase_margin | at least 45 deg | 61.76 | 61.52 | 61.4 | stab_ccia |
| ccia_cm_phase_margin | at least 45 deg | 55.75 | 57.9 | 53.37 | stab_ccia |
| inverting_phase_margin | at least 45 deg | 83.84 | 83.8 | 84.13 | stab_inverting |
| inverting_cm_phase_margin | at least 45 deg | 84 | 85.1 | 82.1 | stab_inverting |
| integrator_phase_margin | at least 45 deg | 89.81 | 89.83 | 89.79 | stab_integrator |
| integrator_cm_phase_margin | at least 45 deg | 112 | 113 | 111 | stab_integrator |
| combiner_phase_margin | at least 45 deg | 88.97 | 90.02 | 87.49 | stab_combiner |
| combiner_cm_phase_margin | at least 45 deg | 67.53 | 70.29 | 64.13 | stab_combiner |
| servo_phase_margin | at least 45 deg | 64.23 | 60.28 | 66.71 | stab_servo |

The stability rows of the ccia take the lower margin of settle low and settle
high, for the ccia cell with the replica-biased DC path (below); each of its
runs found the operating point by Newton. The servo and combiner margins are taken
about the end of a 1 ms pseudo-transient, not a DC solution (pending rows
stab_servo_operating_point and stab_combiner_operating_point).

The held benches give these figures at each temperature end, in the same
sign-off run.

| Row | Limit | tt -40 C | tt 105 C | slow -40 C | slow 105 C | fast -40 C | fast 105 C |
|---|---|---|---|---|---|---|---|
| bandwidth | at least 1 MHz | 7.62 MHz | 7.48 MHz | 7.14 MHz | 7.03 MHz | 8.20 MHz | 8.00 MHz |
| noise (estimate) | at most 60 uT rms | 27.21 uT | 43.79 uT | 29.97 uT | 46.99 uT | 24.52 uT | 41.35 uT |
| settled ccia input to output (bandwidth run) | at most 30 mV | 0.26 mV | 0.16 mV | 0.08 mV | 0.22 mV | 0.13 mV | 0.12 mV |
| settled inverting stage split (bandwidth run) | at most 0.5 V | 10.0 mV | 11.4 mV | 7.0 mV | 8.6 mV | 11.5 mV | 12.4 mV |

The noise is an estimate from .noise with the switches held. Each source is
weighted by its transfer in spinning operation: the ripple integrator's
outputs are held at AC ground for the sweep, because spinning its choppers
move baseband noise away from it. Held in phase 1 with the loop closed the
same estimate gives 186 uT rms at tt, -40 C. The chopped stages' flicker
generators are removed. That removal also takes out the flicker of the
inverting stage's gain resistors and the ripple loop's Rc, which carry
baseband signal outside the choppers, and their share has not been measured.
The ccia's pseudo-resistor noise is kept at full weight, although spinning
moves it to f_spin, so that share is pessimistic. The coil transconductor
gives most of the figure (23.8 uT of 27.2 at tt, -40 C, the ccia 12.5 uT). At
slow, 105 C the coil transconductor adds 40.9 uT and the ccia 22.0 uT.

The held operating point is judged at the end of the settle run. The ccia's
virtual grounds sat within 0.26 mV of their outputs at every corner and
temperature (table above). The ccia's DC path is a replica-biased
pseudo-resistor pair of about 4.5 GOhm with its wells at the outputs, and no
junction on the virtual grounds carries bias (note "ccia DC path with settle
low"). With the 240 fF Cf that puts the stage's high-pass corner at 149 Hz at
tt, 27 C and between 95 Hz (fast, -40 C) and 223 Hz (fast, 105 C), so a 10 kHz
square wave sags 4.6 % over each half period at tt and 2.9 % to 6.8 % over the
corners. These corner figures come from an .ac of the stage alone on a
standalone deck, which is not committed; they were not measured in the
channel. At tt and slow, 105 C Newton alone does not find the held operating
point; there the benches used ngspice's stepping with 1e-12 S from every node
to ground, which puts about 20 pA through the ccia's DC holds, that is 2 mV
across them (section 4).

## 3 Use

The simulations need the tools of this machine image: ngspice with its
d_cosim code model, Icarus Verilog, Yosys with read_slang, and the IHP SG13G2
kit under `$PDK_ROOT`. `signoff` is the project's sign-off tool and must be
installed. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is on the pending list.

Build the views and run the whole channel spinning at typical:

    make channel

The run takes about 18 minutes of CPU. After reset is released the sequencer
holds settle for 4 spinning periods and the fast mode of the ripple loop for 4
more, so the output is valid 0.8 ms after reset, and the offset window runs
from 0.82 ms to 1.62 ms.

Run the measurement tests and the sign-off of every configuration:

    make test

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
never ahead of a step that ngspice rejects ("time reversal" in the shim, which
voids a run); the wrapper runs its clock and reset early by that delay. Its
output `ahead` leads every phase change by 1 ns and sets a breakpoint there,
because edges met after a long step stalled the solver (notes "sequencer: time
reversal in d_cosim with the clock inside Icarus" and "sequencer: phase edges
met after a long step").

The step bench takes the coil path's gain from .ac at the operating point with
settle high, where every node has a DC path, after a 2 ms settle run from the
supply ramp. The coil path does not see the ccia's DC state. The Hall path's
gain comes from a spinning transient with the coil silent, at +2 mT over one
period after the fast mode and at -2 mT over one period 0.6 ms after the
reversal. The trim code then makes the Hall gain equal to the coil gain, and a
second transient at that code applies the 1 mT step a quarter period into a
phase, then +5 mT and -5 mT.

The held benches (bandwidth and noise) hold
the switches in phase 1 and the ripple loop closed in phase 1 for the same
reason. With settle low the ccia's virtual grounds and the servo integrator's
input have no DC path but their pseudo-resistors, so their DC level is set by
pA over time constants of up to a second, and a short pseudo-transient never
reaches it. `benches/channel_deck.py` therefore finds the held operating point
in ngspice runs of its own. The first settles the channel for 0.3 s from the
supplies ramped from zero, with settle high for its first 1 ms (falling back
to a short pseudo-transient start where the ramp fails). Its end state is the
DC state that is judged. The next seeds every node with that end state and
finds the operating point with settle low, with a DC-only hold (100 MOhm in
series with 1e12 H) from each of the three pseudo-resistor nodes to the other
end of its element, without which Newton does not converge. It tries three
ways in turn: Newton followed by ngspice's gmin and source stepping; the
stepping alone from the seeds; and the first again with 1e-12 S from every
node to ground (gshunt). Each of these ends in a Newton solution; ngspice's
last fallback, a pseudo-transient, does not and is refused. An operating point
that lies more than 50 mV from the settled state on a main node of the
channel is another DC state and is refused too. The analysis then runs with
the first way that gave one. A held run fails when no way gives an operating
point, when a ccia virtual ground sits more than 30 mV from its output, when
the inverting stage is split by more than 0.5 V, or when the servo
integrator's input sits more than 30 mV from its tap at the end of the settle
run. Each held run prints these figures, the way used and why the others were
not, the shift of the operating point from the settled state and the hold
currents as notes.

## 5 CPU time

The long transients were timed on one core of this machine at tt.

| Run | Simulated | CPU | Notes |
|---|---|---|---|
| channel, clock as analog pulse, before `xtrtol` | 100 us | 228 s | about 100 time points per microsecond |
| channel, digital clock with `xtrtol=7` | 200 us | 143 s | stopped later by d_cosim "time reversal" errors |
| channel as committed (analog clock, `xtrtol=7`) | 2.5 ms | more than 30 min | stopped by signoff at its 30-minute limit |
| the same tt deck in ngspice without a time limit | 2.5 ms | more than 70 min | ran without error but was not waited for to the end |
| step, Hall-gain transient and step transient | 2.3 ms and 2.9 ms | not run to the end | stopped by signoff at its 30-minute limit |

Slow and fast corners of the long transients have not been timed. The
channel runs in sign-off stop at signoff's limit of 30 minutes a run, so the
whole-channel rows are on the pending list.

The held benches were timed in the `signoff sim` runs of section 2, twelve
runs at once on 8 cores, by the times at which their files were written. The
settle run from the supply ramp took 4 minutes at slow, 105 C, 6 minutes at
tt, 105 C, 12 minutes at slow, -40 C and 18 to 19 minutes at tt and fast,
-40 C; at fast, 105 C the ramp start failed and the pseudo-transient start
ended after 12 minutes in all. Where Newton found the operating point the
operating-point deck took under 10 seconds. At tt and slow, 105 C the two
refused ways and the gshunt way took 11 to 13 minutes together, and the noise
analysis after them 2.5 to 4 minutes. The longest run, tt, 105 C, took 23
minutes, and the benches set signoff's limit to 45 minutes a run.
