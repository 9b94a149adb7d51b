pga: whole amplifier at 2.5 MS/s, gains 1, 2, 4 and 8, full-scale CDS steps, gain changes during p2
.include spice/pga.spice
.include spice/bench_parts.spice

.include benches/include/amplify.spice

* Clock, power-down and gain, through 1 kOhm with 1 ns edges
vclk clksrc 0 PULSE(0 {vdd} 200n 1n 1n 199n {tper})
rclk clksrc clk 1k
vpd pdsrc 0 PWL(0 {vdd} 100n {vdd} 101n 0)
rpd pdsrc pd 1k
* gain 1 until period 5, gain 2 in periods 6 and 7, gain 4 in 8 to 10;
* g changes in the middle of a p2 from 4 to 8 in period 10, from 8 to 4 in
* period 15 and from 4 to 1 in period 16
vg0 g0src 0 PWL(0 0 2100n 0 2101n {vdd} 2900n {vdd} 2901n 0
+ 4300n 0 4301n {vdd} 6300n {vdd} 6301n 0)
rg0 g0src g0 1k
vg1 g1src 0 PWL(0 0 2900n 0 2901n {vdd} 6700n {vdd} 6701n 0)
rg1 g1src g1 1k

* Input: reference in p1, a step 5 ns into p2 (differential, about vcm)
* k=4,5 gain 1 +-0.5 V; k=6,7 gain 2 +-0.25 V; k=8,9 gain 4 +-0.125 V;
* k=10 gain 4 -0.125 V; k=11 to 15 gain 8 at +1, -1, 0, -1/2 and +1/2 of
* +-62.5 mV; k=16 gain 4 -62.5 mV; k=17 gain 1 +0.25 V
.param d4=0.5 d5=-0.5 d6=0.25 d7=-0.25 d8=0.125 d9=-0.125 d10=-0.125
.param d11=0.0625 d12=-0.0625 d13=0 d14=-0.03125 d15=0.03125 d16=-0.0625 d17=0.25
.csparam d10={d10} d11={d11} d12={d12} d13={d13} d14={d14} d15={d15} d16={d16} d17={d17}
vinp inpsrc 0 PWL(0 {vcm}
+ 1805n {vcm} 1806n {vcm+d4/2} 2005n {vcm+d4/2} 2006n {vcm}
+ 2205n {vcm} 2206n {vcm+d5/2} 2405n {vcm+d5/2} 2406n {vcm}
+ 2605n {vcm} 2606n {vcm+d6/2} 2805n {vcm+d6/2} 2806n {vcm}
+ 3005n {vcm} 3006n {vcm+d7/2} 3205n {vcm+d7/2} 3206n {vcm}
+ 3405n {vcm} 3406n {vcm+d8/2} 3605n {vcm+d8/2} 3606n {vcm}
+ 3805n {vcm} 3806n {vcm+d9/2} 4005n {vcm+d9/2} 4006n {vcm}
+ 4205n {vcm} 4206n {vcm+d10/2} 4405n {vcm+d10/2} 4406n {vcm}
+ 4605n {vcm} 4606n {vcm+d11/2} 4805n {vcm+d11/2} 4806n {vcm}
+ 5005n {vcm} 5006n {vcm+d12/2} 5205n {vcm+d12/2} 5206n {vcm}
+ 5405n {vcm} 5406n {vcm+d13/2} 5605n {vcm+d13/2} 5606n {vcm}
+ 5805n {vcm} 5806n {vcm+d14/2} 6005n {vcm+d14/2} 6006n {vcm}
+ 6205n {vcm} 6206n {vcm+d15/2} 6405n {vcm+d15/2} 6406n {vcm}
+ 6605n {vcm} 6606n {vcm+d16/2} 6805n {vcm+d16/2} 6806n {vcm}
+ 7005n {vcm} 7006n {vcm+d17/2} 7205n {vcm+d17/2} 7206n {vcm})
vinn innsrc 0 PWL(0 {vcm}
+ 1805n {vcm} 1806n {vcm-d4/2} 2005n {vcm-d4/2} 2006n {vcm}
+ 2205n {vcm} 2206n {vcm-d5/2} 2405n {vcm-d5/2} 2406n {vcm}
+ 2605n {vcm} 2606n {vcm-d6/2} 2805n {vcm-d6/2} 2806n {vcm}
+ 3005n {vcm} 3006n {vcm-d7/2} 3205n {vcm-d7/2} 3206n {vcm}
+ 3405n {vcm} 3406n {vcm-d8/2} 3605n {vcm-d8/2} 3606n {vcm}
+ 3805n {vcm} 3806n {vcm-d9/2} 4005n {vcm-d9/2} 4006n {vcm}
+ 4205n {vcm} 4206n {vcm-d10/2} 4405n {vcm-d10/2} 4406n {vcm}
+ 4605n {vcm} 4606n {vcm-d11/2} 4805n {vcm-d11/2} 4806n {vcm}
+ 5005n {vcm} 5006n {vcm-d12/2} 5205n {vcm-d12/2} 5206n {vcm}
+ 5405n {vcm} 5406n {vcm-d13/2} 5605n {vcm-d13/2} 5606n {vcm}
+ 5805n {vcm} 5806n {vcm-d14/2} 6005n {vcm-d14/2} 6006n {vcm}
+ 6205n {vcm} 6206n {vcm-d15/2} 6405n {vcm-d15/2} 6406n {vcm}
+ 6605n {vcm} 6606n {vcm-d16/2} 6805n {vcm-d16/2} 6806n {vcm}
+ 7005n {vcm} 7006n {vcm-d17/2} 7205n {vcm-d17/2} 7206n {vcm})
rinp inpsrc inp 1k
rinn innsrc inn 1k

