pdcur: supply current in power-down with the trim logic as kit cells, digital inputs held, vcm pin current beside it
.include spice/pga.spice
.include build/logic/pga_trim.spice

* Supply and references
vss vss 0 0
vsup vsup 0 {vdd}
rsup vsup vdd 1
vcmsrc vcmsrc 0 {vcm}
rvcm vcmsrc vcm 500

* Digital inputs held through 1 kOhm: pd high, clk low, gain 1, the logic
* reset once at the start and then left alone
rpd pd vdd 1k
rclk clk vss 1k
rg1 g1 vss 1k
rg0 g0 vss 1k
vrst rstsrc 0 PWL(0 0 100n 0 101n {vdd})
rrst rstsrc rst_n 1k
rtrim trim vss 1k
rload code_load vss 1k
rci4 code_in4 vss 1k
rci3 code_in3 vss 1k
rci2 code_in2 vss 1k
rci1 code_in1 vss 1k
rci0 code_in0 vss 1k
rinp inp vcm 1k
rinn inn vcm 1k

xlogic clk rst_n trim code_load code_in0 code_in1 code_in2 code_in3 code_in4
+ decision code0 code1 code2 code3 code4 done search trim_mode out_reset vdd vss pga_trim_cells
xpga vdd vss inp inn outp outn vcm clk pd g1 g0
+ code4 code3 code2 code1 code0 search trim_mode out_reset decision pga

.control
set num_threads=1
save i(vsup) i(vcmsrc) v(code4) v(done)
option klu
tran 1n 6u 0 5n
* Average over the last 3 us, once the reset edge and the switches have settled
meas tran ipd avg i(vsup) from=3u to=6u
meas tran ivcm avg i(vcmsrc) from=3u to=6u
let ipd_ua = -1e6 * ipd
let vcm_pin_ua = -1e6 * ivcm
echo "ipd_ua = $&ipd_ua"
echo "vcm_pin_ua = $&vcm_pin_ua"
.endc
.end
