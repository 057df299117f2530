VGA input noise at the 40 mVpp gain (open)
==========================================

Failure
-------

``signoff sim signoff/harlev.toml noise --corner typ`` (schematic, a ``.noise`` estimate)
gives 28.1 nV/rtHz at 2 MHz, 27.8 nV/rtHz of it from the VGA and 4.1 nV/rtHz from the two
500 ohm sources, against 20 nV/rtHz (stretch) and 15 nV/rtHz wanted. The stage-1 loads carry
8.1% of the output noise power.

Cause and fix
-------------

Not analysed further. The weak-inversion bleeds and sinks of stage 1 have a gm close to
the pair's, and each sink's noise current enters the degeneration at the 40 mVpp gain. The
next step is a noise breakdown by device from the same run.

After the bandwidth resize (``failure_vga_bandwidth.rst``), the same run gives 29.8 nV/rtHz,
29.5 of it from the VGA, with the stage-1 loads at 8.2% of the output noise power. The
smaller stage-1 pair and bleeds add flicker noise; the noise was not worked further.

With the cells of ``failure_vga_cm_loop.rst`` and ``failure_vga_low_gain_thd.rst``
the same run gives 27.8 nV/rtHz, 27.5 of it from the VGA and 4.1 from the
sources, with the stage-1 loads at 8.1% of the output noise power. The
halved sense resistors and the new stage-2 degeneration moved it; the noise
was not worked further. ``signoff sim signoff/harlev.toml noise --corner
CORNER`` (schematic, a ``.noise`` estimate):

=========  =============  ==================
Corner     vn_nv          from the VGA
=========  =============  ==================
typ        27.8           27.5
slow       27.0           26.6
slow_cold  33.6           33.4
fast       26.2           26.0
=========  =============  ==================

The ``noise`` bench no longer prints the stage-1 loads' share of the output
noise. It named a load device of the schematic, and on the extracted stage
cells, whose devices are renumbered, that name is gone and the run failed
(whole run of commit 69f2ac7). On the extracted cells ``signoff sim
signoff/harlev.toml noise --corner typ`` gives 27.7 nV/rtHz, 4.1 of it from
the two 500 ohm sources.