* Replicas of the tail, the sinks and both kinds of folding source, biased by
* sensing sources from the core's nets. The extracted core's devices have no
* names of their own, so Vdsat is read from these in both netlists.
erep_vdd rep_vdd 0 vdd 0 1
erep_vbn rep_vbn 0 xpga.vbn 0 1
erep_vbp rep_vbp 0 xpga.vbp 0 1
erep_vcmfb rep_vcmfb 0 xpga.xcore.vcmfb 0 1
erep_tail rep_tail 0 xpga.xcore.tail 0 1
erep_sinkp rep_sinkp 0 xpga.xcore.sinkp 0 1
erep_sinkn rep_sinkn 0 xpga.xcore.sinkn 0 1
erep_fold_p rep_fold_p 0 xpga.xcore.fold_p 0 1
erep_fold_n rep_fold_n 0 xpga.xcore.fold_n 0 1
xrep_t rep_tail rep_vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=1 m=1
xrep_sp rep_sinkp rep_vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=1 m=1
xrep_sn rep_sinkn rep_vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=1 m=1
xrep_fp rep_fold_p rep_vbp rep_vdd rep_vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 mult=1 m=1
xrep_fn rep_fold_n rep_vbp rep_vdd rep_vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 mult=1 m=1
xrep_cp rep_fold_p rep_vcmfb rep_vdd rep_vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 mult=1 m=1
xrep_cn rep_fold_n rep_vcmfb rep_vdd rep_vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 mult=1 m=1

.control
set num_threads=1
save v(outp) v(outn) v(vcm)
+ v(xpga.xcore.tail) v(xpga.xcore.sinkp) v(xpga.xcore.sinkn)
+ v(xpga.xcore.fold_p) v(xpga.xcore.fold_n) v(vdd)
+ @m.xrep_t.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xrep_sp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xrep_sn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xrep_fp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xrep_fn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xrep_cp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xrep_cn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
* KLU factors these matrices in a third of the time of the default solver
option klu
tran 2n 7.22u 0 5n
echo "pga: transient done"

* Sample each output at the end of its p2, as the ADC does
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2 - v(vcm)
let m_tail = v(xpga.xcore.tail) - @m.xrep_t.msky130_fd_pr__nfet_01v8[vdsat]
let m_sinkp = v(xpga.xcore.sinkp) - @m.xrep_sp.msky130_fd_pr__nfet_01v8[vdsat]
let m_sinkn = v(xpga.xcore.sinkn) - @m.xrep_sn.msky130_fd_pr__nfet_01v8[vdsat]
let m_srcp = v(vdd) - v(xpga.xcore.fold_p) - @m.xrep_fp.msky130_fd_pr__pfet_01v8[vdsat]
let m_srcn = v(vdd) - v(xpga.xcore.fold_n) - @m.xrep_fn.msky130_fd_pr__pfet_01v8[vdsat]
let m_cmp = v(vdd) - v(xpga.xcore.fold_p) - @m.xrep_cp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_cmn = v(vdd) - v(xpga.xcore.fold_n) - @m.xrep_cn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_all = min(min(min(m_tail, m_sinkp), min(m_sinkn, m_srcp)), min(min(m_srcn, m_cmp), m_cmn))
meas tran s4 find vd at=1998n
meas tran s5 find vd at=2398n
meas tran s6 find vd at=2798n
meas tran s7 find vd at=3198n
meas tran s8 find vd at=3598n
meas tran s9 find vd at=3998n
meas tran s10 find vd at=4398n
meas tran s11 find vd at=4798n
meas tran s15 find vd at=6398n
meas tran s16 find vd at=6798n
meas tran s17 find vd at=7198n
meas tran c4 find vc at=1998n
meas tran c5 find vc at=2398n
meas tran c6 find vc at=2798n
meas tran c7 find vc at=3198n
meas tran c8 find vc at=3598n
meas tran c9 find vc at=3998n
meas tran sm4 find m_all at=1998n
meas tran sm5 find m_all at=2398n
meas tran sm6 find m_all at=2798n
meas tran sm7 find m_all at=3198n
meas tran sm8 find m_all at=3598n
meas tran sm9 find m_all at=3998n

