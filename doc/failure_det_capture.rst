Capture dead zone after hold
============================

The detector misses the error budget at the typical corner. The stored
amplitude is 1.46 dB low at 40 mVpp one period after release and 0.35 dB low
at 630 mVpp (``signoff sim signoff/dev_det.toml peakdet --corner typ``,
schematic). The budget is 0.2 dB.

During a hold the input stays below PK, so the transconductor sources its
full tail current and its output rails (OP near VDDA, the trough gate near
VSS). At the next crest the input exceeds PK by only a few millivolts, so the
output returns at gm times that error. With about 80 fF on the node it needs
hundreds of nanoseconds to cross 0.45 V, and the crest is gone before the
charger conducts. PK therefore settles about 2 mV below the crest at 40 mVpp
and 9 mV below at 630 mVpp.

Planned fix: clamp the output swing in hold to just beyond the charger's off
point, with the clamp referred to the same device threshold as the tracking
level. Adaptive tail current would also work. A passive NMOS clamp fails
because NMOS subthreshold current at 0.2 V is already tens of nanoamperes.
