Bias tree not fed from the IBIAS pin
====================================

Failure: the first whole-macro run at typ (schematic) showed every block
without current after the release. The parent ``harlev_agc`` connected the
IBIAS pin to a net of its own, while ``harlev_bias`` took its input current
on its NB port, so the bias tree's diode never saw the 10 uA.

Fix: the IBIAS pin is the bias tree's NB line. ``harlev_agc`` passes it to
``harlev_bias`` and to every block's NB port, and its header says so. The
``active`` bench now takes its supply current from a transient after the
release, so a starved macro shows as a current far below the budget.
