clearsettle front-end, whole circuit at one corner
* Six samples at 20 MS/s from a 400 MHz clock. The input changes sign in slot 9
* of every sample, and the clock stops in slot 12 of the last one, so its hold
* runs on to a flat final value.

.include circuits/frontend.sp
.include circuits/track_hold.sp

* supplies; the bench reference current has its own so power_mw counts the IP alone
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u
rref vref iref 10meg

* clock through 50 ohm, first edge at 1 ns, 118 pulses
vclks clks 0 pulse(0 {vdd} 1n 50p 50p 1.2n 2.5n 118)
rclk clks clk 50

* reset released mid-period after four edges
vrsts rsts 0 pwl(0 0 9.75n 0 9.8n {vdd})
rrst rsts rst_n 50

* 1.0 Vpp differential source about the IP's own vcm, 100 ohm differential
ecm vcm_buf 0 vcm 0 1
* The input changes sign in slot 9 of each of the six samples and then stays,
* so that no input step falls into the stopped last hold: S1's 2.6 fF from in
* to out let the step at 337 ns kick the held output by 0.05 % at ff_cold.
vsp src_p vcm_buf pwl(0 0.25 37.25n 0.25 37.45n -0.25 87.25n -0.25 87.45n 0.25 137.25n 0.25 137.45n -0.25
+ 187.25n -0.25 187.45n 0.25 237.25n 0.25 237.45n -0.25 287.25n -0.25 287.45n 0.25)
vsn src_n vcm_buf pwl(0 -0.25 37.25n -0.25 37.45n 0.25 87.25n 0.25 87.45n -0.25 137.25n -0.25 137.45n 0.25
+ 187.25n 0.25 187.45n -0.25 237.25n -0.25 237.45n 0.25 287.25n 0.25 287.45n -0.25)
rsp src_p vinp 50
rsn src_n vinn 50

xfe vinp vinn outp outn p2e p2e_b vcm clk rst_n iref vdd 0 frontend

* next stage: 1 pF per side, sampled at p2e falling and reset while disconnected
xnsp outp loadp p2e p2e_b vdd 0 bootstrap_switch
xnsn outn loadn p2e p2e_b vdd 0 bootstrap_switch
xnsr loadp loadn reset_on reset_on_b vdd 0 bootstrap_switch

* The reset closes only after a delay cell, and opens at once, so it never
* overlaps the load switches and shorts the outputs through them.
xnsd p2e_late p2e_b vdd 0 sg13g2_dlygate4sd3_1
xnsa reset_on p2e_b p2e_late vdd 0 sg13g2_and2_1
xnsb reset_on_b p2e_b p2e_late vdd 0 sg13g2_nand2_1
xloadp loadp 0 cap_cmim w=25.8u l=25.8u
xloadn loadn 0 cap_cmim w=25.8u l=25.8u
rleakp loadp vcm_buf 1g
rleakn loadn vcm_buf 1g

* the boosted gates of S1, S4 and the next-stage reset start on, in track
.ic v(xfe.xth.xs1p.gate)={vdd+vdd/2} v(xfe.xth.xs1n.gate)={vdd+vdd/2} v(xfe.xth.xs4.gate)={vdd+vdd/2}
.ic v(xnsr.gate)={vdd+vdd/2}

.save v(outp) v(outn) v(src_p) v(src_n) v(vcm) v(vdd) i(vdd)
.save v(xfe.p1) v(xfe.p1e) v(xfe.p1r) v(xfe.p2) v(p2e)
.save @n.xfe.xth.xota.xmain.xcasn_p.nsg13_lv_nmos[ids] @n.xfe.xth.xota.xmain.xcasn_n.nsg13_lv_nmos[ids]

