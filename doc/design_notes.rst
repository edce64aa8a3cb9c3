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

Gate stress on edges (open)
  The switch bench reads the largest gate-source or gate-drain voltage of any
  switch device 40 mV (tt) to 89 mV (ss_cold) above vdd, for some tens of
  picoseconds on each edge. Most of it is the stdcell drivers' own overshoot.
  The boosted nodes themselves stay within about 40 mV of vdd. This stays on
  the list of open items until it is checked against the kit's reliability
  limits.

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
