# channel: held operating point with settle low

## Seen
The first bandwidth runs at tt stopped with "Transient op failed, timestep too small" after Newton, gmin stepping and source stepping had failed. The benches were then given `optran 0 0 0 10n 50u 0`, and the held points they found put the ccia's virtual grounds 0.1 to 0.5 V from its outputs and the inverting stage at its rails.

## Cause
Those points were not operating points. With its first three arguments at 0, ngspice's optran skips Newton altogether and keeps the last state of a 50 us pseudo-transient as the operating point. Zero-volt meters in series with the ccia's Cin units read 1.6 pA each at that point, so the virtual grounds were still moving. A later `op` from such a state failed because Newton needs several hundred iterations on the pseudo-resistor nodes (more than 1000 at fast, -40 C) against a default limit of 100, and ngspice then fell back to the pseudo-transient again. After a stepped operating point ngspice also keeps 1e-12 S from every node to ground, which is 1.6 pA out of a mid-supply node and moves a pseudo-resistor node by volts.

## Fix
benches/channel_deck.py finds the held operating point in two runs. The first takes the short pseudo-transient with settle high, releases settle after 1 ms and runs on to 0.3 s with a 5 ms maximum step. The second seeds every node of that end state with .nodeset (not the coil model's inductor node, which makes it singular) and finds the operating point with settle low, with gmin at 1e-15 (first by Newton with itl1 at 10000; the ways now used follow below).

Even from that seed, Newton failed at tt, -40 C while the coil servo's integrator input hung on its 40 GOhm element alone. With settle high it converged in 8 s, and so it did with settle low once the servo alone was kept in its fast settle (scratch decks). The second run therefore gives each of the three pseudo-resistor nodes 100 MOhm to the other end of its element in series with 1e12 H, a DC-only path. The servo bench's corner moved from 16.471 Hz to 16.466 Hz with such a hold in place, so the small-signal figures are those of the bare circuit. The DC state is judged at the end of the settle run, and the bench prints the hold currents at the operating point, which show how far the two states differ (38 to 40 fA on the ccia nodes and a few fA on the servo at tt and slow, -40 C, that is under 1 mV across the pseudo-resistors). A run whose operating point is not a Newton solution fails (first any log with a pseudo-transient, gmin stepping or source stepping; now the pseudo-transient, as below), and so does a run whose settled ccia virtual grounds sit more than 30 mV from their outputs, whose inverting stage is split by more than 0.5 V, or whose servo integrator input sits more than 30 mV from its tap. bandwidth and noise use it. The step bench's coil gain first used it too, and now takes the operating point with settle high after a 2 ms settle run, because the coil path does not see the ccia's DC state and the held settle run took up to 19 minutes.

At fast, -40 C the settle run did not start. Its short pseudo-transient with settle high stopped with "timestep too small" at the Hall plate model, and ngspice's Newton, gmin and source stepping failed there too. It now retries with 2 ns steps in place of 10 ns, which goes through.

At tt and slow, 105 C the Newton run, with the holds, had not converged when signoff stopped the run at 30 minutes in the sign-off run, although it takes 4 to 6 s at the other four corners and temperatures. Scratch runs at tt, 105 C showed why (`signoff sim ... bandwidth --corner tt --at temp=105` and decks cut from it). Plain Newton from the settled state did not converge within 100 or 200 iterations, nor from a seed at the final solution itself, nor with reltol 1e-2, vntol 1e-3 and abstol 1e-8; ngspice's dump after the failure showed no node moving in its sixth digit, so a device keeps reporting non-convergence there, which was not traced to one device (replacing the bandgap by a source changed nothing). With itl1 at 10000 each failing Newton and each gmin step ran for minutes. After 200 or more iterations the gmin stepping that follows failed too; after 100, true gmin stepping completed in about 45 s for the bandwidth deck, but not for the noise deck, whose only difference at DC is nil (two 1e-18 F capacitors), and there neither gmin stepping from the seeds without Newton nor ngspice's fixed-step variants completed. With 1e-12 S from every node to ground (gshunt) source stepping completed on the noise deck.

The second run therefore became two. A short deck finds the operating point alone, trying in turn: Newton with 100 iterations followed by ngspice's own stepping; stepping from the seeds without Newton first; and the first again with gshunt at 1e-12 S. The analysis deck then runs with the first that gives an operating point near the settled state, and the bench prints the ways it did not use with their reason. Newton, and gmin or source stepping that completed, end in a Newton solution of the circuit at its own gmin with no added diagonal conductance; only the pseudo-transient, ngspice's last fallback, does not, and a run that uses it fails. gshunt puts 1 TOhm from every node to ground, device-internal nodes and each capacitor's inner node included, and adds no noise in ngspice. On a ccia virtual ground, with its ten Cin units and the devices on it, that came to 21.7 pA, which the 100 MOhm hold carries with 2.2 mV across it (tt, 105 C); in parallel the same conductances make some 50 GOhm, against the pseudo-resistor's few GOhm, so the ccia's high-pass corner moves by a few percent and nothing faster moves.

Stepping can end on another DC state. At slow, 105 C, with the first cut of the ccia and itl1 at 10000, Newton itself converged to a state with the inverting stage split by 1.45 V and the ccia outputs 75 mV apart, where the settle run had ended at 9 mV and 0.03 mV. The operating point must therefore lie within 50 mV of the settled state on the channel's outputs, the ccia and inverting-stage outputs, V_OH and the ripple integrator's outputs, or the next way is tried; each run prints how far it moved (0.05 to 1.2 mV in the scratch runs above).

The settle run now starts from the supplies ramped from zero in 10 us with settle high, as the chip powers up, and falls back to the short pseudo-transient with 10 ns and then 2 ns steps. With the ccia cell of the note "ccia DC path with settle low" the pseudo-transient stopped with "timestep too small" at slow, -40 C even with 2 ns steps (the bias block's start-up node went to -3.2 V), and the ramp went through. At fast, 105 C the ramp start stops 3 us into the ramp with "timestep too small" at the bandgap's npn13G2 in hall_bias (`signoff sim` of the bandwidth bench at that corner), as the note "hall_bias: bandgap transistors stop a long transient" saw at tt during power-up, and the pseudo-transient start with 10 ns steps goes through; the bench names the failed start and its log in a note. At fast, -40 C the ramp start ended closer to the DC state than the pseudo-transient had (0.05 mV against 8.58 mV of operating-point shift, 0.07 mV against 0.46 mV of ccia error).

With the first-cut ccia the virtual grounds settled within 1 mV of their outputs at tt and slow, -40 C, and 17.5 mV, 21.9 mV and 24.7 mV above them at fast, tt and slow, 105 C (scratch runs), close to the 30 mV limit. The cell of the note "ccia DC path with settle low" replaced it: 0.08 mV at slow, -40 C and 0.17 mV at tt, 105 C in the same benches. The figures of the `signoff sim` runs of the held benches at every corner and temperature are in the README.
