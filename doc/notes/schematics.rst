Leaf schematics
===============

Drawings
--------

The analog leaf cells are xschem schematics drawn as circuits, and the
.sch files are the sources. vdd runs along the top of every sheet and vss
along the bottom, signals enter on the left and leave on the right, and
devices are joined by wires. The differential halves of pga_ota, pga_cmfb
and the StrongARM core of pga_comp are mirrored about the centre of the
sheet, so their inputs and outputs sit on both sides. The reason for each
size is written beside the device. Where a wire would cross the whole
sheet (bias lines, strobe, the sense nodes in pga_comp, bodies of stacked
devices), a lab_pin label carries the net instead.

===========  =================  ==========  ==================================
cell         devices            wire loads  source
===========  =================  ==========  ==================================
pga_ota      13                 none        cells/pga_ota.sch
pga_cmfb     17                 none        cells/pga_cmfb.sch
pga_trimdac  140                none        typed out by tools/gen_trimdac.tcl
pga_core     XOTA, XCMFB, XDAC  none        cells/pga_core.sch
pga_bias     37                 8           cells/pga_bias.sch
pga_comp     37                 11          cells/pga_comp.sch
===========  =================  ==========  ==================================

The trim DAC is a regular array, so its schematic and symbol stay typed out
by tools/gen_trimdac.tcl. Edit the script and run it (``make schematics``),
never the .sch. Its cells are joined to the fold, reference and vbn buses by
wires, and their gate nodes and control bits by labels. ``make
check-schematics`` checks that the committed files equal what the script
types out. pga_sc is drawn by hand too, and its notes cover its phase
generator of kit cells.

The symbols of pga_ota, pga_cmfb and pga_trimdac keep their pin order, and
their pins now sit where the core uses them (inputs on the left, outputs on
the right, supplies at the top and bottom). The core holds no wire loads,
because its parasitics come from the extraction of its layout.

Wire loads
----------

The estimated wire loads are drawn as capacitors (devices/capa.sym, value
in fF) from their net to vss, each with ``lvs_ignore=open`` and the text
"estimated wire load". tools/netlist.tcl writes two netlists of a leaf.

====================  ===================================  ==========
netlist               xschem settings                      wire loads
====================  ===================================  ==========
build/sim/NAME.spice  ``top_is_subckt 1``                  kept
build/lvs/NAME.spice  ``lvs_netlist 1``, ``lvs_ignore 1``  dropped
====================  ===================================  ==========

The script prints the number of wire loads in each netlist and stops with
an error if any is left in the LVS netlist. In the build of ``make clean;
make all`` it printed 0 and 0 for pga_core, 8 and 0 for pga_bias, 11 and 0
for pga_comp, and 24 and 0 for pga_sc, all of them drawn.

Equivalence with the typed-out schematics
-----------------------------------------

The old schematics of revision 1a0f2eb were netlisted with the old
tools/netlist.tcl, and the new ones with the new script. Each pair was
compared with netgen and with the kit's setup file::

    netgen -batch lvs "old/lvs/CELL.spice CELL" "new/lvs/CELL.spice CELL" \
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl CELL.out

and the same for the simulation netlists. Every comparison ended with
"Netlists match uniquely." and "Final result: Circuits match uniquely.",
and none reported property errors.

===========  ===========================  ==================
cell         LVS netlist                  simulation netlist
===========  ===========================  ==================
pga_ota      match, same lines            match
pga_cmfb     match, same lines            match
pga_trimdac  match, same lines            match
pga_core     match, same lines (4 cells)  match (4 cells)
pga_bias     match, same lines            match
pga_comp     match, same lines            match
===========  ===========================  ==================

"Same lines" means that the sorted netlists are equal, instance and net
names included. The simulation netlists differ in text only in that each
wire load carries ``m=1`` and sits among the devices. To see that the
comparison reads the properties, a copy of the pga_bias netlist with one
wire load raised from 10 fF to 11 fF, and another with W of M3 changed,
were compared as well, and netgen reported "Property errors were found."
for both.

Core LVS and sign-off
---------------------

============================================  =======================================================================================================================
command                                       result
============================================  =======================================================================================================================
``signoff run signoff/core.toml --only lvs``  PASS, pga_core: 170 devices and 18 ports match
``signoff run signoff/core.toml``             SIGNOFF OPEN: lock, DRC, LVS and extraction passed, spec row core_trim_lsb stays open (the bias generator is not drawn)
============================================  =======================================================================================================================

``signoff extract signoff/core.toml pga_core`` wrote
build/extracted/pga_core.spice and printed no match result, so the LVS
figure above comes from the ``--only lvs`` run.

Amplifier at typical
--------------------

``signoff sim signoff/nookgain.toml pga --corner tt`` was run on 1a0f2eb
in its own build, and on the new schematics after ``make clean; make all``.
Both simulate the core from its extraction.

=======================================  =========  ==============
figure                                   1a0f2eb    new schematics
=======================================  =========  ==============
worst gain error, gains 1, 2, 4 (%)      0.27930    0.27931
output common mode off vcm (mV)          6.66598    6.66596
Vds - Vdsat margin (mV)                  93.7852    93.7852
error after a gain change in p2 (%)      0.0107701  0.0107601
worst gain error at 1.62 V (%)           0.38652    0.38651
margin at 1.62 V (mV)                    85.2362    85.2362
error after a gain change at 1.62 V (%)  0.035608   0.035638
=======================================  =========  ==============

The worst gain error agrees with the 0.279% of the README's tt column. The
last digits differ because the two builds ran Magic's extraction of the
unchanged layout separately. Its two outputs hold the same capacitors in a
different order, and two of them differ in the seventh digit. The same
bench run in the new build with the old pga_bias and pga_comp netlists
copied into build/sim printed exactly the figures of the new schematics.
A later ``make clean; make all`` of the same revision printed 0.0108002%
for the error after a gain change and 6.6661 mV for the common mode, and
the other figures as in the table, which is the spread that a new
extraction alone brings.

Pictures
--------

``make schematic-png`` writes doc/pga_core_schematic.png,
doc/pga_ota_schematic.png and doc/pga_cmfb_schematic.png. xschem's ``--png``
needs a display and wrote nothing here, and ``--svg`` at its default size
leaves out the small texts of a large sheet, so the target uses ``xschem
print svg FILE 2000 1400`` and renders the SVG with KLayout's Qt. For a
large sheet such as the trim DAC, print a larger SVG (12000 by 2400) and
look at parts of it.

Design failures
---------------

- A bus wire in pga_bias ended on the vertical wire of the PMOS cascode
  line, which joined vbnc to vbpc_mid2. xschem exited with 10 and
  tools/netlist.tcl stopped. The bus now runs across that wire as one
  segment, with no end on it.
- In the trim DAC the vcm and vref buses ended exactly on the drain wire of
  the last cell's MB, which shorted them to fold_p. The buses now end
  beyond the last cell.
- While the device lists were still present, tools/netlist.tcl added their
  wire loads on top of the drawn ones. With every leaf drawn, the device
  lists, their loads and tools/schgen.tcl are gone.
