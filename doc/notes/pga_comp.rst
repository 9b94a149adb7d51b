pga_comp
========

Design
------

pga_comp is a StrongARM latch followed by an SR latch of NAND gates. The strobe
is en AND NOT clk, made by an inverter on clk, a NAND with en and an inverter
that drives the tail switch and the four reset PMOS. While the strobe is low
(clk high, or en low) the tail switch is off and every internal node of the
StrongARM sits at vdd, so the cell draws only leakage. At the falling edge of clk
the tail closes, the LVT input pair (W = 6 um, L = 0.75 um in three fingers)
discharges its drains, and the cross-coupled pair regenerates, pulling sense_p
low when v(inp) > v(inn). Each sense node drives one inverter, so that it sees
the same load in either state of the latch, and a second inverter gives the
active-low set and reset of the NAND latch. An inverter on qb drives out, which
is 1 when inp was above inn at the last decision and holds through the reset and
through power-down. The pair is LVT so that it still conducts at 0.6 V common
mode at ss_cold, and its gate area sets the offset, because only 0.12 of the
NMOS latch offset and 0.01 of the PMOS latch offset reach the input. A larger
pair lowers the offset and raises the kickback in proportion to its area. Every
logic PMOS has L = 0.25 um to keep the power-down leakage low.

Figures
-------

All figures come from the schematic netlist (build/sim/pga_comp.spice) in
scratch decks outside the project. Each deck drives inp and inn through
100 kOhm with 0.3 pF to vss on each pin, drives clk and en through 1 kOhm with
1 ns edges, loads out with 5 fF and runs at 2.5 MHz. The decisions deck runs
23 required decisions (2 mV at 0.6, 0.8 and 1.0 V common mode, some after a
large input, and 0.2 V against 1.4 V both ways), each with the opposite sign to
the one before, then 0.2 mV cases and 2 mV cases at 1.2 and 1.4 V common mode.
The low common-mode deck changes the inputs just after each rising edge of clk,
so that a slow decision sees no change of input before it is read, and steps
the common mode down from 0.55 to 0.3 V. The offset deck steps the differential
input by 2 mV and then by 0.1 mV up and down around the trip point, one decision per step, with `.param MC_MM_SWITCH=1`
and `.option seed=N` for N = 1 to 10. The gate-shift deck puts 20 mV in series
with one gate and reads the move of the trip point. The power-down deck holds en
low with clk high and then low, with the inputs at 0.8/0.8, 0.2/1.4 and
1.4/0.2 V, and averages the supply current over 1 us of each. The hold deck
drops en for 2 us after a decision and changes the input meanwhile. Delay is
taken from clk crossing vdd/2 to out crossing vdd/2. Kickback is the largest
step of a pin from its value just before the edge. A positive differential kick
pushes the inputs further in the direction that was decided.

============================================  ==============  ==============  ==============  ===============
Figure                                        tt              ss_cold         ff_hot          Run
============================================  ==============  ==============  ==============  ===============
Wrong decisions, of 23 required               0               0               0               decisions
Delay, 2 mV at 0.6 V common mode (ns)         3.04            7.37            1.93            decisions
Delay, 2 mV at 0.8 V (ns)                     1.49            2.24            1.11            decisions
Delay, 0.2 mV at 0.6 V (ns)                   3.31            9.41            2.13            decisions
Delay, 0.2 V against 1.4 V (ns)               1.00            1.49            0.75            decisions
Wrong decisions at 0.2 mV, of 12              0               0               0               decisions
Lowest common mode within 20 ns, 2 mV (V)     0.5 (10 ns)     0.55 (17 ns)    0.4 (20 ns)     low common mode
Lowest common mode decided at all, 2 mV (V)   0.4 (69 ns)     0.45 (182 ns)   0.3 (126 ns)    low common mode
Delay, 2 mV at 1.4 V common mode (ns)         1.28            2.10            0.93            decisions
Common-mode kick at the strobe (mV)           57.1            50.3            63.9            decisions
Common-mode kick at reset (mV)                92.0            84.8            98.3            decisions
Kick charge at reset, 0.3 pF times kick (fC)  27.6            25.5            29.5            decisions
Differential kick after a decision (mV)       +4.6 to +6.6    +2.1 to +4.7    +7.5 to +9.2    decisions
Average supply current, deciding (uA)         0.39            0.32            0.57            decisions
Offset sigma, 0.8 V common mode (mV)          6.15            6.18            6.11            offset
Offset sigma, 0.6 V and 1.0 V (mV)            6.10, 6.44                                      offset
Largest offset of ten, 0.8 V (mV)             10.9            11.4            10.8            offset
Hysteresis, staircase up and down (mV)        under 0.1       under 0.1       under 0.1       offset
Trip move per gate shift: Minp, Mlatnp        1.01, 0.12                                      gate shift
Trip move per gate shift: Mlatpp, Mrstsp      0.01, 0.01                                      gate shift
Power-down current, worst case (nA)           0.04            0.04            0.25            power-down
Decision held through 2 us of en low          yes             yes             yes             hold
============================================  ==============  ==============  ==============  ===============

