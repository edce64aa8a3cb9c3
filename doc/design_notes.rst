Design notes
============

Each entry is a failure met while building the first cut, with its cause and
the fix that went in. Figures name the run that showed them.

Bootstrapped switch
-------------------

Gate-discharge device over its drain-source limit
  The first gate pull-down was a stacked pair whose upper device had its gate
  at vdd. While the switch is on, that device sees about the input plus a
  threshold (up to 1.45 V) from drain to source. We now hold its source high
  while the switch is on. A local inverter for that overshot to vdd + 0.16 V,
  so the source is tied to ``on`` instead.

Turn-off drained the boost capacitor
  At turn-off the gate of the PMOS pass device (``xg``) floated and was kicked
  to -0.32 V, so the pass device stayed on and the gate discharge pulled the top
  plate down to 0.54 V, with a 3 ns tail at ss_cold and a forward-biased
  junction. ``Xrel`` (NMOS, 0.5 um, gate on ``on_b``) now lifts ``xg`` at
  turn-off. The gate falls in 0.35 ns and the top plate stays at 0.94 V or more.

Bottom plate kicked below vss
  At 1 um, ``Xbot`` could not hold the bottom plate against the ``on_b`` edge.
  It is 4 um wide now.

Gate stress on edges
  The switch bench reads the largest gate-to-source or gate-to-drain voltage
  of a switch device 40 mV (tt) to 89 mV (ss_cold) above vdd, for some tens of
  picoseconds on each edge. Most of it is the stdcell drivers' own overshoot.
  The boosted nodes themselves stay within about 40 mV of vdd. The SG13G2
  process specification (section 2) allows 1.65 V of VGS on the low-voltage
  devices, and the project row switch_stress now holds vgs_max_v to it at every
  corner.

OTA core and bias generator
---------------------------

Booster common-mode sense without headroom
  booster_p's common-mode sense pair drove a diode load with its inputs near
  vdd, so it had no Vds and the core latched with the PMOS source nodes at vdd.
  Both boosters now fold the sense: the reference device drains into a cascoded
  current source.

Offset in the booster common-mode sense
  The sense devices at 2/0.25 um ran in strong inversion and left an 80 mV
  offset. At 8/0.5 um they run in weak inversion.

CMFB level shift too small
  The level-shift source at 1/8 um gave 0.18 uA, a 31 mV shift. At 5.5/8 um it
  gives about 1 uA.

Floating tail cascode
  vbpc was missing from ota_main's port list, so the tail cascode gate floated.

Tail current 14 % high
  The tail ran at 0.34 V of Vsd against the replica's 0.13 V. It now has a
  cascode on vbpc.

CMFB mirror error
  The CMFB diode, at its own Vsg, mirrored poorly into sources at 0.13 V and gave
  a common-mode error of +0.1 V at ss_hot. The diode now runs through a cascode
  at the replica Vsd, beside a fixed PMOS share.

CMFB margin in track
  With the next stage disconnected (0.15 pF a side) the common-mode loop had 22
  degrees of margin. Two 24 fF feed-forward capacitors from the outputs to the
  CMFB control give 56 to 82 degrees in track (``loops``, all corners).

Input pair larger than planned
  With 30 um2 of gate per device the input noise at ss_hot was 11.7 nV/rtHz,
  mostly flicker. The pair is 360/0.2 um (72 um2). Its gate capacitance is 0.23
  pF at ss_hot, inside the 0.35 pF budget for Cp.

Latched operating point with long booster devices
  Booster sinks and cascodes at L = 2 um put the core into a latched state at
  ss_hot, with the outputs at vdd and the folding nodes at 35 mV. Longer
  booster_p loads gained about 1 dB at ss_hot but cut the booster_p common-mode
  margin to 34 degrees at ff_cold. Both were reverted. A false operating point
  therefore exists near this design, and the ``startup`` bench is what shows
  that the chosen sizes start from a supply ramp at every corner.

Bench traps
  In the ``loops`` bench the forced outputs of the sensing copy returned their
  current into vcm and moved it by 34 mV, so they now refer to a buffered copy
  of vcm. Reading the sensing gain as the difference of two DC sweeps sat at the
  solver's tolerance (0.13 instead of 0.92), so it is read by small-signal AC at
  three swing points. In ngspice's control language ``$var[...]`` is read as a
  list index and vectors made with ``let`` are lost when the plot changes.

