Hold ties at ff_cold: outputs held through 1 ohm, then released
===============================================================

The tied hold network of hold_noise and hold_loop must land within 2 mV of
the transient at every tied node and at outp, outn, tpp and tpn. In hold the
OTA sees no DC feedback through Cs, so the outputs follow the pair's tied
difference with the open-loop gain, about 86 dB at ff_cold on the extracted
core, and a microvolt on xp or xn moves them by some 20 mV.

Change
  The tie-correction deck held outp and outn to ground at their transient
  levels through 1 ohm while the sources on xp, xn and the S2 gates were read
  as level less leakage times the tie. The holds were then removed and the
  network solved again.

Runs
  hold_noise and hold_loop at ff_cold on the extracted core, scratch runs of
  the correction deck made on top of commit b4c66b8.

Figures
  Released, the outputs landed 42 mV from the transient (limit 2 mV). The
  first correction, which altered the sources in place, had left them 514 mV
  (hold_noise) and 163 mV (hold_loop) away in the clean-clone CI run of commit
  1c26908.

Outcome
  Not kept. Holding the outputs to ground fixes their common mode as well as
  their difference, so the sources found that way are not those of the free
  network, whose common mode the CMFB sets.
