* startup: pga_bias start-up from a slow supply ramp, time to 1% of the running bias current

* ramp is 0 for the running-state run and 1 for the 20 us supply ramp
.param ramp=0

* Supplies and grounds
vgnd vss 0 0
vsup vsup 0 PWL(0 {vdd*(1-ramp)} 20u {vdd})
rsup vsup vdd 1
vcore vdd_core 0 PWL(0 {vdd*(1-ramp)} 20u {vdd})

* Power-down held low
rpd pd vss 1k

xbias vdd vss pd vbn vbnc vbp vbpc pga_bias

* Next-stage loads: the drawn core's devices on each line, biased from
* their own rails that ramp with vdd, and the core's wiring on each line
* (its extracted capacitance to every other net, taken to vss)
vdn dn_load 0 PWL(0 {0.3*(1-ramp)} 20u 0.3)
xload_n dn_load vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=178 m=178
vsnc snc_load 0 PWL(0 {0.2*(1-ramp)} 20u 0.2)
vdnc dnc_load 0 PWL(0 {0.8*(1-ramp)} 20u 0.8)
xload_nc dnc_load vbnc snc_load vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=84 m=84
vdp vdd_core dp_load 0.35
xload_p dp_load vbp vdd_core vdd_core sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=48 m=48
vspc vdd_core spc_load 0.3
vdpc dpc_load 0 PWL(0 {0.8*(1-ramp)} 20u 0.8)
xload_pc dpc_load vbpc spc_load vdd_core sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=94 m=94
cwire_n vbn vss 294f
cwire_nc vbnc vss 45f
cwire_p vbp vss 39f
cwire_pc vbpc vss 153f

* Reference current, one PMOS unit copy of vbp into 0.6 V
vprobe probe 0 PWL(0 {0.6*(1-ramp)} 20u 0.6)
xprobe probe vbp vdd_core vdd_core sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* Temperature, to pick the design current of the corner
btemp tsense 0 V=temper

* Running values for the first run, all zero on the ramp
.ic v(vdd)={vdd*(1-ramp)} v(vbn)={0.65*(1-ramp)} v(vbp)={(vdd-1.15)*(1-ramp)}
+ v(vbnc)={0.89*(1-ramp)} v(vbpc)={(vdd-1.45)*(1-ramp)} v(xbias.ref_source)={0.06*(1-ramp)}
+ v(xbias.vbnc_foot)={0.19*(1-ramp)} v(xbias.vbpc_head)={(vdd-0.32)*(1-ramp)}
+ v(xbias.pd_b)={vdd*(1-ramp)} v(xbias.start)=0

.control
save i(vprobe) i(vsup) v(tsense)

* Failing values stand until a run that reached its stop time replaces them
set i_run_value = 0
set idd_run_value = 0
set temp_value = 27

* Run 1, the running state
echo "startup: run 1, reference placed in its running state"
tran 10n 10u 0 10n uic
let t_stop = time[length(time) - 1]
let tail = time ge 9e-6
let i_run = mean(i(vprobe) * tail) / mean(tail)
let i_supply_run = -mean(i(vsup) * tail) / mean(tail)
let t_cell = v(tsense)[0]
if t_stop > 9.99e-6
  set i_run_value = "$&i_run"
  set idd_run_value = "$&i_supply_run"
  set temp_value = "$&t_cell"
end
destroy all

* Design current of the probe at tt, ss_cold and ff_hot, picked by temperature
let design = 1.88e-6
if $temp_value < -10
  let design = 1.40e-6
end
if $temp_value > 50
  let design = 2.46e-6
end
set design_value = "$&design"

* Run 2, the slow ramp from zero
echo "startup: run 2, supply ramp from 0 V with pd low"
alterparam ramp=1
reset
tran 5n 30u 0 5n uic
let start_time = 1000
let inside_band_from_us = 1000
let i_run = $i_run_value
let probe_current = i(vprobe)
let t_stop = time[length(time) - 1]
let outside = abs(probe_current / i_run - 1) gt 0.01
let t_last = vecmax(outside * time)
let settle = (t_last - 20e-6) * 1e6

* Clamp at zero when the current is already inside the band as the ramp ends
if settle < 0
  let settle = 0
end
if t_stop < 29.99e-6
  echo "startup: the ramp run stopped early"
end
if t_last >= t_stop
  echo "startup: the current never settled within 1% of its running value"
end
if i_run < 0.5 * $design_value
  echo "startup: the running-state current is below half its design value"
end
if (t_stop > 29.99e-6) and (t_last < t_stop) and (i_run > 0.5 * $design_value)
  let start_time = settle
  let inside_band_from_us = t_last * 1e6
end

* Report
let i_run_ua = i_run * 1e6
let idd_run_ua = $idd_run_value * 1e6
let design_ua = $design_value * 1e6
let i_final_ua = probe_current[length(probe_current) - 1] * 1e6
echo "ibias_run_ua = $&i_run_ua"
echo "ibias_design_ua = $&design_ua"
echo "ibias_ramp_end_ua = $&i_final_ua"
echo "idd_run_ua = $&idd_run_ua"
echo "inside_band_from_us = $&inside_band_from_us"
echo "start_us = $&start_time"
.endc
.end
