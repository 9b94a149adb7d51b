Layout
======

Three leaves are drawn: the core (``pga_core``: OTA, common-mode feedback
and trim DAC), the bias generator (``pga_bias``) and the comparator
(``pga_comp``). Each is placed and wired by its own Magic Tcl script in
``layout/``. Every device is a kit generator cell (``magic::gencell
sky130::...``), and every wire is an explicit rectangle of the script. ``make
layout`` runs the three scripts in batch, writes ``build/layout/pga_core.gds``,
``build/layout/pga_bias.gds`` and ``build/layout/pga_comp.gds``, and extracts
each leaf for simulation. The core's generated ``.mag`` cells stay in
``build/layout`` and those of the other two in ``build/layout/pga_bias`` and
``build/layout/pga_comp``. Because the core's script empties ``build/layout``
first, make draws the other two again whenever the core is drawn. ``make
layout-png`` renders ``doc/pga_core_layout.png``, ``doc/pga_bias_layout.png``
and ``doc/pga_comp_layout.png`` from the GDS files.

All three scripts share one scheme. Devices stand in horizontal rows centred
on the leaf's vertical axis, with vertical fingers and gate contacts on top.
Sources and drains drop on metal1 to horizontal metal2 tracks under the row,
one track a net, and gates rise to metal2 tracks above it. Nets that leave a
row run on vertical metal3 trunks outside the tap rings, and each track runs
out to its own net's trunk. Every port is labelled on metal3 at the top end
of its trunk, and every inner net is labelled on one of its tracks, so that
the extraction keeps the schematic's net names.

pga_core
--------

.. image:: ../pga_core_layout.png

The core is 148 um wide and 325 um tall (48,164 um2 as signoff measures it
on fafade6). The PMOS cascodes of W = 8 um made their two rows and the CMFB
diode's row 4 um taller each than the W = 4 um cascodes of 239b3d3, which
gave 313 um and 46,388 um2.

Floorplan
~~~~~~~~~

Devices stand in horizontal rows, with every row centred on the core's
vertical axis. Each row is a sequence of generated devices, one per matched
segment, with vertical fingers and gate contacts on top only. Sources and
drains drop on metal1 to horizontal metal2 tracks under the row, one track
a net. Gates are joined along their contacts and rise to metal2 tracks above
the row. A tap strip runs under every row, so that no device is more than
15 um from a tap. Each group of rows sits in its own tap ring.

From the bottom up:

========================================  ==========  ==================
Rows                                      Group       Ring
========================================  ==========  ==================
DAC logic NMOS and the CMFB pd inverter   NMOS        p+ to vss
DAC unit tails, 2 rows of 16              NMOS
DAC unit fingers, 2 rows of 32            NMOS
Input pair, 2 rows                        NMOS
Tail, 2 rows of 21                        NMOS
Sinks, 4 rows                             NMOS
NMOS cascodes, 2 rows                     NMOS
CMFB tails, 2 rows                        NMOS
PMOS cascodes, 2 rows                     PMOS        n-well tap to vdd
Fixed folding sources, 2 rows             PMOS
Common-mode folding sources, 2 rows       PMOS
CMFB diode and its cascode                PMOS
DAC logic PMOS, pd inverter, pull-up      PMOS
Native sense pairs                        native      thick-oxide p+ to vss
DAC pass gates                            native
Degeneration resistors, divider           resistors   the generator's own
Feed-forward capacitors                   MIM
========================================  ==========  ==================

Nets that leave a row run on vertical metal3 trunks outside the rings, and
each track runs out to its own net's trunk. Side A (xp, fold_n, outn, sinkn
and the fold_n gates of the DAC) has its trunks on the left, side B and
most shared nets on the right. Every port is labelled on metal3 at the top
end of its trunk.

