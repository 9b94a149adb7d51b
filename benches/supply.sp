supply: supply current while amplifying at gain 4, full-scale alternating CDS steps, averaged over clock periods
.include spice/pga.spice
.include spice/bench_parts.spice
.include benches/include/amplify.spice

vclk clksrc 0 PULSE(0 {vdd} 200n 1n 1n 199n {tper})
rclk clksrc clk 1k
vpd pdsrc 0 PWL(0 {vdd} 100n {vdd} 101n 0)
rpd pdsrc pd 1k
rg1 g1 vdd 1k
rg0 g0 vss 1k

* Input alternates +-0.125 V differential from one p2 to the next
.param dv=0.125
vinp inpsrc 0 PULSE({vcm-dv/2} {vcm+dv/2} 205n 1n 1n 399n 800n)
vinn innsrc 0 PULSE({vcm+dv/2} {vcm-dv/2} 205n 1n 1n 399n 800n)
rinp inpsrc inp 1k
rinn innsrc inn 1k

.control
set num_threads=1
save i(vsup) i(vcmsrc)
option klu
tran 2n 4u 0 5n
* Average over the last five periods; the digital inputs draw nothing
meas tran idd avg i(vsup) from=2u to=4u
meas tran ivcm avg i(vcmsrc) from=2u to=4u
let idd_ua = -1e6 * idd
let ivcm_ua = -1e6 * ivcm
echo "idd_ua = $&idd_ua"
echo "vcm_pin_ua = $&ivcm_ua"
.endc
.end