Output common mode 56 mV high, and still moving in hold
  The DDA fed a diode, so any mismatch between the DDA tail currents (about
  10 % high at tt and 20 % at ff_cold, from their larger Vds) and the fixed
  PMOS share appeared as output common-mode error: 55.9 mV in the frontend at
  tt. In hold the loop crossed at only 13 MHz and was still recovering from the
  25 to 30 mV kick at hold start in slots 16 to 18, so the hold benches could
  not tie xp. The diode is now a mirror load set by a replica pair with both
  gates on the shifted vcm, so the pairs balance where the outputs average to
  vcm whatever the tail Vds. 45 fF Miller capacitors from each output to the
  control node replace the feed-forward capacitors, so the loop bandwidth no
  longer depends on the output load. The tails dropped from 10 to 3 uA with 100
  kohm of degeneration. The error is 0.4 to 5.6 mV, and the hold drift at tt
  fell from 5.1 to 0.8 mV.

  Tried on the way and dropped: widening the fixed share (trims one corner
  only), 5 uA tails with 40 fF (track margin 42 degrees at ff_cold), and 60 or
  90 fF (booster_p common-mode margin 44 degrees at ff_cold, since the
  capacitors couple the outputs into the control near that loop's crossover).

DC gain at ss_hot (open)
  The chord gain over ±0.5 V is 69.0 dB at ss_hot against 72. At the swing
  centre it is about 71.5 dB, and it falls at ±0.15 V per side, where the
  cascode Vds shrinks. Recorded attempts: booster sinks and cascodes at L = 2 um
  (the core latched at ss_hot), booster_p loads at L = 2 um (+1 dB, booster_p
  common-mode margin 34 degrees at ff_cold), vrefn raised to 0.195 V (no
  change), sinks at 1.3 times the tail (67.8 dB). More booster gain with the
  booster common-mode loops re-centred is the next step.

Cascode current at hold start (open)
  The least NMOS cascode current in hold is 6.7 to 12.1 % of quiescent. It
  falls 0.6 ns after p2 rises, while the pair is steered fully and a -42 mV
  common-mode kick arrives. Sinks at 1.3 times the tail raised it to 16.6 % at
  tt, but pushed the input noise at ss_hot to 10.2 nV/rtHz and the gain to
  67.8 dB, so that change was not kept.

  Later runs on the schematic core found the cause. At the minimum (0.44 ns
  after p2 rises at tt, 0.59 ns at ss_cold) the steered pair side carries more
  than the tail: the OTA input steps by about 0.33 V, the tail node falls
  about 0.1 V within 0.3 ns, and its capacitance empties through the steered
  device, a peak of about 1.6 times the tail. That charge lifts the folding
  node about 95 mV and takes the cascode's Vgs from 0.46 to 0.38 V. The same
  drop couples through the 840 um tail cascode onto vbpc (33 mV at tt), and
  the tail, in triode at 0.10 to 0.13 V, passes 9 to 12 % more current for
  about 2 ns. The sinks are not short and the booster does not overdrive the
  cascode gate. Sinks at 1.3 times the tail with the fixed PMOS sources made
  longer for flicker, plus 4 pF on vbpc, gave 16.4 % at tt and 13.1 % at
  ss_cold. Adding a narrow tail cascode (280 um) on its own gate line inside
  ota_main gave 23.4 to 30.0 % at tt, ss_cold, ss_hot and ss_hot_bcs, but the
  full-scale step at ss_hot then settles in 15.21 ns, over the 15 ns of
  settle_stretch (14.75 ns today). That last change is inside the drawn core
  and needs the 0.2 ns won back and the core redrawn, so the row stays open
  with its three attempt records.

Hold-phase noise over its budget (open)
  The hold network's own term is 204 to 251 uV where the plan allowed 160, and
  the total with kT/C is 220 to 271 uV. A device breakdown at tt puts about 18 %
  each in the sinks and the input pair, 17 % in the fixed PMOS sources, 10 % in
  the CMFB-steered sources, 12 % in the two S2 switches and about 20 % in the
  boosters. The larger input pair also lowered β to 0.66 to 0.72. No change for
  noise has been tried yet.

Loops bench operating points
  signoff noted that some of the ``loops`` bench's operating points at tt and
  ff_cold were reached only through ngspice's transient fallback. On the
  extracted core the first AC run of every probe pair fell back and the second
  found a true point, so each margin mixed two operating points: the transient
  one left the OTA inputs about 0.2 V above vcmi, since the pair's gate
  leakage charges them through the 1 Gohm ties with a time constant near 1.4
  ms. More iterations for each gmin and source step (itl2 1000) cleared tt but
  not ff_cold, where both stepping methods meet a fold. Nodesets on the
  loop-break pairs, fixed or taken from a short transient at the corner,
  converged or not on microvolts of starting level. Input ties of 10 Mohm with
  the larger itl2 reach a true operating point at every corner. The CMFB
  margin at ff_cold is then its track-phase margin, 68.8 degrees, which the
  mixed pair had read as 84.6, and every other margin moves by under 3
  degrees. The four attempts are recorded for loops_true_op.

Phase generator
---------------

Output buffers wired backwards
  Yosys ``insbuf`` placed half the output buffers the wrong way round, because
  each output port had become an alias of a kept internal wire, so those ports
  were undriven. The ten ``sg13g2_buf_8`` drivers now sit in a wrapper module
  written in the synthesis script.

Liberty path in the synthesis script
  A Yosys script cannot expand ``$PDK_ROOT``. The generator links the Liberty
  file into ``build/phase_gen/`` and runs Yosys itself.

Net name clash in the generated netlist
  Stripping the hierarchy prefix made the core's ``p1e`` the same node as the
  top-level ``p1e``. Internal nets now carry the prefix ``core_``, and the
  generator stops on any clash.

Testbenches rejected by an older Icarus
  The Icarus in ``/usr/bin`` (12.0) refuses ``return`` in a task and unpacked
  array parameters. Both testbenches are written without them.

Transistor bench too slow
  With a 2 ps step the ``phase`` bench took 723 s at tt. A 20 ps step runs in
  about two minutes and moved every figure by less than 1 %.

Gap slightly under one period
  The library has no set flop, so the five outputs that reset high come from a
  reset-low flop and one inverter. Their complements lag by one gate delay
  (about 35 ps at tt), and the ``phase`` bench reads a least gap of 2.467 to
  2.485 ns instead of 2.5 ns.

Measurement scripts
-------------------

A NaN passed as a number
  Tcl's ``string is double`` accepts ``nan`` and ``inf``, which ngspice writes
  for a failed point. The waveform reader now rejects both.

Errors missed in an ngspice log
  The hold-phase benches scanned the log with ``\b`` for a word boundary, which
  in a Tcl regular expression is a backspace, so an "Error: unknown subckt" line
  went unseen and the bench failed later on a missing value. The pattern uses
  ``\y`` now.

A command bench sees only its own cells
  signoff writes only the cells named in a command bench's ``cell`` key into
  ``$SIGNOFF_NETLIST``, so the hold-phase benches first found no bias_gen. They
  now name ota_core, bias_gen, bootstrap_switch and sampler.

Leakage through the hold-phase ties
  With xp, xn and the boosted S2 gates tied at their transient levels through
  1 Gohm, the tied operating point landed 95 mV (xp) and 112 mV (S2 gates) away
  at tt. Some 100 pA leaks from each node (the open S3, junctions), and that is
  0.1 V across 1 Gohm. The voltage check caught it. A deck of its own now moves
  each tie's source by its node's error over 30 operating points, as the charge
  on a floating node would hold it. Those steps may fall back to a transient
  op. The analysis deck then starts from the corrected sources, its single
  operating point may not fall back, and the check still judges the result.
  The floating nodes now land within 0.01 mV. With 10 Gohm ties (``make
  ties``) total_uv at tt moves from 247.44 to 246.82 uV.

Tied operating point that fell back to a transient
  The tied hold network found no operating point by Newton iteration. It fell
  back to gmin and source stepping and then to a transient op, which the
  benches refuse. Two changes fixed it: a ``.nodeset`` of every node from the
  transient's state at the end of the read window, and a larger Newton
  iteration count (``itl1``). 500 served at tt, ff_cold needed 5000, and the
  10 Gohm ties 20000.

Tied operating point away from the transient on the extracted core
  On the extracted core the tie rows missed at ff_cold, where hold_noise's
  outputs landed 514 and 360 mV away from the transient and hold_loop's xp
  and xn 163 mV away (clean-clone CI run of commit 1c26908), and at tt, where
  an S2 gate landed 11 mV away. In the old correction deck at ff_cold five of
  its ten operating points fell back to gmin stepping and one to a transient
  op, and each fallback landed on another solution. Its ``alter`` also
  rounded every source to six digits, about 1 uV on xp and xn, which the
  open-loop OTA turns into tens of mV at the outputs. The correction now runs
  in two parts. With every tied node held through 1 ohm and the outputs held
  apart by a floating 1 ohm tie (their common mode left to the CMFB), the pair's
  difference is set so that this tie carries no current, and each source is
  the held level less its leakage current times the tie. The released network
  is then solved in passes, each a deck with exactly the analysis deck's
  netlist, and the analysis repeats the op of the best pass that did not fall
  back. Where no pass converges at the exact common mode, xp and xn are
  offset together by 0.8 mV, which let tt converge. The rows now hold at four
  corners (0.24 to 0.80 mV) and miss at ff_cold only, 5.62 mV (hold_noise) and
  9.91 mV (hold_loop), with total_uv there 138.0 uV where the old operating
  point gave 159.5 and pm_deg unchanged (runs of each bench at every corner on
  commit b4c66b8 with the new correction). Attempts at ff_cold that did not
  reach 2 mV: outputs tied to ground at their levels through 1 ohm (released,
  they landed 42 mV away), the nulled sources released in the same deck or in
  a fresh one (transient op, xp at 0.53 V), nodesets from the held solution
  (14.3 mV, or a fallback), reltol 1e-6 to 1e-9 (fallbacks), the outputs held
  and xp, xn released (xp - xn scattered by 2.5 uV for 1 uV steps), a scan of
  the pair's difference from -2.5 to +2 uV (fallbacks, or landings 27 to 64 mV
  away), common-mode offsets of -0.8 and +0.8 mV (a fallback, or 9.6 to 13.5
  mV for sources 35 pV apart), and moving the S2 gate sources by their own
  errors (40 mV, since those errors follow the outputs). At ff_cold Newton
  settles xp and xn only to its tolerance of some 30 uV, the released network
  falls back near the wanted point, and its landings move by tens of mV for
  sub-microvolt changes, which points to a fold of the tied DC solution there.
  make crossings showed what a bad tie costs: at ss_cold_bcs on the schematic
  the old correction left the tied point 429 mV away, and hold_pm read 40.5
  degrees there. With the new one the same case gives 79.07 degrees with the
  ties 0.86 mV away (doc/crossings.rst).