The feed-forward capacitors CFP and CFN (W = L = 5) stand side by side
above the resistors, with their cells placed at x = -12 um and x = 4 um. A
cell is 1.86 um wider than its capacitor, so at W = L = 12 the two cells
are still 2.1 um apart. If they grow, only ``ff_cap`` changes in the
layout script (with W and L of CFP and CFN in the CMFB's schematic), and
the top edge rises by the growth. Scratch builds with W = L = 7, 8, 10 and 12
passed DRC and LVS (``signoff run signoff/core.toml --only drc,lvs``), at
45,500, 45,648, 45,944 and 46,240 um2.

Matching
~~~~~~~~

The input pair is 14 segments of three fingers per row over two rows, A
(xp) and B (xn), with the second row the complement of the first, so that
both centroids fall on the array's centre in both directions. One dummy
finger, tied to vss on all terminals, ends each row::

    row 2   d B A A B B A A B B A A B B A d
    row 1   d A B B A A B B A A B B A A B d

The NMOS cascodes use the same pattern in segments of three. The PMOS
cascodes (W = 8 um) use it in 21 segments of two fingers a row, each with
its drain (the output) between the two fingers and its sources (the folding
node) at the ends, which takes about a sixth of the junction capacitance
off each output. With an odd count a row, side A has 11 segments in the
first row and 10 in the second, so the horizontal centroids meet and the
vertical ones lie 0.6 um apart (a 21st of the 12.8 um row pitch)::

    PCAS row 2   d B A A B B A A B B A A B B A A B B A A B B d
    PCAS row 1   d A B B A A B B A A B B A A B B A A B B A A d

The sinks use four rows of seven segments (ABBAABB, then its
complement, twice). The fixed folding sources are two rows of eight
three-finger segments, and the common-mode folding sources two rows of
eleven five-finger segments, with 55 fingers a side::

    MCM row 2   d B A A B B A A B B A A d
    MCM row 1   d A B B A A B B A A B B d

The CMFB tails are single fingers in the same two-row pattern. Each native
sense pair is interleaved as A1 A2 A2 A1 (and B1 B2 B2 B1) in two-finger
segments. The CMFB diode and its cascode stand side by side in one row.

The DAC's unit fingers fill two rows of 32 single-finger devices,
point-symmetric about the centre. Cells 0 and s (the search cell) take the
four middle places, crossed. Every other cell takes column pairs (c, 31 - c)
outward from the middle, with its A fingers at (row 1, c) and (row 2, 31 - c)
and its B fingers at the two other corners, in the order 1, u1, u2, u3, 2,
u1, u2, u3, 2, u1, u2, u3, u1, u2, u3. The left half of the fingers is::

    row 2   u3 u2 u1 u3 u2 u1  2 u3 u2 u1  2 u3 u2 u1  1  s
    row 1   u3 u2 u1 u3 u2 u1  2 u3 u2 u1  2 u3 u2 u1  1  0

with A fingers in row 1 and B fingers in row 2 on the left (cell s has its
B finger there), and the right half mirrored through the centre. Each of cells 1, 2, u1, u2 and u3 therefore has both of
its sides centred on the array. The DAC's unit tails (W 4 L 2, the OTA's
unit) fill two rows of 16 in the same point-symmetric way. Both arrays end
in a dummy at each end of each row.

