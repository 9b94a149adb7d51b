pga_sc
======

Design
------

pga_sc holds the capacitor network around the OTA, its switches, the gain
select and the phase generator. Each side has five 250 fF MIM units
(cap_mim_m3_1, W = L = 11.03 um) with their top plates on the summing node:
group A (one unit), group B (one unit), group C (two units) and Cf. Every
switch is a native nfet_03v3_nvt (W = 1.6 um, L = 0.5 um) beside a
pfet_01v8_lvt (W = 1 um, L = 0.35 um). At ss_cold an LVT NMOS with its source
at 0.8 V conducts only 30 to 110 kOhm um, while the native device conducts
2.2 kOhm um and still stays off with its gate at 0 V, because no switch
terminal goes below 0.55 V. S1 only ever sees vcm, so it is the native device
alone, with a half-size native dummy on the summing node that is driven one
stage after S1 opens. The phases come from clk through a NOR non-overlap loop
with two delay chains of four long-channel inverters (L = 1.35 um and 1.3 um)
and a third chain (L = 0.8 um) that delays p1 behind p1e. pd and trim_mode hold
the gated clock low, so both states are the p1 state, and a NAND mux hands S_or
to out_reset in trim mode unless pd is high. Two static master-slave flip-flops
retime g1 and g0 on the rise of p1e. That edge is the falling edge of clk plus
the non-overlap, so the groups move only after S1 holds the summing nodes and
after the ADC has sampled. The logic uses standard-Vt devices with 0.25 um
PMOS, because a 0.15 um PMOS leaks 4 to 95 nA at ff_hot. The switch gates load
the drivers so lightly that the cell draws 1.4 uA at tt.

Figures
-------

Every figure comes from the schematic netlist (build/sim/pga_sc.spice, with
junction areas and wire loads) in scratch decks outside the project. The decks
place the cell around a stand-in amplifier of controlled sources (gain 1e4,
10 MOhm per output to 0.8 V, 150 fF per input, 75 uA slew limit). Each output
is loaded with the benches' ADC front end (adc_sample in
spice/bench_parts.spice), which tracks in p2. clk, g1, g0, pd, trim_mode,
out_reset and the inputs are driven through 1 kOhm with 1 ns edges, and vcm
through 1 kOhm. The gain run steps the input 20 ns into p2 and reads
v(outp) - v(outn) 2 ns before clk falls. The modes run walks through trim mode,
power-down with clk running, held low and held high, and a wake. The ron run
closes each switch type with static inputs and forces 1 uA through it. The race
run moves g1 late in p1 and just after the clk rise. The mismatch run is ten
fixed seeds at gain 4 and tt. Times are taken at vdd/2, and a switch counts as
open once both of its gates have crossed.

=================================================  =======  =======  =======  ========
Figure                                             tt       ss_cold  ff_hot   Run
=================================================  =======  =======  =======  ========
Gain, g = 00                                       0.99944  0.99944  0.99934  gain
Gain, g = 01                                       1.99887  1.99889  1.99867  gain
Gain, g = 10                                       3.99775  3.99778  3.99737  gain
Gain, g = 11                                       3.99775  3.99778  3.99737  gain
Gain, g = 00, reset level 0.55 V and 1.05 V        0.99944  0.99944  0.99943  gain
Sample with g 00 to 10 in its p2, error (uV)       -1.1     -0.05    -4.1     gain
Gain of the next sample                            3.99774  3.99778  3.99732  gain
Groups move after S1 closes (ns)                   0.70     1.07     0.44     gain
p1e falls after clk rises (ns)                     0.65     1.07     0.50     gain
p1 falls after p1e (ns)                            1.90     2.84     1.46     gain
Non-overlap, p1 off to p2 on (ns)                  3.48     4.93     2.70     gain
Non-overlap, p2 off to p1 on (ns)                  3.50     4.97     2.67     gain
Summing-node common mode before p2 (mV)            -1.5     -1.2     -2.6     gain
Driver current (uA)                                1.36     1.10     1.65     gain
Ron, worst of S_fr, S_fo, S_or, groups (kOhm)      1.58     1.68     1.53     ron
Ron of S1 at 0.8 V (kOhm)                          1.54     1.42     1.61     ron
Ron of S1, worst of 0.55 to 1.05 V (kOhm)          1.84     1.91     1.82     ron
Trim and power-down states, worst gate (mV)        2.4      2.5      3.4      modes
Power-down current, clk low (nA)                   0.24     0.21     0.73     modes
Power-down current, clk high (nA)                  0.20     0.17     0.65     modes
vcm current in power-down (pA)                     4        6        4        modes
Output offset, ten seeds, worst (mV)               0.17                       mismatch
=================================================  =======  =======  =======  ========

