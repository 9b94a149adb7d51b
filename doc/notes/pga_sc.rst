pga_sc
======

Design
------

pga_sc holds the capacitor network around the OTA, its switches, the gain
select and the phase generator. Each side has nine 250 fF MIM units
(cap_mim_m3_1, W = L = 11.03 um): group A (one unit), group B (one unit),
group C (two units), group D (four units) and Cf. The top plates of groups A
to C and of Cf sit on the summing node. Group D's top plates sit on a node of
their own (sum_dp, sum_dn), which the series switch S_D joins to the summing
node at gain 8 and S_Dv holds on vcm at every other gain and in trim mode.
Every switch is a native nfet_03v3_nvt (W = 1.6 um, L = 0.5 um) beside a
pfet_01v8_lvt (W = 1 um, L = 0.35 um). At ss_cold an LVT NMOS with its source
at 0.8 V conducts only 30 to 110 kOhm um, while the native device conducts
2.2 kOhm um and still stays off with its gate at 0 V, because no switch
terminal goes below 0.55 V. S1 only ever sees vcm, so it is the native device
alone, with a half-size native dummy on the summing node that is driven one
stage after S1 opens. S_D and S_Dv see only the summing node's level near vcm
as well, so they are native devices alone: S_D is W = 4 um in two fingers,
L = 0.5 um, and S_Dv has the switch size.

The logic is made of sky130_fd_sc_hd cells. clk is gated by pd and trim_mode
(nor2_1 and inv_1), so both states hold the gated clock low, which is the p1
state, and no phase moves while either is high. The phases come from a NOR
non-overlap loop. p1e falls at the clk rise, p1 falls after the lead delay,
p2 rises after a non-overlap delay behind p1, and p1e rises again after a
second one behind p2. Each delay is an inv_1 that drives a res_high_po_0p35
resistor into a 6.5 x 6.5 um MIM capacitor (88 fF), and an inv_1 that reads
the ramp on its rising edge. The resistor is 46 um long (47 kOhm, 4.1 ns of RC
at tt) for the lead and 52 um (53 kOhm) for each non-overlap. Every switch
gate is driven by an inv_1, and the
S1 dummies take dummy_gate, one inv_1 after p1e. A nand2_1 mux hands S_or to
out_reset in trim mode unless pd is high, and to p1 otherwise.

The gain register holds two dlxtp_1 latches a bit. The master is open while
p1e is low and the slave while p1e is high, so g loads on the rise of p1e.
That edge is the falling edge of clk plus the non-overlap, so the groups move
only after S1 holds the summing nodes and after the ADC has sampled. The
slave's gate comes one inv_1 after the master's, so that at the rise of p1e
the master closes before the slave opens. While pd or trim_mode is high, a
nor2_1 opens both latches and the register follows g, because the gated clock
gives no edge of p1e then. The first sample after wake therefore has the gain
set during power-down. A nand2_1, nor2_1 and inv_1 decode follows:

=====  ======================  =================
g      groups on the input     S_D
=====  ======================  =================
00     A                       open
01     A, B                    open
10     A, B, C                 open
11     A, B, C, D              closed
=====  ======================  =================

Trim mode puts every group on vcm, opens S_D and closes S_Dv, whatever g is.

The schematic (cells/pga_sc.sch) is drawn by hand. The positive half is at the
top and the negative half below it in mirror order, each running from its input
bus through the groups and their switches to the summing node, Cf, S1, S_fr and
S_fo. Group D, with S_D and S_Dv, is the outermost group of each half, next to
the supply rail. S_D is drawn at the summing trunk, and in the layout it
belongs there too, so that the wire to group D's plates loads sum_dp and not
the summing node. The outputs are at the right with S_or between them. S_fo of
the positive half drives outn, because the feedback is crossed, so outn is
drawn at the top. The logic sits in its own area to the right. The estimated
wire loads are drawn as capacitors to vss with lvs_ignore=open, so they are in
the simulation netlist and drop out of the LVS netlist.