The divider is one generated array of 56 res_high_po_0p35 units of L 40 in a
row (the top leg's three strings of three, then the 47 units to the foot),
with a dummy unit tied to vss at each end. Neighbouring heads of one net
are joined on metal1, and vcm, vref and the foot go to tracks above and
below the array.

Routing and shielding
~~~~~~~~~~~~~~~~~~~~~

The summing nodes appear only in the two input-pair rows, as gate tracks,
and their trunks are the outermost on their sides (xp left, xn right). The
outputs appear from the NMOS cascode rows upward, so no metal of xp or xn
runs beside or across metal of outp or outn. A grounded metal3 shield,
tied to the nearest vss track, runs beside each summing-node trunk over its
whole length, between it and the DAC's code and search trunks.

The OTA's tail and sink nets are ports of ``pga_ota``, tied to nets of the
same name in ``pga_core``. A testbench therefore reaches them as
``xpga.xcore.tail``, ``xpga.xcore.sinkp`` and ``xpga.xcore.sinkn`` in the
schematic and in the extracted core alike, because the extracted netlist
keeps the schematic's net names and turns a name inside a sub-cell
(``xota/tail``) into ``xota_tail``.

Checks
~~~~~~

``signoff run signoff/core.toml -j 2`` on revision fafade6 (all three
corners, no mismatch samples) passes DRC (the kit's KLayout deck and Magic's
full rules), LVS and the C-only extraction of the drawn core and of the
drawn bias generator, which the trimdac bench holds, and it accepts the
project's own extraction of both (see Extraction for simulation) as matching
their schematics. Its one row, core_trim_lsb, gives 0.7951 mV at tt, 0.7960
mV at ss_cold and 0.7943 mV at ff_hot, under the 0.8 mV limit, and it is now
judged on drawn and extracted cells only. The run ends::

    SIGNOFF PASS core: 5 passed; not applicable: lef, rebuilt, goals, faults

Until the bias generator was drawn, signoff counted the row as met on the
schematic only, and it stood in signoff/pending.

Coupling
~~~~~~~~

The coupling bench (``tcl/coupling_bench.tcl``) reads the C-only extraction
of the core that signoff hands it and sums the capacitors between each
summing node and each output. It refuses a core netlisted from its
schematic. The figures below are from
``signoff sim signoff/nookgain.toml coupling`` (extracted core), which ran
the bench at tt, ss_cold and ff_hot with the same result at each:

=================  ================
Pair               Coupling (fF)
=================  ================
xp to outp         0.0000
xp to outn         0.0000
xn to outp         0.0000
xn to outn         0.0000
Worse side         0.0000
=================  ================

The row summing_coupling allows 0.5 fF. The extraction holds capacitors
down to 0.001 fF, and none joins xp or xn to outp or outn. The summing nodes
do couple to each other (11.8 fF, the two gate tracks side by side over both
input rows) and to the folding nodes (3.6 fF from each input to its own
side's folding node).

Planted layout fault
~~~~~~~~~~~~~~~~~~~~

``tests/faults/summing_trunks_beside_outputs.patch`` moves each summing-node
trunk in beside the trunk of an output (xp beside outn, xn beside outp) and
runs it up to the core's top edge, as a designer might to bring the
summing nodes out next to the outputs. The faulted core still passes DRC and
LVS. The fault entry in ``signoff/nookgain.toml`` rebuilds with ``make all``
and must fail summing_coupling. It was checked by hand on a scratch copy of
the tree (patch applied, ``make all``, then
``signoff sim signoff/nookgain.toml coupling --corner tt``):

=================  ===============  ===============
Pair               Clean (fF)       Faulted (fF)
=================  ===============  ===============
xp to outn         0.0000           16.758
xn to outp         0.0000           16.661
Worse side         0.0000           16.758
=================  ===============  ===============

The figures above are from signoff's own extraction. After the cascode and
feed-forward changes, the same hand check on the project's extraction gave
17.498 fF (xp to outn) and 17.401 fF (xn to outp), and on fafade6, with
the taller PMOS rows, 18.608 and 18.512 fF. In the run of .ci/run
on 87c8093 the clean core read 0 fF on the project's extraction at every
corner, and the fault check of ``signoff run`` passed, so the faulted core
failed summing_coupling.

Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures in this section come from the revision before the
feed-forward capacitors went to W=L=7 and the PMOS cascodes to W=4, with
signoff's own extraction. The README gives the current extracted figures
from the whole CI run.

Each bench below ran at tt on the nominal sample, once with the core from
its extraction (``signoff sim signoff/nookgain.toml BENCH --corner tt``) and
once with every cell from its schematic (the same command with
``--schematic``), on the same revision. The schematic core carries no
estimated wire loads, because it is drawn.

==================================  ============  ==========  ==========  =======
Figure                              Limit         Schematic   Extracted   Bench
==================================  ============  ==========  ==========  =======
Worst gain error, gains 1, 2, 4     at most 1 %   0.312 %     0.328 %     pga
Common mode off vcm                 at most 50    8.75 mV     7.97 mV     pga
Worst Vds - Vdsat                   at least 50   71.5 mV     71.9 mV     pga
Gain change during p2               at most 1 %   0.012 %     0.013 %     pga
Settling at gain 4                  at most 160   98.7 ns     109.4 ns    settle
Gain error at gain 4                at most 1 %   0.305 %     0.321 %     gain
Phase margin, differential          at least 55   96.3 deg    97.2 deg    loop
Phase margin, common mode           at least 45   54.4 deg    49.6 deg    loop
Trimmed offset                      at most 1.0   0.547 mV    0.570 mV    trim
Code found                          none          15          16          trim
Trim reach beyond the offset        at least 0    12.20 mV    12.20 mV    trim
==================================  ============  ==========  ==========  =======

The trim bench ran its nominal sample only, so its offset is the systematic
part, not the specification's worst over the mismatch run.

The loop bench also ran at the two other corners:

==================================  ==========  ==========  ==========  ==========
Figure                              ss_cold     ss_cold     ff_hot      ff_hot
                                    schematic   extracted   schematic   extracted
==================================  ==========  ==========  ==========  ==========
Phase margin, differential (deg)    96.6        100.7       96.9        98.0
Phase margin, common mode (deg)     59.0        54.1        51.6        47.5
==================================  ==========  ==========  ==========  ==========

The benches that need no change also run on the extracted core. At tt they
give 351.7 uA of supply current (supply, 211 s), 0.0042 uA in power-down
(pdcur, 87 s), 168.6 uVrms of estimated noise (noise, 10 s), 0 us of
start-up (startup, 2 s), and 0.593 us of wake-up (wake, 1,316 s against 216
s on the schematic, which also gives 0.593 us).

Settling, the row with the least room, also ran at ss_cold: 136.7 ns on the
schematic and 151.7 ns on the extracted core, against 160 ns.

The extracted wiring capacitance on each net (to every other net) sums to
about 245 fF on each folding node, 140 fF on each output and 159 fF on
vcmfb. That lowers the folding pole and the poles of the common-mode loop,
which is the likely reason why the common-mode margin drops by 4 to 5
degrees and settling slows by 11%. Every row holds on the extracted core at
tt. The README's table and the verification notes give schematic figures
from earlier revisions (for example 99.1 ns of settling and 0.35% of gain
error at tt), when among other differences the core still carried estimated
wire loads, and their loop figures include the estimated loads that the loop
bench itself added on the core (see below).

Signoff's extraction is slower to simulate than the schematic, because it
holds every finger as a device of its own (874 devices and 1,470 capacitors,
against 173 device lines with ``mult``). Wall times of the runs above,
extracted against schematic, one ngspice thread each: pga 280 s against 29
s, settle 521 s against 73 s, gain 164 s against 24 s, loop 22 s against 7
s, and the trim bench's search deck 709 s against 133 s.

pga_bias
--------

.. image:: ../pga_bias_layout.png

``layout/pga_bias.tcl`` draws the bias generator, 64.6 um wide and 131.1 um
tall (8,473 um2 as signoff measures it on ccafb21, where the vbpc diode M10
went from W = 4 um to W = 8 um with the core's PMOS cascodes).

Floorplan
~~~~~~~~~

From the bottom up:

===============================================  ==========  ==================
Rows                                             Group       Ring
===============================================  ==========  ==================
Reference: M5, M6, M9 and M16, 4 rows of 16      NMOS        p+ to vss
vbnc diode M8, clamps, start-up M17 to M21, M2   NMOS
Mirror: M3, M4 and M7, 3 rows of 9               PMOS        n-well tap to vdd
vbpc diode M10 (3 fingers)                       PMOS
pd inverter M1, clamps M24 and M25, M15          PMOS
Start-up pull-up chain M11 to M14, 2 rows of 2   PMOS
Resistors R1 to R12, one row of 14               resistors   p+ to vss
===============================================  ==========  ==================

The row above the reference array holds the vbnc diode M8, the pd clamps
M22 and M23 and the pd inverter's M2 beside the start-up's NMOS (M17 to
M21), so the start-up stands directly against the reference array, and
M16, which senses the reference, is one of the array's own units. Nets of the NMOS side (vss, vbn, ref_source, vbnc, vbnc_foot,
start, start_pull, pd) have their trunks on the left, and those of the PMOS
side (vdd, vbp, vbpc, vbpc_head, start_pull2, pd_b) on the right. pd and pd_b
run outermost, each behind a trunk of its own supply, because an edge of pd
that reaches the start node or a bias line delays the wake-up (see the bias
generator's notes, Design failures). A track runs only as far as the last
terminal of its net in the row. Every row has its own tap strip, which runs
out to the ring on both sides.

Matching
~~~~~~~~

The reference array holds M5 (A, the vbn diode, 12 units), M6 (B, 48 units
on the resistor), M9 (C, 3 units onto vbpc) and M16 (S, 1 unit), all W 4 L 2.
Each row is 16 units between two dummies tied to vss, and the second and
fourth rows are the first reversed::

    row 4   d B B A B B B B A S B B B B A B B d
    row 3   d B B A B B B B C A B B B B A B B d
    row 2   d B B A B B B B A C B B B B A B B d
    row 1   d B B A B B B B C A B B B B A B B d

The A and B centroids fall on the array's centre in both directions. C sits
a third of a unit left of the centre and half a row below it, and S on the
top row. Neighbouring B units share their diffusion. The PMOS mirror holds
M3 (A, 12 units onto vbn), M4 (B, the vbp diode, 12 units) and M7 (C, 3
units onto vbnc), all W 1 L 1, in three rows of nine between dummies tied
to vdd, with every centroid on the array's centre::

    row 3   d A B B A C A B B A d
    row 2   d B A A B C B A A B d
    row 1   d A B B A C A B B A d

The resistors are generated cells of res_high_po_0p35, one for each of R1 to
R12, at the generator's own array pitch of 0.83 um and centred on one line,
so that they form one array with a dummy (L 24, both ends on vss) at each
end. Their lengths differ (R1 to R7 L 17.5, R8 and R9 L 16.6, R10 to R12 L
24), which is why each is a cell of its own and not one generated array. The
reference's seven parallel units take the middle, with the vbnc string
beside them and the vbpc string around it::

    d R10 R8 R1 R2 R3 R4 R5 R6 R7 R9 R11 R12 d

Checks
~~~~~~

``signoff run signoff/pga_bias.toml`` on revision ccafb21 passes DRC (the
kit's KLayout deck and Magic's full rules, no violation), LVS (37 devices
and 7 ports match, after parallel fingers and the parallel R1 to R7 are
merged and the shorted dummies dropped), the C-only extraction (737.6 fF of
wiring, 713.7 fF on 239b3d3) and its one row, and it ends::

    SIGNOFF PASS pga_bias: 5 passed; not applicable: lef, rebuilt, goals, faults

The row, bias_startup_alone, runs ``benches/startup.sp`` on the extracted
bias alone, which must reach 1% of its running reference current within 1.5
us of the end of a 20 us supply ramp at every corner. The bench loads each
bias line with the drawn core's own devices on it (178 NMOS units W 4 L 2 on
vbn, 84 W 2 L 0.5 on vbnc, 48 PMOS units W 1 L 1 on vbp and 94 W 4 L 1 on
vbpc) and with the core's extracted wiring on that line (294, 45, 39 and 109
fF, from build/layout/pga_core.sim.spice on 239b3d3, taken to vss). The
core of fafade6 has PMOS cascodes and a CMFB cascode of W = 8 um, and 153 fF
of wiring on vbpc. A scratch copy of the deck with 94 devices of W 8 L 1 and
151 fF on vbpc (the wiring of ccafb21) still gave 0 us at tt, ss_cold and
ff_hot, with the same running currents.

Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Start-up on the bias alone, ``signoff sim signoff/pga_bias.toml startup
--corner C`` on 239b3d3, once from the extraction and once with
``--schematic`` (the schematic netlist, which no longer carries wire loads):

==========================================  ========  ========  ========  ========  ========  ========
Figure                                      tt sch.   tt ext.   ss sch.   ss ext.   ff sch.   ff ext.
==========================================  ========  ========  ========  ========  ========  ========
Start-up after the ramp (us), at most 1.5   0         0         0         0         0         0
Enters the 1% band at (us)                  19.081    19.000    19.261    19.179    18.965    18.900
Running current of a PMOS unit (uA)         1.7468    1.7468    1.2489    1.2489    2.3596    2.3596
Supply current of the bias (uA)             52.498    52.498    37.331    37.331    71.049    71.050
==========================================  ========  ========  ========  ========  ========  ========

The reference reaches its band 0.8 to 1.1 us before the ramp ends, so the
row reads 0 at every corner. The extraction moves the running current by
less than 0.01%. The wiring it adds on each line (167 fF on vbn, 127 fF on
vbp, 31 fF on vbnc and 44 fF on vbpc, to all other nets) is small beside the
gates of the core that hang on the same lines.

pga_comp
--------

.. image:: ../pga_comp_layout.png

``layout/pga_comp.tcl`` draws the comparator, 44.5 um wide and 82.8 um tall
(3,686 um2 as signoff measures it).

Floorplan
~~~~~~~~~

From the bottom up:

===============================================  ==========  ==================
Rows                                             Group       Ring
===============================================  ==========  ==================
Input pair Minp and Minn, 2 rows                 NMOS        p+ to vss
Tail Mtail with the strobe NMOS                  NMOS
NMOS latch Mlatnp and Mlatnn, 2 rows             NMOS
Sense buffers and their inverters (NMOS)         NMOS
SR latch NMOS and the output inverter's NMOS     NMOS
PMOS latch Mlatpp and Mlatpn, 2 rows             PMOS        n-well tap to vdd
Reset switches Mrstdp, Mrstsp, Mrstsn, Mrstdn    PMOS
Sense buffers and their inverters (PMOS)         PMOS
SR latch PMOS, output inverter, strobe PMOS      PMOS
===============================================  ==========  ==================

The inputs appear only in the two bottom rows, as gate tracks, and their
trunks are the innermost on their sides (inp left, inn right), each with a
vss trunk beside it. The decision leaves on ``out``, whose tracks lie only
in the top rows of each group and whose trunk runs outermost on the right,
so no metal of out, q, qb, set or reset runs beside or across the inputs.
The extraction holds no capacitor between out and either input, and the
largest from any switching net to an input is 0.01 fF (gate_mid to inp).

Matching and symmetry
~~~~~~~~~~~~~~~~~~~~~

The schematic's input pair (W 6 L 0.75 in three fingers a side) is drawn as
four fingers of W 1.5 a side, so that each side splits evenly over two rows.
LVS compares the summed width, and the gate area, on which the mismatch
depends, is unchanged. Each latch pair (W 2 L 0.3) is two fingers of W 1 a
side. Every pair is common-centroid over two rows, and each row ends in a
dummy tied to its supply::

    input pair   row 2   d B A A B d      latch pairs   row 2   d B A d
                 row 1   d A B B A d                    row 1   d A B d

A is the side of inp, drain_p and sense_p, B the side of inn, drain_n and
sense_n. Every finger of a matched pair is a generated device of its own,
with no diffusion shared with its neighbour.

Each row that holds nets of one side holds those of the other with mirrored
surroundings, because the StrongARM turns any difference between the two
sides' capacitance into offset. The pairs' second rows swap every track of
the first with its partner. The reset switches and the sense buffers stand
in rows that are drawn as their own mirror images: side B's devices have
source and drain swapped, and each side's tracks run at one height over
their own half of the row. The trunks of the two sides mirror each other
about the leaf's axis, and a trunk of one side runs as far up and down as
its partner's. Shared nets that switch (strobe, strobeb, clk, clkb, en)
and the tail have a trunk on each side. The extraction then gives:

====================  =========  =========
Net                   Side A     Side B
====================  =========  =========
inp, inn              7.966 fF   7.954 fF
drain_p, drain_n      28.780 fF  28.809 fF
sense_p, sense_n      35.514 fF  35.376 fF
====================  =========  =========

These are the sums of each net's capacitance to every other net in
build/layout/pga_comp.sim.spice on 239b3d3. The junction areas of both sides
are equal as well.

Checks
~~~~~~

``signoff run signoff/pga_comp.toml`` on revision 239b3d3 passes DRC (the
kit's KLayout deck and Magic's full rules, no violation), LVS (37 devices
and 7 ports match), the C-only extraction (463.5 fF of wiring) and its one
row, and it ends::

    SIGNOFF PASS pga_comp: 5 passed; not applicable: lef, rebuilt, goals, faults

The row, comp_offset_sigma, is the sigma of the input-referred offset of
the extracted comparator alone over 30 fixed-seed mismatch samples at tt, at
most 10 mV. ``benches/comp_offset.sp`` finds each sample's offset by a
binary search of single decisions: it sets the differential input, starts
from the reset state, strobes once and reads out, ten times from +/-64 mV,
so that the trip point is known to 0.125 mV. The inputs come through 100
kOhm with 0.3 pF on each pin at 0.8 V common mode, clk and en through 1
kOhm, and out drives one kit inverter. A search that never changes its
decision, or a decision that ends between the rails, prints 1000 mV, which
fails the row. A sample costs about 5 s of CPU, the row about 2.4 minutes.

Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/pga_comp.toml comp_offset --corner tt`` on 239b3d3,
from the extraction and with ``--schematic``:

==========================================  ===========  ===========
Figure                                      Schematic    Extracted
==========================================  ===========  ===========
Offset sigma, 30 samples (mV), at most 10   4.54         4.85
Offset of the nominal sample (mV)           -0.06        +0.19
Mean of the 30 samples (mV)                 -1.25        -0.51
==========================================  ===========  ===========

The samples of the two netlists are different draws, because the extraction
has other device names and finger counts than the schematic, so only the
sigma and the mean compare. The nominal sample shows the systematic offset
that the layout adds, 0.25 mV, which is two steps of the search.

Extraction for simulation
-------------------------

Signoff's own extraction holds every finger as a device of its own (874
devices), and ngspice's time grows with every kit device it evaluates, so
the extracted amplifier ran five to ten times slower than its schematic
(figures below). ``layout/extract.tcl`` therefore extracts the core again in
Magic, flat and with every coupling capacitor (``cthresh 0``), and merges
the fingers that share all four terminals, model, W and L into one instance.
Magic gives the whole junction area of a node to one of the devices on it,
so the script sums the areas and perimeters of a group and spreads them
evenly over its fingers, and it writes the finger count as ``mult`` as well
as ``m``, because the kit's mismatch terms scale with sqrt(l w mult). The
118 transistor groups, 64 resistors, 2 MIM capacitors and 1,821 coupling
capacitors go to build/layout/pga_core.sim.spice, and inner nets keep the
names of the schematics, because the layout script labels every routed
net. Both configurations name this file as the core's ``extracted``
netlist, and signoff checks it against the schematic (LVS) and against its
own capacitance.