An error line inside a printed value
  ngspice's stderr and stdout shared one log, and an error line landed in the
  middle of a printed figure. The two streams now go to separate files, and
  both are scanned.

Ties that end a run count as crashes
  A tie error or a moving read first stopped the bench, which signoff counts as
  a run that could not be made, never as a caught fault. The benches now print
  the tie error and the read drift as figures, and project rows hold them to
  2 mV and 1 mV. A failed read or a transient fallback still stops the bench.

A refused operating point that ended the run
  With the planted read in the gap slot (``hold_read_in_gap``), hold_loop_read
  failed at tt (31.5 mV), but at ss_cold the gap-tied analysis deck reached
  its operating point only through ngspice's transient fallback. The bench
  refused it by stopping, so the read row had no value at that corner and
  signoff did not count the fault as caught. A refused operating point now
  raises its own error code, and both hold benches print every figure that
  does not rest on it (the read drift always, and hold_noise's other tied
  network) and leave out the rest, so those rows fail on missing figures.
  Under the patch at ss_cold, hold_loop_read now reads 26.0 mV and fails,
  while hold_pm and hold_loop_ties are not measured (``signoff sim`` of
  hold_loop at tt and ss_cold on a patched copy, extracted core). Any other
  ngspice error still stops the bench.

Next stage shorting the outputs
  The frontend bench's next stage first reset its load capacitors on p2e_b. At
  p2e falling the reset closed while the bootstrapped load switches were still
  opening and pulled the outputs 20 mV together within 0.1 ns. The reset now
  closes only after a delay cell and opens at once.

Held value read inside the next stage's own kick
  Read at p2e's 50 % point, the held value already carried 0.33 mV of the next
  stage's switch charge, so every hold seemed to settle only at the end
  (settle_ns 19.96 at tt). The hold then ended where p2e leaves 90 % of the
  supply. That point was still 0.12 mV into the kick at tt (0.06 to 0.08 LSB at
  every corner), so the held value is now read 0.2 ns before p2e leaves 95 % of
  the supply, while p2e is still at the rail. The synthetic record
  ``frontend_kicked.dat`` carries a 2 mV kick from the start of each p2e fall,
  and its test fails if the read moves into it.

