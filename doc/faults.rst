Planted faults
==============

Each planted fault is a slip that a designer could make, kept as a patch in
``tests/faults/`` and named by a ``[[fault]]`` entry of a configuration in
``signoff/``. The ``faults`` check applies the patch to a copy of the project
and its build, runs the entry's ``build`` command there, and reruns the named
row at each of its corners. The fault is caught when that row fails in the
copy and passes in the project. Nothing in the product changes: the slip
exists only in the copy.

Each patch begins with a line that says it is a deliberate test bug and names
its entry. ``tests/test_faults.py`` checks that line and that each patch
applies to a copy of the files it touches. It does not run signoff.

Faults
------

=======================  ============================================  ========================  ==============================
Entry                    Slip                                          Bench                     Row it fails
=======================  ============================================  ========================  ==============================
``fault_circuit_model``  stage 2's four main floor resistors at the    ``stage``, 4 corners,     ``stage_span_low``
                         first branch's length (144.5 um for 335 um);  extracted stages
                         the auxiliary unit keeps 335 um
``fault_circuit``        the comparator's cross-coupled loads at the   ``detsel``, typ,          ``det_comp_hysteresis``
                         diode loads' width (7.5 um for 9 um)          schematic
``fault_layout``         the strap's Metal4-to-Metal5 via drawn at     LVS of                    ``lvs`` in
                         the last strapped port only, so CMO is left   ``harlev_vga_stage1``     ``signoff/vga_stage1.toml``
                         off BG
``fault_logic``          READY one cycle early                         ``seq``, RTL in Icarus    ``seq_bench``
=======================  ============================================  ========================  ==============================

``fault_circuit_model`` and ``fault_circuit`` are in ``signoff/harlev.toml``.
The model-facing fault rebuilds stage 2's GDS in the copy
(``make -B build/gds/harlev_vga_stage2.gds build/gds/harlev_vga_stage2_core.gds``),
because ``layout/vga_stage.py`` takes every size from the cell's SPICE, and
the copy's benches then simulate the slip in the extracted stage. The layout
fault rebuilds stage 1's GDS with ``make -B build/gds/harlev_vga_stage1.gds``.
Both builds use ``-B`` so that the copy's GDS is remade whatever the files'
times.

Results
-------

Every run below is of the product files of commit 491f632, which the faults
leave unchanged. The circuit faults were run in a copy of the project with
the patch applied and the entry's build, by the command that the ``faults``
check gives each copy (``signoff run signoff/harlev.toml --only =spec
--items=ROW -j 1 --seed 0``). The clean figures come from ``signoff sim
signoff/harlev.toml stage`` and ``detsel`` on the project.

=======================  ===========  ====================  ====================  ============  ========
Entry                    Corner       Clean                 Planted               Limit         Run time
=======================  ===========  ====================  ====================  ============  ========
``fault_circuit_model``  typ          -5.57 dB              -0.56 dB              at most -4    29 s for
                         slow         -5.52 dB              -0.76 dB                            all four
                         slow_cold    -5.78 dB              -0.43 dB                            corners
                         fast         -5.70 dB              -0.42 dB
``fault_circuit``        typ          3.15 mV               0.87 mV               1.5 to 6      70 s
``fault_layout``         --           LVS match             92 nets in the        match         8 s
                                                            layout, 91 in the
                                                            schematic; BG
                                                            unmatched
``fault_logic``          --           0                     1283                  0             2 s
=======================  ===========  ====================  ====================  ============  ========

The stage figures are stage 2's lowest gain on the extracted stages; stage 1
reads the same clean and planted (-10.10 to -8.85 dB). ``fault_layout`` and
its time come from ``signoff run signoff/vga_stage1.toml --only faults``,
which reported it caught by ``lvs``. ``fault_logic`` reads 1283 failures in
its copy.

Moved model figure
~~~~~~~~~~~~~~~~~~

The model reads each stage's gain over VCTRL from block simulations.
``fault_circuit_model`` moves stage 2's main gain at VCTRL = 0 from -5.57 to
-0.56 dB at typ, and leaves the auxiliary unit's at -5.57 dB. A copy of the
``stage`` bench's deck at typ that also reads the auxiliary outputs (extracted
stages, DC) gives the main chain's gain against the auxiliary chain's where the
auxiliary chain regulates each input:

============  =============  ==================  ==================
Input         VCTRL, clean   Main - auxiliary,   Main - auxiliary,
                             clean               planted
============  =============  ==================  ==================
630 mVpp      0.284 V        -0.48 dB            +0.73 dB
200 mVpp      0.519 V        -0.33 dB            -0.21 dB
40 mVpp       0.745 V        -0.02 dB            +0.05 dB
============  =============  ==================  ==================

The model's regulated output at 630 mVpp therefore moves by about +1.2 dB
under the slip, at the low-gain end where the main law leaves the auxiliary
one.

CI time
-------

The planted copies of ``harlev.toml`` take 29 s (``stage``, four corners),
70 s (``detsel``) and 2 s (``seq``) of one core each, and the ``make -B``
of stage 2's two GDS files 7 s, so the two circuit faults add under
2 CPU-minutes to the benches of a whole run. ``vga_stage1.toml`` adds one
extraction and LVS of stage 1, 8 s. No whole run with these entries has been
made yet.

Run alone, ``signoff run signoff/harlev.toml --only faults`` also runs every
row of the configuration clean, on one job (``-j 1`` in the command line in
``build/signoff/harlev/faults/clean-spec/run.log.cmd``), before it judges.
That is every bench at every corner, so the run was stopped after the
``fault_logic`` and ``fault_circuit_model`` copies had failed their rows
(1283 and -0.42 dB), and the ``fault_circuit`` figures above come from a copy
run by the same command. You can run the layout fault alone, clean and planted,
with ``signoff run signoff/vga_stage1.toml --only faults``.