The gain error of -0.056% is the stand-in's 1/(A beta). It is the same at
every gain, which gives beta = 0.178 with the stand-in's 150 fF, so the cell
adds about 8 fF to each summing node. The worst gate in trim mode and
power-down is the largest distance of any switch gate from its required rail.
In trim mode S1 and S_fr are closed, S_fo is open, every group is on vcm and
S_or follows out_reset. In power-down S1, S_fr and S_or are closed, S_fo is open
and the groups keep the gain. The ten mismatch seeds give output offsets from
-0.17 to +0.13 mV (0.10 mV rms), which is at most 0.042 mV at the input at
gain 4. They give gains at g = 10 from 3.9947 to 3.9996. The race run shows that
a change of g1 15 ns before, 3 ns before and 0.5 ns after the clk rise moves
sel_c only after the next rise of p1e, at every corner run (tt, ss_cold,
ff_hot, ff at -40 C and 1.98 V).

The modes run was also made at the crossings. The non-overlap is 5.35 and
5.49 ns for ss at 85 C and 1.62 V, 2.17 and 2.15 ns for ff at -40 C and 1.98 V,
and 3.98 and 3.92 ns for ff at 85 C and 1.62 V. For ss at 85 C and 1.62 V the
switches reach 2.43 kOhm at 1.05 V and S1 2.34 kOhm at 0.8 V, which is above
the 2 kOhm that the sizing holds at ss_cold. The extra 0.2 ns of RC is
negligible against the settling time.

Design failures
---------------

The switches were planned as CMOS gates of LVT devices. A characterisation at
ss_cold with a small test current, made before the first cut, gave 30 kOhm um
for the LVT NMOS at 0.8 V, rising to 110 kOhm um at 0.85 V, and 60 kOhm um for
the LVT PMOS. The cause is body effect at mid-rail with 1.62 V of gate drive. A
2 kOhm gate would have needed about 15 um of each device and some 50 fF of gate
per switch, so the NMOS became the native device.

The flip-flops were first clocked by the falling edge of clk. The groups then
moved 0.8 to 1.1 ns after that edge, which was within 1 ns of the ADC sampling
and 3 to 5 ns before S1 closed. The flip-flops now load on the rise of p1e, and
the groups move 0.4 to 1.1 ns after S1 has closed.

S1 was first a gate like the others, with half-size dummies of both types. Ten
mismatch seeds at tt gave up to 0.63 mV at the output at gain 4 (0.16 mV at
the input), which is over the 0.1 mV that the offset budget allows for
injection. The cause was the threshold mismatch of the LVT PMOS and its dummy
(10.9 mV um), on a device that adds no conductance at vcm. S1 became the native
device alone, and in the same bench the rms output offset of the ten seeds fell
from 0.26 to 0.15 mV and the worst from 0.63 to 0.36 mV.

With the same length in both non-overlap chains, the p1-to-p2 non-overlap was
1.996 ns for ff at -40 C and 1.98 V. It is one inverter shorter than the other
edge, because the PMOS of S_fo turns on one stage before its NMOS. The p1 chain
was lengthened from L = 1.3 um to 1.35 um, which gives 2.17 ns there
and 5.35 ns for ss at 85 C. A length of 1.4 um had given 5.72 ns for ss at 85 C.