Output kick at hold start
  At every p2 rise the output common mode fell by about 125 mV for 0.1 ns and
  by some 40 mV for 4 ns (frontend at tt). Probing the drain currents of the
  bootstrap input devices shows its source. Each bootstrapped switch draws
  25 to 31 fC from its input terminal as it turns on, because the bottom plate
  of its boost capacitor rises from vss to the signal and the gate charge
  passes through it. S2 and the next stage's switch both take that charge from
  the output at the same instant, before the 1 pF load has connected, so the
  output node first sees only about 0.44 pF. Taking S2's charge from the
  sampling-capacitor side instead was rejected, since there it depends on the
  sampled signal and lands as a differential error. In a scratch run at tt,
  2 pF of added output capacitance per side brought the spike to 25 mV, and
  22 fF from p2 onto each output (matched to S2's own charge) halved it again.
  The same runs show two findings that the kick does not explain. The least
  NMOS cascode current (7 % of its value before the hold) comes only in the
  holds of one step polarity and stays there with the kick removed, so it is
  set by slewing, not by the common mode. And the output common mode still
  creeps by about 0.4 mV/ns 15 to 19 ns into the hold, carrying the OTA's
  floating input common mode with it. That creep, not the spike, is what the
  hold benches' tie and read rows see.

Drawn OTA core
--------------

Gate strap too close to the source and drain strips
  With its vias at full coverage, Magic's MOS generator runs the Metal2 of a
  source or drain strip up to 0.15 um from its own gate strap for some finger
  widths (6 um at L = 0.5 um among them), and the kit's deck reported 394 M2.b
  errors on the first drawing. The script now asks for 50 % via coverage on
  sources and drains, which leaves the strips well clear of the strap and
  takes about 5 % off the folding nodes' wiring capacitance.

rhigh missing from LVS
  Magic's GDS carries no EXTBlock (111/0) and no nSD (7/0) on its rhigh cells,
  so LVS found none of the six CMFB resistors. ``layout/mark_resistors.py``
  adds both layers over each rhigh cell after Magic writes the GDS.

Vias without cuts
  The four booster capacitors (5.77 um a side) sat off the 5 nm grid, and the
  TopVia1 landings beside them shrank under the least cut area when each edge
  was snapped. Magic then wrote no cut, and LVS found the top plates open
  while DRC passed, as nothing was drawn to check. The same happened later to
  the Via2 and Via3 squares on tracks whose centres fell between grid points.
  Every rectangle now keeps its snapped width, and rows and tracks start on
  the grid. The same snap had left the TopMetal1 straps 1.635 um wide (TM1.a),
  so they are 1.7 um now.

Script errors ignored by Magic
  Magic reports an error in a script it runs and carries on, with exit status
  0, and the old GDS in build/layout was still there, so one broken edit of the
  row table went unnoticed until the picture showed the old drawing.
  ``layout/draw.tcl`` now runs the script and exits 1 on any error, and the
  script deletes the old GDS before it draws.

Coupling between the halves of a pair
  With the tracks in alphabetical order, ``fold_p`` and ``fold_n`` ran side by
  side in every channel and coupled by 102 fF (extracted). In the channel the
  nets of one half now all lie below those of the other, which leaves 23 fF.
  The half placed lower has the longer drops. With the p half always lower,
  ``outp`` carried 124 fF against 110 fF on ``outn``, so the halves now take
  turns row by row (118 fF and 115 fF).

LU.b measure lenient at corners
  The first measure grew the ties by plain sizing, which keeps square corners,
  so an N+ area 21 um away on a tie's diagonal passed (it reaches 28 um there).
  The ties are now grown by a 128-sided polygon inside the circle, and two test
  cases on the diagonal (19 um and 21 um) hold it. An earlier case with two
  areas offset in both axes had also been given a wrong expected value of
  18 um; its true distance is 20.6 um, and the case now keeps each area on one
  axis.

Long wiring on the folding nodes (open)
  Every shared net runs to a Metal4 line beside the rows, so the extraction
  puts about 305 fF on ``fold_p`` and ``fold_n`` and about 110 fF on each
  output (3072 fF of wiring in all, from ``make pex``), against the 3 fF and
  5 fF estimated on the schematic. Most of it lies in the devices' own
  fingers: each folding node couples by about 88 fF to the pair's tail
  between the 5 um fingers of the input pair, and by about 41 fF to the
  output through the cascode's fingers. The DC gain is unchanged, but
  booster_n's margin falls from 50.4 to 44.1 degrees at tt and to 41.9 at
  ff_cold, and booster_p's common-mode margin to 40.0 at ff_cold (loops bench,
  extracted), all under their 45 degree limit. The circuit must allow for the
  drawn capacitance before the drawing is kept. The drawing of the revised
  circuit, with its larger main devices, puts 377 fF on ``fold_p``, 366 fF on
  ``fold_n`` and 213 to 220 fF on the outputs, and 4412 fF of wiring in all
  (``signoff run signoff/ota_core.toml --only pex``, extracted). The revised
  circuit holds every loop margin above 45 degrees on that drawing at tt and
  ff_cold, with booster_p's common-mode loop the closest at 47.1 degrees at
  ff_cold (loops bench, extracted).

Loop-break output beside a CMFB line
  In the first drawing of the revised circuit the Metal4 line of ``cm_drv``
  stood next to that of the CMFB's ``shift_cm`` over the height of the core,
  and the two coupled by 76 fF, which left 152 fF on ``cm_drv`` (extracted).
  The tracks and lines of every loop-break output now keep 1.2 um of extra
  space on both sides, which brings ``cm_drv`` to 61 fF and the booster
  outputs from 64 to 87 fF down to 34 to 45 fF, for 23 % more area.

Two generated devices drawn into one cell
  Magic names a generated cell after a short hash of its parameters, and a
  second size whose hash collides is drawn into the cell that already has the
  name. In the drawing of the revised circuit the two-finger 16 um
  load-cascode bias device of booster_p and the 4 um follower of the CMFB level
  shift hashed alike, so both instances held both devices on top of each
  other. The kit's deck found 146 errors in those two places, and LVS found
  the follower's source open. The script now renames every generated cell as
  soon as it is made, which frees the hash name for the next size.

