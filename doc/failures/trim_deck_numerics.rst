Trim deck: code edges that stopped the run, bits that never moved
================================================================

Three faults of the first running trim decks, none of them the circuit's:

- With the six code bits derived from one PWL source by B-sources, and a
  40 ps step limit with reltol 1e-3 to save time, ngspice stopped with
  "Timestep too small ... b0#branch" at a code edge (ss_cold, 1.98 V: 145 ns,
  where a clock edge fell too, and 212.5 ns, the step from code 31 to 32, where
  all six bits switch).
- ``alter @vp$bit[pwl] = [ $wave ]`` inside a foreach loop did nothing and gave
  no error: the running levels stayed at code 0's (ss_cold, 1.98 V, sample 1),
  and the post stopped on "the running IF difference does not fall from code
  31 to 32".
- A .dc sweep of the code restarts every point through gmin stepping (0.56 s a
  point at tt), as separate ops do: ngspice's step from the last point does not
  converge with the replica loop closed (it does with the loop broken).

Fix: each bit's B-source adds a PWL source of its own that carries the running
waveform, so no bit steps inside a B-source; the run keeps the 20 ps limit and
the project's reltol, with KLU for the transient only (the same levels to 1e-10
in three quarters of the time); the idle comparator's clock is held low and the
code edges fall 2.5 ns off the 5 ns grid. The six alters are written out. The
sweep goes straight to gmin stepping (option noopiter): 28 s for 64 points at tt
against 36 s.
