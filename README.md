# nookgain

nookgain is a switched-capacitor programmable-gain amplifier for the column
readout of a CMOS image sensor, on SKY130. It amplifies the change of its
differential input between the two clock phases (correlated double sampling)
by 1, 2 or 4 at 2.5 MS/s, and drives the 1 pF sampling capacitors of an ADC.
A folded-cascode OTA with an LVT NMOS input pair does the work. Its offset is
trimmed in production by a 5-bit current DAC at the folding nodes, and the
search for the code runs in a small piece of SystemVerilog logic on the
decisions of a StrongARM comparator. The amplifier powers down during line
blanking and wakes within 1.5 us.

The core (OTA, common-mode feedback and trim DAC) is drawn in Magic and
simulated from its extraction inside the whole amplifier, at the typical,
slow-cold and fast-hot corners, and the other blocks are transistors from
their xschem schematics, drawn as circuits. A real-number SystemVerilog model
(rtl/pga_model.sv) takes its parameters from transistor runs at each corner
and serves your chip simulations and the trim logic's own testbench. The
trim logic also passes a reset test in Icarus and the kit's stock OpenROAD
flow. The [datasheet](doc/datasheet.md) gives the pins, the results, the main
curves and the tester's trim steps.

## Block diagram

```
                 vcm (0.8 V)                               vdd  vss  pd
                  |                                          |    |    |
 inp --+- group A (1 Cu) --+                        +--------+----+----+-----+
       +- group B (1 Cu) --+-- xp                   | pga_bias               |
       +- group C (2 Cu) --+    \                   | beta multiplier, R,    |
 inn --  (mirror image)    |     \                  | start-up, power-down,  |
                           |   +-----------------+  | cascode lines          |
      S1 (p1e) to vcm -----+   | pga_core        |  +-----------+------------+
                           |   | folded-cascode  |<-- vbn vbnc vbp vbpc
  Cf (1 Cu): S_fr (p1) to  +-->| OTA, native     |
  vcm, S_fo (p2) to the        | split-pair CMFB,|--> outp --+-- ADC 1 pF
  opposite output              | 5-bit trim DAC  |--> outn --+-- ADC 1 pF
                               +-----------------+     S_or (p1): outp-outn
  pga_sc: capacitors, switches,      ^ code[4:0], search        |
  gain retiming, phases from clk     |                          v
                               +-------------+  decision  +------------+
                               | pga_trim    |<-----------| pga_comp   |
                               | (SV logic)  |            | StrongARM  |
                               +-------------+            +------------+
                                 trim_mode, out_reset -> pga_sc
```

While clk is low (phase p1) the summing nodes xp and xn sit on vcm, the
feedback capacitors' free plates sit on vcm, and S_or shorts the outputs.
S1 opens first, at the rising edge of clk, and p2 follows after a
non-overlap of 2 to 6 ns. In p2 the feedback capacitors close the loop and
the output settles to G times the input change since S1 opened. The ADC
tracks during p2 and samples at the falling edge of clk. The gain inputs are
retimed at the start of p1, so the feedback factor, about 0.17, is the same
at every gain.

## Pins

| pin | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | analog in | column signal; full scale of the input change is +/-0.5/G V differential |
| outp, outn | analog out | to the ADC's sampling capacitors; common mode 0.8 V, full scale +/-0.5 V differential |
| vcm | analog in | 0.8 V reference; draws 0.26 to 0.57 uA |
| clk | digital in | 2.5 MHz, high = amplify |
| pd | digital in | power-down, high = off |
| g[1:0] | digital in | gain: 00 = 1, 01 = 2, 10 = 4 (11 acts as 10 until gain 8 is added) |
| rst_n | digital in | resets the trim logic; the code goes to mid-scale (10000) |
| trim | digital in | a rising edge starts the offset search |
| code_in[4:0], code_load | digital in | loads a stored code at a rising clk edge |
| code[4:0], done | digital out | the trim code and the end of a search |

## Results