============  =========  ==============================================
Port          Direction  Meaning
============  =========  ==============================================
vdd, vss      inout      supply
inp, inn      in         amplifier input
vcm           in         0.8 V reference for S1, S_fr and idle groups
clk           in         high = p2 (amplify)
pd            in         power-down, every switch in its p1 state
g1, g0        in         gain, loaded on the rise of p1e, followed while
                         pd or trim_mode is high
trim_mode     in         S1 and S_fr closed, S_fo and S_D open, groups
                         on vcm
out_reset     in         drives S_or in trim mode
xp, xn        inout      summing nodes, to the OTA inputs
outp, outn    inout      OTA outputs
============  =========  ==============================================

Every deck that holds pga_sc needs the kit's cell library. It is listed once
under [spice] include in signoff/nookgain.toml, which puts it into every
simulation of that configuration, and no deck or bench script includes it on
its own.

Phase timing
------------

You can check the phases with ``tclsh tools/phases.tcl`` after ``make
netlists``. It places build/sim/pga_sc.spice alone with 150 fF on each summing
node, 1 pF and 10 kOhm to vcm on each output, and clk, pd and g1 driven through
1 kOhm with 1 ns edges. It runs the three corners of the sign-off configuration
and every corner of benches/crossings.toml, one ngspice run each (``-jobs 2``
runs two at once, ``-corners`` picks some), writes every figure to
build/phases/phases.csv, and fails if the p1e lead or any non-overlap is under
2 ns at any corner. ``make crossings`` runs it after the crossing benches.

A switch is timed where it starts or stops conducting, not at vdd/2. The deck
first takes an operating point of one native nfet_03v3_nvt (W = 1.6 um, L =
0.5 um) and one pfet_01v8_lvt (W = 1 um, L = 0.35 um) with both terminals at
0.55, 0.8 or 1.05 V and the body on vss or vdd, as in pga_sc, and prints the
threshold (vth) that the kit's model gives there, so the corner's process,
supply, temperature and body effect are all in it. ngspice prints the PMOS
threshold as a magnitude, Vtp. The native device conducts while its gate is
above V + Vtn and the LVT device while its gate is below V - Vtp, where V is
the terminal voltage. A CMOS switch counts as closed once either device conducts
and as open once both are off. Each switch is taken at the terminal voltages it
can have at that edge, and each figure at the worst of them:

==========  ==========================  ==========================
Switch      opening                     closing
==========  ==========================  ==========================
S1          0.8 V (vcm)                 0.8 V
S_fr        0.8 V (both plates on vcm)  0.55, 0.8 and 1.05 V (free
                                        plate at the output level)
S_fo        0.55, 0.8 and 1.05 V        0.55, 0.8 and 1.05 V
S_or        0.55, 0.8 and 1.05 V        0.55, 0.8 and 1.05 V
==========  ==========================  ==========================

The non-overlaps take the latest opening and the earliest closing, and the
lead takes the earliest opening of S_or. Where V - Vtp is below 0 V the
PMOS never conducts, which is the case at 0.55 V at ss_cold. The thresholds
from the kit's models, printed by the deck (V):

========================================  ======  ======  ======  ======  ======  ======
Corner (and the crossings that share it)  Vtn     Vtn     Vtn     Vtp     Vtp     Vtp
                                          0.55 V  0.8 V   1.05 V  0.55 V  0.8 V   1.05 V
========================================  ======  ======  ======  ======  ======  ======
tt, 1.8 V, 27 C                           -0.136  -0.117  -0.099  0.518   0.478   0.436
ss, 1.62 V, -40 C (ss_cold and rclow)     0.001   0.020   0.039   0.732   0.695   0.654
ff, 1.98 V, 85 C (ff_hot and rchigh)      -0.266  -0.247  -0.229  0.322   0.281   0.237
tt, 1.62 V, 85 C                          -0.211  -0.190  -0.171  0.387   0.342   0.293
ss, 1.62 V, 85 C                          -0.156  -0.135  -0.114  0.510   0.464   0.415
ff, 1.62 V, 85 C                          -0.266  -0.247  -0.229  0.262   0.217   0.169
ff, 1.98 V, -40 C                         -0.102  -0.085  -0.070  0.530   0.498   0.463
========================================  ======  ======  ======  ======  ======  ======

