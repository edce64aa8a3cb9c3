cascode_min: a narrow tail cascode on its own gate line
=======================================================

The second attempt held the tail current through the hold start but left the
minimum almost where it was, because the minimum follows the charge that the
tail node dumps into the steered folding node in the first 0.3 ns. Most of
that node's capacitance is the drain and gate-drain overlap of the 840 um
tail cascode, which is that wide only to run at the vbpc diode's density.
Here the cascode runs at three times that density with a third of the width,
and its gate comes from a replica of its own.

Change
  This builds on the second attempt (sinks at 1.3 times the tail, cascodes
  and fixed sources as there). The tail cascode is 280/0.25 um. Its gate line
  ``vbpt`` is made inside ota_main the way bias_gen makes vbpc: a 20 uA sink
  on vbn feeds a diode at 2.5 uA/um over a triode device under the same gate.
  The triode device is sized so that the tail keeps its present Vsd and
  current. An operating-point check of ota_core with bias_gen gives 0.127 V
  and 705 uA at tt and 0.100 V and 680 uA at ss_cold, against 0.124 V and
  700 uA, and 0.100 V and 680 uA, today. The 4 pF capacitor moves from vbpc
  to vbpt, and vbpc no longer has a load inside ota_main.

  ==========  ===================  ===========================
  Device      Second attempt       This attempt
  ==========  ===================  ===========================
  Xtail_cas   840/0.25 um on vbpc  280/0.25 um, ng=28, on vbpt
  Xtb_sink    none                 NMOS 10/1 um on vbn, 20 uA
  Xtb_diode   none                 PMOS 8/0.25 um, diode
  Xtb_set     none                 PMOS 10/1 um, triode
  Decoupling  Xdec_vbpc, 4 pF      Xdec_vbpt, 4 pF
  ==========  ===================  ===========================

Runs
  ``signoff sim signoff/clearsettle.toml frontend --corner CORNER --schematic``
  at tt, ss_cold, ss_hot_bcs and ss_hot, and ota_noise and ota_dc at ss_hot
  the same way. The present design's figures at tt and ss_cold and for
  ota_noise and ota_dc are from the same commands on the unchanged circuits.
  At ss_hot and ss_hot_bcs they are from the make schematic run on commit
  3879674, whose tt and ss_cold figures match those runs.

Figures (schematic core)

  ======================================  =============  ========  ========
  Row (bench, corner)                     Limit          Present   Attempt
  ======================================  =============  ========  ========
  cascode_min (frontend, tt)              >= 20 %        10.6 %    25.9 %
  cascode_min (frontend, ss_cold)         >= 20 %        7.1 %     23.4 %
  cascode_min (frontend, ss_hot_bcs)      >= 20 %        13.5 %    30.0 %
  cascode_min (frontend, ss_hot)          >= 20 %        11.6 %    28.3 %
  settle (frontend, tt)                   <= 20 ns       12.62 ns  12.54 ns
  settle (frontend, ss_cold)              <= 20 ns       12.08 ns  12.14 ns
  settle (frontend, ss_hot_bcs)           <= 20 ns       12.9 ns   13.51 ns
  settle_stretch (frontend, ss_hot)       <= 15 ns       14.75 ns  15.21 ns
  held_error (frontend, ss_hot_bcs)       <= 0.5 LSB     0.167     0.163
  cm_error (frontend, ss_cold)            +-25 mV        -7.04 mV  -1.28 mV
  booster_load_margin (frontend, ss_hot)  >= 0 mV        12.6 mV   18.0 mV
  power (frontend, tt)                    <= 5 mW        2.83 mW   3.03 mW
  noise_in (ota_noise, ss_hot)            <= 10 nV/rtHz  9.35      9.80
  dc_gain (ota_dc, ss_hot)                >= 72 dB       77.75 dB  76.70 dB
  ======================================  =============  ========  ========

  At the minimum at tt (0.39 ns after p2 rises) the steered pair carries 1.10
  times the tail instead of 1.18 in the second attempt, and the folding node
  rises to 0.210 V instead of 0.230 V.

Outcome
  Not kept. The cascode current now holds 23 to 30 % at every corner run, but
  the full-scale step settles in 15.21 ns at ss_hot against the 15 ns of
  settle_stretch, where the present design takes 14.75 ns. The likely causes
  are that the tail no longer gains its 9 to 12 % during the step, so the
  pair slews on less current, and that the wider sinks and cascodes load the
  folding nodes more. Neither was checked separately. Those 0.2 ns must be won
  back before the change can be kept, for example with a little more tail
  current inside the noise_in and power margins. hold_noise,
  hold_loop, loops, startup and the ff_cold corner were not run on this
  attempt. The change is inside the drawn ota_core, so keeping it would also
  mean redrawing and extracting the core.
