noise: .noise of the p2 network at gains 4 and 8 plus kT/C of the summing nodes, input-referred estimate
.include spice/bench_parts.spice

* The gain register's latches, held open by the bench, leave nodes that only
* leakage ties; with the default gmin the operating point of the gain-8
* .noise failed at ff_hot. gmin is a numerical conductance and adds no noise.
.option gmin=1e-10

* Supply and references
vss vss 0 0
vsup vsup 0 {vdd}
rsup vsup vdd 1
vcmsrc vcmsrc 0 {vcm}
rvcm vcmsrc vcm 500
rpd pd vss 1k

* p2 held: clk high, ADC on, gain 4 (gain8 = 0) or 8 (gain8 = 1), code at
* mid-scale
.param gain8=0
rclk clk vdd 1k
rg1 g1 vdd 1k
vg0 g0src 0 {gain8 * vdd}
rg0 g0src g0 1k
rc4 code4 vdd 1k
rc3 code3 vss 1k
rc2 code2 vss 1k
rc1 code1 vss 1k
rc0 code0 vss 1k
rsearch search vss 1k
rtrim trim_mode vss 1k
rreset out_reset vss 1k
rtrack track vdd 1k
rtrackb track_b vss 1k
xadc outp outn track track_b vdd vss adc_sample
xwires outp outn vss leaf_wires

* Differential input from one source: inn mirrors inp about vcm
vin inp_s 0 dc {vcm} ac 1
binn inn_s 0 v=2*v(vcm)-v(inp_s)
rinp inp_s inp 1k
rinn inn_s inn 1k

* Temperature, for kT/C
btemp tsense 0 v=temper

xbias vdd vss pd vbn vbnc vbp vbpc pga_bias
xsc vdd vss inp inn vcm clk pd g1 g0 trim_mode out_reset xp xn outp outn pga_sc
xcore vdd vss xp xn outp outn vcm pd vbn vbnc vbp vbpc
+ code4 code3 code2 code1 code0 search pga_core

* DC-only feedback for the operating point; the summing nodes float in p2
ldcp outn xp 1e9
ldcn outp xn 1e9

* The gain register's slave latches hold in p2, so an operating point could
* settle on any group selection. 1 kOhm from its retime net to ground
* overrides the nor2_1 that drives it and opens both latches, as power-down
* does, so that the groups follow g. The resistor is kept out of the noise.
rfollow xsc.retime 0 1k noisy=0

.control
set num_threads=1

* Gain 4
op
let sel_c = v(xsc.sel_c)
let sel_b = v(xsc.sel_b)
let sel_d = v(xsc.sel_d)
echo "op_group_b_v = $&sel_b"
echo "op_group_c_v = $&sel_c"
echo "op_group_d_v = $&sel_d"
if sel_d gt 0.9
  echo "noise: the operating point at gain 4 holds group D, so no figure"
  quit
end
let kelvin = v(tsense) + 273.15
set kelvin_value = "$&kelvin"
let groups = 1 + (sel_b gt 0.9) + 2 * (sel_c gt 0.9)
echo "op_groups_cu = $&groups"
set groups_value = "$&groups"
ac lin 1 10k 10k
let groups = $groups_value
let gain_lf = abs(v(outp) - v(outn)) / 2
let gain_unit = gain_lf / groups
let gain_four = 4 * gain_unit
echo "op_signal_gain = $&gain_lf"
echo "gain4_estimate = $&gain_four"
set gain_value = "$&gain_four"
setplot const
noise v(outp, outn) vin dec 20 1k 1g
setplot noise2
* Input-referred differential noise at gain 4
let ota_uv = 1e6 * onoise_total / $gain_value
set ota_value = "$&ota_uv"
setplot const
* kT/C of each summing node, sampled in p1 on 5 Cu plus about 0.2 pF of
* parasitics, referred to the input through 4 Cu; both sides add
let boltzmann = 1.380649e-23
let cu = 250e-15
let cparasitic = 0.2e-12
let kelvin = $kelvin_value
let ota_uv = $ota_value
let csum = 5 * cu + cparasitic
let cin = 4 * cu
let ktc_uv = 1e6 * sqrt(2 * boltzmann * kelvin * csum) / cin
let noise_uvrms = sqrt(ota_uv^2 + ktc_uv^2)
echo "noise_ota_uvrms = $&ota_uv"
echo "noise_ktc_uvrms = $&ktc_uv"
echo "noise_uvrms = $&noise_uvrms"

* Gain 8: group D joins the summing nodes through S_D, so the feedback
* factor falls, and the noise is referred through the measured gain
alterparam gain8 = 1
reset
op
let sel_d = v(xsc.sel_d)
let sel_b = v(xsc.sel_b)
let sel_c = v(xsc.sel_c)
echo "g8_op_group_d_v = $&sel_d"
let wrong = (sel_d lt 0.9) | (sel_c lt 0.9) | (sel_b lt 0.9)
if wrong
  echo "noise: the operating point at gain 8 holds groups b $&sel_b c $&sel_c d $&sel_d, so no gain-8 figure"
  quit
end
ac lin 1 10k 10k
let gain_lf = abs(v(outp) - v(outn)) / 2
echo "g8_signal_gain = $&gain_lf"
set gain_value = "$&gain_lf"
setplot const
noise v(outp, outn) vin dec 20 1k 1g
setplot noise2
let ota_uv = 1e6 * onoise_total / $gain_value
set ota_value = "$&ota_uv"
setplot const
* kT/C sampled on 9 Cu plus the same parasitics, referred through 8 Cu
let ota_uv = $ota_value
let csum = 9 * cu + cparasitic
let cin = 8 * cu
let ktc_uv = 1e6 * sqrt(2 * boltzmann * kelvin * csum) / cin
let g8_noise_uvrms = sqrt(ota_uv^2 + ktc_uv^2)
echo "g8_noise_ota_uvrms = $&ota_uv"
echo "g8_noise_ktc_uvrms = $&ktc_uv"
echo "g8_noise_uvrms = $&g8_noise_uvrms"
echo "noise: estimates from .noise of the p2 network plus kT/C, not a periodic noise analysis"
.endc
.end
