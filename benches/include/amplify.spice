* Bench set-up for amplify mode: supply, vcm, trim code at mid-scale, ADC
*
* The trim logic's outputs are held through 1 kOhm: code 10000, search,
* trim mode and output reset low. The ADC tracks in p2 of a 400 ns clock.

.param tper=400n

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

* ADC tracks in p2
vtrack track 0 PULSE(0 {vdd} 203n 1n 1n 195n {tper})
vtrackb track_b 0 PULSE({vdd} 0 203n 1n 1n 195n {tper})
xadc outp outn track track_b vdd vss adc_sample
xwires outp outn vss leaf_wires

xpga vdd vss inp inn outp outn vcm clk pd g1 g0
+ code4 code3 code2 code1 code0 search trim_mode out_reset decision pga
