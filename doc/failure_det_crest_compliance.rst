Crest transconductor above its output range
===========================================

The first crest channel tied the folded-cascode output straight to the charger
mirror's gate. Near zero charging current that gate sits within 0.25 V of VDDA,
where the output-side PMOS cascode leaves saturation. The transconductor then
sank about 0.1 uA at balance, so the charger stayed on until the input was
2.4 mV below PK, and PK crept 3 mV above the crest over one hold at 40 mVpp
(``signoff sim signoff/harlev.toml peakdet --corner typ``, schematic).
Lifting the diode-side branch to match did not help, because both branches
were then out of saturation and the balance point moved 5 uA/V with the gate.

The fix puts an NMOS cascode (gate NC) between the transconductor output OP
and the charger gate, so OP stays near NC while the sink current passes. When
OP rises past about VDDA - 0.4 V, a small release stage pulls the gate to VDDA.
The trough channel needs no cascode because its gate stays between 0.45 V and
0.8 V.