The timing of the present generator, from ``tclsh tools/phases.tcl -jobs 2``
on the schematic netlist of revision 813c8bd (ns). The columns are S1 opening
after the clk rise, S_fr and S_or opening after S1 (the lead), S_fo closing
after S_fr or S1 and after S_or open, and S_fr or S1 and S_or closing after
S_fo opens:

========================  =====  =====  =====  =====  =====  =====  =====
Corner                    S1     lead   lead   S_fr   S_or   S_fo   S_fo
                          opens  S_fr   S_or   to     to     to     to
                                               S_fo   S_fo   S_fr   S_or
========================  =====  =====  =====  =====  =====  =====  =====
``tt``                    0.37   3.31   3.36   3.41   3.33   3.46   3.59
``ss_cold``               0.61   5.01   5.09   5.08   4.96   5.24   5.38
``ff_hot``                0.27   2.53   2.56   2.58   2.52   2.62   2.74
``tt_162v_85c_rclow``     0.47   2.93   2.99   2.90   2.80   2.96   3.11
``tt_162v_85c_rchigh``    0.47   4.64   4.69   4.81   4.72   4.88   5.03
``ss_162v_85c_rclow``     0.57   3.07   3.14   2.97   2.85   3.05   3.24
``ss_162v_85c_rchigh``    0.57   4.75   4.82   4.85   4.73   4.93   5.11
``ff_162v_85c_rclow``     0.40   2.89   2.93   2.87   2.79   2.94   3.07
``ff_162v_85c_rchigh``    0.40   4.63   4.67   4.84   4.76   4.92   5.05
``ff_198v_85c_rchigh``    0.27   4.15   4.18   4.41   4.35   4.46   4.57
``ss_162v_m40c_rclow``    0.61   3.30   3.38   3.17   3.04   3.33   3.46
``ff_198v_m40c_rclow``    0.23   2.31   2.35   2.36   2.31   2.41   2.51
``ff_198v_m40c_rchigh``   0.23   3.75   3.79   3.99   3.94   4.05   4.14
========================  =====  =====  =====  =====  =====  =====  =====

Every lead and non-overlap is at least 2.31 ns (ff, 1.98 V, -40 C, res and cap
low) and at most 5.38 ns (ss_cold), inside the 2 to 6 ns of the plan. The
delays spread 2.2 times between those two corners. The RC alone spreads 1.7
times (res_high_po +/-14%, MIM +/-11%, and +0.05%/K of the resistor), and the
rest is the logic and the reading inverter, which is slow on a ramp at
ss_cold. The group C figure (first group device to change state after S1
closes) is 0.30 to 0.68 ns. The edges and the power-down current at the CI
corners, from the same run:

================================================  ======  =======  ======
Figure (schematic netlist, tools/phases.tcl)      tt      ss_cold  ff_hot
================================================  ======  =======  ======
Edge of p1e, fall, 10 to 90% (ns)                 0.11    0.12     0.10
Edge of p1e, rise (ns)                            0.28    0.45     0.25
Edge of dummy_gate, rise (ns)                     0.18    0.29     0.16
Edge of p1, fall (ns)                             0.11    0.15     0.10
Edge of p1_b, rise (ns)                           0.19    0.31     0.17
Edge of p2, rise (ns)                             0.21    0.33     0.19
Edge of p2_b, fall (ns)                           0.11    0.14     0.11
Edge of reset, fall (ns)                          0.10    0.13     0.09
Edge of sel_c, rise (ns)                          0.53    0.89     0.42
Power-down current, clk low (nA)                  0.41    0.21     2.49
Power-down current, clk high (nA)                 0.28    0.20     2.36
Worst switch gate off its rail, power-down (mV)   0.00    0.00     0.00
================================================  ======  =======  ======

Every edge stays far below the RC time of the switches it drives (S1 with about
1.45 pF on the summing node is near 2 ns), so the charge of each switch still
splits evenly and the dummy still cancels S1's share. The edges are fast enough
that the threshold moves a figure little: timed at vdd/2 with both gates
crossed, the earlier generator gave the same leads and non-overlaps to within
0.06 ns.

