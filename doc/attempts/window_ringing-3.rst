Compensation window: booster capacitors removed at ff_cold
==========================================================

Below the kit's smallest capacitor the only way down is to leave the
capacitors out, so each booster's output is loaded by the cascode gates it
drives and its own wiring alone.

Change
  In a scratch copy of the schematic, Xcc_p and Xcc_n of booster_n and of
  booster_p were removed. Nothing else changed.

Runs
  The short frontend variant at ff_cold, and the loops bench at ff_cold, both
  on the schematic core (circuits at commit 9b1c1cb with the capacitors
  removed), against the loops bench at ff_cold with today's 200 fF.

Figures
  The front-end settles in 10.67 ns with a 1 % time of 6.97 ns and 0.001 %
  overshoot, as with 3 fF. The booster loops do form their pair: booster_n's
  loop crosses at 697 MHz with 35.1 degrees of margin (292 MHz and 66.2
  degrees at 200 fF), booster_p's at 626 MHz with 45.2 degrees (326 MHz and
  67.0), and booster_p's common-mode loop falls to 37.0 degrees (55.4).

Outcome
  Not kept, since two loop margins miss their 45 degree rows. The booster's
  pair stays inside its own loop. The cascode passes it to the output inside
  the main amplifier's loop, so it never reaches the 0.05 % band, and the
  ringing end of the window can't be shown on the output's settling time
  with any capacitor the kit can draw, or with none.
