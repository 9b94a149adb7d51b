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

* Threshold probes: one switch device of each type with both terminals at
* 0.55, 0.8 and 1.05 V and its body on its rail, as in pga_sc
vterm055 term055 0 0.55
vterm080 term080 0 0.8
vterm105 term105 0 1.05
xnative055 term055 vdd term055 vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.6 nf=1
xnative080 term080 vdd term080 vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.6 nf=1
xnative105 term105 vdd term105 vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1.6 nf=1
xlvt055 term055 vss term055 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1
xlvt080 term080 vss term080 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1
xlvt105 term105 vss term105 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1

.control
set num_threads=1

* Read the thresholds from the operating point; ngspice gives the PMOS
* threshold as a magnitude
op
let threshold_native_055 = @m.xnative055.msky130_fd_pr__nfet_03v3_nvt[vth]
let threshold_native_080 = @m.xnative080.msky130_fd_pr__nfet_03v3_nvt[vth]
let threshold_native_105 = @m.xnative105.msky130_fd_pr__nfet_03v3_nvt[vth]
let threshold_lvt_055 = @m.xlvt055.msky130_fd_pr__pfet_01v8_lvt[vth]
let threshold_lvt_080 = @m.xlvt080.msky130_fd_pr__pfet_01v8_lvt[vth]
let threshold_lvt_105 = @m.xlvt105.msky130_fd_pr__pfet_01v8_lvt[vth]
if threshold_lvt_055 <= 0 | threshold_lvt_080 <= 0 | threshold_lvt_105 <= 0
    echo "phases: error, a PMOS threshold is not a positive magnitude"
end
echo "phases: thresholds"
print threshold_native_055 threshold_native_080 threshold_native_105
print threshold_lvt_055 threshold_lvt_080 threshold_lvt_105

* Gate levels at which each device starts to conduct
set on_n055 = "$&threshold_native_055"
set on_n080 = "$&threshold_native_080"
set on_n105 = "$&threshold_native_105"
set on_p055 = "$&threshold_lvt_055"
set on_p080 = "$&threshold_lvt_080"
set on_p105 = "$&threshold_lvt_105"

save v(vdd) i(vsup) i(vref) v(clk) v(xsc.p1e) v(xsc.dummy_gate) v(xsc.p1) v(xsc.p1_b) v(xsc.p2) v(xsc.p2_b)
+ v(xsc.reset) v(xsc.reset_b) v(xsc.sel_c) v(xsc.sel_c_b)
tran 0.1n 2300n 0 50p
echo "phases: transient done"
meas tran supply avg v(vdd) from=0 to=50n
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let n055 = 0.55 + $on_n055
let n080 = 0.8 + $on_n080
let n105 = 1.05 + $on_n105
let p055 = 0.55 - $on_p055
let p080 = 0.8 - $on_p080
let p105 = 1.05 - $on_p105
if n105 >= supply
    echo "phases: error, a native switch at 1.05 V never conducts"
end
let late = 1
let early = -1

* S1, native alone with vcm on both sides
meas tran s1_open when v(xsc.p1e)=$&n080 fall=1 from=590n
meas tran s1_close when v(xsc.p1e)=$&n080 rise=1 from=790n

* Edges of the NMOS gates after the clk rise at 600 ns and fall at 800 ns
meas tran sfr_n_open_080 when v(xsc.p1)=$&n080 fall=1 from=590n
meas tran sor_n_open_055 when v(xsc.reset)=$&n055 fall=1 from=590n
meas tran sor_n_open_080 when v(xsc.reset)=$&n080 fall=1 from=590n
meas tran sor_n_open_105 when v(xsc.reset)=$&n105 fall=1 from=590n
meas tran sfo_n_close_055 when v(xsc.p2)=$&n055 rise=1 from=590n
meas tran sfo_n_close_080 when v(xsc.p2)=$&n080 rise=1 from=590n
meas tran sfo_n_close_105 when v(xsc.p2)=$&n105 rise=1 from=590n
meas tran sfo_n_open_055 when v(xsc.p2)=$&n055 fall=1 from=790n
meas tran sfo_n_open_080 when v(xsc.p2)=$&n080 fall=1 from=790n
meas tran sfo_n_open_105 when v(xsc.p2)=$&n105 fall=1 from=790n
meas tran sfr_n_close_055 when v(xsc.p1)=$&n055 rise=1 from=790n
meas tran sfr_n_close_080 when v(xsc.p1)=$&n080 rise=1 from=790n
meas tran sfr_n_close_105 when v(xsc.p1)=$&n105 rise=1 from=790n
meas tran sor_n_close_055 when v(xsc.reset)=$&n055 rise=1 from=790n
meas tran sor_n_close_080 when v(xsc.reset)=$&n080 rise=1 from=790n
meas tran sor_n_close_105 when v(xsc.reset)=$&n105 rise=1 from=790n

