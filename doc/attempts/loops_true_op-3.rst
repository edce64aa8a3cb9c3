loops_true_op, attempt 3: starting levels from a settled transient at the corner
================================================================================

Fixed levels from tt did not carry to ff_cold (attempt 2), so this attempt
takes the loop-break levels from the corner itself, in the same ngspice run
and before the first operating point.

Change
  On top of attempt 1 (``itl2=1000``), the nodesets of attempt 2 became
  parameters, and the control section sets them before any analysis::

    .param start_bn=0.6 start_bp=0.6 start_cm=0.6 start_bncm=0.6 start_bpcm=0.6
    .nodeset v(bn_dp)={start_bn} v(bn_gp)={start_bn} v(bn_dn)={start_bn} v(bn_gn)={start_bn}
    (the same for bp, cm, bncm and bpcm)

    save bn_dp bn_dn bp_dp bp_dn cm_d bncm_d bpcm_d
    tran 1n 3u uic
    (each level read at the last point, then alterparam start_... = level)
    destroy all
    reset
    delete all
    save all

  The transient starts from zero with ``uic``, so it solves no operating
  point, and it gives no fallback note. ``reset`` rebuilds the circuit with
  the new nodeset values. ``destroy all`` returns to the const plot, where the
  deck's loop counters must live.

Runs
  ``signoff sim signoff/clearsettle.toml loops --corner tt`` and the same at
  ff_cold, extracted core, on top of commit 9b1c1cb. Before them, single
  ``op`` decks with the same netlist tried the scheme at tt, ff_cold and
  ss_cold.

Figures
  =================  =======  ==========  ============  ===============
  Figure             tt base  tt attempt  ff_cold base  ff_cold attempt
  =================  =======  ==========  ============  ===============
  fallbacks          12       1           29            24
  cmfb_pm_deg        77.889   76.696      72.988        68.928
  cmfb_hold_pm_deg   77.889   76.696      72.988        72.393
  cmfb_track_pm_deg  92.488   78.074      84.593        68.928
  boostn_pm_deg      61.541   61.500      57.677        57.630
  boostp_pm_deg      65.126   65.106      60.827        60.806
  boostn_cm_pm_deg   86.972   88.273      76.429        77.270
  boostp_cm_pm_deg   56.145   58.689      47.359        48.293
  cmfb_sense_ratio   0.89319  0.8932      0.8723        0.8723
  dda_tail_vds_mv    263.02   263.02      308.96        308.96
  =================  =======  ==========  ============  ===============

  Every one of the twelve loop AC runs reached a true operating point at
  both corners, by dynamic gmin stepping, the first time this happened at
  ff_cold. At tt the margins equal those of attempt 1 to the third digit,
  and the one fallback is a single point of the second DC sweep (vcmstep at
  -5 mV, swing towards +0.5 V). At ff_cold all 24 fallbacks are in the
  sensing part: the AC runs at both swing ends and 22 of the 44 points of
  the DC sweeps (11, 10, 0 and 1 in the four). Its two figures equal the base run's, which came
  from fallbacks too.

  With true operating points throughout, the ff_cold CMFB margin in track is
  68.9 degrees at 51 MHz, where the base run read 84.6 degrees from a mixed
  pair. It becomes the worst case of cmfb_pm_deg at ff_cold (68.9 against
  73.0 in the base run), still 24 degrees over the limit. The other ff_cold
  margins move by less than a degree.

  The scheme is as fragile as attempt 2 on a small scale. In the single
  ``op`` deck a 5 us transient, whose levels differ from the 3 us ones by
  less than 20 uV, fell back at tt, and so did the same deck with the output
  and input levels added to the nodesets.

Outcome
  Not kept, since neither corner is free of fallbacks and the result hangs on
  microvolts of starting level. Not run at ss_hot, ss_hot_bcs or ss_cold for
  that reason. What it does show is the set of loop margins at ff_cold from
  true operating points, which the base figures were not.