On the revision with the feed-forward capacitors at W=L=7 and the cascodes
still at W=2, the settle bench gave 109.15 ns at tt from this extraction
and 109.4 ns from signoff's, and ran in 116 s instead of 521 s (one ngspice
thread each). The trim bench's nominal sample took 302 s of wall time
instead of 709 s, and the wake bench 405 s instead of 1,316 s, with other
runs beside them. The merged instances and the fault check above use this
extraction as well.

The same script extracts the bias generator and the comparator when
``LAYOUT_CELL`` names them (``make layout`` does so), each in its own folder,
into build/layout/pga_bias.sim.spice (30 transistor groups, 14 resistors
and 113 capacitors, against 147 devices in signoff's own extraction) and
build/layout/pga_comp.sim.spice (43 transistor groups and 214 capacitors,
against 71 devices). Called without it, the script writes the core's
netlist as before, with the same devices and capacitors (Magic lists the
capacitors in another order from run to run). Both leaves name their file as
``extracted`` in their own configuration and in signoff/nookgain.toml, and
pga_bias in signoff/core.toml as well, so that every bench of the whole
amplifier simulates them extracted.

The whole amplifier with both leaves extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The benches below ran once on fd22b45, with both leaves from their schematic
netlists and their estimated wire loads, and once on 239b3d3, with both
extracted (``signoff sim signoff/nookgain.toml BENCH --corner C -j 1``, the
trim bench with ``--samples 0``). On 239b3d3 the start-up bench also loads
the bias lines with the drawn core's devices and wiring (see pga_bias,
Checks), where fd22b45 had estimates of them.

