Drawn OTA core
==============

ota_core (ota_main, booster_n, booster_p and cmfb) is drawn from the kit's
sg13_lv devices by one Magic script, ``layout/ota_core.tcl``. Every size comes
from the tables at the top of that script, and placement and wiring are
computed from them by the row placer in ``layout/rows.tcl`` (which also draws
the bias generator), so a change of size is a change of one table row. Moving
the placer out of the script left the drawing unchanged: the flattened
geometry of every layer is the same before and after. The
rows must be kept equal to ``circuits/``, and LVS fails where they are not.

.. image:: ota_core_layout.png
   :width: 60%

The picture is made by ``make layout-png`` (``layout/render_png.py``) from the
GDS that ``make layout`` writes.

Placement
---------

The devices sit in thirteen rows, stacked from the bottom:

====  =======================================================================
Row   Contents
====  =======================================================================
1, 2  main sinks, in common-centroid order over the two rows, with dummies
3     NMOS cascodes, booster_n sinks and cascodes, its common-mode sink and
      the sink of its load-cascode bias
4     booster_p tail, pair, loads and load cascodes, common-mode sense,
      compensation capacitors
5     booster_p's NMOS cascode-gate and load-cascode bias devices, the CMFB
      V/R reference and follower, CMFB pairs, degeneration tails and replica
6     CMFB resistors (level shift, V/R set, degeneration), bypass, V/R
      decoupling and Miller capacitors
7     output capacitors, four units of 0.625 pF between ``outp`` and ``outn``
8     PMOS cascodes, fixed and common-mode PMOS sources, interdigitated
9     input pair, common-centroid with dummies
10    tail and tail cascode
11    booster_n tail, pair, loads and load cascodes, common-mode sense,
      compensation capacitors
12    booster_n's PMOS load-cascode bias, booster_p sources and cascodes and
      its PMOS cascode-gate bias
13    CMFB V/R feed and mirror input, level-shift sources, replica mirror
====  =======================================================================

Every row is centred on one vertical axis, with the p half on the left and the
n half on the right. Each name in a row's list is one unit of that device, and
the units of a device share its fingers equally. For example, the input pair
is listed as ``main_in_p main_in_n main_in_n main_in_p main_in_n main_in_p
main_in_p main_in_n``, so each side is four units of 18 fingers in a
common-centroid order, with a two-finger dummy at each end. A device whose
finger count does not divide by its number of units stops the script, and
Magic then exits with an error (``layout/draw.tcl`` runs the script for that
reason). The fixed PMOS sources have 35 fingers, so they are five units of
seven a side. An odd count cannot share one centroid, so the two sides'
centroids lie 0.77 um either side of the axis.

Resistors longer than 16 um are folded into an even number of segments in
series (four of 15.25 um for the 61 um level-shift resistors, twelve of
13.75 um for the 165 um V/R resistor), so that both ends come out at the
bottom of their row. LVS merges the segments.

The output load is split into four 20.4 um units. Two have their top plate on
``outp`` and two on ``outn``, so both outputs carry the same bottom-plate
parasitic. The booster compensation capacitors follow the ``cc_boost_n`` and
``cc_boost_p`` defaults of ota_core (200 fF, 11.55 um a side).

Wiring
------

The wiring follows one pattern everywhere:

- Under each row runs a channel of Metal3 tracks, one for each net of that row.
  Every source and drain strip drops on Metal2 to its net's track, and every
  gate strap leaves on the side away from the axis and drops the same way.
- Shared nets take the lowest tracks, then the nets of one half, then those of
  the other half in the same order, so the two halves of a pair never run side
  by side. The lower half has the longer drops, so each row puts lower the half
  whose drops have been shorter so far.
- Capacitors reach their tracks on Metal4. The MIM top plate is brought out on
  TopMetal1 to a TopVia1 landing beside the capacitor.
- A net used in more than one row, and every port, has a vertical Metal4 line.
  The n half's lines stand on the right of the rows and mirror the p half's on
  the left, and the shared nets stand beyond the p half's. The ports are
  labelled on these lines.
- Each MOS row has a substrate tie (NMOS) or a well tie (PMOS) along its top,
  dropped to vss or vdd at the row's left end. The PMOS rows sit in one NWell
  each.

The seven loop-break pairs (``bn_drv_p`` and ``bn_gate_p`` and the rest) are
separate nets with their own lines, and the benches join them outside.
Their driver nets, and the six source nets of the CMFB's degenerated pairs
(``cf_a_s1`` to ``cf_r_s2``), keep 1.2 um of extra space on both sides of
their tracks and lines.

Magic's GDS leaves EXTBlock (111/0) and nSD (7/0) off the rhigh cells, so
``layout/mark_resistors.py`` adds them after Magic has written the file.

Checks
------

``signoff/ota_core.toml`` (kind analog) includes the locked limits and holds
ota_core's layout and schematic, bias_gen as a schematic only, the ota_dc
bench and the planted layout fault. LVS reads ``build/layout/ota_core_lvs.sp``,
which ``make layout`` makes from ``circuits/`` without the estimated wire
loads, because the drawn wiring replaces them.