OTA core after the first cut
----------------------------

The entries below follow the revision of the architecture after the first
cut. Unless stated, a figure comes from ``signoff sim`` of the named bench at
the named corner on the schematic. Figures marked "probe" come from a scratch
copy of the ota_dc circuit that also prints the incremental gain and each
booster's gain at five points of the swing; its chord gain is computed exactly
as ota_dc computes it.

Booster gain (dc_gain, three attempts)
  The first cut had 69.0 dB at ss_hot. booster_n gained 40.4 dB and booster_p
  35.5 dB, limited by their single-device loads and by their folding nodes.

  Attempt 1: cascoded loads on both boosters, wide enough to run near moderate
  inversion, each cascode gate set by a small replica branch whose top device
  runs in triode under the shared gate (``lb_*``), so the load Vds follows the
  device corner. The booster input pairs went from L = 0.13 to 0.26 um for
  output resistance on the folding node without adding drain area. booster_p's
  own cascode gate comes from a second such branch (``fb_*``) that takes its
  folding sources out of triode. Probe at ss_hot: 75.2 dB, with booster_n at
  45.5 dB and booster_p at 49.2 dB. Kept.

  Attempt 2: the same with the booster_p cascode at L = 0.5 um and its load
  cascodes at L = 1 um: probe 76.6 dB at ss_hot, but 45.3 dB at ss_hot_bcs,
  where the output common mode sat at 0.39 V. booster_p's folding sources now
  carry about 20 uA more than its pair, so its common-mode loop, which mirrors
  10 uA into loads of 1.5 times its diode, had to run 70 mV off balance, and
  the main PMOS sources went into deep triode. The diode is now half the load
  width, which centres that loop: probe 77.5 dB at ss_hot_bcs. The longer
  booster_p cascode moved its folding pole down and cut the booster_p margin at
  ff_cold to 32.5 degrees, and the wide L = 1 um loads cut the common-mode
  margins to 20.8 and 32.7 degrees (loops at ff_cold), so both went back to
  shorter devices of the same W/L: probe 74.1 dB at ss_hot_bcs. Kept with that
  change.

  Attempt 3: cascode references from replicas (see below), which hold the
  sinks and sources at the same margin at ss_hot_bcs as at ss_hot. Probe:
  83.3 dB at tt, 78.8 dB at ss_hot, 78.6 dB at ss_hot_bcs, 83.2 dB at ss_cold
  and 87.7 dB at ff_cold, with booster_n at 46 to 50 dB and booster_p at 49 to
  54 dB over the swing. Kept. With the later changes to the level shift and
  the booster_p load split, ota_dc reads 82.2 dB at tt, 77.8 dB at ss_hot,
  77.5 dB at ss_hot_bcs, 81.9 dB at ss_cold and 86.6 dB at ff_cold, and the
  least of 10 mismatch samples at tt is 81.3 dB.

  booster_n stays short of the 55 dB that the architecture asks for. Its
  NMOS side is its cascode (gm/gds about 15 at L = 0.25 um) over its sink and
  pair, and the L = 1 um sink has only about 25 kOhm even out of triode:
  raising the cascode gate so that the folding node sits at 0.30 V instead of
  0.17 V gave no gain (probe 72.8 dB at ss_hot), so it was dropped. More gain
  there needs a longer sink or cascode, which adds capacitance on the folding
  node that the architecture keeps as it is.

Parameter expressions with a unit suffix
  Widths written as ``w={LNW}u`` came out in metres: ngspice evaluates the
  braces and ignores the suffix, so a 48 um load was 48 m wide and the core
  latched with both boosters at the rails. Every size is now written out in
  full.

Hold-phase noise (noise_out, three attempts)
  The first cut had 271 uV at ss_hot and 316 uV at ss_hot_bcs (OTA term 294
  uV, sampled term 116 uV, β 0.68). hold_noise now prints the OTA term split
  by block (``ota_uv_main_input`` and the rest), from each noise source's own
  total in a .noise run with one point per summary. With the new boosters,
  the largest shares at ss_hot_bcs were booster_n (149 uV), booster_p (117
  uV), the sinks, the sources and the input pair (112 to 116 uV each) and the
  S2 switches (73 uV).

  Attempt 1: 3 pF of cap_cmim from each output to ground: OTA term 177 uV,
  total 211.7 uV at ss_hot_bcs, and 13.0 ns of settling at ss_hot (frontend).
  Kept as a step.

  Attempt 2: 5 pF a side, booster compensation at 100 fF, main branch currents
  1.4 times larger (tail 0.7 mA) for settling: 161.9 and 199.5 uV at
  ss_hot_bcs and 14.8 ns at ss_hot. With the added capacitance to ground the
  common-mode loop crossed at 15 MHz with 32 degrees at tt (loops), since its
  high-frequency gain is the steered transconductance over the output load.
  The load is now 2.5 pF across the outputs instead, which the differential
  mode sees as 5 pF a side and the common mode does not see. That gave the
  same noise (161.9 and 199.45 uV) and a common-mode margin of 65 degrees at
  tt. Kept.

  Attempt 3: booster compensation at 200 fF, which narrows the boosters' noise
  band: 155.4 and 194.2 uV. The replica references then cut the booster_p
  share from 68 to 32 uV: OTA term 135.2 uV, total 178.5 uV at ss_hot_bcs,
  with the ties within 0.21 mV. Settling at ss_hot is 14.8 ns. Kept. On the
  final sizes hold_noise reads 150.1 uV at tt, 156.8 uV at ss_hot, 179.2 uV at
  ss_hot_bcs and 134.0 uV at ss_cold and 142.2 uV at ff_cold, and frontend settles in 12.6
  ns at tt and 14.7 ns at ss_hot.

  Tried and dropped: a booster_n pair of W = 20 um and L = 0.2 um for less
  induced gate noise (booster_n share up from 84 to 87 uV, total 195.4 uV),
  and one of W = 40 um (133.1 uV, but the tied operating point then landed 22
  mV from the transient at the outputs, so the figure could not be trusted).