The figures below come from `signoff run signoff/nookgain.toml` in the run
of .ci/run on revision 62a07fd. Every bench simulates the core (pga_core)
from the extraction of its layout (transistors with their junction areas and
Magic's C-only parasitics, parallel fingers merged), and pga_bias, pga_sc,
pga_comp and the trim logic's kit cells from their schematic netlists, with
the estimated wire loads drawn in the leaf schematics. The model row compares
the real-number model with those transistors, and the logic rows come from
Icarus and the stock OpenROAD flow. Corners: tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -40 C, res and cap high), ff_hot (ff, 1.98 V, 85 C, res and cap low).

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| worst gain error at gains 1, 2, 4 (%) | at most 1 | 0.279 | 0.306 | 0.306 | pga |
| settling at gain 4, 1 V step to 0.1% (ns) | at most 160 | 110.3 | 153.3 | 84.0 | settle |
| gain error at gain 4 (%) | at most 1 | 0.274 | 0.298 | 0.292 | gain |
| trimmed offset at gain 4, worst of 10 samples (mV) | at most 1.0 | 0.40 | 0.42 | 0.50 | trim |
| untrimmed offset at gain 4, worst of 10 samples (mV) | reported | 7.90 | 8.81 | 7.43 | trim |
| trim reach beyond the untrimmed offset, least of 10 (mV) | at least 0 | 7.01 | 6.22 | 7.48 | trim |
| offset with the code trimmed at tt, worst of 10 (mV) | at most 1.5 (stretch) | 0.40 | 1.03 | 0.70 | trim |
| trim DAC largest step (mV) | at most 0.8 | 0.795 | 0.796 | 0.794 | trimdac |
| trim DAC reach each way (mV) | at least 12 | 12.22 | 12.20 | 12.24 | trimdac |
| phase margin, differential loop at gain 1 (deg) | at least 55 | 96.1 | 96.3 | 96.7 | loop |
| phase margin, common-mode loop, worst state (deg) | at least 45 | 63.2 | 66.2 | 59.5 | loop |
| wake-up to 0.1% (us) | at most 1.5 | 0.59 | 0.79 | 0.59 | wake |
| supply current amplifying (uA) | at most 400 at tt | 356 | | | supply |
| power-down current (uA) | at most 1 at ff_hot | | | 0.39 | pdcur |
| bias start-up after a slow ramp (us) | at most 1.5 | 0 | 0 | 0 | startup |
| input-referred noise at gain 4, estimate (uVrms) | at most 200 (stretch) | 168 | 147 | 190 | noise |
| model against transistors, settled output at gain 4 (mV) | at most 1 | 0.027 | 0.026 | 0.069 | model |

| row | limit | figure | bench |
|---|---|---|---|
| failed checks of the trim logic's testbench around the model | 0 | 0 | logic |
| unknown outputs of the trim logic after reset, RTL and netlist | 0 | 0 | logic |
| routing and antenna violations after the stock flow | 0 | 0 | flow |
| worst setup slack, slow and fast corners, 5% derate (ns) | at least 0 | 188.34 | flow |
| worst hold slack, slow and fast corners, 5% derate (ns) | at least 0 | 0.178 | flow |

The supply and power-down rows run only at the corner where the
specification sets them, and the logic and flow rows once, because no analog
corner bears on them (the flow times its own slow and fast Liberty corners,
ss_n40C_1v60 and ff_n40C_1v95). Signoff marks the power-down row as met on
the schematic, because its bench holds the trim logic as kit cells, which are
not laid out. The noise is an estimate from .noise of the p2 network plus
kT/C of the summing nodes (1.45 pF assumed), not a periodic noise analysis.
Wake-up is read at the ADC's sampling instants, and its release of pd is
swept over one clock period in 50 ns steps. Start-up prints 0 because the
reference is within 1% of its running current before the 20 us supply ramp
ends. Against the run on 87c8093, before the phase generator became kit
cells, the wake-up at ss_cold rose from 0.64 to 0.79 us, the supply
current from 352 to 356 uA, and the worst gain error toward a swing end in
the mismatch samples from 0.350 to 0.357%. The settling at ff_hot fell from
84.5 to 84.0 ns, and the offsets of the mismatch samples moved by up to
0.06 mV. The other figures moved by at most one unit of the last digit
shown.

The project's own rows, from the same run, hold as well except one stretch
row:

| row | limit | worst | where | bench |
|---|---|---|---|---|
| output common mode off vcm, end of a full-scale p2 (mV) | at most 50 | 9.6 | ss_cold | pga |
| Vds - Vdsat of every sink, source and tail (mV) | at least 50 | 78.1 | ss_cold | pga |
| the same at ff, 1.62 V, 85 C (mV) | at least 50 | 64.8 | ff_hot at 1.62 V | pga |
| worst gain error at ff, 1.62 V, 85 C (%) | at most 1 | 0.738 | ff_hot at 1.62 V | pga |
| error of a sample with g changed in p2, and of the next (%) | at most 1 | 0.021 | ff_hot | pga |
| output common mode off vcm, each mismatch sample (mV) | at most 50 | 27.7 | ss_cold sample 7 | trim |
| gain error toward either swing end, each mismatch sample (%) | at most 1 | 0.357 | ss_cold sample 4 | trim |
| trim DAC reach each way, each mismatch sample (mV) | at least 12 | 12.03 | ss_cold sample 1 | trimdac |
| trim DAC largest step, each mismatch sample (mV) | at most 0.8 (stretch) | 0.981, missed in all 30 | ss_cold sample 9 | trimdac |
| summing node to both outputs, worse side (fF) | at most 0.5 | 0 | extracted core | coupling |

The extraction holds coupling capacitors down to 0.001 fF, and none joins
a summing node to an output. The largest DAC step under mismatch is the
one figure that is not met. The nominal step is 0.795 mV, so any spread
raises the largest of the 31 steps above 0.8 mV. The half step that the
offset search leaves still keeps every trimmed offset under 1.0 mV.

## Quick start

You need the machine image's EDA tools on the PATH (xschem, ngspice with
its Icarus co-simulation library, Icarus Verilog, Yosys, Magic, Netgen and
KLayout) and the SKY130 PDK at `$PDK_ROOT`, plus `signoff`, the project's
sign-off tool. The build also uses Tcl and make from Debian (`apt-get install
tcl make`). `make all` builds the netlists, the trim logic, the core's
layout (build/layout/pga_core.gds) and its extraction for simulation.

Run the whole amplifier at typical and print its table (every bench at tt,
the trim bench on its nominal sample, the core from its extraction). A run
of `make typical` on 87c8093, before the model, logic and flow benches were
added, took 14 CPU minutes and 5.6 minutes of wall time on 8 cores with the
build already made; it was not timed since.

```
make typical
```

Run the tests of the extractors (settling, offset, trim reach, coupling, the
common-mode loop break, and the model bench's slew, time constant and
comparison):

```
make test
```

Run the trim logic's reset test, its testbench around the model and the
stock OpenROAD flow (about one minute; the flow's outputs go to the run
folder under build/logic-bench, never into `$FLOW_HOME`):

```
make logic-bench
```

