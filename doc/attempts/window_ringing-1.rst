Compensation window: smallest capacitors on both boosters at tt
===============================================================

make window sweeps cc_boost_n over 3, 12, 50, 200 and 800 fF and cc_boost_p
over 3, 50, 200 and 800 fF, and should show a ringing conjugate pair at the
small end of the grid.

Change
  None to the circuits. The grid's smallest point, 3 fF on both boosters,
  close to the smallest MIM capacitor that the kit's rule MIM.a allows (about
  2 fF).

Runs
  make window, short frontend variants at tt on the schematic core (circuits
  at commit 1c26908), its table in the compensation window document.

Figures
  settle_ns 12.76 ns with 0.001 % overshoot and a 1 % time of 8.31 ns, against
  12.62 ns and 0.001 % at today's 200 fF. The slow end shows the doublet
  (cc_boost_n 800 fF, 14.7 to 14.9 ns).

Outcome
  No ringing pair within the grid at tt.