* Edges of the PMOS gates; a PMOS whose level is below 0 V never conducts,
* so it opens at once and never closes
if p080 > 0
    meas tran sfr_p_open_080 when v(xsc.p1_b)=$&p080 rise=1 from=590n
else
    let sfr_p_open_080 = early
end
if p055 > 0
    meas tran sor_p_open_055 when v(xsc.reset_b)=$&p055 rise=1 from=590n
    meas tran sfo_p_close_055 when v(xsc.p2_b)=$&p055 fall=1 from=590n
    meas tran sfo_p_open_055 when v(xsc.p2_b)=$&p055 rise=1 from=790n
    meas tran sfr_p_close_055 when v(xsc.p1_b)=$&p055 fall=1 from=790n
    meas tran sor_p_close_055 when v(xsc.reset_b)=$&p055 fall=1 from=790n
else
    let sor_p_open_055 = early
    let sfo_p_close_055 = late
    let sfo_p_open_055 = early
    let sfr_p_close_055 = late
    let sor_p_close_055 = late
end
if p080 > 0
    meas tran sor_p_open_080 when v(xsc.reset_b)=$&p080 rise=1 from=590n
    meas tran sfo_p_close_080 when v(xsc.p2_b)=$&p080 fall=1 from=590n
    meas tran sfo_p_open_080 when v(xsc.p2_b)=$&p080 rise=1 from=790n
    meas tran sfr_p_close_080 when v(xsc.p1_b)=$&p080 fall=1 from=790n
    meas tran sor_p_close_080 when v(xsc.reset_b)=$&p080 fall=1 from=790n
else
    let sor_p_open_080 = early
    let sfo_p_close_080 = late
    let sfo_p_open_080 = early
    let sfr_p_close_080 = late
    let sor_p_close_080 = late
end
if p105 > 0
    meas tran sor_p_open_105 when v(xsc.reset_b)=$&p105 rise=1 from=590n
    meas tran sfo_p_close_105 when v(xsc.p2_b)=$&p105 fall=1 from=590n
    meas tran sfo_p_open_105 when v(xsc.p2_b)=$&p105 rise=1 from=790n
    meas tran sfr_p_close_105 when v(xsc.p1_b)=$&p105 fall=1 from=790n
    meas tran sor_p_close_105 when v(xsc.reset_b)=$&p105 fall=1 from=790n
else
    let sor_p_open_105 = early
    let sfo_p_close_105 = late
    let sfo_p_open_105 = early
    let sfr_p_close_105 = late
    let sor_p_close_105 = late
end

* Group C after g1 rises in p2: its first device to change state, the
* input-side pair on inp and the vcm-side pair on vcm
meas tran selc_in_n when v(xsc.sel_c)=$&n055 rise=1 from=701n
meas tran selc_cm_n when v(xsc.sel_c_b)=$&n080 fall=1 from=701n
if p105 > 0
    meas tran selc_in_p when v(xsc.sel_c_b)=$&p105 fall=1 from=701n
else
    let selc_in_p = late
end
if p080 > 0
    meas tran selc_cm_p when v(xsc.sel_c)=$&p080 rise=1 from=701n
else
    let selc_cm_p = late
end

* Clock edges, for the p1e delay
meas tran clk_rise when v(clk)=$&half rise=1 from=590n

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