The longer lead delays the start of p2 at the slow corners. S_fo now closes
10.7 ns after the clk rise at ss_cold against 10.5 ns before, and 7.1 ns at tt
against 5.7 ns. Each run below is ``signoff sim signoff/nookgain.toml BENCH
--corner C -j 1`` on the schematic netlists with the core from its extraction,
before (fd22b45) and after (813c8bd) the change:

==============================================  =======  ======  ======
Figure                                          corner   before  after
==============================================  =======  ======  ======
settle_ns, settling at gain 4 (at most 160 ns)  tt       110.34  110.34
the same                                        ss_cold  153.33  153.33
samples at 2.5 MS/s, from the clk rise (ns)     tt       110.25  109.08
the same                                        ss_cold  146.12  142.22
gain error at gain 4 (%)                        tt       0.2738  0.2738
user CPU time of the gain bench (s)             tt       37.1    34.0
time points of the gain bench                   tt       5027    4968
==============================================  =======  ======  ======

settle_ns is the worst of the two steps in long p2 phases, timed from the
input step, and the two samples, timed from the clk rise. The steps set it at
both corners, so the phases do not move it, and the samples settled faster
after the change. The RC delays add no simulation time; the gain bench ran
slightly faster. The CPU times come from /usr/bin/time around signoff, with
other runs on the machine.

Comparison with the earlier netlist
-----------------------------------

The logic is now kit cells, so the whole cell cannot match the transistor-level
netlist it replaces. A comparison script (tools/compare_sc.tcl, which revision 119a350
removed because group D and the RC delays have no counterpart in the old
netlist) took the schematic of the
revision before cells/pga_sc.tcl was removed from git (or a revision you name),
netlists both schematics for LVS, drops every standard-Vt transistor
(nfet_01v8, pfet_01v8) from the old netlist and every sky130_fd_sc_hd cell from
the new one, and runs ``netgen -batch lvs`` with the kit's sky130A_setup.tcl on
what is left. The old netlist lost 148 logic transistors and the new one 58 kit
cells. Netgen printed the following for the top cell.

======================================  ==========  ==========
Device                                  old         new
======================================  ==========  ==========
sky130_fd_pr__cap_mim_m3_1 (merged)     10 -> 8     10 -> 8
sky130_fd_pr__nfet_03v3_nvt             21          21
sky130_fd_pr__pfet_01v8_lvt             17          17
Devices                                 46          46
Nets                                    31          31
======================================  ==========  ==========

It reported "Netlists match with 14 symmetries" and "Final result: Circuits
match uniquely", so the switches and capacitors are the same devices with the
same sizes on the same nets, the gate nets included. The two parallel units of
group C merge on each side.

Amplifier benches
-----------------

Each bench ran with ``signoff sim signoff/nookgain.toml BENCH --corner C -j 1``
(the trim bench with ``--samples 0``), once on revision 1a0f2eb and once with
the drawn schematic, the core from its extraction in both.

==============================================  ==========  =========  =========
Figure                                          corner      before     after
==============================================  ==========  =========  =========
worst gain error at gains 1, 2, 4 (%)           tt          0.2793     0.2793
the same at 1.62 V (%)                          tt          0.3865     0.3866
output common mode off vcm (mV)                 tt          6.666      6.666
Vds - Vdsat, least (mV)                         tt          93.79      93.79
the same at 1.62 V (mV)                         tt          85.24      85.24
error of a sample with g changed in p2 (%)      tt          0.0108     0.0108
settling at gain 4 (ns)                         tt          110.34     110.34
settling at gain 4 (ns)                         ss_cold     153.33     153.33
wake-up (us)                                    tt          0.593      0.593
power-down current (uA)                         ff_hot      0.3889     0.3926
trimmed offset, nominal sample (mV)             tt          0.569      0.569
untrimmed offset, nominal sample (mV)           tt          0.569      0.569
trim reach beyond the untrimmed offset (mV)     tt          12.20      12.20
gain error toward the swing ends (%)            tt          0.278      0.278
==============================================  ==========  =========  =========

