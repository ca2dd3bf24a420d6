# Whole channel: the time step collapses at edges

## 1 Finding

Every chain run on the kit's model ended with "Timestep too small", the step at 1.25e-18 s. The stops
fell at edges: VDDD's ramp and VOK's rise (10 to 11.6 us), CLK edges, SMP's fall, and a logic input
crossing its threshold. Nine runs were repeated with every node saved (`write` of all vectors) and read
over their last eight accepted points:

- The accepted steps had already fallen below 1e-15 s, and the run then could not take any larger step.
- ngspice named the electrode's branch currents (`velec#branch`, `vmid#branch`) in most stops, VDARK in
  some and no node ("cause unrecorded") in the rest.
- No node was found more than 0.25 V outside the rails at those stops (the worst was the HI down
  shifter's output, 0.22 V below ground at slow), so this is not the NaN of the note on the VCO's
  transient stops: the model was not thrown out of its range. The upper rail was read as 3.3 V, so at
  slow (VDD 3.0 V) a node up to 0.3 V above VDD would not have shown.
- At two stops a logic input was crossing its threshold slowly. The comparator output LO rested at
  0.30 V and HI at 0.87 to 2.4 V, because the comparators' stages rest at their trip points while they
  auto-zero, and the down shifter and the kit port buffer amplified that into a slow crossing at the
  logic's input.

At a step of 1e-15 s, the 100 nF electrode capacitor stamps 1e8 S and the 10 pF integrator 1e4 S. The
source currents must then converge to abstol (1e-12 A by default) plus reltol times the current, which is
below what the matrix can resolve in double precision. Once an edge has forced the step that small, the
step can only shrink. Loosening abstol moved the stops out, as below; the stand-in model with its Newton
limiting also stopped at VOK's rise until abstol was loosened.

## 2 Runs

Each run is the chain deck cut to 0.5 ms (1 ms where marked), changed only as stated, run with ngspice on
the deck that `signoff sim whole/whole.toml chain` assembles. Cells are those of commit 742ac89 until row 5.
Stop times are in us; "passes" means the slice ran to its end.

| Run | Change | tt | slow | fast |
|---|---|---|---|---|
| 0 | none (previous note) | 11.2 | 100 | 50 |
| 1 | VDD, VDDD and the references up at t = 0 | operating point fails | fails | fails |
| 2 | logic bridges follow VDDD: input threshold VDDD/2 + 1 mV, outputs a fraction of VDDD | 152.2 | 7.3 | 50.2 |
| 3 | run 2 with 5 fF on each logic input net | 11.2 | | |
| 4 | run 2 on the stand-in (limited model) | 11.4 | 11.6 | 11.3 |
| 4b | run 4 with itl4 = 50 | 11.2 | 11.6 | 11.1 |
| 5 | run 2 with the comparator outputs held low in P1E (NOR gates) | 10.1 | | |
| 6 | run 5 with the input threshold at VDDD/2 + 50 mV | 100.2 | 11.1 | 350 |
| 7 | run 6, bridges read the down-shifter outputs ahead of the kit buffers | 100.01 | | |
| 8 | run 6 with method gear | 11.4 | 50.0 | 10.9 |
| 9 | run 6 with a 1 ns RC ahead of each input bridge | 11.2 | 50.0 | 11.3 |
| 10 | run 6 without the kit input buffers, 2 fF on each input net | 50.01 | 50.02 | 50.01 |
| 11 | run 6 without the ammeter in series with the electrode capacitor | 11.0 | 10.9 | 10.9 |
| 12 | run 6 with abstol 1e-9 | 2.3 | passes | 4.1 |
| 13 | run 6 with abstol 1e-8 | 2.1 | | |
| 14 | run 6 with abstol 1e-10 | passes | passes | 250.2 |
| 15 | run 6 with abstol 3e-10 | passes | passes | 10.9 |
| 16 | run 14 with a maximum step of 0.2 us | | | passes |
| 17 | run 14 with abstol 1e-11 | | | passes |
| 18 | run 14 with vntol 1e-5, 1 ms | 6.0 | passes | 950 |
| 19 | run 14 with 10 fF on each input buffer output, 1 ms | 5.9 | passes | passes |
| 20 | run 14 with VDD and the references up at t = 0, 1 ms | operating point fails | passes | passes |
| 21 | run 14 on the stand-in, 1 ms | passes | passes | passes |

The stop moves with every change, by up to three orders of magnitude, and no change helped at every
corner except looser abstol on the stand-in.

## 3 Kept

- The logic's bridges follow its supply (run 6): an input is read against half of VDDD plus 50 mV, and
  an output is a fraction of VDDD. With fixed levels every input crossed at once while VDDD ramped, and
  outputs drove 1.2 V into port buffers still at a fraction of it. With 1 mV the threshold sat in the noise
  while VDDD was near 0 V.
- HI and LO are NOR gates with P1E, so the logic's inputs are low while the comparators auto-zero and
  never rest at mid-rail. This also stops the crowbar current that a mid-rail input draws in the down
  shifters and port buffers. vco_cmp and vco_step_cmp gave the same figures as before at tt
  (8.4 mV, 10.013 mV step).
- The chain and iq decks set abstol to 1e-10 A. The smallest current that these benches read is the
  supply current, in microamperes; the photodiode's 31 pA is a source, not a branch, and node voltages
  keep vntol.
- The traces divide by the nominal supplies, not by the supply vectors, which start at 0 V.

## 4 Full-length runs

See the document on whole-VCO and whole-channel runs, section 4, for the 28 ms runs of run 14 on the
kit's model and of run 21 on the stand-in.