* Open and close each CMOS switch: open once both devices are off, closed
* once either conducts; S_fr opens with vcm on both sides, and closes with
* its free plate still at the output level
let sfr_open = max(sfr_n_open_080, sfr_p_open_080)
let sor_open_055 = max(sor_n_open_055, sor_p_open_055)
let sor_open_080 = max(sor_n_open_080, sor_p_open_080)
let sor_open_105 = max(sor_n_open_105, sor_p_open_105)
let sor_open_last = max(max(sor_open_055, sor_open_080), sor_open_105)
let sor_open_first = min(min(sor_open_055, sor_open_080), sor_open_105)
let sfo_close_055 = min(sfo_n_close_055, sfo_p_close_055)
let sfo_close_080 = min(sfo_n_close_080, sfo_p_close_080)
let sfo_close_105 = min(sfo_n_close_105, sfo_p_close_105)
let sfo_close_first = min(min(sfo_close_055, sfo_close_080), sfo_close_105)
let sfo_open_055 = max(sfo_n_open_055, sfo_p_open_055)
let sfo_open_080 = max(sfo_n_open_080, sfo_p_open_080)
let sfo_open_105 = max(sfo_n_open_105, sfo_p_open_105)
let sfo_open_last = max(max(sfo_open_055, sfo_open_080), sfo_open_105)
let sfr_close_055 = min(sfr_n_close_055, sfr_p_close_055)
let sfr_close_080 = min(sfr_n_close_080, sfr_p_close_080)
let sfr_close_105 = min(sfr_n_close_105, sfr_p_close_105)
let sfr_close_first = min(min(sfr_close_055, sfr_close_080), sfr_close_105)
let sor_close_055 = min(sor_n_close_055, sor_p_close_055)
let sor_close_080 = min(sor_n_close_080, sor_p_close_080)
let sor_close_105 = min(sor_n_close_105, sor_p_close_105)
let sor_close_first = min(min(sor_close_055, sor_close_080), sor_close_105)
let group_move = min(min(selc_in_n, selc_cm_n), min(selc_in_p, selc_cm_p))

* Print the figures in ns, mV and nA
let ns = 1e9
let figure_p1e_after_clk = (s1_open - clk_rise)*ns
let figure_p1e_lead = (min(sfr_open, sor_open_first) - s1_open)*ns
let figure_lead_sfr = (sfr_open - s1_open)*ns
let figure_lead_sor = (sor_open_first - s1_open)*ns
let figure_overlap_p1_p2 = (sfo_close_first - max(sfr_open, s1_open))*ns
let figure_overlap_p2_p1 = (min(sfr_close_first, s1_close) - sfo_open_last)*ns
let figure_sor_open_to_sfo = (sfo_close_first - sor_open_last)*ns
let figure_sfo_to_sor_close = (sor_close_first - sfo_open_last)*ns
let figure_nonoverlap_least = min(min(figure_overlap_p1_p2, figure_overlap_p2_p1), min(figure_sor_open_to_sfo, figure_sfo_to_sor_close))
let figure_nonoverlap_most = max(max(figure_overlap_p1_p2, figure_overlap_p2_p1), max(figure_sor_open_to_sfo, figure_sfo_to_sor_close))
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
let figure_level_native_055 = n055
let figure_level_native_080 = n080
let figure_level_native_105 = n105
let figure_level_lvt_055 = p055
let figure_level_lvt_080 = p080
let figure_level_lvt_105 = p105
echo "phases: figures"
print figure_level_native_055 figure_level_native_080 figure_level_native_105
print figure_level_lvt_055 figure_level_lvt_080 figure_level_lvt_105
print figure_p1e_after_clk figure_p1e_lead figure_lead_sfr figure_lead_sor
print figure_overlap_p1_p2 figure_overlap_p2_p1 figure_sor_open_to_sfo figure_sfo_to_sor_close
print figure_nonoverlap_least figure_nonoverlap_most figure_group_after_s1
print figure_edge_p1e_fall figure_edge_p1e_rise figure_edge_dummy_rise figure_edge_p1_fall
print figure_edge_p1b_rise figure_edge_p2_rise figure_edge_p2b_fall figure_edge_reset_fall figure_edge_selc_rise
print figure_pd_current_low_na figure_pd_current_high_na figure_pd_vcm_current_na figure_pd_worst_gate_mv
.endc
.end
