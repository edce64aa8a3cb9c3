loops bench: phase margins of the five inner loops of ota_core, and the CMFB sensing range

* supply and reference
Vsupply vdd 0 {vdd}
Iref vdd iref 20u
Rref vdd iref 10meg
Xbias iref vcm vcmi vbn vbp vbnc vbpc vrefn vrefp vdd 0 bias_gen

* core in the hold phase, every break pair opened by a Tian probe
Xdut inp inn outp outn vcm vbn vbp vbnc vbpc vrefn vrefp
+ bn_dp bn_dn bn_gp bn_gn bp_dp bp_dn bp_gp bp_gn cm_d cm_g bncm_d bncm_g bpcm_d bpcm_g vdd 0 ota_core

* hold-phase network: Cs back to the opposite input, 1 pF next stage, input parasitic beside the
* pair's own gate; the inputs get their DC level from vcmi through 10 Mohm
Csp outp inn 1.2p
Csn outn inp 1.2p
Cloadp outp 0 1p
Cloadn outn 0 1p
Cpinp inp 0 0.1p
Cpinn inn 0 0.1p
* Through 1 Gohm the pair's gate leakage sets the inputs about 84 mV above vcmi
* with a 1.4 ms time constant. On the extracted core the operating point fell
* back to a transient one that left them near 0.2 V above it. 10 Mohm keeps
* them within a millivolt and puts their pole near 10 kHz, far below every
* crossover.
Rtiep inp vcmi 10meg
Rtien inn vcmi 10meg

* Tian probes: a voltage source from driver to gate, a current source into the driver
Vi_bnp bn_dp bn_gp dc 0 ac 0
Vi_bnn bn_dn bn_gn dc 0 ac 0
Ii_bnp 0 bn_dp dc 0 ac 0
Ii_bnn 0 bn_dn dc 0 ac 0
Vi_bpp bp_dp bp_gp dc 0 ac 0
Vi_bpn bp_dn bp_gn dc 0 ac 0
Ii_bpp 0 bp_dp dc 0 ac 0
Ii_bpn 0 bp_dn dc 0 ac 0
Vi_cm cm_d cm_g dc 0 ac 0
Ii_cm 0 cm_d dc 0 ac 0
Vi_bncm bncm_d bncm_g dc 0 ac 0
Ii_bncm 0 bncm_d dc 0 ac 0
Vi_bpcm bpcm_d bpcm_g dc 0 ac 0
Ii_bpcm 0 bpcm_d dc 0 ac 0

* CMFB copy for the sensing sweep: outputs forced about vcm, control held at the level
* of the core's, so the current in Ehold is the DDA output current. Only the cmfb
* block is copied, since a whole second core with forced outputs drives its boosters
* to the rails and its operating point falls back to a transient one at ff_cold.
Xsense souta soutb vcm scm vbn vbp vbpc vdd 0 cmfb
* the forced outputs return their current through a copy of vcm, never into vcm itself
Ecopy vcmcopy 0 vcm 0 1
Vcmstep cmstep vcmcopy dc 0
Vswing swing 0 dc 0
Eouta souta cmstep swing 0 0.5
Eoutb soutb cmstep swing 0 -0.5
Ehold scm 0 cm_d 0 1

* With ngspice's defaults the operating point falls back to a transient one at
* ff_cold. 2000 Newton steps, 1000 for each gmin or source step (itl2, 50 by
* default) and a 1 Tohm shunt on every node reach a true one at every corner.
.options itl1=2000 itl2=1000 rshunt=1e12

.control
save all

* differential booster loops, probed in differential mode
let k = 0
foreach loop bn bp
  alter @vi_{$loop}p[acmag] = 1
  alter @vi_{$loop}n[acmag] = 1
  alter @vi_{$loop}n[acphase] = 180
  ac dec 20 1k 20g
  set first = $curplot
  alter @vi_{$loop}p[acmag] = 0
  alter @vi_{$loop}n[acmag] = 0
  alter @ii_{$loop}p[acmag] = 1
  alter @ii_{$loop}n[acmag] = 1
  alter @ii_{$loop}n[acphase] = 180
  ac dec 20 1k 20g
  alter @ii_{$loop}p[acmag] = 0
  alter @ii_{$loop}n[acmag] = 0
  let vx1 = ({$first}.v({$loop}_dp) - {$first}.v({$loop}_dn)) / 2
  let ix1 = ({$first}.i(vi_{$loop}p) - {$first}.i(vi_{$loop}n)) / 2
  let vx2 = (v({$loop}_dp) - v({$loop}_dn)) / 2
  let ix2 = (i(vi_{$loop}p) - i(vi_{$loop}n)) / 2
  let loopgain = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
  let gain_db = db(loopgain)
  let phase_deg = 180 / pi * cph(loopgain)
  meas ac unity when gain_db=0 fall=1
  meas ac phase_unity find phase_deg at=unity
  let pm = 180 + phase_unity
  * cph unwraps from the low-frequency phase, which may start a turn away
  let pm = pm - 360 * floor((pm + 180) / 360)
  echo "unity_hz_$loop = $&unity"
  if k = 0
    set boostn_pm_deg = $&pm
  else
    set boostp_pm_deg = $&pm
  end
  let k = k + 1