==========================================  ==============  ==========  ==========
Figure                                      Bench, corner   fd22b45     239b3d3
==========================================  ==============  ==========  ==========
Bias start-up after the ramp (us)           startup, tt     0           0
Running current of a PMOS unit (uA)         startup, tt     1.7563      1.7468
Bias start-up after the ramp (us)           startup, ss     0           0
Running current of a PMOS unit (uA)         startup, ss     1.2553      1.2489
Code found                                  trim, tt        16          15
Untrimmed offset (mV)                       trim, tt        0.5689      0.5688
Trimmed offset (mV)                         trim, tt        0.5689      0.5718
Gain error toward the swing ends (%)        trim, tt        0.2782      0.2777
Output common mode off vcm (mV)             trim, tt        6.662       7.464
Trim reach beyond the offset (mV)           trim, tt        12.203      12.203
Power-down current (uA)                     pdcur, ff_hot   0.3902      0.3908
Wake-up, worst of eight releases (us)       wake, tt        0.593       0.593
==========================================  ==============  ==========  ==========

The untrimmed offset of the nominal sample lies almost exactly between
codes 15 and 16 (0.569 mV on one side and 0.572 mV on the other), so the last
decision of the search falls to the comparator's own small offset, which the
layout moves by 0.25 mV. Either code leaves the offset under 0.6 mV. The
output common mode moves by 0.8 mV, and every other figure by 1% or less.
With the start-up bench of 239b3d3, the bias's schematic gives the same
running currents as its extraction (1.7468 and 1.2489 uA), so the move in
that row comes from the bench's loads.

