Behavioural model
=================

The model is the AGC loop written as its equations, in ``harlev/model.py``,
with NumPy alone. Its parameters are measured at one corner by the block
simulations of the ``model`` command bench, which then compares the model
with the whole macro on transistors at 200 mVpp. ``make model`` runs the
model at typ from the parameters of the last sign-off run and writes the
records too long for CI: an amplitude sweep, output spectra, step responses
and a noise budget. Every figure that the model gives is a model figure, and
names the run that measured its parameters.

Equations
---------

Amplitudes are differential peaks. A 40 mVpp input is a = 20 mV, and each
detector stores its crest minus its trough, which is a again.

Gain law. The VGA deck sweeps VCTRL from 0.1 to 1.1 V in 20 mV steps at 25
DC input differentials from -350 to +350 mV, and keeps the DC transfer of the
main chain, the auxiliary chain and each one's stage 1 (``T_main``,
``T_aux``). The model interpolates them linearly in VCTRL and input, and
holds the end values outside 0.1 to 1.1 V. The main VGA at the tone is its DC
law scaled by its small-signal response at 2 MHz against DC, r(VCTRL), taken
at every 50 mV of VCTRL::

    v_out(t) = r(VCTRL) * T_main(VCTRL, v_in(t))

Detectors. A detector's crest half c and trough half t are 0 (at VRST) while
it is in reset. Otherwise they track the input, and from one tone period
after the release they also grow in hold::

    c <- max(c + g(a)/2 * dt, (v_in + e(a)) / 2)
    t <- max(t + g(a)/2 * dt, (e(a) - v_in) / 2)
    A = c + t

The capture error e(a) is measured one period after the release, so it holds
the growth up to there, and the growth rate g(a) over the rest of the hold.
Both are interpolated in log amplitude between 40, 160 and 630 mVpp. The sequencer's schedule is fixed.
Model time 0 is its start S, 0.44 us after the release. Detector 1 resets at
S + 0.5 us and detector 0 at S + 1 us, each for 125 ns every 1 us, and every
reset ends at a crest of INP, as in the macro benches.

Selection. The comparator passes the other detector once its stored
amplitude exceeds the selected one's by the hysteresis h, and the mux never
passes a detector in reset.

Error amplifier. Its output is its DC gain A0 with two poles, about the VCTRL
(Vq) at which its offset Vos was measured, and is held between 0 V and VDDA::

    VCTRL = Vq + A0 / ((1 + s/w1) (1 + s/w2)) * (VREF + Vos - T_aux(VCTRL, A))

The loop runs in 1 ns steps. Its static solution, which sets the gain for the
spectra, is the VCTRL at which ``T_aux(VCTRL, a + e(a)) = VREF + Vos - (VCTRL
- Vq) / A0``. The second pole f2 is where the amplifier's phase has fallen 135
degrees from its DC value.

Noise. The input-referred density at 2 MHz is the power sum of the 500 ohm
sources, stage 1, stage 2 and the bias. Stage 2's own noise is referred to
the input through stage 1's gain law, so it grows as the gain falls::

    v_n^2 = v_source^2 + v_stage1^2 + (v_stage2,own / G1(VCTRL))^2 + v_bias^2

The model leaves out the auxiliary VGA's own poles near 60 MHz, the error
amplifier's slew and the zero near its unity-gain frequency, the mux offset,
the shape of the detector's charging (it captures at the first crest), the
main VGA's response away from 2 MHz, the detectors' noise, and mismatch.

Running it
----------

signoff runs the bench ``model`` (``python3 -m harlev.model bench``,
``harlev/modelbench.py``). You can run it alone with::

    signoff sim signoff/harlev.toml model --corner typ --out /tmp/model/typ

It writes four decks from ``benches/model/`` into its run folder, with the
corner's header and the cells' netlists (the VGA stages extracted), and runs
them two at a time, ``macro.sp`` then ``peakdet.sp`` beside ``vga.sp`` then
``erramp.sp``:

==============  ================================================================================  ===========
Deck            What it simulates                                                                 Time at typ
==============  ================================================================================  ===========
``vga.sp``      DC transfer of both chains over VCTRL and input; .ac; .noise at the 40 mVpp gain  104 s
``peakdet.sp``  detector capture and hold at 40, 160 and 630 mVpp; comparator hysteresis          52 s
``erramp.sp``   error amplifier offset at regulation and open-loop .ac                            1 s
``macro.sp``    whole macro at 200 mVpp for 5.5 us, sequencer RTL with kit-cell drivers           67 s
==============  ================================================================================  ===========

``macro.sp`` takes the envelope bench's tolerances and KLU. signoff runs the
bench at its row's corners, typ alone: ``signoff sim`` without ``--corner``,
which takes each row's corners, ran it at typ only, in 130 s. The bench writes
``model_params.json`` into the run folder, naming the corner, the run and the
commit, and prints the block figures, ``out_transistors_mvpp`` and
``out_model_mvpp`` (each the mean envelope over the last 1 us, which holds one
period after each capacitor's refresh), ``agree_db`` (the row
``model_agreement``, 20 log10 of the model's over the transistors'), and the
model's worst-period envelope error at 40 and 630 mVpp (``model_err_40_db``,
``model_err_630_db``), so that a fault in a block moves a model figure. Any
ngspice error, failed measure, co-simulation warning or missing figure ends
it with a non-zero status.

