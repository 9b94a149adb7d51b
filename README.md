# nookgain

nookgain is a switched-capacitor programmable-gain amplifier for the column
readout of a CMOS image sensor, on SKY130. It amplifies the change of its
differential input between the two clock phases (correlated double sampling)
by 1, 2 or 4 at 2.5 MS/s, and by 8 beyond the specification, and drives the
1 pF sampling capacitors of an ADC. A folded-cascode OTA with an LVT NMOS
input pair does the work. Its offset is trimmed in production by a 5-bit
current DAC at the folding nodes, and the search for the code runs in a small
piece of SystemVerilog logic on the decisions of a StrongARM comparator. The
amplifier powers down during line blanking and wakes within 1.5 us.

The core (OTA, common-mode feedback and trim DAC), the bias generator and
the comparator are drawn in Magic and simulated from their extractions
inside the whole amplifier, at the typical, slow-cold and fast-hot corners.
The switched-capacitor network with its phase generator (pga_sc) is still
simulated from its xschem schematic, drawn as a circuit, with estimated wire
loads. A real-number SystemVerilog model (rtl/pga_model.sv) takes its
parameters from transistor runs at each corner and serves your chip
simulations and the trim logic's own testbench. The trim logic also passes a
reset test in Icarus and the kit's stock OpenROAD flow. The
[datasheet](doc/datasheet.md) gives the pins, the results, the main curves,
the settling from a column source and the tester's trim steps.

## Block diagram

```
                 vcm (0.8 V)                               vdd  vss  pd
                  |                                          |    |    |
 inp --+- group A (1 Cu) ------+                    +--------+----+----+-----+
       +- group B (1 Cu) ------+-- xp               | pga_bias               |
       +- group C (2 Cu) ------+    \               | beta multiplier, R,    |
       +- group D (4 Cu) -S_D--+     \              | start-up, power-down,  |
              (S_Dv to vcm)    |      \             | cascode lines          |
 inn --  (mirror image)        |                    +-----------+------------+
      S1 (p1e) to vcm ---------+   +-----------------+             |
                               |   | pga_core        |<-- vbn vbnc vbp vbpc
                               |   | folded-cascode  |
  Cf (1 Cu): S_fr (p1) to      +-->| OTA, native     |
  vcm, S_fo (p2) to the            | split-pair CMFB,|--> outp --+-- ADC 1 pF
  opposite output                  | 5-bit trim DAC  |--> outn --+-- ADC 1 pF
                                   +-----------------+     S_or (p1): outp-outn
  pga_sc: capacitors, switches,          ^ code[4:0], search        |
  gain register, phases from clk         |                          v
                                   +-------------+  decision  +------------+
                                   | pga_trim    |<-----------| pga_comp   |
                                   | (SV logic)  |            | StrongARM  |
                                   +-------------+            +------------+
                                     trim_mode, out_reset -> pga_sc
```

While clk is low (phase p1) the summing nodes xp and xn sit on vcm, the
feedback capacitors' free plates sit on vcm, and S_or shorts the outputs.
S1 opens first, at the rising edge of clk, and p2 follows after a
non-overlap of 2.3 to 5.4 ns over the corners and crossings, each counted
where the switch itself starts or stops conducting. In p2 the feedback
capacitors close the loop and the output settles to G times the input change
since S1 opened. The ADC tracks during p2 and samples at the falling edge of
clk. The gain register loads g on the rise of p1e, after the ADC has sampled
and while S1 holds the summing nodes, and it follows g while pd or trim_mode
is high, so the first sample after wake has the gain set during power-down.
At gains 1, 2 and 4 the feedback factor, about 0.17, is the same. Gain 8
adds group D through the static switch S_D, which takes the feedback factor
to about 0.10, so gain 8 is read where the ADC samples, not at full
settling.

## Pins

| pin | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | analog in | column signal; full scale of the input change is +/-0.5/G V differential |
| outp, outn | analog out | to the ADC's sampling capacitors; common mode 0.8 V, full scale +/-0.5 V differential |
| vcm | analog in | 0.8 V reference; draws about 0.35 uA amplifying at tt |
| clk | digital in | 2.5 MHz, high = amplify |
| pd | digital in | power-down, high = off |
| g[1:0] | digital in | gain: 00 = 1, 01 = 2, 10 = 4, 11 = 8 |
| rst_n | digital in | resets the trim logic; the code goes to mid-scale (10000) |
| trim | digital in | a rising edge starts the offset search |
| code_in[4:0], code_load | digital in | loads a stored code at a rising clk edge |
| code[4:0], done | digital out | the trim code and the end of a search |