The extraction costs the benches a little time. The trim bench's nominal
sample took 180 s of CPU on fd22b45 and 217 s on 239b3d3 in the runs above,
which shared the machine with other runs at different loads. Run side by
side as plain ngspice decks on an equal load, the same two decks took 130.0
and 141.1 s, and in a second pair 137.1 and 145.6 s, so the extracted leaves
add 6 to 9% to a trim sample. The wake bench took 358 s and 383 s in the
runs above, and the power-down deck 33.1 and 35.7 s against 37.4 and 34.7 s in two side-by-side
pairs. Dropping the leaves' shorted dummies and their capacitors under 0.1 fF
from the netlist saved 2.5% in one side-by-side pair, which is within the
spread of such runs, so the extraction keeps both.

Tools
-----

``make layout`` and the checks of the drawn core need these tools, at the
versions that built and checked the core in these notes:

==========================  ===========  =======================================
Tool                        Version      Used by
==========================  ===========  =======================================
Magic                       8.3.629      ``make layout``, DRC, extraction
Netgen                      1.5.321      LVS (through signoff)
KLayout                     0.30.8       DRC with the kit's deck (through signoff)
klayout Python module       0.30.12      ``make layout-png`` (``$PYTHON_EXE``)
SKY130 PDK (open_pdks)      1.0.493      ``$PDK_ROOT/sky130A``, Magic's rc file
ngspice                     45           every bench
signoff                     1.6c         ``signoff run``, ``signoff extract``
==========================  ===========  =======================================

