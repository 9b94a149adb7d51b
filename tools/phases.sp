* pga_sc phases alone

* Supply, reference and stand-in loads
vsup vdd 0 {vdd}
vss vss 0 0
vref vcm 0 {vcm}
rinp inp vcm 1k
rinn inn vcm 1k
cxp xp vss 150f
cxn xn vss 150f
routp outp vcm 10k
routn outn vcm 10k
coutp outp vss 1p
coutn outn vss 1p

* Clock, power-down and gain through 1 kOhm with 1 ns edges
* pd high until 100 ns and again from 1100 ns to 2300 ns, with clk running;
* g1 rises in the p2 of the second period
vclk clksrc 0 PULSE(0 {vdd} 200n 1n 1n 199n 400n)
rclk clksrc clk 1k
vpd pdsrc 0 PWL(0 {vdd} 100n {vdd} 101n 0 1100n 0 1101n {vdd})
rpd pdsrc pd 1k
vg1 g1src 0 PWL(0 0 700n 0 701n {vdd})
rg1 g1src g1 1k
rg0 g0 vss 1k
rtrim trim_mode vss 1k
rreset out_reset vss 1k

xsc vdd vss inp inn vcm clk pd g1 g0 trim_mode out_reset xp xn outp outn pga_sc

.control
set num_threads=1
save v(vdd) i(vsup) i(vref) v(clk) v(xsc.p1e) v(xsc.dummy_gate) v(xsc.p1) v(xsc.p1_b) v(xsc.p2) v(xsc.p2_b)
+ v(xsc.reset) v(xsc.reset_b) v(xsc.sel_c) v(xsc.sel_c_b)
tran 0.1n 2300n 0 50p
echo "phases: transient done"
meas tran supply avg v(vdd) from=0 to=50n
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* Edges after the clk rise at 600 ns
meas tran clk_rise when v(clk)=$&half rise=1 from=590n
meas tran p1e_fall when v(xsc.p1e)=$&half fall=1 from=590n
meas tran p1_fall when v(xsc.p1)=$&half fall=1 from=590n
meas tran p1b_rise when v(xsc.p1_b)=$&half rise=1 from=590n
meas tran p2_rise when v(xsc.p2)=$&half rise=1 from=590n
meas tran p2b_fall when v(xsc.p2_b)=$&half fall=1 from=590n
meas tran reset_fall when v(xsc.reset)=$&half fall=1 from=590n
meas tran resetb_rise when v(xsc.reset_b)=$&half rise=1 from=590n

* Edges after the clk fall at 800 ns, with g1 changed in p2
meas tran clk_fall when v(clk)=$&half fall=1 from=790n
meas tran p2_fall when v(xsc.p2)=$&half fall=1 from=790n
meas tran p2b_rise when v(xsc.p2_b)=$&half rise=1 from=790n
meas tran p1e_rise when v(xsc.p1e)=$&half rise=1 from=790n
meas tran p1_rise when v(xsc.p1)=$&half rise=1 from=790n
meas tran p1b_fall when v(xsc.p1_b)=$&half fall=1 from=790n
meas tran reset_rise when v(xsc.reset)=$&half rise=1 from=790n
meas tran resetb_fall when v(xsc.reset_b)=$&half fall=1 from=790n
meas tran selc_rise when v(xsc.sel_c)=$&half rise=1 from=701n
meas tran selcb_fall when v(xsc.sel_c_b)=$&half fall=1 from=701n

* Switch gate edges, 10 to 90 percent
meas tran p1e_fall_edge trig v(xsc.p1e) val=$&high fall=1 from=590n targ v(xsc.p1e) val=$&low fall=1 from=590n
meas tran p1e_rise_edge trig v(xsc.p1e) val=$&low rise=1 from=790n targ v(xsc.p1e) val=$&high rise=1 from=790n
meas tran dummy_rise_edge trig v(xsc.dummy_gate) val=$&low rise=1 from=590n targ v(xsc.dummy_gate) val=$&high rise=1 from=590n
meas tran p1_fall_edge trig v(xsc.p1) val=$&high fall=1 from=590n targ v(xsc.p1) val=$&low fall=1 from=590n
meas tran p1b_rise_edge trig v(xsc.p1_b) val=$&low rise=1 from=590n targ v(xsc.p1_b) val=$&high rise=1 from=590n
meas tran p2_rise_edge trig v(xsc.p2) val=$&low rise=1 from=590n targ v(xsc.p2) val=$&high rise=1 from=590n
meas tran p2b_fall_edge trig v(xsc.p2_b) val=$&high fall=1 from=590n targ v(xsc.p2_b) val=$&low fall=1 from=590n
meas tran reset_fall_edge trig v(xsc.reset) val=$&high fall=1 from=590n targ v(xsc.reset) val=$&low fall=1 from=590n
meas tran selc_rise_edge trig v(xsc.sel_c) val=$&low rise=1 from=701n targ v(xsc.sel_c) val=$&high rise=1 from=701n