The after column is the drawn schematic with the first phase generator, whose
delays were chains of five and ten clkdlybuf4s50_1 (see the design failures
below). Every locked limit held. The power-down current rose by 3.7 nA, which
is the kit cells' extra leakage. The loaded single cells that replaced the
chains left the settling at 110.34 ns (tt) and 153.33 ns (ss_cold) and the gain
error at gain 4 at 0.2738% (tt), and the CI run recorded in the README gives
every other figure.

The planted fault decode_before_retime now feeds the inv_1 that makes g1_q_b
from the input g1 in place of the register output g1_q, so a gain change
during p2 switches group C at once. On the drawn schematic at tt its row
(error of a sample with g changed in p2) gave 49.96%, against the 1% limit,
before gain 8 was added and again after it (49.96%, signoff sim pga at tt on
a copy of b74f0d3 with the patch applied).

Gain 8
------

At gain 8 the input capacitance is 8 Cu, so the feedback factor falls from
Cu/(5 Cu + Cp) to Cu/(9 Cu + Cp), about 0.10. The loop is 1.7 times slower
and 1/(A beta) 1.7 times larger than at gains 1, 2 and 4. Group D's input
switches are those of the other groups, and with 4 Cu behind them their time
constant is 1.7 ns at ss_cold.

S_D carries group D's charge to the summing node. Its on-resistance times
group D's 1 pF must stay under 1 ns at ss_cold, and while it is open its
junction and overlap load the summing node at gains 1, 2 and 4. The table
gives the on-resistance with the gate at vdd and both terminals at 0.8 V (1 mV
across the device), and the capacitance of the open device at 0.8 V from an AC
run at tt. Both come from small ngspice decks on the kit's combined models,
outside the project.

=========================  ========  ========  ========  ==============  ========
S_D (L = 0.5 um)           ss_cold   tt        ff_hot    ss, 85 C,       open, tt
                                                         1.62 V
=========================  ========  ========  ========  ==============  ========
W = 10 um, two fingers     197 Ohm   220 Ohm   235 Ohm   332 Ohm         4.26 fF
W = 4 um, two fingers      518 Ohm   571 Ohm   604 Ohm   877 Ohm         1.73 fF
=========================  ========  ========  ========  ==============  ========

S_D is 4 um wide, which gives 0.52 ns with 1 pF at ss_cold and 0.88 ns at the
slowest crossing for the native device (ss, 85 C, 1.62 V). The drain, which
has one diffusion of the two fingers, is on the summing node. S_D and S_Dv
switch on the decode of the register, while S1 holds the summing node on vcm,
so neither puts charge into a sample. Group D's plates sit on vcm on both
sides at gains 1, 2 and 4.

The figures come from ``signoff sim signoff/nookgain.toml BENCH --corner C -j
1`` on a2f99cd, the settling on b74f0d3 (schematic netlists, core from its
extraction). The ff, 1.62 V column is the ``at = {vdd = 1.62}`` point of
ff_hot. The pga bench reads gain 8 at the ADC's sampling edge, where the track
signal of the bench's ADC starts to fall, 1 ns before clk falls. Its linearity
is the largest distance of five levels (0, +-1/2 and +-1 of full scale) from
their least-squares line, in % of the 1 V range.

===================================================  =======  =======  =======  ========  ===========
Figure                                               tt       ss_cold  ff_hot   ff,       limit
                                                                                1.62 V
===================================================  =======  =======  =======  ========  ===========
gain error at gain 8 (%)                             0.532    0.997    0.504    1.204     1
linearity at gain 8 (% of 1 V)                       0.0083   0.056    0.0075   0.076     0.1
worst sample at a gain change, 4 to 8, 8 to 4,       0.105    0.543    0.057    0.526     1
4 to 1 (%)
settling at gain 8 from the clock edge (ns)          190.7    251.8    146.8              200, stretch
noise at gain 8, estimate (uVrms)                    95.8     84.6     108.2              150, stretch
first sample after wake, g changed in power-down     0.0018   0.011    0.0021             1
(%)
===================================================  =======  =======  =======  ========  ===========

