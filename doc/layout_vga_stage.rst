VGA stage cells, layout
=======================

The two VGA stage cells, ``harlev_vga_stage1`` and ``harlev_vga_stage2``, are drawn by
``layout/vga_stage.py`` with KLayout and the kit's PCells (library ``SG13_dev``: ``nmos``,
``pmos``, ``rppd``, ``rhigh``). The script draws each stage's ``_core`` as a cell of its
own, with the common-mode loop open (CMO, the loop amplifier's output, and BG, the bleed
gates, are separate ports), and the stage as that core with CMO strapped to BG by a
Metal5 bar above the core. The ``stability`` bench opens the loop in the extracted core;
every other bench runs the extracted stage. The script reads every device's W, L and fingers, and every device's
nets, from ``cells/CELL.spice``, so a change of sizes or ladder values is a rerun of
``make layout``. Only the device names that set the row order are written into the script.
The schematics carry no wire loads. Every benchmark that uses a drawn cell simulates its
extracted netlist, so its wiring capacitance comes from extraction.

You build the GDS into ``build/gds/CELL.gds`` (the stages and their cores) with ``make layout``, and the pictures in
``doc/`` with ``make layout_png``. Both need ``$PDK_ROOT``.

.. image:: vga_stage1_layout.png

.. image:: vga_stage2_layout.png

Floorplan
---------

Each cell is a stack of device rows. Above each row lies its routing channel, and every
terminal of the row rises on Metal2 to a Metal3 track of its net in that channel. A net
that appears in more than one channel, or that is a port, also has a Metal4 trunk that
joins its tracks. Metal1 stays inside the devices, taps and gate bars. The rows, from the
bottom, are:

=====  =====================================================  =====================
Row    Devices                                                Beside the row
=====  =====================================================  =====================
1      power-down footers ``XMF*``                            --
2      sinks ``XMS*``, turned by 90 degrees                   a ptap strip above
3      degeneration switches ``XMD*``                         --
4      degeneration resistors ``XRD*``                        --
5      floor resistors ``XRF*``                               ladder and common-mode
                                                              resistors
6      input pairs ``XM*``                                    sink bias, common-mode
                                                              amplifier, ladder and
                                                              inverter NMOS
7      bleed sources ``XMB*``, in one NWell                   the other PMOS
8      load resistors ``XRL*`` and sense resistors ``XRC*``   --
=====  =====================================================  =====================

Every matched group holds the four main units and the auxiliary unit in the order
0 1 A 2 3 (M M A M M). Within a group of halves the order is 0P 0N 1P 1N AP AN 2N 2P 3N 3P,
so the main and auxiliary halves share one centroid. The switch and degeneration-resistor
groups keep each unit's branches together and mirror them for units 2 and 3. Each group has
a dummy at both ends: one finger of the row's device on VSS (VDDA in the bleed row), or a
copy of the end resistor with both ends on VSS. A ptap strip runs under every NMOS row, and
an ntap strip lies in the bleed row's NWell; all go to their rail trunk at the left edge.

The kit's latch-up rules (LU.a and LU.b) hold every part of a MOS's Activ within 20 um of a
tie. The sinks, turned, stand 34 um tall, so their row has a second ptap strip between the
devices and their channel. In the drawn stages of commit 91bfd14 (``make layout``, measured
on the GDS with KLayout region operations, not a sign-off check) no part of their Activ lies
more than 18.5 um from a strip.
The script adds such a strip to any NMOS row whose devices stand more than ``TAP_REACH``
(19 um) above the strip under them, and stops if a row is too tall for two strips or is a
PMOS row out of its ntap's reach.

