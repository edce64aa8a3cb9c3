Drawn OTA core
==============

ota_core (ota_main, booster_n, booster_p and cmfb) is drawn from the kit's
sg13_lv devices by one Magic script, ``layout/ota_core.tcl``. Every size comes
from the tables at the top of that script, and placement and wiring are
computed from them, so a change of size is a change of one table row.

.. image:: ota_core_layout.png
   :width: 60%

The picture is made by ``make layout-png`` (``layout/render_png.py``) from the
GDS that ``make layout`` writes.

How it is drawn
---------------

The devices sit in eleven rows, stacked from the bottom: the two rows of main
sinks, the NMOS cascodes with booster_n's NMOS devices, booster_p's NMOS
devices, the CMFB pairs, the passive row (MIM capacitors and rhigh
resistors), the PMOS sources and cascodes, the input pair, the tail, and the
two rows of booster and CMFB PMOS devices. Every row is centred on one
vertical axis, with the p half on the left and the n half on the right.

Each name in a row's list is one unit of that device, and the units of a
device share its fingers equally. For example, the input pair is listed as
``main_in_p main_in_n main_in_n main_in_p main_in_n main_in_p main_in_p main_in_n``,
so each side is four units of 18 fingers in a common-centroid order, with a
two-finger dummy at each end. The sinks use the same order over two rows, and
the PMOS sources, the booster pairs and the booster sinks are interdigitated
in ABBA order. A device whose finger count does not divide by its number of
units stops the script.

The wiring follows one pattern everywhere:

- Under each row runs a channel of Metal3 tracks, one for each net of that row,
  with the p nets above the common ones and the n nets below, so that the two
  halves of a pair never run side by side.
  Every source and drain strip drops on Metal2 to its net's track, and every
  gate strap leaves on the side away from the axis and drops the same way.
- Capacitors reach their tracks on Metal4. The MIM top plate is brought out on
  TopMetal1 to a TopVia1 landing beside the capacitor.
- A net used in more than one row, and every port, has a vertical Metal4 line
  on the left (the spine), where the ports are labelled.
- Each MOS row has a substrate tie (NMOS) or a well tie (PMOS) along its top,
  dropped to vss or vdd at the row's left end. The PMOS rows sit in one NWell
  each.

The seven loop-break pairs (``bn_drv_p``/``bn_gate_p`` and the rest) are
separate nets with their own spine lines, and the benches join them outside.

Magic's GDS leaves EXTBlock (111/0) and nSD (7/0) off the rhigh cells, so
``layout/mark_resistors.py`` adds them after Magic has written the file.

Checks
------

``signoff/ota_core.toml`` (kind analog) includes the locked limits and holds
ota_core's layout and schematic, bias_gen as schematic only, and the ota_dc
bench. LVS reads ``build/layout/ota_core_lvs.sp``, which ``make layout`` makes
from ``circuits/`` without the estimated wire loads, because the drawn wiring
replaces them.

=====================  ==================================================
Command                What it runs
=====================  ==================================================
``make layout``        Magic script, rhigh layers, LVS schematic copy
``make lvs``           signoff's DRC and LVS on the drawn core
``make pex``           signoff's extraction to ``build/extracted/``
``make kit-rules``     our own LU.b and wide-metal spacing measure
``make test-kit-rules`` tests of that measure on small drawn cases
=====================  ==================================================

Results of the first drawing, from ``signoff run signoff/ota_core.toml --only
drc,lvs,pex,faults`` and from ``signoff sim signoff/ota_core.toml ota_dc``
at each corner (extracted ota_core, bias_gen from its schematic):

===========================  ==========================================
Item                         Result
===========================  ==========================================
DRC (kit's KLayout deck)     clean
LVS (Magic and netgen)       match
Area                         36105 um2
Wiring capacitance           3664 fF
dc_gain, tt                  76.2 dB
dc_gain, ss_hot              69.0 dB
dc_gain, ss_hot_bcs          66.5 dB
dc_gain, ss_cold             74.2 dB
dc_gain, ff_cold             81.7 dB
LU.b, worst distance         7.87 um (limit 20 um)
Wide-metal spacing           no violation on any layer
===========================  ==========================================

The extracted gain equals the schematic's at every corner within 0.1 dB. The
wiring is long, though. The spine and full-width tracks put about 360 fF on
each folding node (``fold_p``, ``fold_n``) and about 180 fF on each output,
against the 3 fF and 5 fF estimated in the schematic, so the loops and the
front-end must be rerun on the extracted core before this drawing is kept.

Our own rule checks
-------------------

``scripts/kit_rules.py`` reads the GDS with the klayout module and prints
``name = value`` figures. LU.b takes every part of an N+ area outside NWell
(Activ without pSD) and finds the least distance, to 5 nm, within which a
substrate tie (Activ with pSD and a contact, outside NWell) covers all of it.
The spacing rules look for spaces under the limit beside a line wider than the
threshold, over a parallel run above the limit:

==========  ==============  ===========  ===========
Layer       Width above     Run above    Least space
==========  ==============  ===========  ===========
Metal1      0.3 um          1 um         0.22 um
Metal2-5    0.39 um         1 um         0.24 um
Metal2-5    10 um           10 um        0.6 um
TopMetal2   5 um            50 um        5 um
==========  ==============  ===========  ===========

The script exits 1 on any violation and 2 when the GDS, its cell or a layer is
missing. A layer that the design never draws must be named with ``--unused``
(the core has no TopMetal2), and is then required to be absent.