Magic and Netgen are built from source under ``/usr/local`` on this machine,
and KLayout is a Debian package built from the upstream source. A CI image
must provide all three on the PATH, with ``$PDK_ROOT`` set.

Design failures
---------------

The failures below are the core's. Those of the bias generator's and the
comparator's layouts are in their own notes, under Design failures.

Stale cells from an earlier run. ``load pga_core -force`` read the
``pga_core.mag`` of the previous run, so ``select cell`` found the old
instances and the script's placement check failed. The script now empties
``build/layout`` before it starts.

A script procedure named ``port`` replaced Magic's own command of that name,
and labels could not be made ports. The procedure is now ``pin``.

Via enclosures. Metal1 and metal2 must extend 0.03 um past a via1 on one
pair of sides (via.5a, met2.5), and metal2 0.045 um past a via2 (via2.4a).
The via procedures now paint that metal themselves, along the wire.

Latch-up spacing. With taps only in the rings, devices in the middle of a
row were up to 35 um from a tap (LU.2, LU.3, at most 15 um). A tap strip
now runs under every row.

MIM top plate. The capacitor generator gives the bottom plate its own
metal4 column, through via3, at the right-hand edge of the cell. The first
script took the top plate from that column, which shorted outp, outn and
vcmfb. The top plate is now taken 0.73 um left of the cell's centre, over
the plate itself, and the metal3 pad under its via3 is kept 1.6 um from the
plate (capm.11, at least 1.34 um).