* booster loads and their cascodes, for the least margin over vdsat
.save @n.xfe.xth.xota.xboost_n.xload_p.nsg13_lv_pmos[vds] @n.xfe.xth.xota.xboost_n.xload_p.nsg13_lv_pmos[vdss]
.save @n.xfe.xth.xota.xboost_n.xload_n.nsg13_lv_pmos[vds] @n.xfe.xth.xota.xboost_n.xload_n.nsg13_lv_pmos[vdss]
.save @n.xfe.xth.xota.xboost_n.xlcas_p.nsg13_lv_pmos[vds] @n.xfe.xth.xota.xboost_n.xlcas_p.nsg13_lv_pmos[vdss]
.save @n.xfe.xth.xota.xboost_n.xlcas_n.nsg13_lv_pmos[vds] @n.xfe.xth.xota.xboost_n.xlcas_n.nsg13_lv_pmos[vdss]
.save @n.xfe.xth.xota.xboost_p.xload_p.nsg13_lv_nmos[vds] @n.xfe.xth.xota.xboost_p.xload_p.nsg13_lv_nmos[vdss]
.save @n.xfe.xth.xota.xboost_p.xload_n.nsg13_lv_nmos[vds] @n.xfe.xth.xota.xboost_p.xload_n.nsg13_lv_nmos[vdss]
.save @n.xfe.xth.xota.xboost_p.xlcas_p.nsg13_lv_nmos[vds] @n.xfe.xth.xota.xboost_p.xlcas_p.nsg13_lv_nmos[vdss]
.save @n.xfe.xth.xota.xboost_p.xlcas_n.nsg13_lv_nmos[vds] @n.xfe.xth.xota.xboost_p.xlcas_n.nsg13_lv_nmos[vdss]
* KLU solves the transient in less than half the time of the default solver
.option klu
.tran 50p 340n

.control
run
let vod = v(outp) - v(outn)
let vid = v(src_p) - v(src_n)
let ocm = (v(outp) + v(outn)) / 2 - v(vcm)
let p1 = v(xfe.p1)
let p1e = v(xfe.p1e)
let p1r = v(xfe.p1r)
let p2 = v(xfe.p2)
let p2e = v(p2e)
let icasp = @n.xfe.xth.xota.xmain.xcasn_p.nsg13_lv_nmos[ids]
let icasn = @n.xfe.xth.xota.xmain.xcasn_n.nsg13_lv_nmos[ids]

* least Vds over vdsat of the eight booster load devices, sample by sample
let lmargin = 1
let margin = abs(@n.xfe.xth.xota.xboost_n.xload_p.nsg13_lv_pmos[vds]) - abs(@n.xfe.xth.xota.xboost_n.xload_p.nsg13_lv_pmos[vdss])
let lmargin = (lmargin + margin - abs(lmargin - margin)) / 2
let margin = abs(@n.xfe.xth.xota.xboost_n.xload_n.nsg13_lv_pmos[vds]) - abs(@n.xfe.xth.xota.xboost_n.xload_n.nsg13_lv_pmos[vdss])
let lmargin = (lmargin + margin - abs(lmargin - margin)) / 2
let margin = abs(@n.xfe.xth.xota.xboost_n.xlcas_p.nsg13_lv_pmos[vds]) - abs(@n.xfe.xth.xota.xboost_n.xlcas_p.nsg13_lv_pmos[vdss])
let lmargin = (lmargin + margin - abs(lmargin - margin)) / 2
let margin = abs(@n.xfe.xth.xota.xboost_n.xlcas_n.nsg13_lv_pmos[vds]) - abs(@n.xfe.xth.xota.xboost_n.xlcas_n.nsg13_lv_pmos[vdss])
let lmargin = (lmargin + margin - abs(lmargin - margin)) / 2
let margin = abs(@n.xfe.xth.xota.xboost_p.xload_p.nsg13_lv_nmos[vds]) - abs(@n.xfe.xth.xota.xboost_p.xload_p.nsg13_lv_nmos[vdss])
let lmargin = (lmargin + margin - abs(lmargin - margin)) / 2
let margin = abs(@n.xfe.xth.xota.xboost_p.xload_n.nsg13_lv_nmos[vds]) - abs(@n.xfe.xth.xota.xboost_p.xload_n.nsg13_lv_nmos[vdss])
let lmargin = (lmargin + margin - abs(lmargin - margin)) / 2
let margin = abs(@n.xfe.xth.xota.xboost_p.xlcas_p.nsg13_lv_nmos[vds]) - abs(@n.xfe.xth.xota.xboost_p.xlcas_p.nsg13_lv_nmos[vdss])
let lmargin = (lmargin + margin - abs(lmargin - margin)) / 2
let margin = abs(@n.xfe.xth.xota.xboost_p.xlcas_n.nsg13_lv_nmos[vds]) - abs(@n.xfe.xth.xota.xboost_p.xlcas_n.nsg13_lv_nmos[vdss])
let lmargin = (lmargin + margin - abs(lmargin - margin)) / 2
set wr_singlescale
set wr_vecnames
wrdata frontend.dat vod vid ocm p1 p1e p1r p2 p2e icasp icasn lmargin

* power over the fourth sample, a whole period of the clocked circuit
let supply_power = -i(vdd) * v(vdd)
meas tran power_w avg supply_power from=163.5n to=213.5n
let power_mw = power_w * 1000
print power_mw
.endc
.end
