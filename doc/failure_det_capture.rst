Capture dead zone after hold (partly fixed)
===========================================

The detector misses the error budget at the typical corner. The stored
amplitude is 1.46 dB low at 40 mVpp one period after release and 0.35 dB low
at 630 mVpp (``signoff sim signoff/harlev.toml peakdet --corner typ``,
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

Partial fix
-----------

The whole-macro ``agc`` run at typ (schematic) showed the cost: the selected
detector read 92.5 mV for a 99.5 mV pin amplitude at 200 mVpp, and the
output regulated at 442 mVpp, near the 448.8 mVpp edge. The trough was
4.7 mV inside the input and the crest 2.3 mV. A fresh capacitor crept up by
about 1 mV a period after its first crest. The charge that a small error
moves per crest is the transconductor's current times the mirror's share,
and the 5:1 shunt diode gave the charger only a sixth of it.

Two changes were made. The cascode's standing current went from 0.2 uA to
1 uA, which keeps OP's pole higher as the gate returns. The crest shunt is
now as wide as its diode, and the trough shunt twice its diode, so the
charger gets a half and a third of the current at small errors. A trough
shunt as narrow as the crest's left 50 degrees of margin at 100 nA, so the
trough keeps the wider one.

Result (``signoff sim signoff/harlev.toml peakdet --corner typ``,
schematic): the stored amplitude at 40 mVpp is -0.34 dB one period after
release and -0.02 dB at the end of the hold, against -1.46 dB and -0.39 dB
before. The ``det_capture_40`` row is still missed and stays in
``signoff/pending``. In the whole sign-off run the ``agc`` bench regulates at
432.6 mVpp at typ, and the detector margins at typ stay above 54 degrees
(``stability``).
