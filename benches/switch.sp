switch bench: bootstrap_switch on-resistance, turn-on, charge and device stress

* The on-resistance is read from a divider. Each probe switch joins a stiff source at its level
* to rtest returned dtest lower, so ron = rtest (vsrc - vout) / (vout - vlow). The control block
* repeats rtest and dtest as numbers, so keep them in step.

.param rtest=2k dtest=50m
.param lev0=0.29
.param levstep={(vdd - 0.58) / 6}

.subckt driver clk on on_b vdd
Rclk clk a 50
* a small stage ahead of the drivers gives them edges like those of the phase generator's flops
Xpre b a vdd 0 sg13g2_buf_2
Xbuf on b vdd 0 sg13g2_buf_8
Xinv on_b b vdd 0 sg13g2_inv_8
* estimated wire loads of the phase lines
Cwon on 0 10f
Cwonb on_b 0 10f
.ends driver

.subckt ron_probe clk vdd lev=0.6
Xdrv clk on on_b vdd driver
Vsrc src 0 {lev}
Xdut src out on on_b vdd 0 bootstrap_switch
Rtest out low {rtest}
Vlow low 0 {lev - dtest}
.ends ron_probe

.subckt load_probe clk in out vdd lev=0.6
Xdrv clk on on_b vdd driver
Vlev lev_src 0 {lev}
Rhold lev_src hold 2k
Chold hold 0 1p
Vmeter hold in 0
Xdut in out on on_b vdd 0 bootstrap_switch
Cload out 0 1.2p
.ends load_probe

Vdd vdd 0 {vdd}
Vhalf half 0 {vdd / 2}
Vclk clk 0 PULSE(0 {vdd} 5n 50p 50p 22.45n 50n)

Xr0 clk vdd ron_probe lev={lev0}
Xr1 clk vdd ron_probe lev={lev0 + levstep}
Xr2 clk vdd ron_probe lev={lev0 + 2 * levstep}
Xr3 clk vdd ron_probe lev={lev0 + 3 * levstep}
Xr4 clk vdd ron_probe lev={lev0 + 4 * levstep}
Xr5 clk vdd ron_probe lev={lev0 + 5 * levstep}
Xr6 clk vdd ron_probe lev={lev0 + 6 * levstep}

Xq0 clk in0 out0 vdd load_probe lev={lev0}
Xq1 clk in1 out1 vdd load_probe lev={vdd - 0.29}

* start the loaded outputs at their level, so the second cycle shows only the switch's own charge
.ic v(out0)={lev0} v(out1)={vdd - 0.29}

* keep the second cycle only: on rises near 55 ns and falls near 77.5 ns
.option klu
.tran 10p 100n 50n

.control
run

* on-resistance 15 ns into the on phase
* Turn-on ends when the gate drive v(gate) - v(in) is within 5 % of its value at 70 ns, which
* is within about 10 % of the final on-resistance. The divider output cannot show it, because
* the gate kick drives that node above the source for the first 100 ps.
* each measure starts from -1, so a failed one is caught and no figure is printed
let failed = 0
let ron_max = 0
let ton_max = 0
foreach k 0 1 2 3 4 5 6
  let edge = -1
  let ron = -1
  let dfin = -1
  let tin = -1
  let rdyn = 2000 * (v(xr{$k}.src) - v(xr{$k}.out)) / (v(xr{$k}.out) - v(xr{$k}.low))
  meas tran edge when v(xr{$k}.on)=v(half) rise=1
  meas tran ron find rdyn at=70n
  if ron > ron_max
    let ron_max = ron
  end
  let drive = v(xr{$k}.xdut.gate) - v(xr{$k}.src)
  meas tran dfin find drive at=70n
  let dthr = 0.95 * dfin
  meas tran tin when drive=$&dthr rise=last from=50n to=70n
  if edge < 0 | ron < 0 | dfin < 0 | tin < 0
    let failed = 1
  end
  let ton = tin - edge
  if ton > ton_max
    let ton_max = ton
  end
end

* charge into in from the on edge until the switch has settled
let charge_max = 0
foreach k 0 1
  let qedge = -1
  let qin = -1e-9
  meas tran qedge when v(xq{$k}.on)=v(half) rise=1
  let qend = qedge + 1.5e-9
  meas tran qin integ i(v.xq{$k}.vmeter) from=$&qedge to=$&qend
  if qedge < 0 | qin = -1e-9
    let failed = 1
  end
  if qin > charge_max
    let charge_max = qin
  end
end

* largest gate to source or drain voltage of any device over the cycle
let vgs_max = 0
foreach k 0 1
  let s1 = vecmax(abs(v(xq{$k}.xdut.gate) - v(in$k)))
  let s2 = vecmax(abs(v(xq{$k}.xdut.gate) - v(out$k)))
  let s3 = vecmax(abs(v(xq{$k}.xdut.gate) - v(xq{$k}.xdut.top)))
  let s4 = vecmax(abs(v(xq{$k}.xdut.gate) - v(vdd)))
  let s5 = vecmax(abs(v(xq{$k}.xdut.gate) - v(xq{$k}.xdut.bottom)))
  let s6 = vecmax(abs(v(xq{$k}.xdut.gate) - v(xq{$k}.xdut.xg)))
  let s7 = vecmax(abs(v(xq{$k}.xdut.xg) - v(xq{$k}.xdut.top)))
  let s8 = vecmax(abs(v(xq{$k}.on) - v(xq{$k}.xdut.xg)))
  let s9 = vecmax(abs(v(xq{$k}.on) - v(xq{$k}.xdut.bottom)))
  let s10 = vecmax(abs(v(xq{$k}.on_b) - v(xq{$k}.xdut.bottom)))
  let s11 = vecmax(abs(v(xq{$k}.on_b)))
  let s12 = vecmax(abs(v(vdd) - v(xq{$k}.on)))
  let s13 = vecmax(abs(v(xq{$k}.on_b) - v(xq{$k}.xdut.xg)))
  let s14 = vecmax(abs(v(xq{$k}.on_b) - v(vdd)))
  foreach s s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14
    if $s > vgs_max
      let vgs_max = $s
    end
  end
end

let ron_max_ohm = ron_max
let ton_ns = ton_max * 1e9
let charge_fc = charge_max * 1e15
let vgs_max_v = vgs_max
if failed = 0
  echo "ron_max_ohm = $&ron_max_ohm"
  echo "ton_ns = $&ton_ns"
  echo "charge_fc = $&charge_fc"
  echo "vgs_max_v = $&vgs_max_v"
else
  echo "switch bench: a measure failed, no figures printed"
end
.endc

.end
