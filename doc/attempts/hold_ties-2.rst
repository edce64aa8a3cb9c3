Hold ties at ff_cold: tighter solver tolerance in the tie decks
===============================================================

Newton settles xp and xn at ff_cold only to some 30 uV, and with the OTA
open at DC that spread alone moves the outputs by far more than 2 mV. This
attempt asked the solver for a finer answer.

Change
  reltol tightened from 1e-6 down to 1e-9 in the tie-correction and analysis
  decks of hold_noise and hold_loop, every other option and the circuit as in
  the bench.

Runs
  hold_noise and hold_loop at ff_cold on the extracted core, scratch runs made
  on top of commit b4c66b8.

Figures
  Every operating point of the tie decks fell back to a transient op at
  ff_cold, which the benches refuse, so no tie error was read. The bench with
  reltol 1e-6 gives 5.62 mV (hold_noise) and 9.91 mV (hold_loop) against the
  2 mV limit.

Outcome
  Not kept. The tighter tolerance leaves Newton without a converged point on
  this network.