Common-mode loop with the added load
  The steered share of the PMOS sources is now about half of each branch
  (``src_cm`` 25 times the CMFB diode), with the fixed share trimmed to keep
  the branch current. The loop's high-frequency gain is set by the steered
  transconductance through the Miller capacitors against the output load, so
  the added capacitance sits across the outputs, where the common mode does not
  see it. The Miller capacitors are unchanged.

Level shift set as V/R
  The shift current is the Vgs of ``ls_ref`` over a 165 um rhigh, held there by
  the follower ``ls_follow``, and mirrored into the three shifters. The shift
  is then a ratio of two matched rhigh resistors times a Vgs: 0.117 V at tt,
  0.120 V at ss_hot and ss_hot_bcs, 0.137 V at ss_cold and 0.115 V at ff_cold
  (probe operating point), where the fixed current gave 0.148 to 0.215 V. The
  shifters are 24/3 um in moderate inversion, with 29 to 58 MOhm of output
  resistance, and keep about 0.17 V at a 0.79 V output at ss_hot against a
  vdsat of 0.13 V. The bypass capacitors are 0.8 pF, large against the DDA
  gates.

Slow start-up through the level-shift mirror
  With the shifters and their mirror diode at 48/6 um, the 0.55 uA shift
  current had to charge about 9 pF of gate at the mirror node, and vcm, vcmi
  and the output common mode took 1.75 us to settle at ss_hot (startup)
  against 0.38 us before. At 24/3 um the same run gives 0.99 us.

Cascode references from replicas
  vbnc and vbpc were a diode over 20 uA times an rppd resistor, so vrefn moved
  from 0.165 V (ss_hot_bcs) to 0.182 V (ss_hot). The resistors are now
  devices in triode under the diodes' own gates (``vbnc_set``, ``vbpc_set``).
  vrefn is 0.179 V at ss_hot and ss_hot_bcs alike, 0.150 V at tt and 0.117 V
  at ss_cold, which follows the sink vdsat (0.176, 0.150 and 0.123 V); the
  PMOS source Vsd is 0.144 V at ss_hot and 0.108 V at ss_cold.

Start-up injector left on
  start_n had 0.6 V of gate drive in steady state at tt. The start node now
  drives two inverters, and start_n sees its gate at vdd once the bias runs.
  The startup bench prints ``start_inject_pct``, its current against the vbnc
  branch (4e-7 % at ff_cold), and a project row holds it to 1 %.

Loops bench on a transient operating point
  At ff_cold every analysis of the loops bench fell back to a transient
  operating point, and at tt the sensing analyses did. The sensing used a
  whole second core with its outputs forced to the ends of the swing, which
  drove that core's boosters to the rails, and that core shared the bias lines,
  so its state also moved the margins that the first core read. The sensing
  now runs on a copy of the cmfb block alone, whose outputs are the forced
  ones, with its DC sweeps run outwards from the centre. The bench allows 2000
  Newton steps (``itl1``) and puts a 1 Tohm shunt on every node (``rshunt``),
  a thousand times the input ties. Every loop analysis now has a true
  operating point at all five corners. One sensing point at ff_cold still
  falls back (the swing end at -0.5 V), so signoff's note stands there; the
  sensing rows are judged at ss_cold, where no point falls back. 20000 Newton
  steps alone also served at tt but made a failing step take minutes.

Booster load headroom through a full-scale step
  A scratch copy of the frontend bench at ss_hot printed the least Vds over
  vdsat of every booster load and load cascode from 60 to 340 ns. With the
  booster_p load Vds set to 0.24 V, its load cascodes dipped 13 to 15 mV into
  triode while the booster output slewed down (booster_n loads kept 12 to 19
  mV). ``lb_bottom`` is now 2.5 um wide, which moves about 60 mV from the
  loads to their cascodes.

Output common mode recovering after the hold-start kick (open)
  At ff_cold the output common mode falls by about 25 mV when p2 rises and
  then comes back with a tail of some 12 ns (hold_noise transient, outputs
  5.7 mV low 5 ns into the hold and 0.6 mV high at the end of slot 18). The
  CMFB's fast path is the pair of Miller capacitors, and the rest of the error
  is left to the degenerated DDA. The tail is why hold_noise and hold_loop
  still read 2.46 mV of drift in slots 16 to 18 at ff_cold, against 1.12 mV
  before, and why the tied S2 gates land 9.5 mV (hold_noise) and 29 mV
  (hold_loop) from the transient there. On the final sizes the tie
  correction at ff_cold no longer settles in hold_noise (xp 82 mV and the S2
  gates 96 mV from the transient), so its noise figure there rests on an
  operating point that the tie row does not accept. At ss_hot_bcs and ss_cold
  the ties hold within 0.8 mV, and at tt and ss_hot within 3.1 and 3.8 mV.

Tie correction that stalled
  On the revised core the hold benches' tie correction moved each tie source by
  its node's own error, 30 times. At ff_cold the input pair's gate leakage and
  the boosted S2 gates' leakage outweigh the 1 Gohm ties, so each node followed
  its source by far less than one and the correction stopped 82 mV (xp) and
  96 mV (S2 gates) short. A per-node secant step diverged, since the nodes are
  coupled through the OTA. The network is now solved once with every tied
  node held through 1 ohm, and the current each node leaks into its tie sets
  the source (target - I x R), so the coupling is taken into account. Because
  the OTA runs open loop at DC in hold, a microvolt on xp - xn moves the
  outputs by tens of mV, so xp and xn are then set from the outputs'
  differential error by a secant slope while the S2 gates stay held. The tie
  errors fell from 3.1 to 0.42 mV (hold_loop at tt) and from 3.8 to 0.36 mV
  (hold_noise at ss_hot), and the sampling ties at ff_cold from 2.77 to
  0.60 mV. At ff_cold the S2 gates still land 14 mV from the transient in the
  analysis deck, and the transient itself still drifts 2.4 mV in its read
  window, so those rows stay open there.

