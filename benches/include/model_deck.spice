* Model deck body: the amplifier at gain 4 on a schedule of clock, input and code

* Supply and references
vss vss 0 0
vsup vsup 0 {vdd}
rsup vsup vdd 1
vcmsrc vcmsrc 0 {vcm}
rvcm vcmsrc vcm 500

* Schedule of the run, logic levels through 1 kOhm
@STIMULUS@
rclk clksrc clk 1k
rpd pdsrc pd 1k
rc4 c4src code4 1k
rc3 c3src code3 1k
rc2 c2src code2 1k
rc1 c1src code1 1k
rc0 c0src code0 1k
rsearch searchsrc search 1k
rinp inpsrc inp 1k
rinn innsrc inn 1k
rtrim trim_mode vss 1k
rreset out_reset vss 1k
rg1 g1 vdd 1k
rg0 g0 vss 1k

* ADC tracks in p2
xadc outp outn track track_b vdd vss adc_sample
xwires outp outn vss leaf_wires

xpga vdd vss inp inn outp outn vcm clk pd g1 g0
+ code4 code3 code2 code1 code0 search trim_mode out_reset decision pga

.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(clk) v(xpga.xp) v(xpga.xn) v(xpga.vbn)
* KLU factors these matrices in a third of the time of the default solver
option klu
tran 0.2n @STOP@ 0 0.5n
write @RAW@ v(outp) v(outn) v(vcm) v(clk) v(xpga.xp) v(xpga.xn) v(xpga.vbn)
.endc
.end