At ss_cold the gain error at gain 8 is 0.997%, of which about 0.52% is 1/(A
beta) (the gain-4 figure there, 0.306%, times 1.7) and the rest is linear
settling not yet complete at the sampling edge. The settling row at gain 8
(full settling to 0.1%) is missed there, at 251.8 ns against 200 ns, as the
plan expected. At ff, 1.62 V and 85 C the gain error was 1.204%, almost all
1/(A beta): 0.739% at gain 4 times the noise gain of gain 8 over that of gain
4. The PMOS cascodes of the core were then widened so that they keep their
gain at the top of the swing (pga_core notes), and the same run on fafade6
gave 0.895% there, 0.919% at ss_cold and 0.504% at tt. The linearity holds at
every corner, read at the same edge. The README gives the figures of the
last CI run.

The gain-change figure compares the sample in whose p2 g changes, and the
next one, with a line through the samples of the same gain away from any
change. Its worst case at ss_cold and at ff, 1.62 V is the sample at +1/2
full scale in which g changes from 8 to 4, 1.3 mV off the line. At ss_cold
that is the part of the step not yet settled, which depends on the charge the
ADC brings back from the sample before (-1/4 full scale here, other levels for
the reference samples). At ff, 1.62 V, where settling is over, it is the
curvature of the transfer where A0 is lowest, because the reference line comes
from samples at zero and below; the samples at gain 4 and gain 1 after a
change lie 0.2% off their lines there for the same reason.

The noise at gain 8 is an estimate from .noise of the p2 network at gain 8
plus kT/C of the summing node on 9 Cu and 0.2 pF, referred to the input
through the measured signal gain (7.96). Its kT/C part is 63 to 78 uV and its
OTA part 57 to 75 uV, so it is well below the plan's 140 uV.

Gains 1, 2 and 4 with group D
-----------------------------

At gains 1, 2 and 4 group D adds S_D's open junction and overlap, 1.7 fF, to
each summing node, and the summing node's 1.45 pF grows by 0.12%. The gain
error, which is 1/(A beta), and the settling grow by about as much. The
figures below come from the same command on fd22b45 (before) and a2f99cd
(after).

==============================================  ==========  ========  ========
Figure                                          corner      before    after
==============================================  ==========  ========  ========
worst gain error at gains 1, 2, 4 (%)           tt          0.27929   0.27956
the same at 1.62 V (%)                          tt          0.38657   0.38695
the same (%)                                    ff_hot      0.30580   0.30632
the same at 1.62 V (%)                          ff_hot      0.73781   0.73874
output common mode off vcm (mV)                 tt          6.666     6.666
Vds - Vdsat, least (mV)                         tt          93.79     93.79
settling at gain 4 (ns)                         tt          110.34    110.45
settling at gain 4 (ns)                         ss_cold     153.33    153.46
noise at gain 4, estimate (uVrms)               tt          168.18    168.49
noise at gain 4, estimate (uVrms)               ss_cold     146.85    148.74
noise at gain 4, estimate (uVrms)               ff_hot      189.77    192.03
wake-up (us)                                    tt          0.593     0.593
wake-up (us)                                    ss_cold     0.793     0.643
==============================================  ==========  ========  ========

Every locked limit still holds. The README's digits move in the last place
for the gain error at tt (0.279 to 0.280) and at ff, 1.62 V (0.738 to 0.739),
and for the settling (110.3 to 110.5 at tt, 153.3 to 153.5 at ss_cold). A
series switch that meets the on-resistance adds at least about 1.3 fF (W = 3
um in two fingers), and 1.1 fF would already move the tt gain error to 0.280.
The noise bench now holds the gain register open, so it measures at the gain
it names. Before, the operating point chose the group selection, which was
gain 1 at ss_cold and ff_hot, and that gave 1.2 to 1.3% less noise there.

Gain register
-------------

