* nookgain amplifier: bias, OTA core, switched-capacitor network, comparator
*
* The trim logic (pga_trim) drives code, search, trim_mode and out_reset and
* reads decision. The digital pins rst_n, trim, code_in, code_load and done
* belong to it, so they stand at the bench level beside this subcircuit.

.subckt pga vdd vss inp inn outp outn vcm clk pd g1 g0
+ code4 code3 code2 code1 code0 search trim_mode out_reset decision

* bias lines
xbias vdd vss pd vbn vbnc vbp vbpc pga_bias

* OTA, common-mode feedback and trim DAC
xcore vdd vss xp xn outp outn vcm pd vbn vbnc vbp vbpc
+ code4 code3 code2 code1 code0 search pga_core

* capacitors, switches, gain select and phases
xsc vdd vss inp inn vcm clk pd g1 g0 trim_mode out_reset xp xn outp outn pga_sc

* comparator for the trim search
xcomp vdd vss outp outn clk trim_mode decision pga_comp

.ends pga
