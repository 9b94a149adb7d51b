pga_bias
========

Design
------

pga_bias is a beta multiplier whose two diodes are the bias lines themselves.
M5 is 12 of the core's NMOS units (W = 4 um, L = 2 um) and sets vbn, and M4 is
12 of its PMOS units (W = 1 um, L = 1 um) and sets vbp, each at the unit current
Iu. M6 is 48 of the same NMOS units (K = 4) over 2.63 kOhm of res_high_po, so the
gm of a unit follows 1/R over the corners and the reference takes about 45 uA at
tt. The cascode lines follow the wide-swing scheme of Analog Circuits and Systems
through SPICE Simulation, Lecture 56: Folded Cascode Biasing (Contd.), slide
01:32, with an explicit margin in place of the weak W/L/4 device. Each line is
the diode of three core cascode units at Iu, standing on a res_high_po of the
same poly as the reference resistor. The replica sees the source voltage and body
bias of the core's cascode, so body effect cancels, and the resistor drop scales
with the reference, so the sink below a cascode sits a fixed step above its Vdsat
at every corner. A weak PMOS chain (four W = 0.42 um, L = 20 um devices) holds
the start node high while the reference carries no current. M17 then lifts vbn,
M18 to M20 move vbp, vbnc and vbpc toward their running values, and one NMOS unit
on vbn pulls the start node low once the reference runs. When pd is high, vbn and
vbnc are clamped to vss and vbp and vbpc to vdd, which cuts every branch, and M15
opens the chain. The chain stays on behind M15, so its stored charge lifts the
start node as soon as pd falls. The cell contains no LVT device.

M10, the vbpc diode, is three of the core's PMOS cascode units, which are
W = 8 um, L = 1 um since they were widened for gain at the top of the swing
at 1.62 V (see the pga_core notes, Open-loop gain). M9 and R10 to R12 did not
change. The vbpc line now carries about twice the gate capacitance, and after
pd falls at ss_cold it settles to within 1% in 0.67 us instead of 0.37 us
(scratch transient of core and bias from their schematics, on ccafb21 and
05d26c4). The wake bench gives the same figure as before (0.843 us at
ss_cold), because its worst release needs an extra clock period either way.

Figures
-------

The runs are the startup bench (benches/startup.sp) and three scratch decks
outside the project, made with R10 to R12 at 61 kOhm, before the change
described under Design failures. The scratch decks carry the same loads as the bench: an
operating point of the cell (op), a transient with pd pulsed (wake), and a
transient with pd held high (pd current). Unit currents are those of one NMOS unit with
its drain at 0.3 V and one PMOS unit with its drain at vdd - 0.35 V. Margins are
Vds - Vdsat from the model's vdsat, in a stack of one unit and one cascode unit
with the cascode drain at 0.55 V (NMOS) or 1.05 V (PMOS), bodies on the rails.
Wake is the time from pd falling until the last line stays within 1% of its
final voltage.

=======================================  ======  =======  ======  =============
Figure                                   tt      ss_cold  ff_hot  Run
=======================================  ======  =======  ======  =============
Supply current, pd low (uA)              56.1    41.6     73.7    startup, op
NMOS unit current (uA)                   1.773   1.306    2.338   op
PMOS unit current (uA)                   1.815   1.367    2.353   op
gm of NMOS unit times R1 to R7           0.078   0.076    0.080   op
vbn (V)                                  0.654   0.699    0.624   op
vbnc (V)                                 0.892   0.896    0.899   op
vbp (V)                                  0.633   0.376    0.873   op
vbpc (V)                                 0.339   0.164    0.506   op
NMOS sink margin (mV)                    102     89       114     op
NMOS cascode margin, drain 0.55 V (mV)   281     339      223     op
PMOS source margin (mV)                  95      62       126     op
PMOS cascode margin, drain 1.05 V (mV)   258     198      326     op
Start-up chain current, running (uA)     0.13    0.08     0.21    op
ibias_run_ua                             1.877   1.401    2.461   startup
inside_band_from_us                      19.23   19.43    19.11   startup
start_us                                 0       0        0       startup
Wake, last line vbpc (us)                0.156   0.178    0.136   wake
Power-down current (nA)                  0.14    0.12     0.45    pd current
=======================================  ======  =======  ======  =============

The crossings were run once with the same decks. Slow transistors go with res and
cap high, and fast transistors with res and cap low.

=======================================  ==========  ==========  ===========  ==========
Figure                                   ss 1.62 V   ff 1.62 V   ff 1.98 V    tt 1.62 V
                                         85 C        85 C        -40 C        27 C
=======================================  ==========  ==========  ===========  ==========
NMOS sink margin (mV)                    104         104         99           97
PMOS source margin (mV)                  81          76          100          71
PMOS cascode margin, drain 1.05 V (mV)   43          22          492          107
start_us                                 0           0           0            0
Wake, last line vbpc (us)                0.174       0.140       0.128        0.160
Power-down current (nA)                  0.27        0.40        0.15         0.12
Supply current, pd low (uA)              53.9        69.7        57.9         54.2
=======================================  ==========  ==========  ===========  ==========

The reference starts during the ramp, reaching half its current at vdd = 1.29 V
(tt), 1.34 V (ss_cold) and 1.23 V (ff_hot). Its current follows vdd, so it
enters the 1% band 0.6 to 0.9 us before the ramp ends and start_us is clamped
at zero. Without M17 to M20 the bench prints
start_us = 1000 at all three corners.

