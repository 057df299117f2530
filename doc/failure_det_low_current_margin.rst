Crest loop margin at nanoampere charging currents
=================================================

With the output cascode in place, the crest loop had 6.7 degrees of phase
margin at a 1 nA load and 44 degrees at 10 nA
(``signoff sim signoff/harlev.toml stability --corner typ``, schematic). The
cascode then carries only a few nanoamperes, so its source conductance and the
capacitance on OP form a pole near the 0.5 MHz crossover.

The fix runs about 0.2 uA of standing current through the cascode. Two
matched NB sinks take it out of OP and, through a PMOS mirror, put it into the
charger gate, so the charger mirror never sees it. The margins are now
61 degrees at 1 nA and 59 degrees at 10 nA.

The mux followers had 40 degrees into 0.5 pF. The Miller capacitor went from
about 0.3 pF to 0.6 pF, which gives 61 degrees.