## Results

The figures below come from `signoff run signoff/nookgain.toml` in the run
of .ci/run on revision 1a5c54b, on a clean clone with an empty HOME. Every
bench simulates the core (pga_core), the bias generator (pga_bias) and the
comparator (pga_comp) from the extractions of their layouts (transistors with
their junction areas and Magic's C-only parasitics, parallel fingers merged),
and pga_sc and the trim logic's kit cells from their schematic netlists, with
pga_sc's estimated wire loads and an estimate of 10 fF on each output for
the wires between the leaves. The model row compares the real-number model
with those transistors, and the logic rows come from Icarus and the stock
OpenROAD flow. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res
and cap high), ff_hot (ff, 1.98 V, 85 C, res and cap low).

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| worst gain error at gains 1, 2, 4 (%) | at most 1 | 0.261 | 0.285 | 0.286 | pga |
| settling at gain 4, 1 V step to 0.1% (ns) | at most 160 | 111.7 | 155.2 | 85.4 | settle |
| gain error at gain 4 (%) | at most 1 | 0.257 | 0.280 | 0.273 | gain |
| trimmed offset at gain 4, worst of 10 samples (mV) | at most 1.0 | 0.60 | 0.57 | 0.64 | trim |
| untrimmed offset at gain 4, worst of 10 samples (mV) | reported | 7.00 | 7.02 | 7.05 | trim |
| trim reach beyond the untrimmed offset, least of 10 (mV) | at least 0 | 7.69 | 7.52 | 7.79 | trim |
| offset with the code trimmed at tt, worst of 10 (mV) | at most 1.5 (stretch) | 0.60 | 0.68 | 0.96 | trim |
| trim DAC largest step (mV) | at most 0.8 | 0.795 | 0.796 | 0.794 | trimdac |
| trim DAC reach each way (mV) | at least 12 | 12.23 | 12.20 | 12.24 | trimdac |
| phase margin, differential loop at gain 1, double injection at the OTA inputs (deg) | at least 55 | 85.1 | 92.6 | 84.4 | loop |
| phase margin, common-mode loop, worst state (deg) | at least 45 | 55.2 | 57.1 | 56.7 | loop |
| wake-up to 0.1% (us) | at most 1.5 | 0.59 | 0.84 | 0.59 | wake |
| supply current amplifying (uA) | at most 400 at tt | 353 | | | supply |
| power-down current (uA) | at most 1 at ff_hot | | | 0.39 | pdcur |
| bias start-up after a slow ramp (us) | at most 1.5 | 0 | 0 | 0 | startup |
| input-referred noise at gain 4, estimate (uVrms) | at most 200 (stretch) | 168 | 147 | 191 | noise |
| model against transistors, settled output at gain 4 (mV) | at most 1 | 0.020 | 0.019 | 0.065 | model |

| row | limit | figure | bench |
|---|---|---|---|
| failed checks of the trim logic's testbench around the model | 0 | 0 | logic |
| unknown outputs of the trim logic after reset, RTL and netlist | 0 | 0 | logic |
| routing and antenna violations after the stock flow | 0 | 0 | flow |
| worst setup slack, slow and fast corners, 5% derate (ns) | at least 0 | 188.37 | flow |
| worst hold slack, slow and fast corners, 5% derate (ns) | at least 0 | 0.162 | flow |

Gain 8 goes beyond the specification, so its rows are the project's own:

| row | limit | tt | ss_cold | ff_hot | ff_hot at 1.62 V | bench |
|---|---|---|---|---|---|---|
| gain error at gain 8, at the ADC's sampling edge (%) | at most 1 | 0.506 | 0.929 | 0.473 | 0.895 | pga |
| linearity at gain 8, five levels, at the sampling edge (% of 1 V) | at most 0.1 | 0.008 | 0.035 | 0.007 | | pga |
| settling at gain 8 to 0.1% from the clock edge (ns) | at most 200 (stretch) | 192.6 | 250.5, missed | 150.3 | | settle |
| input-referred noise at gain 8, estimate (uVrms) | at most 150 (stretch) | 95 | 84 | 108 | | noise |

The differential phase-margin row comes from `signoff sim
signoff/nookgain.toml loop` at each corner on revision a6b5403, with the same
netlists as the CI run. Its bench breaks the loop between the summing nodes
and the OTA inputs and combines a voltage and a current injection there by
Middlebrook's formula, because the input pair's gates are not light against
the capacitor network that drives the summing nodes, so the voltage
injection alone, which the bench also prints (pm_diff_v_deg), reads high
there. The common-mode row is read the same way at the CMFB's sense gates,
and the same run gave its figures again.

