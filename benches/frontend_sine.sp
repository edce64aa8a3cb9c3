clearsettle front-end with a full-scale sine, whole circuit at one corner
* Ten samples at 20 MS/s: two after reset that are not valid, seven complete
* holds and a last hold that runs on with the clock stopped in its slot 12.

.include circuits/frontend.sp
.include circuits/track_hold.sp

* The sine is 3/7 of the sample rate, so the seven valid samples fall on seven
* evenly spaced phases and the fit's columns stay orthogonal. At 9.96 MHz a
* record this short puts every sample at nearly the same level.
.param fin = {20e6 * 3 / 7}
* the last sample, at p1e falling in sample 10, sits on the positive peak
.param tpeak = 483.8n
.param cycles = {0.25 - fin * tpeak}
.param phase = {360 * (cycles - floor(cycles))}
.csparam fin = {fin}

* supplies; the bench reference current has its own
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u
rref vref iref 10meg

* clock through 50 ohm, first edge at 1 ns, 198 pulses
vclks clks 0 pulse(0 {vdd} 1n 50p 50p 1.2n 2.5n 198)
rclk clks clk 50

* reset released mid-period after four edges
vrsts rsts 0 pwl(0 0 9.75n 0 9.8n {vdd})
rrst rsts rst_n 50

* 1.0 Vpp differential sine about the IP's own vcm, 100 ohm differential
ecm vcm_buf 0 vcm 0 1
vsp src_p vcm_buf sin(0 0.25 {fin} 0 0 {phase})
vsn src_n vcm_buf sin(0 -0.25 {fin} 0 0 {phase})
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

.save v(outp) v(outn) v(src_p) v(src_n) v(xfe.p1e) v(xfe.p2) v(p2e)
* KLU solves the transient in less than half the time of the default solver
.option klu
.tran 50p 540n

.control
run
let vod = v(outp) - v(outn)
let vid = v(src_p) - v(src_n)
let p1e = v(xfe.p1e)
let p2 = v(xfe.p2)
let p2e = v(p2e)
let sine_hz = 0 * vod + fin
set wr_singlescale
set wr_vecnames
wrdata frontend_sine.dat vod vid p1e p2 p2e sine_hz
.endc
.end