Benches on the extracted core. Two benches could not run once the amplifier
took the core from its extraction. The pga bench read Vdsat from the OTA's
devices by their schematic names (``@m.xpga.xcore.xota.xmt...``) and probed
``xpga.xcore.xota.tail``. The extracted core names its devices X0, X1 and
so on, and signoff left the net names as written, where the extracted net is
``xota_tail``, so every figure of the bench was lost with the sat_margin
probes. The OTA's tail and sink nets are now ports, and the bench reads
Vdsat from replica devices of the same type and size, biased through
sensing sources from the core's nets. On the schematic the replicas give
the same margin as the devices (71.522 mV at tt, both ways). The loop bench
built the core from its sub-cells to break the common-mode loop inside it,
which the flat extraction does not have. It is now a command bench
(``tcl/loop_bench.tcl``) that copies the core, schematic or extracted, with
the CMFB's sense gates and feed-forward capacitors moved onto their own
nets, and runs ``benches/loop.sp`` around that copy. With the estimated
wire loads that the old deck added on the core (20 fF on each folding node,
30 fF on each output and 10 fF on each summing node) put back in a scratch
copy, the new bench gives exactly the old figures at tt (96.658 and
51.613 degrees). Those loads are no longer added, because the drawn core
carries none in any other bench and its extraction holds the real ones.
