settle: gain 4, steps of -0.5 to +0.5 V and back in long p2 phases and as samples at 2.5 MS/s, then gain 8 from the clock edge, Tcl extractor on the raw file
.include spice/pga.spice
.include spice/bench_parts.spice

* Supply and references
vss vss 0 0
vsup vsup 0 {vdd}
rsup vsup vdd 1
vcmsrc vcmsrc 0 {vcm}
rvcm vcmsrc vcm 500

* Trim code held at mid-scale
rc4 code4 vdd 1k
rc3 code3 vss 1k
rc2 code2 vss 1k
rc1 code1 vss 1k
rc0 code0 vss 1k
rsearch search vss 1k
rtrim trim_mode vss 1k
rreset out_reset vss 1k

* Gain 4, then gain 8 from the p1e rise at the end of the last gain-4 sample
rg1 g1 vdd 1k
vg0 g0src 0 PWL(0 0 4500n 0 4501n {vdd})
rg0 g0src g0 1k

* Clock: two ordinary periods, two periods with a 1.4 us p2, then two
* ordinary periods again, then one period with a 400 ns p2 at gain 8
* (p1 200 ns each), 1 ns edges through 1 kOhm
vclk clksrc 0 PWL(0 0 200n 0 201n {vdd} 400n {vdd} 401n 0
+ 600n 0 601n {vdd} 800n {vdd} 801n 0
+ 1000n 0 1001n {vdd} 2400n {vdd} 2401n 0
+ 2600n 0 2601n {vdd} 4000n {vdd} 4001n 0
+ 4200n 0 4201n {vdd} 4400n {vdd} 4401n 0
+ 4600n 0 4601n {vdd} 4800n {vdd} 4801n 0
+ 5000n 0 5001n {vdd} 5400n {vdd} 5401n 0)
rclk clksrc clk 1k
vpd pdsrc 0 PWL(0 {vdd} 100n {vdd} 101n 0)
rpd pdsrc pd 1k

* ADC tracks while clk is high
vtrack track 0 PWL(0 0 203n 0 204n {vdd} 398n {vdd} 399n 0
+ 603n 0 604n {vdd} 798n {vdd} 799n 0
+ 1003n 0 1004n {vdd} 2398n {vdd} 2399n 0
+ 2603n 0 2604n {vdd} 3998n {vdd} 3999n 0
+ 4203n 0 4204n {vdd} 4398n {vdd} 4399n 0
+ 4603n 0 4604n {vdd} 4798n {vdd} 4799n 0
+ 5003n 0 5004n {vdd} 5398n {vdd} 5399n 0)
vtrackb track_b 0 PWL(0 {vdd} 203n {vdd} 204n 0 398n 0 399n {vdd}
+ 603n {vdd} 604n 0 798n 0 799n {vdd}
+ 1003n {vdd} 1004n 0 2398n 0 2399n {vdd}
+ 2603n {vdd} 2604n 0 3998n 0 3999n {vdd}
+ 4203n {vdd} 4204n 0 4398n 0 4399n {vdd}
+ 4603n {vdd} 4604n 0 4798n 0 4799n {vdd}
+ 5003n {vdd} 5004n 0 5398n 0 5399n {vdd})
xadc outp outn track track_b vdd vss adc_sample
xwires outp outn vss leaf_wires

* Input: in each long p2 the output first goes to one end of the range,
* then steps 1 V to the other at 500 ns into the phase. The two ordinary
* periods after them carry full-scale samples of opposite signs, the first
* opposite to the end of the last long p2, so that the ADC's capacitor
* always closes on the other end of the range. At gain 8 the long p2 holds
* +0.5 V from its start, so that the output steps from the ADC's charge at
* -0.5 V at the clock edge.
.param dv=0.125 dv8=0.0625
vinp inpsrc 0 PWL(0 {vcm}
+ 1005n {vcm} 1006n {vcm-dv/2} 1505n {vcm-dv/2} 1506n {vcm+dv/2} 2405n {vcm+dv/2} 2406n {vcm}
+ 2605n {vcm} 2606n {vcm+dv/2} 3105n {vcm+dv/2} 3106n {vcm-dv/2} 4005n {vcm-dv/2} 4006n {vcm}
+ 4205n {vcm} 4206n {vcm+dv/2} 4405n {vcm+dv/2} 4406n {vcm}
+ 4605n {vcm} 4606n {vcm-dv/2} 4805n {vcm-dv/2} 4806n {vcm}
+ 5005n {vcm} 5006n {vcm+dv8/2} 5405n {vcm+dv8/2} 5406n {vcm})
vinn innsrc 0 PWL(0 {vcm}
+ 1005n {vcm} 1006n {vcm+dv/2} 1505n {vcm+dv/2} 1506n {vcm-dv/2} 2405n {vcm-dv/2} 2406n {vcm}
+ 2605n {vcm} 2606n {vcm-dv/2} 3105n {vcm-dv/2} 3106n {vcm+dv/2} 4005n {vcm+dv/2} 4006n {vcm}
+ 4205n {vcm} 4206n {vcm-dv/2} 4405n {vcm-dv/2} 4406n {vcm}
+ 4605n {vcm} 4606n {vcm+dv/2} 4805n {vcm+dv/2} 4806n {vcm}
+ 5005n {vcm} 5006n {vcm-dv8/2} 5405n {vcm-dv8/2} 5406n {vcm})
* Column source: a source follower's resistance and the line's capacitance
* on each input, which make column-source sweeps
.param rsrc=1k cline=0
rinp inpsrc inp {rsrc}
rinn innsrc inn {rsrc}
clinep inp vss {cline}
clinen inn vss {cline}

xpga vdd vss inp inn outp outn vcm clk pd g1 g0
+ code4 code3 code2 code1 code0 search trim_mode out_reset decision pga

.control
set num_threads=1
save v(outp) v(outn) v(inpsrc) v(innsrc) v(clk)
* KLU factors these matrices in a third of the time of the default solver
option klu
tran 0.2n 5.5u 0 0.5n
echo "settle: transient done"
* Steps of the input source; the extractor finds them and the clock edges
write settle.raw v(outp) v(outn) v(inpsrc) v(innsrc) v(clk)
echo "settle: wrote settle.raw"
.endc
.end
