cascode_min: sinks at 1.3 times the tail and a decoupled vbpc
=============================================================

On the schematic core the least cascode current comes 0.4 to 0.6 ns after p2
rises, on the side that the input pair steers to in a full-scale hold (the
p side in holds of one polarity, the n side in the other). The sink, pair,
tail and cascode currents and the folding, tail and bias nodes were saved in
the frontend bench at tt and ss_cold to find out why. The steered side of the
pair carries more than the tail does at rest, for two reasons:

- The OTA input steps by about 0.33 V, and the tail node follows it down by
  about 0.1 V within 0.3 ns. Its capacitance empties through the steered
  device, so the pair current peaks at about 1.6 times the tail (1137 uA at
  tt, 1130 uA at ss_cold). That charge lifts the folding node by about 95 mV
  and takes the cascode's Vgs from 0.46 to 0.38 V (tt).
- The same drop kicks vbpc through the gate-drain overlap of the 840 um tail
  cascode, by 33 mV at tt (a scratch copy of the frontend deck cut at
  146 ns, schematic core). The tail source follows by 26 to 30 mV, and the
  tail device, in triode at 0.10 to 0.13 V, passes 9 % (tt) to 12.5 %
  (ss_cold) more current for about 2 ns. With its gates held, the tail and
  its cascode change by only 0.3 % (tt) and 1.2 % (ss_cold) over the same
  drop (a scratch DC sweep of the two devices on bias_gen's lines), so the
  rise comes from the kick.

The sinks do not fall short. They carry 9 to 12 % more than at rest, since
the raised folding node gives them more Vds. booster_n does not overdrive the
cascode gate either. The gate moves by 11 mV or less up to the minimum, and
afterwards falls while the folding node recovers, which is the right sense.
The figures below are from the present design (frontend, schematic core),
with the resting values in parentheses.

========================  ===============  ===============
At the minimum            tt               ss_cold
========================  ===============  ===============
Cascode (quiescent)       51.8 uA (490)    35.1 uA (491)
Time after p2 rises       0.44 ns          0.59 ns
Sink (quiescent)          916 uA (840)     930 uA (832)
Steered pair              819 uA           843 uA
Tail (quiescent)          764 uA (702)     766 uA (681)
Folding node (quiescent)  0.242 V (0.146)  0.203 V (0.108)
Cascode gate              0.618 V          0.671 V
Tail node (before p2)     0.670 V (0.771)  0.706 V (0.808)
========================  ===============  ===============

Change
  This attempt adds ratio and removes the vbpc kick. The sinks go to 1.3
  times the tail at the replica's length, the NMOS and PMOS cascodes widen
  with the branch, and the fixed PMOS sources take the extra 0.07 mA at
  L = 1 um to keep their flicker down. A 4 pF cap_cmim holds vbpc to vdd
  inside ota_main.

  ================  ==================  =======================
  Device            Present             Attempt
  ================  ==================  =======================
  Xsink_p, Xsink_n  420/1 um, ng=84     455/1 um, ng=91
  Xcasn_p, Xcasn_n  110/0.15 um, ng=22  125/0.15 um, ng=25
  Xcasp_p, Xcasp_n  170/0.15 um, ng=34  195/0.15 um, ng=39
  Xsrc_fix_p, _n    140/0.5 um, ng=35   330/1 um, ng=42
  Xdec_vbpc         none                cap_cmim 51.6 x 51.6 um
  ================  ==================  =======================

Runs
  ``signoff sim signoff/clearsettle.toml frontend --corner CORNER --schematic``
  at tt and ss_cold, and ota_noise and ota_dc at ss_hot the same way. The
  present design's figures are from the same commands on the unchanged
  circuits.

Figures (schematic core)

  ===============================  =============  ========  ========
  Row (bench, corner)              Limit          Present   Attempt
  ===============================  =============  ========  ========
  cascode_min (frontend, tt)       >= 20 %        10.6 %    16.4 %
  cascode_min (frontend, ss_cold)  >= 20 %        7.1 %     13.1 %
  settle (frontend, tt)            <= 20 ns       12.62 ns  12.58 ns
  settle (frontend, ss_cold)       <= 20 ns       12.08 ns  12.10 ns
  cm_error (frontend, tt)          +-25 mV        -4.36 mV  0.04 mV
  power (frontend, tt)             <= 5 mW        2.83 mW   3.00 mW
  noise_in (ota_noise, ss_hot)     <= 10 nV/rtHz  9.35      9.62
  dc_gain (ota_dc, ss_hot)         >= 72 dB       77.75 dB  76.90 dB
  ===============================  =============  ========  ========

Outcome
  Not kept. The cascode stays short of 20 % at both corners (16.4 % at tt,
  13.1 % at ss_cold). The capacitor does what it was meant to do, but it does
  not move the minimum. In a scratch copy of the frontend deck cut at 146 ns
  (tt, schematic core) with only the capacitor added, the tail stayed within
  2.5 % of its resting value and the cascode carried 128 uA instead of 97 uA
  1 ns into the hold, yet the minimum went only from 51.8 to 54.1 uA. The peak
  of the pair current comes before the tail has risen, so the capacitor only
  shortens the recovery. What the minimum gained came from the ratio, and a
  ratio high enough to reach 20 % alone costs too much noise: with the fixed
  sources at L = 1 um, 1.36 times the tail gave 9.99 nV/rtHz and 1.4 times
  10.06 nV/rtHz (ota_noise at ss_hot, schematic core).
