loop: loop gain by injection, differential at gain 1 in amplify, common mode in amplify, reset and trim
.include spice/bench_parts.spice

* States: amp = 1 amplify (clk high, ADC on), 0 otherwise; trim = 1 trim mode
.param amp=1 trim=0 ad=0.5 idi=0 acm=0 icm=0

* Supply and references
vss vss 0 0
vsup vsup 0 {vdd}
rsup vsup vdd 1
vcmsrc vcmsrc 0 {vcm}
rvcm vcmsrc vcm 500
rinp inp vcm 1k
rinn inn vcm 1k
rpd pd vss 1k
rg1 g1 vss 1k
rg0 g0 vss 1k

* Logic levels of the state, through 1 kOhm
bclk clksrc 0 v={amp}*v(vdd)
rclk clksrc clk 1k
btrim trimsrc 0 v={trim}*v(vdd)
rtrim trimsrc trim_mode 1k
rsearch trimsrc search 1k
rreset out_reset vss 1k
rc4 code4 vdd 1k
rc3 code3 vss 1k
rc2 code2 vss 1k
rc1 code1 vss 1k
rc0 code0 vss 1k
btrack track 0 v={amp}*v(vdd)
btrackb track_b 0 v={1-amp}*v(vdd)
xadc outp outn track track_b vdd vss adc_sample
xwires outp outn vss leaf_wires

* Amplifier from its leaves. tcl/loop_bench.tcl copies the core as
* pga_core_loop, with the CMFB's sense gates and feed-forward capacitors
* moved from the outputs to outp_s and outn_s, so that the common-mode loop
* can be broken there in the schematic and in the extracted core alike.
xbias vdd vss pd vbn vbnc vbp vbpc pga_bias
xsc vdd vss inp inn vcm clk pd g1 g0 trim_mode out_reset xp_sc xn_sc outp outn pga_sc
xcore vdd vss xp_ota xn_ota outp outn vcm pd vbn vbnc vbp vbpc
+ code4 code3 code2 code1 code0 search outp_s outn_s pga_core_loop

* Differential break at the OTA inputs, common-mode break at the CMFB's
* sense gates, each with a voltage and a current injection, because neither
* load side is light against its driving side: the input pair's gates
* against the capacitor network on the summing nodes, and the sense side
* (feed-forward capacitors and gates) against the outputs when the ADC is
* off.
vbrkp xp_sc xp_ota dc 0 ac {ad}
vbrkn xn_sc xn_ota dc 0 ac {-ad}
idp 0 xp_ota dc 0 ac {idi}
idn 0 xn_ota dc 0 ac {-idi}
vcsp outp outp_s dc 0 ac {acm}
vcsn outn outn_s dc 0 ac {acm}
icsp 0 outp_s dc 0 ac {icm}
icsn 0 outn_s dc 0 ac {icm}

* DC-only feedback, so that the operating point in amplify is not clipped
* by the floating summing nodes; open at every frequency of interest
.param rdc=1
ldcp outn ldcp_mid 1e9
rdcp ldcp_mid xp_ota {rdc}
ldcn outp ldcn_mid 1e9
rdcn ldcn_mid xn_ota {rdc}

.control
set num_threads=1


* Differential loop, amplify: voltage injection, then current injection,
* combined by Middlebrook's double-injection formula
alterparam amp=1
alterparam trim=0
alterparam ad=0.5
alterparam idi=0
alterparam acm=0
alterparam icm=0
alterparam rdc=1
reset
op
let op_cm = (v(outp) + v(outn)) / 2
let op_diff = 1000 * (v(outp) - v(outn))
echo "op_amplify_cm_v = $&op_cm"
echo "op_amplify_diff_mv = $&op_diff"

* Voltage injection alone
ac dec 40 10k 3g
set diff_voltage_plot = $curplot
let td = -(v(xp_sc) - v(xn_sc)) / (v(xp_ota) - v(xn_ota))
let td_db = vdb(td)
let td_ph = cph(td)
meas ac ugf_diff_v when td_db=0 fall=1
meas ac ph_diff_v find td_ph when td_db=0 fall=1
let pm_diff_v_deg = 180 + ph_diff_v * 180 / pi
let ugf_diff_v_mhz = ugf_diff_v / 1e6
echo "ugf_diff_v_mhz = $&ugf_diff_v_mhz"
echo "pm_diff_v_deg = $&pm_diff_v_deg"
setplot const

