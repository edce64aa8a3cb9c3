hold_read: charge of S1's turn-off given back to the bottom plates by p1_b
==========================================================================

In slots 16 to 18 at ff_cold the output common mode of the present design is
still moving, and xp, xn, tpp, tpn and the S2 gates move with it. We split the
1.69 mV that hold_loop reads there (extracted core) into its parts from the
bench's own transient and from scratch copies of it.

========================================  =====================================
Part of the drift (ff_cold, extracted)    Size in 40 to 47.5 ns
========================================  =====================================
Output common mode against vcm            1.42 mV (from -1.61 to -0.20 mV)
vcm itself                                0.26 mV
Leakage of xp (about 0.2 nA)              under 0.01 mV
Leakage of each S2 gate (about 0.56 nA)   about 0.03 mV
========================================  =====================================

The leakage currents are those that the tie correction of hold_loop read at
ff_cold. xp follows the outputs at 0.83 of their movement and the S2 gates at
0.95, which are their capacitive ratios, so neither node drifts on its own.
vcm is still recovering through its rppd divider (about 18 ns) from the kick
that S3 leaves on vcmi at p1e falling.

The rest is the common-mode loop ringing down. A 10 fC pulse into each output
late in the hold decays with a pole pair at 12.8 MHz and 15.6 ns, which
carries most of the tail (fit of the hold_loop transient at ff_cold,
extracted). On the schematic core the same pair sits at 12.0 MHz and 17.4 ns,
and with every bias line of ota_core driven by an ideal copy (scratch copy)
it moves to 22.6 MHz and 9.4 ns. A 20 pF probe on vbpc did the same, and one on vbp, vbn or vcm did not. So vbpc,
which the 840 um tail cascode couples to the pair's source node, takes part
in the slow mode.

What sets the loop ringing is the gap before the hold. S1 opens at 22.5 ns
while S3 is already open, and its charge pulls tpp and tpn down by 60 mV.
Through Cs this drops the OTA input common mode by 49 mV, the pair's source
node by 42 mV and vbpc by 6.5 mV, and the output common mode rises to 9.4 mV
above vcm before S2 closes. The S2 dip itself (-27 mV) partly cancels this,
as the first attempt on these rows showed.

Change
  A cap_cmim from p1_b to each bottom plate in ``track_hold``, so p1_b puts
  charge back on the plates on the edge where S1 opens. In hold tpp and tpn
  are driven by the outputs again, so the charge on xp and xn, and with it the
  held value, does not depend on the plates' level in the gap.

  .. code-block:: diff

      xsam tpp tpn xp xn vcmi p1e vdd vss sampler

     +xkick_p tpp p1_b cap_cmim w=2.6u l=2.6u  $ 10.6 fF
     +xkick_n tpn p1_b cap_cmim w=2.6u l=2.6u  $ matched to kick_p
     +
      * flip-around and output reset

  10.6 fF is typical. The value came from ideal capacitors in the hold_loop
  transient of every corner: 8 fF left 0.62 mV at ff_cold, 12 fF left 0.47 mV
  at ss_hot_bcs, and 10 fF kept every corner under 0.37 mV.

Runs
  hold_loop and hold_noise at all five corners, frontend at tt, ss_hot and
  ff_cold and frontend_sine at tt, all with the extracted ota_core, for example
  ``signoff sim signoff/clearsettle.toml hold_loop --corner ff_cold`` and
  ``signoff sim signoff/clearsettle.toml frontend --corner tt``.

Figures

  ===================================  =========  ===============  ============
  Figure (bench, corner)               Limit      Present design   With change
  ===================================  =========  ===============  ============
  hold_loop_read (ff_cold)             <= 1 mV    1.6866           0.4213
  hold_loop_read (tt)                  <= 1 mV    0.4516           0.1763
  hold_loop_read (ss_hot)              <= 1 mV    0.3929           0.1686
  hold_loop_read (ss_hot_bcs)          <= 1 mV    0.3436           0.3482
  hold_loop_read (ss_cold)             <= 1 mV    0.3159           0.3259
  hold_noise_read (ff_cold)            <= 1 mV    1.6866           0.4213
  hold_loop_ties (ff_cold)             <= 2 mV    9.9066           0.7898
  hold_noise_ties (ff_cold)            <= 2 mV    5.623            0.6807
  hold_noise_sampling_ties (ff_cold)   <= 2 mV    0.5445           0.544
  noise_out (ff_cold)                  <= 200 uV  138.0            138.0
  hold_pm (ff_cold)                    >= 60 deg  81.50            81.47
  held_error_lsb (frontend, tt)        <= 0.5     0.0999           0.0963
  settle_ns (frontend, tt)             <= 20      12.323           12.318
  cm_error_mv (frontend, tt)           +-25       -7.215           -6.692
  reset_mv (frontend, tt)              <= 5       1.226            1.047
  cascode_min_pct (frontend, tt)       >= 20      8.3              6.9
  power_mw (frontend, tt)              <= 5       2.8323           2.8325
  held_error_lsb (frontend, ss_hot)    <= 0.5     0.1723           0.1681
  settle_ns (frontend, ss_hot)         <= 20      14.64            14.677
  reset_mv (frontend, ss_hot)          <= 5       1.641            1.319
  cascode_min_pct (frontend, ss_hot)   >= 20      9.1              7.8
  held_error_lsb (frontend, ff_cold)   <= 0.5     0.0836           0.0797
  settle_ns (frontend, ff_cold)        <= 20      10.2             10.201
  cm_error_mv (frontend, ff_cold)      +-25       -7.564           -7.204
  cascode_min_pct (frontend, ff_cold)  >= 20      7                5.5
  residual_lsb (frontend_sine, tt)     <= 0.5     0.0271           0.0272
  settle_ns (frontend_sine, tt)        <= 20      12.16            12.079
  ===================================  =========  ===============  ============

  The present design's hold_loop figure at ff_cold and its frontend figures at
  tt are from the same commands without the change. Its other figures are
  those of the clean-clone CI run of commit ccdea07, which the hold_loop
  transient and the frontend at tt give again to the last digit. settle_ns at
  ss_hot also holds the settle_stretch row (15 ns), with 0.32 ns to spare
  against 0.36. At the other four corners the tie rows read 0.80 to 1.07 mV
  with the change (0.24 to 0.80 mV before), noise_out 131.2 to 174.8 uV (the
  same to 0.1 uV) and hold_pm 79.88 to 81.87 degrees. With the change the
  plates fall 31 mV at ff_cold instead of 60, so the capacitor gives back
  about half of S1's charge there, and that is enough.

Outcome
  Kept. It meets both read rows at every corner, and the tie rows with them.
  The change is in a schematic block and needs no new layout. cascode_min,
  which is open at every corner, loses 1.3 to 1.5 points of it (6.9 % at tt,
  7.8 % at ss_hot, 5.5 % at ff_cold). The frontend at ss_hot_bcs and
  ss_cold, frontend_sine at the other corners and model were not run for
  this record. The sign-off run of the commit that keeps the change runs them.