``signoff/clearsettle.toml`` includes the extracted core in every bench of
the front-end, through its ``netlist`` key, as
``build/extracted/ota_core_merged.spice``: ``make pex`` extracts the core
through signoff, and ``scripts/merge_fingers.tcl`` then merges the fingers
that the extraction gives as separate devices (901 instances) into 84
multi-finger devices, adding widths, junction areas and perimeters by net,
and moves each coupling capacitor under 1 fF to ground at both of its nets
(about 100 fF of the 4.4 pF of wiring), which keeps every net's capacitance
and halves the run time at ss_cold. The benches that read a device of the core
by its schematic name (the frontend's cascode current and booster-load
margins, and hold_noise's split by block) find it in the extracted netlist by
its model and the nets on its terminals (``scripts/devices.tcl``).

========================  ===================================================
Command                   What it runs
========================  ===================================================
``make layout``           Magic script, rhigh layers, LVS schematic copy
``make lvs``              signoff's DRC and LVS on the drawn core
``make pex``              signoff's extraction and the merged netlist,
                          both in ``build/extracted/``
``make kit-rules``        our own LU.b and wide-metal spacing measure
``make test-kit-rules``   tests of that measure on small drawn cases
``make layout-png``       the picture above
========================  ===================================================

Results for the drawing, from the clean-clone CI run of commit c4142c1:
DRC, LVS, the fault, the area, the wiring capacitance and the gain from
``signoff run signoff/ota_core.toml`` (extracted ota_core; the ota_dc deck
includes the bias generator's schematic itself), and the rule figures from
``make kit-rules``:

===========================  ==========================================
Item                         Result
===========================  ==========================================
DRC (kit's KLayout deck)     clean
LVS (Magic and netgen)       105 devices and 27 ports match
Planted fault                caught by LVS
Area                         80469 um2
Wiring capacitance           4385 fF
dc_gain, tt                  82.2 dB
dc_gain, ss_hot              77.8 dB
dc_gain, ss_hot_bcs          77.5 dB
dc_gain, ss_cold             81.9 dB
dc_gain, ff_cold             86.6 dB
LU.b, worst distance         14.39 um (limit 20 um)
Wide-metal spacing           no violation on any layer
===========================  ==========================================

The extracted gain meets the 72 dB row at every corner, and signoff judges
the row on the layout, since ota_core is the configuration's only listed cell.

The wiring is long. The lines, the tracks and the devices' own fingers put
382 fF on ``fold_p``, 371 fF on ``fold_n``, 226 fF on ``outp`` and 219 fF on
``outn``, against the 3 fF and 5 fF estimated in the schematic. The pair's
tail (``xmain_tail``) carries 485 fF, most of it coupling to the two folding
nodes between the input pair's fingers. ``src_p`` and ``src_n`` carry 186 fF
and 182 fF, against 3 fF estimated. The two halves agree within 4 % on the
folding nodes and the outputs, and within 15 % on the inputs (61 fF and
72 fF), whose nets are all in one row. These are ``signoff extract``
figures, summed over every coupling of the net.

The seven loop-break outputs (every net named ``*_drv*``) are the
high-impedance nodes of their loops, so their tracks and lines keep 1.2 um of
extra space on both sides. Without it, ``cm_drv`` ran beside the CMFB's
``shift_cm`` line over the height of the core and carried 152 fF, 76 fF of it
to that line. The six source nets of the CMFB's degenerated pairs keep the
same space: side by side in their channel they coupled by 29 to 46 fF,
unequally between the two pairs, and the output common mode then followed the
sign of the held output by about 25 mV. With the space no coupling of theirs
exceeds 12.4 fF, and ``cm_drv`` carries 66 fF.

The loops bench of ``signoff run signoff/clearsettle.toml`` in the same run
gives the margins below on the extracted ota_core and bias_gen. Every corner
reached its operating point through ngspice's own gmin stepping, with no
transient fallback.

=================  =====  ======  ==========  =======  =======  =====
Margin (deg)       tt     ss_hot  ss_hot_bcs  ss_cold  ff_cold  Limit
=================  =====  ======  ==========  =======  =======  =====
cmfb_hold_pm_deg   76.0   80.6    63.6        88.6     71.7
cmfb_track_pm_deg  77.9   84.1    65.3        81.2     68.7
cmfb_pm_deg        76.0   80.6    63.6        81.2     68.7     45
boostn_pm_deg      61.5   64.4    61.6        61.6     57.6     45
boostp_pm_deg      65.1   69.0    66.8        67.5     60.8     45
boostn_cm_pm_deg   88.9   97.0    95.4        100.1    78.1     45
boostp_cm_pm_deg   59.0   68.3    65.3        67.5     48.7     45
=================  =====  ======  ==========  =======  =======  =====

booster_p's common-mode loop is the closest to its limit, 3.7 degrees above
it at ff_cold.

Our own rule checks
-------------------

``scripts/kit_rules.py`` reads the GDS with the klayout module and prints
``name = value`` figures. LU.b takes every part of an N+ area outside NWell
(Activ without pSD) and finds the least distance, to 5 nm, within which a
substrate tie (Activ with pSD and a contact, outside NWell) covers all of it.
Distance is Euclidean. The ties are grown by a 128-sided polygon inside the
circle, because plain sizing squares the corners and would pass an area 41 %
too far away on the diagonal.
The spacing rules look for spaces under the limit beside a line wider than the
threshold, over a parallel run above the limit:

==========  ==============  ===========  ===========
Layer       Width above     Run above    Least space
==========  ==============  ===========  ===========
Metal1      0.3 um          1 um         0.22 um
Metal2-5    0.39 um         1 um         0.24 um
Metal1-5    10 um           10 um        0.6 um
TopMetal2   5 um            50 um        5 um
==========  ==============  ===========  ===========

The script exits 1 on any violation and 2 when the GDS, its cell or a layer is
missing. A layer that the design never draws must be named with ``--unused``
(the core has no TopMetal2), and is then required to be absent.