* Current injection, the voltage sources left as ammeters: 1 A into each
* OTA input, in opposite phase
alterparam ad=0
alterparam idi=1
reset
ac dec 40 10k 3g
* Current from the summing nodes into the break over the current on into
* the OTA inputs, differential
let tdi = -(i(vbrkp) - i(vbrkn)) / (i(vbrkp) - i(vbrkn) + 2)
let td = {$diff_voltage_plot}.td
let tdc = (td * tdi - 1) / (td + tdi + 2)
let tdc_db = vdb(tdc)
let tdc_ph = cph(tdc)
meas ac ugf_diff_d when tdc_db=0 fall=1
meas ac ph_diff_d find tdc_ph when tdc_db=0 fall=1
let pm_diff_dbl_deg = 180 + ph_diff_d * 180 / pi
let ugf_diff_dbl_mhz = ugf_diff_d / 1e6
echo "ugf_diff_dbl_mhz = $&ugf_diff_dbl_mhz"
echo "pm_diff_dbl_deg = $&pm_diff_dbl_deg"
let pm_diff_deg = pm_diff_dbl_deg
let ugf_diff_mhz = ugf_diff_dbl_mhz
echo "ugf_diff_mhz = $&ugf_diff_mhz"
echo "pm_diff_deg = $&pm_diff_deg"
setplot const

* Common-mode loop in the three states: voltage injection, then current
* injection, combined by Middlebrook's double-injection formula
let state = 0
while state < 3
  let amp_value = 0
  let trim_value = 0
  let rdc_value = 1e15
  set state_name = reset
  if state = 0
    let amp_value = 1
    let rdc_value = 1
    set state_name = amplify
  end
  if state = 2
    let trim_value = 1
    set state_name = trim
  end
  alterparam amp = $&amp_value
  alterparam trim = $&trim_value
  alterparam rdc = $&rdc_value
  alterparam ad = 0
  alterparam idi = 0
  alterparam acm = 1
  alterparam icm = 0
  reset
  op
  let op_cm = (v(outp) + v(outn)) / 2
  let op_diff = v(outp) - v(outn)
  let op_diff = 1000 * op_diff
  echo "op_cm_v_$state_name = $&op_cm"
  echo "op_diff_mv_$state_name = $&op_diff"

  * Voltage injection alone
  ac dec 40 10k 3g
  set voltage_plot = $curplot
  let tv = -(v(outp) + v(outn)) / (v(outp_s) + v(outn_s))
  let tv_db = vdb(tv)
  let tv_ph = cph(tv)
  meas ac ugf_cm_v when tv_db=0 fall=1
  meas ac ph_cm_v find tv_ph when tv_db=0 fall=1
  let pm_v = 180 + ph_cm_v * 180 / pi
  let ugf_v = ugf_cm_v / 1e6
  echo "pm_cm_v_deg_$state_name = $&pm_v"
  echo "ugf_cm_v_mhz_$state_name = $&ugf_v"
  set pmv_$state_name = "$&pm_v"

  * Current injection, the voltage sources left as ammeters
  alterparam acm = 0
  alterparam icm = 1
  reset
  ac dec 40 10k 3g
  * Current from the outputs into the break over the current on into
  * the sense gates, 1 A injected a side
  let ti = -(i(vcsp) + i(vcsn)) / (i(vcsp) + i(vcsn) + 2)
  let tv = {$voltage_plot}.tv
  let tc = (tv * ti - 1) / (tv + ti + 2)
  let tc_db = vdb(tc)
  let tc_ph = cph(tc)
  meas ac ugf_cm_d when tc_db=0 fall=1
  meas ac ph_cm_d find tc_ph when tc_db=0 fall=1
  let pm_d = 180 + ph_cm_d * 180 / pi
  let ugf_d = ugf_cm_d / 1e6
  echo "pm_cm_dbl_deg_$state_name = $&pm_d"
  echo "ugf_cm_dbl_mhz_$state_name = $&ugf_d"
  set pmd_$state_name = "$&pm_d"
  setplot const
  let state = state + 1
end
let pm_cm_v_deg = min(min($pmv_amplify, $pmv_reset), $pmv_trim)
let pm_cm_dbl_deg = min(min($pmd_amplify, $pmd_reset), $pmd_trim)
echo "pm_cm_v_deg = $&pm_cm_v_deg"
echo "pm_cm_dbl_deg = $&pm_cm_dbl_deg"

* The voltage injection alone reads 11 degrees high in reset and trim
let pm_cm_deg = pm_cm_dbl_deg
echo "pm_cm_deg = $&pm_cm_deg"
.endc
.end
