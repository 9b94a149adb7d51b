* Bench parts: the ADC's sampling front end and logic-level drivers
*
* These stand outside the amplifier. The ADC is a kit transmission gate and
* a 1 pF MIM capacitor per side, closed while track is high. The gate is of
* LVT devices: with regular ones its resistance at 1.05 V and ss_cold rises
* to hundreds of kOhm, and the output then settles on the ADC's time
* constant, not the amplifier's.

.subckt adc_sample outp outn track track_b vdd vss
xswp outp track capp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 mult=1 m=1
xswpp outp track_b capp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 mult=1 m=1
xswn outn track capn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 mult=1 m=1
xswnp outn track_b capn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 mult=1 m=1
xcp capp vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xcn capn vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
.ends adc_sample

* Estimated wires between the drawn leaves, until the macro is extracted.
* Each output runs from the core's edge to Cf, S_fo and S_or in pga_sc and
* on to the comparator, about 80 um of metal at 0.12 fF/um.
.subckt leaf_wires outp outn vss
cwirep outp vss 10f
cwiren outn vss 10f
.ends leaf_wires