``make model`` reads ``build/signoff/harlev/spec/model/typ/model_params.json``,
which the sign-off run of ``make test`` leaves, and stops with a message if it
is missing. ``make model PARAMS=path`` takes another parameter file of corner
typ. It writes these tables to ``build/model/``, and the plots
``doc/model_sweep.png``, ``doc/model_steps.png`` and ``doc/model_noise.png``:

================  ==============================================================================
File              Contents
================  ==============================================================================
``gain_law.csv``  small-signal gain of each stage, main and auxiliary, over VCTRL
``sweep.csv``     25 log-spaced inputs from 40 to 630 mVpp: output and error of the worst period
``spectra.csv``   harmonics 2 to 9 of the main VGA at the 40 and 630 mVpp gains
``steps.csv``     envelope of each period through the steps bench's schedule
``noise.csv``     input-referred noise by stage at the 40 mVpp gain
``summary.json``  the figures above, for the datasheet generator
================  ==============================================================================

The sweep takes the worst period of the last 1 us at each input, as the
envelope bench does, and the steps follow the steps bench: 400 to 40 mVpp
275 ns after a detector-0 reset ends, back to 400, then 630 to 63 and back.

Parameters
----------

================  ================================================  ================================
Parameter         Source                                            Typical
================  ================================================  ================================
gain law          ``vga.sp``, 25 inputs by 51 VCTRL points          main chain 20.0 dB at 0.745 V
VCTRL at 40 mVpp  ``vga.sp``, auxiliary output 200 mV for 20 mV in  0.745 V
r(VCTRL)          ``vga.sp``, .ac, 2 MHz against 10 kHz             1.080 at 0.1 V to 0.997 at 1.1 V
capture error e   ``peakdet.sp``, one period after release          -0.80, +0.02, +2.97 mV
growth in hold g  ``peakdet.sp``, over the last 370 ns of the hold  +2.10, +0.84, -0.14 mV/us
hysteresis h      ``peakdet.sp``, slow ramp                         3.15 mV
A0, f1, f2        ``erramp.sp``, 1 pF and 20 uA on VCTRL            83.6 dB, 122 Hz, 25.6 MHz
Vos at Vq         ``erramp.sp``                                     +0.06 mV at 0.601 V
noise by stage    ``vga.sp``, .noise at 2 MHz, by device name       27.8 nV/rtHz in all
================  ================================================  ================================

The detector figures are at 40, 160 and 630 mVpp, each released at a crest.
The typical column comes from the run below.

Results
-------

Every figure below comes from the ``model`` bench at typ in the whole
sign-off run of ``.ci/run`` on a clean clone of commit 9094a94 (146 s, beside
the other benches), with the VGA stages extracted and every other block its
schematic, and from ``make model`` on that run's parameter file.

==================================  =================  ========================================
Figure                              Typical            Source
==================================  =================  ========================================
regulated output at 200 mVpp        397.8 mVpp         whole macro, transistors
regulated output at 200 mVpp        396.4 mVpp         model
``agree_db`` (limit ±0.5 dB)        -0.03 dB           model against transistors
``model_err_40_db``                 +0.20 dB           model
``model_err_630_db``                +0.01 dB           model
envelope error, 40 to 630 mVpp      -0.08 to +0.20 dB  model, ``make model``
THD at the 40 mVpp gain             -69.5 dBc          model, ``make model``
THD at the 630 mVpp gain            -42.8 dBc          model, ``make model``
settling after a -20 dB step        1.0 us             model, ``make model``
settling after a +20 dB step        500 ns             model, ``make model``
input-referred noise, 40 mVpp gain  27.8 nV/rtHz       model, ``make model``, a .noise estimate
==================================  =================  ========================================

The ``thd`` bench at typ in the same run (transistors with extracted stages)
gives -72.3 and -42.6 dBc at the 40 and 630 mVpp gains. The ``envelope``
bench at typ in the same run (transistors with extracted stages, the
sequencer's RTL) and the model's sweep, each the worst period of the last
1 us at each input, are:

=================  ===============  =========
Input, mVpp        Transistors, dB  Model, dB
=================  ===============  =========
40                 +0.21            +0.20
63 (model 63.3)    +0.18            +0.04
100 (model 100.3)  -0.10            -0.05
160 (model 158.7)  -0.13            -0.08
250 (model 251.3)  +0.14            -0.03
400 (model 397.9)  +0.28            +0.01
630                -0.03            +0.01
=================  ===============  =========

The model is within 0.27 dB of the transistors at every level.

The noise budget at the 40 mVpp gain is 4.1 nV/rtHz from the 500 ohm
sources, 27.1 from stage 1, 4.6 from stage 2 and under 0.1 from the bias,
27.8 in all. The model's settling times are whole tone periods, because the
envelope is taken a period at a time.

The whole run takes the bench at typ only. One run at ``slow_cold``
(``signoff sim signoff/harlev.toml model --corner slow_cold`` after the merge
0caa603, whose cells 9094a94 leaves unchanged) gave ``agree_db`` = +0.05 dB
and ``model_err_40_db`` = -1.50 dB, while the ``envelope`` bench of the whole
run read +0.58 dB at 40 mVpp there: the detector deck's capture error at ``slow_cold`` (the
``det_capture_40`` row in ``signoff/pending``) enters the model's 40 mVpp
figure whole, so the model is no guide to the 40 mVpp envelope at that corner.

.. image:: model_sweep.png

.. image:: model_steps.png

.. image:: model_noise.png

``make model`` drew the three plots from the parameters of the typ run above
(commit 9094a94).
They are model figures.
