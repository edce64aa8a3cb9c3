loops_true_op, attempt 1: more iterations for each gmin and source step
=======================================================================

The loops bench measures every loop by two AC runs, one with the probe's
voltage source driven and one with its current source, and each AC run
solves its own operating point. On the extracted core the plain Newton
iteration fails at every one of them (at ff_cold iref goes to NaN in its
first steps), and gmin and source stepping then decide the outcome. In the
base runs the first AC run of every probe pair fell back to ngspice's transient
operating point while the second reached a true one by dynamic gmin stepping.

The transient operating point leaves the OTA inputs unsettled, since the
1 Gohm ties and about 1.5 pF on each input make a time constant of some
1.5 ms. At tt the inputs sat at 0.502 V there, against 0.390 V at the true
operating point (vcmi is 0.306 V, and the rest is gate leakage flowing
through the ties). So each base margin was read from two different operating points.

Change
  ngspice takes the iteration limit of every gmin and source step from
  ``itl2``, whose default is 50. The options line became::

    .options itl1=2000 itl2=1000 rshunt=1e12

  The shunt stays at 1 Tohm and nothing else in the deck moved.

Runs
  ``signoff sim signoff/clearsettle.toml loops --corner tt`` and the same at
  ff_cold, extracted core, on top of commit 9b1c1cb, beside the base deck at
  both corners. A scratch deck with three ``op`` lines and the same netlist
  was used to read the stepping messages (``set ngdebug``).

Figures
  Fallbacks count the "Transient op finished" notes in the run's log. The
  loop margin limit is 45 degrees, and the two sensing rows (at least 0.5 and
  100 mV) are judged at ss_cold.

  =================  =======  ==========  ============  ===============
  Figure             tt base  tt attempt  ff_cold base  ff_cold attempt
  =================  =======  ==========  ============  ===============
  fallbacks          12       0           29            15
  cmfb_pm_deg        77.889   76.696      72.988        72.538
  cmfb_track_pm_deg  92.488   78.074      84.593        84.050
  boostn_pm_deg      61.541   61.500      57.677        57.645
  boostp_pm_deg      65.126   65.106      60.827        60.813
  boostn_cm_pm_deg   86.972   88.273      76.429        77.072
  boostp_cm_pm_deg   56.145   58.689      47.359        48.093
  cmfb_sense_ratio   0.89319  0.8932      0.8723        0.8723
  dda_tail_vds_mv    263.02   263.02      308.96        308.96
  =================  =======  ==========  ============  ===============

  At tt every operating point of the attempt is a true one, reached by
  dynamic gmin stepping. The CMFB margin in track moves by 14 degrees and the
  booster_p common-mode margin by 2.5 degrees. Every base pair mixed the
  unsettled and the true operating point, and these two loops feel the input
  level most, so we take the attempt's figures as the physical ones at tt.

  At ff_cold the first run of every probe pair still falls back, as in the
  base run, so those margins again mix two operating points. Dynamic gmin
  stepping stops there near a gmin of 2.4e-10 S, where the step factor falls
  to 1, and source stepping stops near 71 % of the supplies. Both meet a fold of the solution path, and more iterations per
  step do not get past it. A ladder of 60 gmin steps and 200 source steps
  (``gminsteps=60 srcsteps=200``) and a gmin factor of 2 failed the same way
  in the scratch deck.

Outcome
  Not kept on its own, since ff_cold still falls back 15 times. The larger
  ``itl2`` stays in the later attempts, because it is what lets gmin stepping
  finish at tt.
