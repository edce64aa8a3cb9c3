Compensation window: smallest capacitors on both boosters at ff_cold
====================================================================

The boosters are fastest at ff_cold, so a pair near the main amplifier's
non-dominant pole should form there first.

Change
  None to the circuits. cc_boost_n and cc_boost_p at 3 fF, set by alterparam
  in the same short frontend variant that make window writes.

Runs
  ``signoff sim`` of the variant window_n3_p3 at ff_cold on the schematic core
  (circuits at commit 9b1c1cb), with today's 200 fF point beside it.

Figures
  settle_ns 10.68 ns, 1 % time 6.97 ns, overshoot 0.001 %, against 10.62 ns,
  6.84 ns and 0.001 % at today's 200 fF in a run of window_n200_p200 beside
  it. The least NMOS cascode current falls from 9.0 to 3.7 % of quiescent
  with the smaller capacitors.

Outcome
  No ringing at ff_cold either. The 0.05 % time and the step's shape are those
  of the main hold loop.