* Power-down with clk running: current between clk edges, worst gate off
* its rail
meas tran ipd_low avg i(vsup) from=1650n to=1750n
meas tran ipd_high avg i(vsup) from=1850n to=1950n
meas tran ivcm avg i(vref) from=1650n to=1750n
meas tran p1e_low min v(xsc.p1e) from=1500n to=2300n
meas tran p1_low min v(xsc.p1) from=1500n to=2300n
meas tran p1b_high max v(xsc.p1_b) from=1500n to=2300n
meas tran p2_high max v(xsc.p2) from=1500n to=2300n
meas tran p2b_low min v(xsc.p2_b) from=1500n to=2300n
meas tran reset_low min v(xsc.reset) from=1500n to=2300n
meas tran resetb_high max v(xsc.reset_b) from=1500n to=2300n

* Print the figures in ns, mV and nA
let ns = 1e9
let s1_open = p1e_fall
let sfr_open = max(p1_fall, p1b_rise)
let sfo_close = min(p2_rise, p2b_fall)
let sor_open = max(reset_fall, resetb_rise)
let sfo_open = max(p2_fall, p2b_rise)
let sfr_close = min(p1_rise, p1b_fall)
let s1_close = p1e_rise
let sor_close = min(reset_rise, resetb_fall)
let group_move = min(selc_rise, selcb_fall)
let figure_p1e_after_clk = (s1_open - clk_rise)*ns
let figure_p1e_lead = (sfr_open - s1_open)*ns
let figure_overlap_p1_p2 = (sfo_close - sfr_open)*ns
let figure_overlap_p2_p1 = (min(sfr_close, s1_close) - sfo_open)*ns
let figure_sor_open_to_sfo = (sfo_close - sor_open)*ns
let figure_sfo_to_sor_close = (sor_close - sfo_open)*ns
let figure_group_after_s1 = (group_move - s1_close)*ns
let figure_edge_p1e_fall = p1e_fall_edge*ns
let figure_edge_p1e_rise = p1e_rise_edge*ns
let figure_edge_dummy_rise = dummy_rise_edge*ns
let figure_edge_p1_fall = p1_fall_edge*ns
let figure_edge_p1b_rise = p1b_rise_edge*ns
let figure_edge_p2_rise = p2_rise_edge*ns
let figure_edge_p2b_fall = p2b_fall_edge*ns
let figure_edge_reset_fall = reset_fall_edge*ns
let figure_edge_selc_rise = selc_rise_edge*ns
let figure_pd_current_low_na = -ipd_low*1e9
let figure_pd_current_high_na = -ipd_high*1e9
let figure_pd_vcm_current_na = -ivcm*1e9
let figure_pd_worst_gate_mv = 1e3*max(max(max(supply - p1e_low, supply - p1_low), max(p1b_high, p2_high)), max(max(supply - p2b_low, supply - reset_low), resetb_high))
echo "phases: figures"
print figure_p1e_after_clk figure_p1e_lead figure_overlap_p1_p2 figure_overlap_p2_p1
print figure_sor_open_to_sfo figure_sfo_to_sor_close figure_group_after_s1
print figure_edge_p1e_fall figure_edge_p1e_rise figure_edge_dummy_rise figure_edge_p1_fall
print figure_edge_p1b_rise figure_edge_p2_rise figure_edge_p2b_fall figure_edge_reset_fall figure_edge_selc_rise
print figure_pd_current_low_na figure_pd_current_high_na figure_pd_vcm_current_na figure_pd_worst_gate_mv
.endc
.end