The offset limit is 10 mV sigma, and the ten fixed seeds give 6.1 to 6.4 mV at
every corner and common mode. The input pair's threshold mismatch accounts for
nearly all of it. Seeds 1 and 6 alone give about 11 mV each, so the ten-sample
figure lies above the 3.8 mV that the kit's mismatch coefficients predict for
the pair and the NMOS latch together. One sample (seed 3 at 1.0 V) trips
0.1 mV apart going up and going down, which is one step of the staircase.

The 20 ns decision limit holds with a wide margin from 0.6 to 1.4 V common mode.
Below that the LVT pair conducts less and less. At ss_cold a 2 mV decision
takes 17 ns at 0.55 V and 182 ns at 0.45 V, and at 0.4 V none is made before the
next rising edge, so the latch keeps the previous decision. This is not a case
of the trim search, in which the OTA's common-mode loop holds its outputs near
0.8 V while their difference grows.

The kickback is mostly the inversion charge of the input pair. The channel
forms when the strobe rises and pulls both gates down, and it vanishes at reset
and lifts them, so the kick is common mode and grows with the input common
mode. The differential part appears only after the latch has decided and always
pushes the inputs further the same way, so it cannot reverse a decision. Through
100 kOhm it decays with a 30 ns time constant, well before the next edge.

Layout
------

The cell is drawn by ``layout/pga_comp.tcl`` and simulated from its
extraction in every bench. The Layout notes, section pga_comp, give its
floorplan, the common-centroid pairs and the mirrored routing, its checks
and its extracted figures. The input pair is drawn as four fingers of W =
1.5 um a side in place of the schematic's three of 2 um, so that each side
splits evenly over two rows of a common-centroid array. The gate area is
the same. Its own row, comp_offset_sigma in signoff/pga_comp.toml, is the
offset sigma of the extracted cell alone over 30 fixed-seed samples at tt
(``benches/comp_offset.sp``, a binary search of ten single decisions to
0.125 mV). On 239b3d3 it reads 4.85 mV against a limit of 10 mV, and 4.54
mV on the schematic. The nominal sample's offset is +0.19 mV extracted and
-0.06 mV on the schematic. The estimated wire loads are gone from the
schematic. The extraction puts 35.5 fF on each sense node and 28.8 fF on
each drain node, where the schematic estimated 1 fF and 0.5 fF, so decisions
are slower than in the Figures above, which no bench has measured again.

Design failures
---------------

With the NAND latch connected directly to sense_p and sense_n, the staircase at
tt and 0.8 V common mode tripped between +4 and +5 mV going up and between -4
and -5 mV going down, and every 2 mV decision repeated the previous one. A NAND
input loads its node more when its series stack conducts, which depends on the
held state, and the more heavily loaded sense node falls later and loses. One
inverter on each sense node, followed by a second inverter for the active-low
latch inputs, gives both nodes the same load, and the hysteresis is now under
one 0.1 mV step.

The first cut drew 250 nA in power-down at ff_hot, against a limit of 50 nA.
An off pfet_01v8 with L = 0.15 um leaks about 44 nA per um of width at ff_hot
(37 nA at W = 0.84 um, 0.01 nA at L = 0.25 um), and the clock inverter, the
strobe driver, the NAND latch and the output inverter each had one off. Every
logic PMOS now has L = 0.25 um, and the worst power-down current is 0.25 nA. The
reset PMOS keep L = 0.15 um, because they are on in power-down.

The first decision runs, with ngspice's default tolerances and a 1 ns maximum
step, reversed decisions of 2 mV and less at random, and seemed to show a dead
band around zero. This was a numerical error of the simulator, not the circuit.
A run with a 20 ps maximum step decided every case correctly. Every deck of this
cell now sets `.option trtol=1 reltol=1e-4`, which at tt gives the same
decisions and delays (within 0.01 ns) as the 20 ps run in a thirtieth of its
time. On an earlier sizing, trtol=1 alone and the 20 ps step also gave the same
trip point for seed 1. Any bench that simulates pga_comp must tighten its
tolerances in the same way, or its decisions cannot be trusted.

The first layout had a systematic offset of 7.56 mV at tt (nominal sample,
extracted), against -0.06 mV on the schematic. Its rows ordered their tracks
by the first device that used them, so the two sides met different
neighbours. sense_p carried 44.5 fF and sense_n 40.1 fF, and strobeb coupled
3.28 fF into sense_p but 0.16 fF into sense_n. The latch pairs now stand in
two rows each, the second of which swaps every track of the first with its
partner, and the reset switches and sense buffers in rows drawn as their
own mirror images with each side's tracks over its own half. The offset
fell to 0.69 mV. The trunk of a side net then still ended at its own
lowest track, so that sense_p's trunk was 0.9 um longer than sense_n's and
drain_p's 0.5 um longer than drain_n's. Each trunk of a pair now spans both
partners' tracks, and the offset is 0.19 mV, with 35.51 and 35.38 fF on the
sense nodes and 28.78 and 28.81 fF on the drain nodes.

Merged fingers that shared their diffusion gave the two drains unequal
junctions in the extraction. In a two-finger segment the middle strip is
shared, and Magic counted its area a second time for the devices of that
side (drain_n 2.32 um2 of LVT junction against 1.89 um2 on drain_p), although
the layout is symmetric. Every finger of a matched pair is now a device of
its own, and the two sides extract equal junctions.