The degeneration nets (each unit's two source nets and the two ends of every switch) keep
two empty tracks and two empty columns from any degeneration net of the other side (P or N)
or of the other chain (main or auxiliary), and the switches are faced so that neighbouring
strips share a side. A coupling across the sides bridges the degeneration and raises the
main units' gain at 2 MHz above the auxiliary unit's DC gain, and one between the chains
puts the main signal on the auxiliary output (``failure_vga_envelope_slope.rst``).

A device is turned by 90 degrees when its fingers are wide against its gate pitch, which
keeps the sink row short. A device whose drain is an output never turns, because its drain
stubs would then cross every finger. The output, input and auxiliary nets keep two empty
tracks and two empty columns on each side.

Each resistor is bent into an even number of legs, so that both ends face the channel. The
legs are sized so that the kit model's length of a bent resistor,
(b + 1) l + (2 weff / kappa + ps) b, equals the schematic's length, and the extracted
netlist simulates the schematic's resistance. Magic counts 2 w + ps for each bend instead,
so the number of bends is held low enough that its length stays within 0.9% of the
schematic's. The shortest resistors stay straight.

Ports
-----

The ports are labelled on Metal4 at the top end of their trunks, in the schematic's order:

==========================  ===============================================
Port                        Function
==========================  ===============================================
VDDA, VSS                   supply and ground (VSS also ties the substrate)
INP, INN                    main input
OUTP, OUTN                  main output
AINP, AINN, AOUTP, AOUTN    auxiliary unit's input and output
VCTRL                       gain control
VCM                         VCM0, the common-mode reference
PD                          power-down, high for off
NB                          NMOS bias gate from the bias tree
CMO, BG                     core only: the common-mode amplifier's output and
                            the bleed gates, one net BG in the stage
==========================  ===============================================

Results
-------

The checks come from ``signoff run signoff/vga_stage1.toml`` and ``signoff run
signoff/vga_stage2.toml`` on commit 981de40, each ending in ``SIGNOFF PASS``. With the
degeneration rule above (commit e285ce7) both pass again, the cells measure 172.3 x 377.3 um
(64,994 um2) and 258.2 x 399.0 um (103,013 um2), with 3,659 and 3,823 fF of wiring, and the top gain at ``slow`` is 12.81 and 12.76 dB. With the
sink row's second ptap strip, the CI run of commit 91bfd14 gives 66,897 and 111,738 um2, 3,808 and 3,855 fF and
12.81 and 12.77 dB, and both configurations end in ``SIGNOFF PASS``; the table below
keeps the figures of 981de40. DRC is the
kit's KLayout deck on one thread, LVS is Magic and netgen, and the wiring capacitance is
Magic's (``parasitics = "c"``).

==============================  ======================  ======================
Item                            ``harlev_vga_stage1``   ``harlev_vga_stage2``
==============================  ======================  ======================
Size (bounding box)             169.6 x 335.6 um        258.2 x 361.8 um
``CELL.area_um2``               56,912 um2              93,406 um2
DRC                             no violation            no violation
LVS                             155 devices, 14 ports   156 devices, 14 ports
                                match                   match
``CELL.wiring_fF`` (all nets)   3,666 fF                3,713 fF
OUTP, OUTN                      53.4, 50.5 fF           64.3, 62.1 fF
INP, INN                        40.4, 42.3 fF           15.8, 18.2 fF
AOUTP, AOUTN                    20.1, 19.2 fF           22.2, 21.6 fF
Top gain, extracted, 4 corners  12.63 to 15.05 dB       13.00 to 15.23 dB
Top gain at ``slow``            12.63 dB                13.00 dB
==============================  ======================  ======================

Most of the wiring capacitance lies on VSS, VDDA and the sink gate SB, whose tracks span the
widest rows. The per-net values are totals from the extracted netlists
``build/signoff/vga_stageN/netlists/CELL.spice``. The top gain is the row ``stageN_span_high``
(at least 12 dB at every corner) of each cell's configuration, from the bench
``benches/vga_stageN_gain.sp``, which runs the extracted cell alone.

The macro's benches run on the extracted stages, because ``signoff/harlev.toml`` gives each
cell its layout. Each figure below is from one run of the command named, with the stages
extracted and the rest of the macro schematic:

==========================================================  ==========  ================
Run                                                         Extracted   Schematic
==========================================================  ==========  ================
``signoff sim signoff/harlev.toml bw --corner slow_cold``   24.76 MHz   21.2 MHz
``signoff sim signoff/harlev.toml stage --corner typ``,     -9.09 and   -9.09 and
gain_min_db (stage 1, stage 2)                              -5.00 dB    -5.00 dB
same run, gain_max_db                                       13.91 and   13.91 and
                                                            14.05 dB    14.05 dB
==========================================================  ==========  ================

The schematic column is the whole run that the README gives, with the estimated wire
loads. The bandwidth row (at least 20 MHz) holds, at +20.01 dB. The same command with
``--schematic`` on this commit, whose schematics no longer carry wire loads, gives
22.19 MHz. In scratch ngspice runs of the same deck, the extracted netlist with all its
capacitors removed gives 22.80 MHz, with only its capacitors to VSS, VDDA and BG 21.51 MHz,
and with those plus the couplings of the port nets 19.86 MHz, under the 20 MHz limit. The
couplings between a unit's source nodes and branch nets therefore add about 4.9 MHz. They
bypass part of the degeneration at high frequency, and the response shows no peaking. Note that only ``bw`` at ``slow_cold`` and ``stage``
at ``typ`` have been run on the extracted stages so far.

Common-mode loops on the extracted cores
----------------------------------------

``signoff sim signoff/harlev.toml stability --corner slow_cold`` on the extracted
cores gives these margins, against the schematic cores of the whole run of commit
7735393 at the same corner:

===========  ==============================  ==============================
Loop         Extracted core                  Schematic core
===========  ==============================  ==============================
stage 1      64.7 and 64.8 degrees, 4.3 MHz  67.6 and 67.7 degrees, 4.4 MHz
stage 2      77.7 degrees, 1.7 MHz           78.8 degrees, 1.7 MHz
===========  ==============================  ==============================

The two figures of a stage are VCTRL at 0.3 and 0.9 V. The whole run of commit e4f86e7
(``.ci/run``, with the degeneration rule below) gives, stage 1 then stage 2: 72.8 and 82.2
degrees at typ, 73.8 and 82.8 at ``slow``, 64.7 and 77.7 at ``slow_cold``, 78.0 and 84.3 at
``fast``. In the same run ``signoff run signoff/vga_stage1.toml`` and ``vga_stage2.toml``
pass DRC, LVS and their rows with the Metal5 strap, at 65,088 and 103,310 um2 and 3,649 and
3,850 fF of wiring.

Widths off the 10 nm grid
-------------------------

When the stage-1 common-mode amplifier's tails were resized to 0.667 and 0.833 um, the
PCell drew the narrower one with a gate that fell short of its contact: KLayout's DRC
reported one Gat.b space and LVS a gate left off NB (``signoff run
signoff/vga_stage1.toml``). At 0.67 and 0.83 um, 0.5% from the sizes simulated, both
checks pass again. Keep every width and length on the 10 nm grid.
