* Trim deck body: amplifier, trim logic in d_cosim, kit buffers on its outputs

* The comparator decides small inputs only with a tight truncation error
.option trtol=1

* Supply and references
vss vss 0 0
vsup vsup 0 {vdd}
rsup vsup vdd 1
vcmsrc vcmsrc 0 {vcm}
rvcm vcmsrc vcm 500

* Clock, power-down, reset, gain 4
vclk clksrc 0 PULSE(0 {vdd} 200n 1n 1n 199n 400n)
rclk clksrc clk 1k
vpd pdsrc 0 PWL(0 {vdd} 100n {vdd} 101n 0)
rpd pdsrc pd 1k
vrst rstsrc 0 PWL(0 0 300n 0 301n {vdd})
rg1 g1 vdd 1k
rg0 g0 vss 1k

* Schedule of the run
@STIMULUS@
rinp inpsrc inp 1k
rinn innsrc inn 1k

* ADC tracks in p2
vtrack track 0 PULSE(0 {vdd} 203n 1n 1n 195n 400n)
vtrackb track_b 0 PULSE({vdd} 0 203n 1n 1n 195n 400n)
xadc outp outn track track_b vdd vss adc_sample
xwires outp outn vss leaf_wires

* Logic inputs into d_cosim
* One threshold, so that an edge never passes through an unknown level, which
* Verilog would count as a second rising edge
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
aclk [clk rstsrc trimsrc loadsrc ci4src ci3src ci2src ci1src ci0src decision]
+ [d_clk d_rst d_trim d_load d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_decision] to_logic
atrim [d_clk d_rst d_trim d_load d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_decision]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_search d_trim_mode d_out_reset] trim_logic

* Logic outputs through kit buffers onto the amplifier's pins
.model to_level dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
aout [d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_search d_trim_mode d_out_reset]
+ [l_code4 l_code3 l_code2 l_code1 l_code0 l_done l_search l_trim_mode l_out_reset] to_level
xb4 l_code4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xb3 l_code3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xb2 l_code2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xb1 l_code1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xb0 l_code0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xbd l_done vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xbs l_search vss vss vdd vdd search sky130_fd_sc_hd__buf_2
xbt l_trim_mode vss vss vdd vdd trim_mode sky130_fd_sc_hd__buf_2
xbr l_out_reset vss vss vdd vdd out_reset sky130_fd_sc_hd__buf_2

xpga vdd vss inp inn outp outn vcm clk pd g1 g0
+ code4 code3 code2 code1 code0 search trim_mode out_reset decision pga

.control
set num_threads=1
* KLU factors this matrix in a third of the time of the default solver
option klu
save v(outp) v(outn) v(vcm) v(clk) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(trim_mode) v(xpga.xp) v(xpga.xn)
tran 2n @STOP@ 0 5n
write @RAW@ v(outp) v(outn) v(vcm) v(clk) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(trim_mode) v(xpga.xp) v(xpga.xn)
.endc
.end