``tclsh tools/phases.tcl`` on b74f0d3 gives the group C move after S1 closes
as 0.64 ns at tt, 1.14 ns at ss_cold and 0.47 ns at ff_hot (0.55, 1.00 and
0.41 ns with the flip-flops), and every other phase figure within 0.015 ns of
the table above, except two. The rise of p1e, which the latches' gates load
more than the flip-flops' clocks did, takes 0.31, 0.48 and 0.27 ns against
0.28, 0.45 and 0.25 ns, and the power-down current of pga_sc alone is 0.50,
0.29 and 3.14 nA with clk low against 0.40, 0.21 and 2.49 nA. A copy of its
deck with g0 switched together with g1 at 700 ns, and both returned to 0 at
1300 ns while pd is high, gave these figures:

=================================================  ======  =======  ======
Figure (copy of tools/phases.sp)                   tt      ss_cold  ff_hot
=================================================  ======  =======  ======
group D and S_D move after S1 closes (ns)          0.84    1.48     0.64
the groups follow g in power-down after (ns)       0.65    1.11     0.49
sel_c and sel_d, highest in the p2 of the change   0.27    0.10     0.39
(mV)
=================================================  ======  =======  ======

The wake bench
changes g from gain 2 to gain 4 at 300 ns, while pd is high, and reads the
first sample after the release of pd 5 ns into p1 (805 ns), which leaves the
bias the rest of the p1. On a copy of fd22b45 with that bench, the first
sample came out at gain 2 (50.3% off) and the wake-up at tt grew from 0.593 to
0.793 us. With the latches it is 0.0018% off at tt.

The wake-up at ss_cold falls from 0.793 to 0.643 us (the before column is the
unchanged wake bench on fd22b45, g held at gain 4 throughout). With the
flip-flops, the releases of pd in p1 (805 to 955 ns) gave a first p2 that was
not held, because the flip-flops kept whatever state the operating point had
given them until the first rise of p1e, and at ss_cold that state was not
gain 4. The 0.79 us of the README's CI run at ss_cold is that fault. With the
latches the worst release at ss_cold is the one at 955 ns, whose first p2
begins before the bias is ready. At ff_hot the wake-up is 0.593 us.

Earlier figures of the switches
-------------------------------

The figures below come from the schematic netlist of revision 1a0f2eb, with the
transistor-level logic, in scratch decks outside the project. They depend only
on the switches and capacitors, which the comparison above shows unchanged, and
they have not been rerun on the drawn schematic. The decks place the cell around
a stand-in amplifier of controlled sources (gain 1e4, 10 MOhm per output to
0.8 V, 150 fF per input, 75 uA slew limit), with the benches' ADC front end on
each output. The gain run steps the input 20 ns into p2 and reads
v(outp) - v(outn) 2 ns before clk falls. The ron run closes each switch type
with static inputs and forces 1 uA through it.

=================================================  =======  =======  =======  ========
Figure                                             tt       ss_cold  ff_hot   Run
=================================================  =======  =======  =======  ========
Gain, g = 00                                       0.99944  0.99944  0.99934  gain
Gain, g = 01                                       1.99887  1.99889  1.99867  gain
Gain, g = 10                                       3.99775  3.99778  3.99737  gain
Gain, g = 00, reset level 0.55 V and 1.05 V        0.99944  0.99944  0.99943  gain
Ron, worst of S_fr, S_fo, S_or, groups (kOhm)      1.58     1.68     1.53     ron
Ron of S1 at 0.8 V (kOhm)                          1.54     1.42     1.61     ron
Ron of S1, worst of 0.55 to 1.05 V (kOhm)          1.84     1.91     1.82     ron
=================================================  =======  =======  =======  ========

The gain error of -0.056% is the stand-in's 1/(A beta). It is the same at
every gain, which gives beta = 0.178 with the stand-in's 150 fF, so the cell
adds about 8 fF to each summing node. For ss at 85 C and 1.62 V the switches
reach 2.43 kOhm at 1.05 V and S1 2.34 kOhm at 0.8 V, which is above the 2 kOhm
that the sizing holds at ss_cold. The extra 0.2 ns of RC is negligible against
the settling time. The phase check of the section above covers the
crossings.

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