Note that the diodes carry 1.87 uA per unit at tt, 6% more than a unit at 0.3 V,
because their drains sit at Vgs (channel-length modulation at L = 1 um). The
PMOS source margin is the least even figure, 62 mV at ss_cold and 126 mV at
ff_hot, because the resistor drop tracks the NMOS reference while the PMOS Vdsat
moves differently across the process corners. At ff with 1.62 V and 85 C the
PMOS cascode keeps 22 mV of saturation with its drain at 1.05 V. If you change
R10 to R12, check both of these first, because a longer resistor helps the one
and hurts the other. No mismatch run was made.

Layout
------

The cell is drawn by ``layout/pga_bias.tcl`` and simulated from its
extraction in every bench. The Layout notes, section pga_bias, give its
floorplan, the interdigitation of the reference and mirror units, the
resistor array, its checks and its extracted figures. Its own row,
bias_startup_alone in signoff/pga_bias.toml, runs the start-up bench on the
extracted cell alone, and on 239b3d3 it reads 0 us at all three corners
(at most 1.5 us). With the loads of the drawn core on its lines, the
running current of a PMOS unit is 1.7468 uA at tt, 1.2489 uA at ss_cold and
2.3596 uA at ff_hot, and the cell draws 52.5, 37.3 and 71.0 uA, on the
extraction and on the schematic alike. The estimated wire loads are gone
from the schematic.

Design failures
---------------

With the lecture's weak diodes for the cascode lines (NMOS W = 2 um, L = 7 um
and PMOS W = 1 um, L = 2 um, each at 2 Iu), the PMOS source margin fell to 38 mV
at ss_cold, against 93 mV at ff_hot, and the NMOS sink margin spread from 57 to
129 mV. The weak diode has no body effect and runs deeper in inversion than the
cascode it stands for. The cascode replica on a res_high_po replaced it.

The first reference came out at a ninth of its intended current, because ngspice
ignores m on the kit's res_high_po subcircuit (mult feeds only the mismatch
model). R1 to R7 are therefore separate instances in parallel.

With the pull-up chain gated by pd, wake took 0.87 us at tt and 1.47 us at
ss_cold. The falling pd coupled through the chain's 34 um2 of gate and drove the
start node 0.3 V below vss, and the chain needed 0.4 to 0.6 us to recharge it
before the cascode lines began to slew at 3 Iu. The chain is now gated by vss
and opened by M15, and M18 to M20 move the other lines during the kick, which
brings wake to 0.14 to 0.18 us.

When the CMFB's LVT folding sources went to L = 1 um (see the pga_core
notes), their Vdsat rose above that of the fixed PMOS units, and the pga
bench's saturation row fell to 46.3 mV at ss_cold, under its 50 mV limit.
R10 to R12 went from 61 to 66 kOhm, which lowers vbpc and gives the folding
sources 13 mV more. In scratch runs of the pga bench with the longer resistors
the LVT sources keep 59.7 mV at ss_cold, and M9 stays saturated by 38 mV with
vbpc at 0.107 V (operating point of the cell, schematic). At the crossing of
ff, 1.62 V and 85 C the same scratch pga bench gives a worst gain error of
1.10% (1.07% with 61 kOhm), with the LVT sources 12 mV above Vdsat (-4 mV
before) and the PMOS cascode 26 mV (41 mV before) at the upper swing end.
That crossing misses the gain row either way and is listed with the other
crossings in signoff/pending.

The crossings of 1.62 V, 85 C and res low then left the LVT folding sources
6.3 to 17.2 mV above Vdsat in the pga bench, and ss, 1.62 V, -40 C with res
low left them 26.4 mV (see the pga_core notes). The reference runs 2.2 to
2.5 uA per unit at the hot corners with res low, because a constant-gm
reference raises Vov where R is low and mobility is low. M10 now copies the
core's wider cascode unit (W=4 L=1), and R10 to R12 went from 66 to 75 kOhm
(L=24 each). The folding sources now keep 55.1 mV or more above Vdsat at
every crossing (``make crossings``, schematic, see the verification notes),
and the PMOS cascode at the top of the swing keeps 30 mV or more (scratch
runs of a shortened pga bench, schematic). The reference itself is unchanged, because a
lower current lost the settling margin at ss_cold.

The first layout slowed the wake-up. With the extracted cell in the wake
bench at tt, the release of pd 45 ns before a p2 needed 0.643 us instead of
0.243 us, and the row's worst case rose from 0.593 to 0.643 us (still under
its 1.5 us limit). The trunk of pd ran beside that of the start node, and
the gate tracks of pd and start lay side by side in the NMOS switch row,
which coupled 7.7 fF from pd into the start node, 2.5 fF into vbnc and 3.4
fF into vbnc_foot. pd_b coupled 3.0 fF into vbp and 2.8 fF into vbpc. The
falling pd thus pulled the start node down as the start-up began, which is
the failure of the gated pull-up chain again (see above). Scratch runs of
the wake bench at that release alone, with the extraction cut down, showed
the cause: the cell without its capacitors,
or with only those that touch no start-up or pd net, woke as the schematic
did, and with only those that touch them it did not. Shortening every track
to its own terminals, which took vbp from 147 to 127 fF and vbpc from 68 to
44 fF, did not help. The pd and pd_b trunks now run outermost, each behind
a trunk of its own supply, a vss track separates the pd and start gate
tracks, and the PMOS switch row keeps pd_b's track away from vbp and vbpc.
pd now couples 0.43 fF into the start node and pd_b 1.26 fF into vbpc, and
the wake bench gives 0.593 us at its worst and 0.243 us at that release, as
the schematic does.
