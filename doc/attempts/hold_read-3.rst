hold_read: dummy switches on the bottom plates, driven by p1_b
==============================================================

The second attempt on the read rows showed that the drift in slots 16 to 18
at ff_cold is the common-mode loop still ringing from the gap, where S1 opens
with S3 already open and its charge pulls the bottom plates 60 mV down. A
capacitor from p1_b gives back charge in proportion to the supply only, while
S1's channel charge also grows with the overdrive. So we tried the classic
remedy instead, a shorted NMOS dummy the size of S1's pass device on each
plate, to see whether it follows the switch better over the corners.

Change
  In ``track_hold``:

  .. code-block:: diff

      xsam tpp tpn xp xn vcmi p1e vdd vss sampler

     +xdum_p tpp p1_b tpp vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.03p ad=1.015p ps=15.16u pd=7.58u
     +xdum_n tpn p1_b tpn vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.03p ad=1.015p ps=15.16u pd=7.58u
     +
      * flip-around and output reset

  Drain and source both sit on the plate, so the dummy carries no current. Its
  gate sees p1_b (0 to vdd) against the plate at about vcm, while the gate of
  S1 is boosted to a full vdd above the signal. With the plate near 0.66 V the
  dummy forms a channel only near the top of the p1_b swing, and its charge
  need not scale like that of S1.

Runs
  hold_loop and hold_noise at all five corners, frontend at tt and ss_hot,
  all on the extracted ota_core
  (``signoff sim signoff/clearsettle.toml hold_noise --corner ss_cold`` and
  the like).

Figures

  ===============================  =========  ===============  ============
  Row or figure (corner)           Limit      Present design   With dummies
  ===============================  =========  ===============  ============
  hold_loop_read (ff_cold)         <= 1 mV    1.6866           0.5524
  hold_loop_read (tt)              <= 1 mV    0.4516           0.0848
  hold_loop_read (ss_hot)          <= 1 mV    0.3929           0.1682
  hold_loop_read (ss_hot_bcs)      <= 1 mV    0.3436           0.2409
  hold_loop_read (ss_cold)         <= 1 mV    0.3159           0.0884
  hold_noise_read (ff_cold)        <= 1 mV    1.6866           0.5524
  hold_loop_ties (ff_cold)         <= 2 mV    9.9066           0.7592
  hold_noise_ties (ff_cold)        <= 2 mV    5.623            0.7592
  noise_out (ff_cold)              <= 200 uV  138.0            137.99
  held_error_lsb (tt)              <= 0.5     0.0999           0.0967
  held_error_lsb (ss_hot)          <= 0.5     0.1723           0.169
  settle_ns (tt)                   <= 20      12.323           12.307
  settle_ns (ss_hot)               <= 20      14.64            14.652
  reset_mv (tt)                    <= 5       1.226            0.976
  cascode_min_pct (tt)             >= 20      8.3              7.2
  cascode_min_pct (ss_hot)         >= 20      9.1              8.3
  booster_load_margin_mv (ss_hot)  >= 0       17.7             17.8
  ===============================  =========  ===============  ============

  held_error_lsb, settle_ns, reset_mv, cascode_min_pct and
  booster_load_margin_mv are frontend figures. The present design's figures
  are from the clean-clone CI run of commit ccdea07, except hold_loop at
  ff_cold and frontend at tt, which were also rerun without the change and
  gave the same values. settle_ns at ss_hot also holds the settle_stretch row
  (15 ns), with 0.35 ns to spare as before. hold_noise_read reads 0.17 to
  0.25 mV at the other corners, where its sampling window now sets it, and
  every tie row stays within 0.94 mV.

Outcome
  Meets both read rows at every corner, and the tie rows with them. Against
  the capacitor of the second attempt the dummies leave less drift at the four
  other corners (0.08 to 0.24 mV against 0.17 to 0.35 mV) but more at ff_cold
  (0.55 mV against 0.42 mV). So the dummy follows the switch no better, and
  it puts nonlinear junction and gate capacitance on tpp and tpn, which in
  hold load the outputs through S2. We prefer the capacitor and keep this one
  as the fallback. Either change lands without new layout.
