Hold ties at ff_cold: passes over the pair's difference and common mode
=======================================================================

The correction now nulls the sources with the outputs held apart by a
floating 1 ohm tie, then solves the released network in passes, each on the
analysis deck's own netlist, and keeps the best pass that did not fall back.
This attempt widened those passes.

Change
  Passes over the pair's difference from -2.5 to +2 uV about the nulled
  value, and passes with xp and xn offset together by -0.8 and +0.8 mV. Also
  tried in the same series: nodesets from the held solution, the nulled
  sources released in the same deck and in a fresh one, the outputs held with
  xp and xn released, and the S2 gate sources moved by their own errors.

Runs
  hold_noise and hold_loop at ff_cold on the extracted core, runs of each
  bench at every corner on commit b4c66b8, and the clean-clone CI runs of
  commits ccdea07 and 9b1c1cb.

Figures
  Best 5.62 mV (hold_noise) and 9.91 mV (hold_loop) at ff_cold against 2 mV.
  The other passes fell back, or landed 27 to 64 mV away, or 9.6 to 13.5 mV
  for sources 35 pV apart. Nodesets from the held solution gave 14.3 mV or a
  fallback, the fresh deck a transient op with xp at 0.53 V, and moving the
  S2 gate sources 40 mV. The other four corners hold at 0.24 to 0.80 mV.

Outcome
  Kept, as the bench's present correction, because it holds four corners.
  At ff_cold the landings move by tens of mV for sub-microvolt changes of the
  sources, which points to a fold of the tied DC solution, and no pass reaches
  2 mV there.
