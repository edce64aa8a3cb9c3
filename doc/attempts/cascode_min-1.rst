cascode_min: folding sinks at 1.3 times the tail
================================================

The folding sinks of ota_main carry a fixed 1.2 times the tail current, so
each NMOS cascode keeps about a fifth of the tail while the input pair is
steered fully to its side. The cascode_min row asks for at least 20 % of the
quiescent cascode current through every hold of the frontend testbench.

Change
  The sinks (``Xsink_p``, ``Xsink_n``) were sized for 1.3 times the tail
  current instead of 1.2. This was tried on the first cut of the core, before
  it was drawn, so every figure below is from the schematic core.

Runs
  The frontend bench at tt for the cascode current, and ota_noise and ota_dc
  at ss_hot for the rows that larger sinks touch (for example
  ``signoff sim signoff/clearsettle.toml frontend --corner tt --schematic``).

Figures

  ======================  ==============  ==============  ==============
  Row (bench, corner)     Limit           First cut       Sinks at 1.3
  ======================  ==============  ==============  ==============
  cascode_min (frontend)  >= 20 %         6.7 to 12.1 %   16.6 % at tt
  noise_in (ss_hot)       <= 10 nV/rtHz   not recorded    10.2 nV/rtHz
  dc_gain (ss_hot)        >= 72 dB        69.0 dB         67.8 dB
  ======================  ==============  ==============  ==============

  The design notes give the first-cut cascode figure only as a range over the
  corners that were run, not per corner.

Outcome
  Not kept. The cascode current stayed under 20 % even at tt, while noise_in
  went over its limit at ss_hot and the gain there fell further below 72 dB.
