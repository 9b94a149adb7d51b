gain: gain 4 at 2.5 MS/s, two input levels, slope against 4
.include spice/pga.spice
.include spice/bench_parts.spice
.include benches/include/amplify.spice

* Clock, power-down and gain 4, through 1 kOhm with 1 ns edges
vclk clksrc 0 PULSE(0 {vdd} 200n 1n 1n 199n {tper})
rclk clksrc clk 1k
vpd pdsrc 0 PWL(0 {vdd} 100n {vdd} 101n 0)
rpd pdsrc pd 1k
rg1 g1 vdd 1k
rg0 g0 vss 1k

* Input: +-0.1 V differential 5 ns into the p2 of periods 4 to 7
.param dv=0.1
vinp inpsrc 0 PWL(0 {vcm}
+ 1805n {vcm} 1806n {vcm+dv/2} 2005n {vcm+dv/2} 2006n {vcm}
+ 2205n {vcm} 2206n {vcm-dv/2} 2405n {vcm-dv/2} 2406n {vcm}
+ 2605n {vcm} 2606n {vcm+dv/2} 2805n {vcm+dv/2} 2806n {vcm}
+ 3005n {vcm} 3006n {vcm-dv/2} 3205n {vcm-dv/2} 3206n {vcm})
vinn innsrc 0 PWL(0 {vcm}
+ 1805n {vcm} 1806n {vcm-dv/2} 2005n {vcm-dv/2} 2006n {vcm}
+ 2205n {vcm} 2206n {vcm+dv/2} 2405n {vcm+dv/2} 2406n {vcm}
+ 2605n {vcm} 2606n {vcm-dv/2} 2805n {vcm-dv/2} 2806n {vcm}
+ 3005n {vcm} 3006n {vcm+dv/2} 3205n {vcm+dv/2} 3206n {vcm})
rinp inpsrc inp 1k
rinn innsrc inn 1k

.control
set num_threads=1
save v(outp) v(outn)
option klu
tran 2n 3.22u 0 5n
echo "gain: transient done"

* Sample at the end of each p2
let vd = v(outp) - v(outn)
meas tran s4 find vd at=1998n
meas tran s5 find vd at=2398n
meas tran s6 find vd at=2798n
meas tran s7 find vd at=3198n
let slope = ((s4 - s5) + (s6 - s7)) / (4 * 0.1)
let gain_measured = slope
let gain_err_pct = 100 * abs(slope / 4 - 1)
echo "gain_measured = $&gain_measured"
echo "gain_err_pct = $&gain_err_pct"
.endc
.end