The first delay chains of the kit-cell phase generator had eight
clkdlybuf4s50_1 each. Their non-overlap was 1.90 ns at ff_hot, below the 2 ns
minimum. Each cell adds about 0.31 ns at tt, 0.51 ns at ss_cold and 0.24 ns at
ff_hot, so ten cells give 2.40 ns at ff_hot and 5.25 ns at ss_cold.

The delay cells were first to be dlygate4sd3_1. At ss_cold one measured
0.38 ns against 0.41 ns at tt. Its W 0.42 um L 0.5 um hvt PMOS falls in a model
bin whose ss parameters fail ngspice's check (Pclm and Dsub negative), which
only set ng_nomodcheck lets through, and dlygate4sd2_1 has the same device.
clkdlybuf4s50_1 has no such device and slows down at ss_cold as it should.

The kit cells were first included by spice/pga.spice. Signoff folds that file
into each deck and supplies only the kit cells that a deck names itself, so
pga_sc's cells were missing ("unknown subckt ... sky130_fd_sc_hd__inv_1"). The
library is now listed once under [spice] include in the configuration.

The chains of 25 clkdlybuf4s50_1 made every transient of the amplifier about
3.4 times slower in ngspice. The gain bench at tt took 97 s against 28 s with
the earlier transistor chains, with twice the time points and iterations, and
a trim sample of the CI run took 611 to 684 s against 159 to 178 s before,
which would have put CI near an hour. With one cell in each chain the same
deck took 25 s, so the cells themselves, each switching slow internal nodes
for some 0.4 ns after every edge, cost the time. Each chain then became one
clkdlybuf4s50_1 loaded by a MIM capacitor (10 x 10 um for the p1e lead, 15 x
15 um for each non-overlap), and the gain bench took 28 s again.

The loaded delay cells were never run at the crossings, and the phase check
timed each gate at vdd/2. Run at every crossing and timed at the switches' own
thresholds, they gave a p1e lead of 1.22 ns and a non-overlap of 1.97 ns (S_or
open to S_fo closed) at ff, 1.98 V, -40 C with res and cap low, and the lead
was under 2 ns at five more corners (1.96 ns at tt, 1.35 ns at ff_hot). At
ss_cold the non-overlap was 6.2 to 6.7 ns. The cause is that a kit cell loaded
by a MIM capacitor follows the transistors' drive and the capacitor corner
together, 3.1 times from the fast cold corner to ss_cold, so no load gives 2 ns
at one end without more than 6 ns at the other. Each delay became
an inv_1 driving a poly resistor into a MIM capacitor, read by an inv_1, which
spreads 2.2 times. The first try took the resistor straight from the NOR and
inverter outputs that feed the switch drivers and let the NOR gates read the
ramps. The NOR's weak pull-up, loaded by the resistor, made the non-overlap 13
ns at ss_cold. A separate
inv_1 now drives each resistor. With the resistor doubled and the capacitor
halved the spread stayed at 2.2 times, so the driver does not set it. The
sizes give 2.31 ns at the fast cold corner and at most 5.38 ns at ss_cold
(see Phase timing).

S_D was first 10 um wide, as the plan suggested. Open, it added 4.3 fF to each
summing node, and the worst gain error at gains 1, 2 and 4 rose from 0.27929%
to 0.27999% at tt. At 4 um it adds 1.7 fF and still gives 0.52 ns with 1 pF
at ss_cold.

Gain 8 was first read at the falling edge of clk. The bench's ADC opens its
switch from 1 ns before that edge, and its charge moved the output by 8.4 mV
at tt, so the gain error read +1.16% in place of about -0.53%. The pga bench
now reads gain 8 where the ADC's track signal starts to fall.

The noise bench first set the gain register's slave latches with .nodeset.
The operating point needed gmin stepping, and two runs of the same deck ended
on different group selections. A 0 V source on the register's retime net then
opened both latches, but at ff_hot the operating point of the gain-8 .noise
failed with a singular matrix at the latches. A 1 kOhm resistor from that net
to ground, kept out of the noise, opens them and converges at every corner.