The supply and power-down rows run only at the corner where the
specification sets them, and the logic and flow rows once, because no analog
corner bears on them (the flow times its own slow and fast Liberty corners,
ss_n40C_1v60 and ff_n40C_1v95). Signoff marks the power-down row as met on
the schematic, because its bench holds pga_sc and the trim logic's kit
cells, which are not laid out. The noise figures are estimates from .noise
of the p2 network plus kT/C of the summing nodes, not a periodic noise
analysis. Wake-up is read at the ADC's sampling instants, and its release of
pd is swept over one clock period in 50 ns steps. Start-up prints 0 because
the reference is within 1% of its running current before the 20 us supply
ramp ends. Full settling at gain 8 misses 200 ns at ss_cold, as the plan
expected for a feedback factor of 0.10, but the sample that the ADC takes
there is within its 1% gain-error row.

Against the run on 62a07fd, the phase generator's RC delays, gain 8, the
extracted bias generator and comparator, the wider PMOS cascodes and the
estimated wires on the outputs moved these figures: settling at ss_cold from
153.3 to 155.2 ns, the worst gain error from 0.306 to 0.286%, the gain error
at ff, 1.62 V, 85 C from 0.738 to 0.541%, wake-up at ss_cold from 0.79 to
0.84 us, the common-mode phase margin from 59.5 to 55.2 degrees, and the
supply current from 356 to 353 uA. The mismatch samples are other draws now,
because every drawn leaf changed the netlists that the random draws follow.

The project's own rows, from the same run, hold as well except one row,
which signoff/pending lists, and one stretch row:

| row | limit | worst | where | bench |
|---|---|---|---|---|
| output common mode off vcm, end of a full-scale p2 (mV) | at most 50 | 10.1 | ss_cold | pga |
| Vds - Vdsat of every sink, source and tail (mV) | at least 50 | 78.1 | ss_cold | pga |
| the same at ff, 1.62 V, 85 C (mV) | at least 50 | 82.5 | ff_hot at 1.62 V | pga |
| worst gain error at ff, 1.62 V, 85 C (%) | at most 1 | 0.541 | ff_hot at 1.62 V | pga |
| error of a sample with g changed in p2 (1 to 4, 4 to 8, 8 to 4), and of the next (%) | at most 1 | 0.335 | ss_cold | pga |
| error of the first sample after wake, g changed in power-down (%) | at most 1 | 0.441 | ss_cold | wake |
| output common mode off vcm, each mismatch sample (mV) | at most 50 | 24.3 | ss_cold sample 5 | trim |
| gain error toward either swing end, each mismatch sample (%) | at most 1 | 0.375 | ss_cold sample 6 | trim |
| trim DAC reach each way, each mismatch sample (mV) | at least 12 | 11.94, missed in 1 of 30 | ss_cold sample 9 | trimdac |
| trim DAC largest step, each mismatch sample (mV) | at most 0.8 (stretch) | 0.913, missed in 29 of 30 | ss_cold sample 6 | trimdac |
| summing node to both outputs, worse side (fF) | at most 0.5 | 0 | extracted core | coupling |

The extraction holds coupling capacitors down to 0.001 fF, and none joins a
summing node to an output. The DAC's reach each way is at most 15.5 steps
and its step must stay under 0.8 mV, so a carry error at mid-scale of a few
tenths of a millivolt leaves one side short of 12 mV in a rare sample
(11.94 mV in ss_cold sample 9). Its nominal reach is 12.20 mV or more, and
the reach beyond each sample's own untrimmed offset, which is what the trim
needs, is 7.5 mV or more. The largest step under mismatch exceeds 0.8 mV in
every sample but one, because the nominal step is 0.795 mV. The half step
that the offset search leaves still keeps every trimmed offset under
1.0 mV.

## Quick start