Loop margins a turn away
  The loops bench took the margin as 180 degrees plus the unwrapped phase at
  crossover. Where ngspice's unwrapped phase starts a turn away, that read
  414.6 degrees (booster_p common mode at ff, 85 C, 1.08 V) and passed. The
  margin is now folded into -180 to 180 degrees.

Common-mode ring from the gap in the hold benches
  At ff_cold the hold benches' read rows saw 1.69 mV in slots 16 to 18 and the
  tie rows 5.62 and 9.91 mV (extracted core). Every tied node followed the
  output common mode, which was still ringing down from the gap before the
  hold. There S1 opens with S3 already open, and its gate charge pulls both
  bottom plates 60 mV down at ff_cold. Through Cs that drops the OTA input
  common mode by 49 mV and lifts the output common mode 9.4 mV above vcm
  before S2 closes. The ring is a common-mode pole pair near 12.8 MHz with a
  15.6 ns decay, and vbpc takes part in it through the large tail cascode (an
  ideal vbpc moves it to 22.6 MHz). Leakage of xp and of the S2 gates accounts
  for under 0.05 mV. Three changes in the track-and-hold wiring were tried on
  the extracted core, each kept as an attempt record of the read rows. Giving
  S2's charge back from p2 (22 fF on each output) halved the hold-start dip
  but raised the drift to 2.12 mV, so that dip was not the cause. A 10.6 fF
  cap_cmim from p1_b onto each bottom plate gives back about half of S1's
  charge, and the read rows now read 0.17 to 0.42 mV and the tie rows 0.68 to
  1.07 mV at every corner, with noise_out and hold_pm unchanged. A shorted
  NMOS dummy of S1's size on each plate also met the rows (0.55 mV at ff_cold)
  but puts junction capacitance on the plates, so the capacitor was kept. It
  costs the cascode_min row, already open, 1.3 to 1.5 points (6.9 % at tt).
  With the read rows met, the planted read in the gap slot fails
  hold_loop_read at tt (31.5 mV), but at ss_cold its tied analysis deck falls
  back to a transient operating point, which the bench refuses by stopping, so
  signoff does not count the fault as caught yet. The hold_loop bench now
  prints no margin where the loop gain never crosses unity (S2 left open by a
  wrong tie), so the hold_pm row fails on its missing figure instead of the
  run stopping.

Compensation window without a ringing end
  make window shows the slow doublet (cc_boost_n 800 fF, 14.7 to 14.9 ns
  against 12.62 ns at today's 200 fF, tt, schematic core) but no ringing pair.
  3 fF on both boosters, near the kit's smallest MIM, settles with 0.001 %
  overshoot at tt and at ff_cold, and so does the front-end with both
  boosters' capacitors removed at ff_cold (10.67 ns against 10.62 ns today).
  Without the capacitors the booster_n loop's margin falls to 35.1 degrees at
  697 MHz, so the pair is there, but the cascode hands its ringing to the
  output inside the main loop, far under the 0.05 % band. Each booster's
  output is loaded mostly by the cascode gates it drives, so the capacitor
  only sets the slow side of the window. The three runs are kept as the row's
  attempt records, and the row stays open. The smaller capacitors also lower
  the least NMOS cascode current, from 9.0 to 3.7 % at ff_cold.

The drawn core in the front-end's benches
-----------------------------------------

From this revision every bench of ``signoff/clearsettle.toml`` simulates the
extracted core (``make pex``). Figures below name their bench and corner and
come from that extracted netlist unless stated.

Output common mode that followed the output's sign
  The first front-end run on the extracted core read cm_error at -32 mV (tt),
  against -4.9 mV on the schematic: at the end of each full-scale hold the
  output common mode sat 25 mV below or above its mean, with the sign of the
  held output, and the error carried into the next track phase. Taking the
  wiring capacitance off groups of nets in a copy of the extracted netlist
  found the cause in the sources of the CMFB's degenerated pairs: the channel
  router lays a row's shared nets in name order, so ``a_s1``, ``a_s2``,
  ``b_s1``, ``b_s2`` and ``ls_d`` ran side by side, and each coupled by 29 to
  46 fF to its neighbour, unequally between the a and b pairs. Without those
  capacitances the error fell to -6 mV. The tracks and lines of the six source
  nets now keep 1.2 um of extra space on both sides, as the loop-break outputs
  do; the couplings fall to 8 fF or less and cm_error to -8.6 mV (frontend,
  tt).

Common-mode loop in track on the drawn core
  The coupled source nets had also given the common-mode loop a lead that the
  schematic does not have. With them apart, the track-phase margin of the CMFB
  loop fell to 25.7 degrees at ff_cold (loops, extracted; 76.7 at tt). Two
  remedies were tried on copies of the extracted netlist: capacitors at the
  pairs' sources (60 fF across each degeneration resistor and 40 fF from each
  source to ground) gave 54.6 degrees but moved cm_error to -15 mV and
  held_error from 0.09 to 0.13 LSB (frontend, tt), since the pairs then
  switch on a full-scale edge; doubling the Miller capacitors from each output
  to ``cm_drv`` to 90 fF gave 57.9 degrees with cm_error at -7.0 mV. Drawn
  at 90 fF, the loop kept 82.9 degrees at ff_cold, but the hold-phase common
  mode then still crept at the end of the hold: the hold benches' tied
  operating point landed 10.8 mV (tt) and 23.0 mV (ss_hot) from the
  transient in common mode, and hold_loop's 47 to 231 mV. At 65 fF (a copy of
  the extracted netlist) the margin at ff_cold is 70.8 degrees, hold_loop's
  tie error at tt 0.78 mV and hold_noise's at ss_hot 9.8 mV. The Miller
  capacitors are now 65 fF.