* Gain 8 at the ADC's sampling edge. The ADC's switch starts to open as
* track falls, 1 ns before clk falls, and its charge moves the output
* after that, so the output is read as that edge starts.
meas tran e11 find vd at=4799n
meas tran e12 find vd at=5199n
meas tran e13 find vd at=5599n
meas tran e14 find vd at=5999n
meas tran e15 find vd at=6399n

* Gain error of each gain from its two full-scale samples
let g1_err = 100 * ((s4 - s5) / 1.0 - 1)
let g2_err = 100 * ((s6 - s7) / (2 * 0.5) - 1)
let g4_err = 100 * ((s8 - s9) / (4 * 0.25) - 1)
let gain_err_worst_pct = max(max(abs(g1_err), abs(g2_err)), abs(g4_err))
echo "gain1_err_pct = $&g1_err"
echo "gain2_err_pct = $&g2_err"
echo "gain4_err_pct = $&g4_err"
echo "gain_err_worst_pct = $&gain_err_worst_pct"

* Common mode and saturation margin at the end of full-scale p2
let cmx = max(max(max(abs(c4), abs(c5)), max(abs(c6), abs(c7))), max(abs(c8), abs(c9)))
let cm_excursion_mv = 1000 * cmx
echo "cm_excursion_mv = $&cm_excursion_mv"
let satm = min(min(min(sm4, sm5), min(sm6, sm7)), min(sm8, sm9))
let sat_margin_mv = 1000 * satm
echo "sat_margin_mv = $&sat_margin_mv"

* Gain 8: gain error from the full-scale samples, and the largest distance
* of the five levels from their least-squares line, over the 1 V range
let g8_err = 100 * ((e11 - e12) / (8 * 0.125) - 1)
let g8_gain_err_pct = abs(g8_err)
echo "gain8_err_pct = $&g8_err"
echo "g8_gain_err_pct = $&g8_gain_err_pct"
let xbar = (d11 + d12 + d13 + d14 + d15) / 5
let ybar = (e11 + e12 + e13 + e14 + e15) / 5
let sxy = (d11 - xbar) * (e11 - ybar) + (d12 - xbar) * (e12 - ybar) + (d13 - xbar) * (e13 - ybar)
+ + (d14 - xbar) * (e14 - ybar) + (d15 - xbar) * (e15 - ybar)
let sxx = (d11 - xbar)^2 + (d12 - xbar)^2 + (d13 - xbar)^2 + (d14 - xbar)^2 + (d15 - xbar)^2
let fit8 = sxy / sxx
let r11 = e11 - ybar - fit8 * (d11 - xbar)
let r12 = e12 - ybar - fit8 * (d12 - xbar)
let r13 = e13 - ybar - fit8 * (d13 - xbar)
let r14 = e14 - ybar - fit8 * (d14 - xbar)
let r15 = e15 - ybar - fit8 * (d15 - xbar)
let g8_inl_pct = 100 * max(max(max(abs(r11), abs(r12)), max(abs(r13), abs(r14))), abs(r15)) / 1.0
echo "g8_inl_pct = $&g8_inl_pct"

* Each gain change in a p2 must leave that sample at the old gain, and the
* next one must come out at the new gain. The references are the samples
* of each gain taken away from any change, 2 ns before the falling edge.
meas tran s12 find vd at=5198n
meas tran s13 find vd at=5598n
meas tran s14 find vd at=5998n
let off4 = (s8 + s9) / 2
let slope4 = (s8 - s9) / 0.25
let off1 = (s4 + s5) / 2
let slope1 = (s4 - s5) / 1.0
let xmid = (d12 + d13 + d14) / 3
let ymid = (s12 + s13 + s14) / 3
let slope8 = ((d12 - xmid) * (s12 - ymid) + (d13 - xmid) * (s13 - ymid) + (d14 - xmid) * (s14 - ymid))
+ / ((d12 - xmid)^2 + (d13 - xmid)^2 + (d14 - xmid)^2)
let off8 = ymid - slope8 * xmid
let c10 = 100 * abs((s10 - off4) / (slope4 * d10) - 1)
let c11 = 100 * abs((s11 - off8) / (slope8 * d11) - 1)
let c15 = 100 * abs((s15 - off8) / (slope8 * d15) - 1)
let c16 = 100 * abs((s16 - off4) / (slope4 * d16) - 1)
let c17 = 100 * abs((s17 - off1) / (slope1 * d17) - 1)
echo "gain_change_4_to_8_pct = $&c10"
echo "gain_change_4_to_8_next_pct = $&c11"
echo "gain_change_8_to_4_pct = $&c15"
echo "gain_change_8_to_4_next_pct = $&c16"
echo "gain_change_4_to_1_next_pct = $&c17"
let gain_change_err_pct = max(max(max(c10, c11), max(c15, c16)), c17)
echo "gain_change_err_pct = $&gain_change_err_pct"
.endc
.end