Make the datasheet's plots in doc/plots. They need gnuplot (`apt-get install
gnuplot-nox`), and the offsets of the mismatch run that `make mismatch` leaves
in build/mismatch (or name another run's values with `MISMATCH_VALUES=`):

```
make plots
```

## Sign-off

`signoff` is a tool this project needs, and two configurations are signed
off with it. Only a last line of SIGNOFF PASS is signed off. A run ends
SIGNOFF OPEN while an item of its configuration stands in signoff/pending,
which CI prints.

| configuration | what it holds |
|---|---|
| signoff/nookgain.toml | the whole amplifier: every bench at every corner, ten fixed-seed mismatch samples on the trim and trim DAC rows, the planted faults |
| signoff/core.toml | the drawn core alone: DRC (the kit's KLayout deck and Magic's full rules), LVS against the schematic, C-only extraction, and the trim DAC's step |

In the CI run on 62a07fd the whole amplifier ended SIGNOFF PASS: every
row held at every corner (the stretch row of the DAC's largest step under
mismatch is printed as missed and gates nothing), and all four planted
faults made their rows fail. They are a gain decode moved ahead of its
retiming (gain_change), the summing-node wires run beside the outputs in the
layout (summing_coupling), one reference resistor of the bias generator
drawn ten times too long, which slows the slew and bandwidth that the model
takes (settle_g4, missed at ss_cold), and the comparator's decision read
with the wrong sense in the trim logic (logic_bench). The core passed DRC,
LVS and extraction, and its one row (largest trim DAC step, 0.794 to
0.796 mV) stays open. It was met on the extracted core at every corner, but
its bench needs the bias generator, which is not drawn, so signoff counts it
as met on the schematic only, and the core ends SIGNOFF OPEN. The core
measures 46,388 um2.

Both configurations simulate the core from the project's own extraction
(layout/extract.tcl), which merges parallel fingers into one instance each
and runs four to five times faster in ngspice than signoff's extraction.
Signoff checks it against the schematic and against signoff's own
capacitance, and the coupling bench reads it too. The layout notes compare
the two extractions.

Two longer runs stay outside CI, and their results are recorded here and in
the verification notes:

- `make mismatch` runs the trim and trimdac benches over 100 fixed-seed
  samples at tt. On 059975f (extracted core, 59 minutes of wall time at
  `-j 5`) the worst trimmed offset was 0.707 mV (sample 85, at most 1.0),
  the untrimmed offset 0.06 to 8.99 mV, and the least trim reach beyond it
  5.66 mV (sample 65, at least 0). The DAC's reach each way was at least
  12.017 mV (sample 90, at least 12). Its largest step was 0.807 to
  0.972 mV, so the 0.8 mV stretch row was missed in every sample. The
  output common mode stayed within 30.2 mV of vcm and the gain error at
  both swing ends within 0.39%.
- `make crossings` runs each block's shortest bench at the ten crossings of
  process, supply, temperature and passives in benches/crossings.toml. On
  8c007fa (extracted core) every row held, the worst gain error being
  0.738% and the least Vds - Vdsat 55.4 mV, both at 1.62 V, 85 C with res
  and cap low.

Neither run was repeated after the leaf schematics were redrawn and the phase
generator of pga_sc became kit cells, so both describe the earlier
transistor-level phase generator.

CI time (finding D8 of the design review): the run of .ci/run on 3d27162,
on a clean clone with an empty HOME and 8 cores, took 1,694 s (28.2
minutes) of wall time and 11,700 s (195 minutes) of CPU time. The spec
checks of `signoff run signoff/nookgain.toml` took 1,426 s and the faults
234 s; the build, the tests and the core's configuration took the rest. Its
figures equal those of the run on 62a07fd in the tables above to the digits
shown. 3d27162 differs from 62a07fd only in the order of the benches in the
configuration, which signoff does not follow (it starts them in the order of
the rows), so the next commit put the order back. What costs the time:

- The 30 trim samples. One sample (one ngspice thread with Icarus) ran for
  170 to 208 s at each corner, and at ss_cold and ff_hot the search is first
  repeated at tt, which took 115 to 147 s more. These are wall times with
  the other runs beside them, so they bound the CPU time from above.
- The wake bench, eight releases of pd a corner, about 6 minutes at each
  corner, which signoff starts after the trim samples.
- The model bench, 511 s of its two transistor runs over the three corners.
- The faults: the settling row at three corners for the bias slip, the pga
  bench at three corners for the gain decode, the coupling bench and the
  logic bench.

The stock flow took 65 s and the logic bench 32 s. The run on 62a07fd took
1,895 s, with its trim samples at 204 to 229 s; the machine was not reserved
for either run. The phase generator's first kit-cell version, with chains of
25 delay cells, made the trim samples 3.7 times slower in a CI run that was
stopped after 27 minutes; the pga_sc notes give the cause and the fix.

## Layout of the repository

| folder | contents |
|---|---|
| cells | leaf cells: xschem schematics and symbols drawn by hand, with the estimated wire loads as capacitors; pga_trimdac is typed out by tools/gen_trimdac.tcl |
| spice | the hand-written top level (pga.spice) and the bench's ADC front end |
| layout | the core's layout (pga_core.tcl), its extraction for simulation (extract.tcl), and the render of its picture |
| rtl | the trim search and the real-number model of the amplifier, in SystemVerilog |
| logic | synthesis of the trim logic to kit cells, its conversion to SPICE, and its run through the stock OpenROAD flow (flow.tcl, flow.mk, pga_trim.sdc) |
| benches | ngspice decks, one a bench, and the trim logic's testbench and reset test; include/ holds shared set-ups |
| tcl | the extractors (package measure: settling, offset, trim reach, coupling, the common-mode loop break, step response and stimulus), and the trim, loop, coupling, model and logic benches |
| tests | tcltest tests of the extractors; cases/ holds the raw files typed out by cases/generate.tcl and small netlists written for the coupling and loop-break tests; faults/ holds the planted faults |
| signoff | the configuration, the locked limits and the open items |
| tools | the trim DAC's schematic writer, the netlister, the schematic renderer, the datasheet plots, the phase check of pga_sc, and the netgen comparison of pga_sc with its earlier netlist |
| doc | the datasheet and its plots (doc/plots, made by tools/plots.tcl), the design review table, the notes on each cell, the schematics, the model, the logic, the layout and the verification, the picture of the drawn core (make layout-png) and those of the schematics (make schematic-png) |

## Open items

signoff/pending lists every row that is not met and every part not built
yet, each with its reason.
