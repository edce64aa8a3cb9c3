* phase_gen on transistors: non-overlap, edges and power with 100 fF per output

* Clock rises at 1.25 ns + k * 2.5 ns. rst_n is released at 8 ns, between edges, so slot 0
* begins at the second edge after it (11.25 ns) and each sample lasts 50 ns.
.param period=2.5n
.param half={vdd/2}
.param low={0.2*vdd}
.param high={0.8*vdd}

Vsupply vdd 0 {vdd}
Vclk clk_source 0 pulse(0 {vdd} 1.225n 50p 50p {period/2-50p} {period})
Rclk clk_source clk 50
Vrst rst_n 0 pwl(0 0 7.95n 0 8.0n {vdd})

Xdut clk rst_n p1 p1_b p1e p1e_b p1r p1r_b p2 p2_b p2e p2e_b vdd 0 phase_gen

* switch gate loads
Cp1 p1 0 100f
Cp1_b p1_b 0 100f
Cp1e p1e 0 100f
Cp1e_b p1e_b 0 100f
Cp1r p1r 0 100f
Cp1r_b p1r_b 0 100f
Cp2 p2 0 100f
Cp2_b p2_b 0 100f
Cp2e p2e 0 100f
Cp2e_b p2e_b 0 100f

.save v(clk) v(rst_n) v(p1) v(p1_b) v(p1e) v(p1e_b) v(p1r) v(p1r_b) v(p2) v(p2_b) v(p2e) v(p2e_b) i(Vsupply)
.option klu
.tran 20p 125n

* non-overlap, two samples each way
.meas tran p1_fall_1 when v(p1)={half} fall=1
.meas tran p1_fall_2 when v(p1)={half} fall=2
.meas tran p2_rise_1 when v(p2)={half} rise=1
.meas tran p2_rise_2 when v(p2)={half} rise=2
.meas tran p2_fall_1 when v(p2)={half} fall=1
.meas tran p2_fall_2 when v(p2)={half} fall=2
.meas tran p1_rise_1 when v(p1)={half} rise=1
.meas tran p1_rise_2 when v(p1)={half} rise=2
.meas tran p1e_fall_1 when v(p1e)={half} fall=1
.meas tran p1e_fall_2 when v(p1e)={half} fall=2
.meas tran gap_min_ns param='min(min(p2_rise_1-p1_fall_1, p2_rise_2-p1_fall_2), min(p1_rise_1-p2_fall_1, p1_rise_2-p2_fall_2))/1n'
.meas tran p1e_lead_ns param='min(p1_fall_1-p1e_fall_1, p1_fall_2-p1e_fall_2)/1n'

* 20-80 % edges of the second sample
.meas tran rise_p1 trig v(p1) val={low} rise=2 targ v(p1) val={high} rise=2
.meas tran fall_p1 trig v(p1) val={high} fall=2 targ v(p1) val={low} fall=2
.meas tran rise_p1_b trig v(p1_b) val={low} rise=2 targ v(p1_b) val={high} rise=2
.meas tran fall_p1_b trig v(p1_b) val={high} fall=2 targ v(p1_b) val={low} fall=2
.meas tran rise_p1e trig v(p1e) val={low} rise=2 targ v(p1e) val={high} rise=2
.meas tran fall_p1e trig v(p1e) val={high} fall=2 targ v(p1e) val={low} fall=2
.meas tran rise_p1e_b trig v(p1e_b) val={low} rise=2 targ v(p1e_b) val={high} rise=2
.meas tran fall_p1e_b trig v(p1e_b) val={high} fall=2 targ v(p1e_b) val={low} fall=2
.meas tran rise_p1r trig v(p1r) val={low} rise=2 targ v(p1r) val={high} rise=2
.meas tran fall_p1r trig v(p1r) val={high} fall=2 targ v(p1r) val={low} fall=2
.meas tran rise_p1r_b trig v(p1r_b) val={low} rise=2 targ v(p1r_b) val={high} rise=2
.meas tran fall_p1r_b trig v(p1r_b) val={high} fall=2 targ v(p1r_b) val={low} fall=2
.meas tran rise_p2 trig v(p2) val={low} rise=2 targ v(p2) val={high} rise=2
.meas tran fall_p2 trig v(p2) val={high} fall=2 targ v(p2) val={low} fall=2
.meas tran rise_p2_b trig v(p2_b) val={low} rise=2 targ v(p2_b) val={high} rise=2
.meas tran fall_p2_b trig v(p2_b) val={high} fall=2 targ v(p2_b) val={low} fall=2
.meas tran rise_p2e trig v(p2e) val={low} rise=2 targ v(p2e) val={high} rise=2
.meas tran fall_p2e trig v(p2e) val={high} fall=2 targ v(p2e) val={low} fall=2
.meas tran rise_p2e_b trig v(p2e_b) val={low} rise=2 targ v(p2e_b) val={high} rise=2
.meas tran fall_p2e_b trig v(p2e_b) val={high} fall=2 targ v(p2e_b) val={low} fall=2
.meas tran edge_p1_ps param='max(max(max(rise_p1, fall_p1), max(rise_p1_b, fall_p1_b)), max(max(rise_p1e, fall_p1e), max(rise_p1e_b, fall_p1e_b)))/1p'
.meas tran edge_p1r_ps param='max(max(rise_p1r, fall_p1r), max(rise_p1r_b, fall_p1r_b))/1p'
.meas tran edge_p2_ps param='max(max(max(rise_p2, fall_p2), max(rise_p2_b, fall_p2_b)), max(max(rise_p2e, fall_p2e), max(rise_p2e_b, fall_p2e_b)))/1p'
.meas tran edge_max_ps param='max(max(edge_p1_ps, edge_p1r_ps), edge_p2_ps)'

* supply power over two whole samples
.meas tran supply_current avg i(Vsupply) from=20n to=120n
.meas tran power_uw param='-supply_current*vdd/1u'

.end
