pga_core layout
===============

The drawn core is ``pga_core`` (OTA, common-mode feedback and trim DAC),
placed and wired by one Magic Tcl script, ``layout/pga_core.tcl``. Every
device is a kit generator cell (``magic::gencell sky130::...``), and every
wire is drawn by the script. ``make layout`` runs it in batch and writes
``build/layout/pga_core.gds`` with the generated ``.mag`` cells beside it.
``make layout-png`` renders ``doc/pga_core_layout.png`` from that GDS.

.. image:: ../pga_core_layout.png

The core is 148 um wide and 305 um tall (45,204 um2 as signoff measures it).

Floorplan
---------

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
--------

The input pair is 14 segments of three fingers per row over two rows, A
(xp) and B (xn), with the second row the complement of the first, so that
both centroids fall on the array's centre in both directions. One dummy
finger, tied to vss on all terminals, ends each row::

    row 2   d B A A B B A A B B A A B B A d
    row 1   d A B B A A B B A A B B A A B d

The NMOS cascodes and the PMOS cascodes use the same pattern in segments of
three. The sinks use four rows of seven segments (ABBAABB, then its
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
---------------------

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
------

``signoff run signoff/core.toml`` (all three corners, no mismatch
samples) passes DRC (the kit's KLayout deck and Magic's full rules), LVS
and the C-only extraction of the drawn core, and it accepts the project's
own extraction for simulation (see below) as matching the schematic. Its
one row, core_trim_lsb, gives 0.794 to 0.796 mV at the three corners on the
extracted core (worst at ss_cold), under the 0.8 mV limit, but signoff labels every value as
met on the schematic, because the trimdac bench also
contains ``pga_bias``, a schematic cell without layout. The row's item
says ``fail core_trim_lsb: pga_bias has no layout yet; met on the
schematic``, so the row stands in signoff/pending until the bias generator
is drawn, and the run in .ci/run on 87c8093 ends::

    SIGNOFF OPEN core (not signed off): 4 passed; open: spec; not applicable: lef, rebuilt, goals, faults

Coupling
--------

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
--------------------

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
17.498 fF (xp to outn) and 17.401 fF (xn to outp). In the run of .ci/run
on 87c8093 the clean core read 0 fF on the project's extraction at every
corner, and the fault check of ``signoff run`` passed, so the faulted core
failed summing_coupling.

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
runs beside them. The merged instances and the fault check below use this
extraction as well.

Extracted against schematic
---------------------------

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