Fingers as separate devices
  The extraction gives every finger its own MOS instance (901 in the core,
  against 84 devices), which made the front-end bench run 2.2 times as long
  as on the schematic (846 s against 380 s at tt). ``scripts/merge_fingers.tcl``
  merges fingers whose model, gate, bulk, length and pair of drain and source
  nets agree into one device with ng fingers, adding widths, areas and
  perimeters by net, and keeps every wiring capacitance. The merged netlist
  gives the same front-end figures within 1.3 mV of common mode. At ss_cold
  it still ran 1.85 times as long as the schematic over the same 2370 time
  points (60 ns of the front-end: 288 s against 155 s): the extraction's 890
  coupling capacitors under 1 fF, about 100 fF of the 4.4 pF, fill the
  circuit matrix, and the frontend bench at ss_cold ran past its 20 minutes. The
  script now moves each coupling under 1 fF to ground at both of its nets,
  which keeps every net's capacitance and brings the run to 160 s. The merged
  netlist is the one that the benches include.

Device probes on the extracted core
  The front-end bench reads the NMOS cascodes' current and the booster loads'
  Vds over vdsat by the schematic's device names, and the hold-noise split
  groups noise sources by them. The extracted core numbers its devices, so
  ``scripts/devices.tcl`` finds each schematic device in the simulated netlist
  by its model and the nets on its terminals (a serpentine resistor's segments
  joined first), and ``benches/frontend.tcl`` writes the deck with those
  names. On the schematic the deck runs as written.

Real-number model
-----------------

A hard slew limit settled about 10 % early
  The first model slewed at a constant rate until its error fell below the
  slew rate times tau, then settled as a linear loop. On the model bench at
  every corner (tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold, extracted core) it
  settled 8.2 to 10.1 % sooner than the three-sample transistor reference
  (11.18 against 12.17 ns at tt). The transistor waveform leaves the slew
  more slowly, because the input pair's current saturates softly, and the
  loop gain at the held full-scale output (hold_loop's Tian probe with 0.5 V
  held) gave the same crossover and margin as at zero, so the linear part was
  not the cause. The model's rate is now SR tanh(e/(SR tau)), which keeps the
  small-signal tau and the large-signal slew rate and leaves the knee soft.
  Run offline on the same corner parameters it settled 4.2 to 6.1 % early.

The drawn track-and-hold
------------------------

From this revision the bootstrapped switch, the sampler and the bias
generator are drawn as well, and every bench simulates their extraction.

Boost capacitor divided by the drawn switch
  The first drawing of bootstrap_switch kept the schematic's 150 fF boost
  capacitor. On its extraction, with the n-well of Xpre, Xpass and Xpull
  added on ``top`` (10.1 fF from the drawn well, twice the plan's estimate),
  the switch bench gave 321 Ω and 0.595 ns at ss_cold and 346 Ω at
  ss_hot_bcs. The gate, top and xg tracks had first climbed Metal4 spines under
  the capacitor's bottom plate, which took 9 to 11 fF each. Reaching the
  upper channel from the first row removed those spines, the capacitor grew
  to 13 µm a side (about 255 fF) and Xpass was split into two fingers for a
  shorter shared well, which brought switch_ron to 221 Ω. Turn-on then read
  0.502 ns at ss_cold, because xg's own wiring and its coupling to gate and
  top lift it at turn-on and Xkick needed 0.3 ns to pull it down. Xkick is now
  two fingers of 1 µm with xg on the shared drain: 223 Ω and 0.454 ns at
  ss_cold on the extraction.

Divider segments that the device map could not find
  The start-up bench reads the injector's current by the schematic's device
  names. On the extracted bias generator the map stopped at the divider:
  div1 and div2 meet at ``div3``, which no other device touches, so the
  extraction's segments joined into one chain from vdd to vcm while the
  schematic still had two resistors. The map now joins such chains on the
  schematic side too, and the two resistors share the chain's pieces.

A listed parent over its extracted blocks
  With track_hold listed as a schematic cell of the front-end
  configuration, signoff wrote the schematics of its whole hierarchy into the
  netlist beside the extracted blocks, so the benches could no longer tell
  which copy they simulated. track_hold now comes from its own file in the
  decks, and joins the configuration only with its extraction.

Model bench stopped by a hold with the wrong gain
  With one sampling capacitor typed as 8.3 µm (the planted model fault), the
  hold network's step ended beyond its target, and the step fit refused it,
  which ended the model bench before it printed sndr. A crash does not count
  as a caught fault. The fit now reads slew and delay against the step's own
  final value, and under that fault sndr reads 47.0 dB at tt.

An input step in the stopped hold
  The first CI run on the extracted track_hold read settle_ns 48.8 ns at
  ff_cold. The stopped last hold had settled within 10 ns, but the bench's
  pulse source still changed the input sign at 337.25 ns, 48.5 ns into that
  hold, and the step reached the held output as a kick of 0.052 % (0.26 mV)
  through S1's 2.6 fF between its in and out nets, most of it inside the
  switch transistor's own strips. Moving the channel tracks of in and out
  apart left that coupling at 2.57 fF. The bench's input is now a
  piecewise-linear source that changes sign in slot 9 of each of the six
  samples and then stays, as the stopped hold assumes, and settle_ns at
  ff_cold reads 10.2 ns. The feedthrough itself remains a property of the
  switch, about 0.26 mV for a 1 V input step in hold at ff_cold.

Tied operating point 13 mV off in common mode
  On the extracted track_hold at ff_cold the noise bench's tied network
  settled 13 mV off the transient on both outputs and 10 mV off on the S2
  gates, after twelve tie passes, while the loop bench's deck reached the same
  levels within 0.17 mV. The two decks differ only in how the OTA inputs
  join xp and xn: the loop deck goes through the zero-volt sources of its Tian
  probe. The noise deck now joins them through zero-volt sources too, and its
  ties land within 0.17 mV at ff_cold with the same noise figure (137.37 µV).