You need the machine image's EDA tools on the PATH (xschem, ngspice with
its Icarus co-simulation library, Icarus Verilog, Yosys, Magic, Netgen and
KLayout) and the SKY130 PDK at `$PDK_ROOT`, plus `signoff`, the project's
sign-off tool. The build also uses Tcl and make from Debian (`apt-get install
tcl make`). `make all` builds the netlists, the trim logic, and the layouts of
the core, the bias generator and the comparator (build/layout/*.gds) with
their extractions for simulation. Magic's output goes to logs under
build/logs.

Run the whole amplifier at typical and print its table (every bench at tt,
the trim bench on its nominal sample, the drawn leaves from their
extractions). It names each run as it starts and keeps the tools' output in
build/logs. On f09c1b9, with the build already made, it took 3.3 minutes of
wall time and 12 CPU minutes on 8 cores.

```
make typical
```

Run the tests of the extractors and tools (settling, offset, trim reach,
coupling, the common-mode loop break, the model bench's slew, time constant
and comparison, the run-time table and the column-source table):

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

`signoff` is a tool this project needs, and four configurations are signed
off with it. Only a last line of SIGNOFF PASS is signed off. A run ends
SIGNOFF OPEN while an item of its configuration stands in signoff/pending,
which CI prints.

| configuration | what it holds | verdict on 1a5c54b |
|---|---|---|
| signoff/nookgain.toml | the whole amplifier: every bench at every corner, ten fixed-seed mismatch samples on the trim and trim DAC rows, the planted faults | SIGNOFF OPEN (trim DAC reach under mismatch) |
| signoff/core.toml | the drawn core alone: DRC (the kit's KLayout deck and Magic's full rules), LVS against the schematic, C-only extraction, and the trim DAC's step with the drawn bias generator | SIGNOFF PASS |
| signoff/pga_bias.toml | the drawn bias generator alone: DRC, LVS, C-only extraction, and its start-up after a slow supply ramp with the core's loads on its lines | SIGNOFF PASS |
| signoff/pga_comp.toml | the drawn comparator alone: DRC, LVS, C-only extraction, and its input-referred offset sigma over 30 fixed-seed samples at tt | SIGNOFF PASS |

In the CI run on 1a5c54b the whole amplifier held every row at every corner
but one project row, the trim DAC's reach under mismatch, which
signoff/pending lists. The stretch rows of gain 8's full settling and of the
DAC's largest step under mismatch are printed as missed and gate nothing.
All four planted faults made their rows fail. They are a gain decode moved
ahead of its retiming (gain_change), the summing-node wires run beside the
outputs in the core's layout (summing_coupling), one reference resistor of
the bias generator drawn ten times too long in its schematic and layout,
which slows the slew and bandwidth that the model takes (settle_g4, missed
at ss_cold), and the comparator's decision read with the wrong sense in the
trim logic (logic_bench). The core's trim DAC step held at 0.794 to
0.796 mV, the bias generator started within its ramp at every corner, and
the comparator's offset sigma was 4.85 mV (at most 10). The core measures
48,164 um2, the bias generator 8,473 um2 and the comparator 3,686 um2.

Every configuration simulates the drawn leaves from the project's own
extraction (layout/extract.tcl), which merges parallel fingers into one
instance each and runs four to five times faster in ngspice than signoff's
extraction. Signoff checks it against the schematic and against signoff's
own capacitance, and the coupling bench reads the core's. The layout notes
compare the two extractions.

### CI time

The run of .ci/run on 1a5c54b, on a clean clone with an empty HOME and 8
cores and nothing else running, took 1,224 s (20 minutes) of wall time and
8,528 s (142 CPU minutes), within the budget of 25 minutes and 150 CPU
minutes but above the 120 CPU minutes aimed at. .ci/run prints the CPU time
of each configuration and the run time of each bench (tools/runtime.tcl,
which adds up the span of each run's folder). All of signoff's jobs ran at
once, so the runs' wall times stand for their CPU times.

| configuration and bench | runs | minutes |
|---|---|---|
| nookgain: trim | 30 | 89.2 |
| nookgain: wake | 3 | 13.0 |
| nookgain: model | 3 | 8.3 |
| nookgain: trimdac | 33 | 8.1 |
| nookgain: pga | 4 | 3.4 |
| nookgain: settle | 3 | 3.0 |
| nookgain: flow | 1 | 1.4 |
| nookgain: gain | 3 | 1.2 |
| nookgain: loop, logic, pdcur, supply, noise, startup, coupling | 15 | 2.8 |
| nookgain: faults (builds 4.9, pga 2.8, settle 2.9, logic 0.6, coupling 0.1) | | 11.3 |
| nookgain: extractions and DRC of the leaves | | 0.1 |
| core | | 1.1 (71 s CPU) |
| pga_bias | | 0.2 (17 s CPU) |
| pga_comp | | 2.8 (171 s CPU) |
| build and tests | | about 1 |

The trim samples still cost most. A sample at tt ran for 109 to 141 s in
the CI run, and one at ss_cold or ff_hot for 105 to 148 s plus 60 to 101 s
for the search repeated at tt, against the 90 s and 120 s that the plan
allows. Run alone on 14df68d, the first sample at ss_cold took 106 s plus
75 s. Against
the run on 3d27162 (195 CPU minutes), these cuts brought the time down,
with no sample, corner or row cut:

- The search takes two clocks a bit in place of three, and the trim
  bench's schedule is six periods shorter; the search repeated at tt stops
  where the trimmed offset would be read.
- Every transient runs on ngspice's KLU solver, chosen again after each
  `reset` (the wake bench), with a step limit of 5 ns in the clocked benches
  and 0.5 ns in the settling bench. A trim sample at tt fell from 162 to
  72 s (on the circuit of fd22b45), the settle bench at ss_cold from 179 to
  47 s and the wake bench at tt from 430 to 200 s (on that of 05d26c4), with
  the same codes, offsets and settling times and gain errors moved by at most
  0.003 percentage points.

Gain 8, the extracted bias generator and comparator and the RC delays then
added about a quarter to every transient that holds them, and the new
configurations of the bias generator and the comparator added 3 CPU minutes.

### Runs outside CI

These longer runs stay outside CI, and their results are recorded here and
in the notes:

- `make column-source` runs the settle bench at gain 4 at tt and ss_cold
  for source resistances of 1, 2, 5 and 10 kOhm and line capacitances of 0,
  1 and 2 pF a side. On 8e8ec73 only 1 kOhm kept 160 ns at ss_cold (157.0 ns
  with 2 pF a side; 2 kOhm gave 161.6 ns with no line). The datasheet gives
  the table.
- `make crossings` runs each block's shortest bench at the ten crossings of
  process, supply, temperature and passives in benches/crossings.toml, and
  the phase check of pga_sc at every corner and crossing. On 813c8bd (RC
  delays in the phase generator, extracted core, nominal sample) every row
  held at all ten, and the p1e lead and every non-overlap were 2.31 to
  5.38 ns. It was not repeated after gain 8, the drawn bias generator and
  comparator and the wider cascodes.
- `make mismatch` runs the trim and trimdac benches over 100 fixed-seed
  samples at tt. On 059975f (extracted core, before the kit-cell phase
  generator) the worst trimmed offset was 0.707 mV, the least trim reach
  beyond the untrimmed offset 5.66 mV, the DAC's reach each way at least
  12.017 mV, and its largest step 0.807 to 0.972 mV. It was not repeated on
  the present circuit.

## Layout of the repository

| folder | contents |
|---|---|
| cells | leaf cells: xschem schematics and symbols drawn by hand; pga_sc, the one leaf not yet drawn, carries its estimated wire loads as capacitors; pga_trimdac is typed out by tools/gen_trimdac.tcl |
| spice | the hand-written top level (pga.spice), the bench's ADC front end and the estimated wires between the drawn leaves |
| layout | the layouts of the core, the bias generator and the comparator (pga_core.tcl, pga_bias.tcl, pga_comp.tcl), their extraction for simulation (extract.tcl), and the render of their pictures |
| rtl | the trim search and the real-number model of the amplifier, in SystemVerilog |
| logic | synthesis of the trim logic to kit cells, its conversion to SPICE, and its run through the stock OpenROAD flow (flow.tcl, flow.mk, pga_trim.sdc) |
| benches | ngspice decks, one a bench, and the trim logic's testbench and reset test; include/ holds shared set-ups |
| tcl | the extractors (package measure: settling, offset, trim reach, coupling, the common-mode loop break, step response and stimulus), and the trim, loop, coupling, model and logic benches |
| tests | tcltest tests of the extractors and of the run-time and column-source tables; cases/ holds the raw files typed out by cases/generate.tcl and small netlists written for the coupling and loop-break tests; faults/ holds the planted faults |
| signoff | the four configurations, the locked limits and the open items |
| tools | the trim DAC's schematic writer, the netlister, the schematic renderer, the datasheet plots, the phase check of pga_sc, the table of run times by bench and the column-source table |
| doc | the datasheet and its plots (doc/plots, made by tools/plots.tcl), the design review table, the notes on each cell, the schematics, the model, the logic, the layout and the verification, the pictures of the drawn leaves (make layout-png) and those of the schematics (make schematic-png) |

## Open items

signoff/pending lists every row that is not met and every part not built
yet, each with its reason.
