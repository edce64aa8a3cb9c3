hold_read: S2 turn-on charge put back onto the outputs from p2
==============================================================

The read rows of hold_noise and hold_loop hold the largest swing of a tied
node in slots 16 to 18 (40 to 47.5 ns of the bench transient, hold from 25 ns)
to 1 mV. At ff_cold on the extracted core the present design reads 1.69 mV,
and the node that moves most is outp (outn, tpp and tpn within 0.02 mV of it,
xp and xn 1.39 mV, the S2 gates 1.59 mV). Each S2 bootstrap takes about 25 to
31 fC from its output as it turns on, so the first idea was that this dip at
hold start was what the common mode was still recovering from.

Change
  Two cap_cmim capacitors in ``track_hold`` (circuits/frontend.sp), top plate
  on each output and bottom plate on p2, sized to give back the charge that S2
  takes:

  .. code-block:: spice

     xkick_p outp p2 cap_cmim w=3.8u l=3.8u  $ 22 fF
     xkick_n outn p2 cap_cmim w=3.8u l=3.8u  $ matched to kick_p

Runs
  hold_loop at ff_cold, extracted ota_core
  (``signoff sim signoff/clearsettle.toml hold_loop --corner ff_cold``).

Figures

  ===============================  ========  ===============  ==============
  Figure (hold_loop, ff_cold)      Limit     Present design   With 22 fF
  ===============================  ========  ===============  ==============
  tie_drift_mv (hold_loop_read)    <= 1      1.6866           2.1175
  tie_error_mv (hold_loop_ties)    <= 2      9.9066           1.2101
  pm_deg (hold_pm)                 >= 60     81.50            81.52
  least outp/outn common mode      none      -27.0 mV         -12.0 mV
  ===============================  ========  ===============  ==============

  The last line is the output common mode against vcm between 25 and 28 ns,
  read from the same transient. In the read window the common mode ran from
  -3.12 to -1.29 mV against vcm, where the present design runs from -1.61 to
  -0.20 mV.

Outcome
  Not kept. The dip at hold start shrank to less than half, but the drift in
  slots 16 to 18 grew. So the S2 dip is not what the read window sees. With
  ideal capacitors in a scratch copy of the same transient the trend was the
  same (10 to 40 fF from p2 gave 1.90 to 2.54 mV), while capacitors from p2_b,
  which deepen the dip, lowered the drift. The common mode that is left over
  in the window comes from the opposite excursion before S2 closes, when S1
  opens in the gap, which the second attempt on these rows takes up.
