# channel: held operating point with settle low

## Seen
The first bandwidth runs at tt stopped with "Transient op failed, timestep too small" after Newton, gmin stepping and source stepping had failed. The benches were then given `optran 0 0 0 10n 50u 0`, and the held points they found put the ccia's virtual grounds 0.1 to 0.5 V from its outputs and the inverting stage at its rails.

## Cause
Those points were not operating points. With its first three arguments at 0, ngspice's optran skips Newton altogether and keeps the last state of a 50 us pseudo-transient as the operating point. Zero-volt meters in series with the ccia's Cin units read 1.6 pA each at that point, so the virtual grounds were still moving. A later `op` from such a state failed because Newton needs several hundred iterations on the pseudo-resistor nodes (more than 1000 at fast, -40 C) against a default limit of 100, and ngspice then fell back to the pseudo-transient again. After a stepped operating point ngspice also keeps 1e-12 S from every node to ground, which is 1.6 pA out of a mid-supply node and moves a pseudo-resistor node by volts.

## Fix
benches/channel_deck.py finds the held operating point in two runs. The first takes the short pseudo-transient with settle high, releases settle after 1 ms and runs on to 0.3 s with a 5 ms maximum step. The second seeds every node of that end state with .nodeset (not the coil model's inductor node, which makes it singular) and finds the operating point with settle low by Newton, with gmin at 1e-15 and itl1 at 10000.

Even from that seed, Newton failed at tt, -40 C while the coil servo's integrator input hung on its 40 GOhm element alone. With settle high it converged in 8 s, and so it did with settle low once the servo alone was kept in its fast settle (scratch decks). The second run therefore gives each of the three pseudo-resistor nodes 100 MOhm to the other end of its element in series with 1e12 H, a DC-only path. The servo bench's corner moved from 16.471 Hz to 16.466 Hz with such a hold in place, so the small-signal figures are those of the bare circuit. The DC state is judged at the end of the settle run, and the bench prints the hold currents at the operating point, which show how far the two states differ (38 to 40 fA on the ccia nodes and a few fA on the servo at tt and slow, -40 C, that is under 1 mV across the pseudo-resistors). A run whose log shows a pseudo-transient, gmin stepping or source stepping fails, and so does a run whose settled ccia virtual grounds sit more than 30 mV from their outputs, whose inverting stage is split by more than 0.5 V, or whose servo integrator input sits more than 30 mV from its tap. bandwidth, noise and the step bench's coil gain use it.

At fast, -40 C the settle run did not start. Its short pseudo-transient with settle high stopped with "timestep too small" at the Hall plate model, and ngspice's Newton, gmin and source stepping failed there too. It now retries with 2 ns steps in place of 10 ns, which goes through.

At tt and slow, 105 C the Newton run, with the holds, had not converged when signoff stopped the run at 30 minutes in the sign-off run, although it takes 4 to 6 s at the other four corners and temperatures. The cause is not known yet, and those runs stand on the pending list.

With this method the virtual grounds settled within 1 mV of their outputs at tt, 27 C and at slow, -40 C, and 17 mV above them at fast, 105 C (scratch decks of the whole channel). A cell with a stronger DC path is drawn up in the note "ccia DC path with settle low".