end

* single-ended loops; the CMFB loop is read in hold and again in track
let k = 0
foreach name cm cm bncm bpcm
  if k = 0
    alter cloadp = 0.15p
    alter cloadn = 0.15p
    alter csp = 1e-18
    alter csn = 1e-18
  end
  alter @vi_{$name}[acmag] = 1
  ac dec 20 1k 20g
  set first = $curplot
  alter @vi_{$name}[acmag] = 0
  alter @ii_{$name}[acmag] = 1
  ac dec 20 1k 20g
  alter @ii_{$name}[acmag] = 0
  let vx1 = {$first}.v({$name}_d)
  let ix1 = {$first}.i(vi_{$name})
  let vx2 = v({$name}_d)
  let ix2 = i(vi_{$name})
  let loopgain = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
  let gain_db = db(loopgain)
  let phase_deg = 180 / pi * cph(loopgain)
  meas ac unity when gain_db=0 fall=1
  meas ac phase_unity find phase_deg at=unity
  let pm = 180 + phase_unity
  * cph unwraps from the low-frequency phase, which may start a turn away
  let pm = pm - 360 * floor((pm + 180) / 360)
  echo "unity_hz_$name = $&unity"
  if k = 0
    set cmfb_track_pm = $&pm
    alter cloadp = 1p
    alter cloadn = 1p
    alter csp = 1.2p
    alter csn = 1.2p
  end
  if k = 1
    set cmfb_hold_pm = $&pm
  end
  if k = 2
    set boostn_cm_pm_deg = $&pm
  end
  if k = 3
    set boostp_cm_pm_deg = $&pm
  end
  let k = k + 1
end
let hold = $cmfb_hold_pm
let track = $cmfb_track_pm
let cmfb_pm_deg = hold
if track < hold
  let cmfb_pm_deg = track
end
echo "cmfb_hold_pm_deg = $cmfb_hold_pm"
echo "cmfb_track_pm_deg = $cmfb_track_pm"
echo "cmfb_pm_deg = $&cmfb_pm_deg"
echo "boostn_pm_deg = $boostn_pm_deg"
echo "boostp_pm_deg = $boostp_pm_deg"
echo "boostn_cm_pm_deg = $boostn_cm_pm_deg"
echo "boostp_cm_pm_deg = $boostp_cm_pm_deg"

* CMFB sensing: small-signal common-mode gain of the DDA at the centre and at both ends of
* the swing, read as current into Ehold. A DC difference of two sweeps is too close to the
* solver tolerance for this.
alter @vcmstep[acmag] = 1
set sense_list = ( )
foreach swing 0 -0.5 0.5
  alter vswing dc = $swing
  ac lin 1 1k 1k
  let sense = mag(i(ehold))
  set sense_list = ( $sense_list $&sense )
end
alter @vcmstep[acmag] = 0
let sense_centre = $sense_list[1]
let sense_low = $sense_list[2]
let sense_high = $sense_list[3]
let edge = sense_low
if sense_high < edge
  let edge = sense_high
end
let cmfb_sense_ratio = edge / sense_centre
set sense_ratio = $&cmfb_sense_ratio

* DDA tail headroom across the swing, at the common mode and 5 mV either side,
* each sweep run outwards from the centre
set tail_min = 1
foreach step -5m 5m
  alter vcmstep dc = $step
  foreach end -0.5 0.5
    let pitch = $end / 10
    dc vswing 0 $end $&pitch
    foreach node xsense.a_s1 xsense.a_s2 xsense.b_s1 xsense.b_s2
      let tails = v($node)
      let least = vecmin(tails)
      if least < $tail_min
        set tail_min = $&least
      end
    end
  end
end
let dda_tail_vds_mv = $tail_min * 1000
echo "cmfb_sense_ratio = $sense_ratio"
echo "dda_tail_vds_mv = $&dda_tail_vds_mv"
.endc

.end
