Trim logic
==========

Design
------

pga_trim (rtl/pga_trim.sv) finds the trim code by a binary search on the
comparator's decisions and then holds it. A rising edge of trim passes two
synchronising flip-flops and an edge detector, so the search starts at the
third rising edge of clk after the request. It first sets the code to
mid-scale (10000) and then tests each bit from the MSB in two clocks: one
with out_reset high, which shorts the outputs, and one in which the open-loop
OTA integrates its offset. The comparator decides at the falling edge inside
the integration clock, 200 ns after the reset ends, and the logic reads its
latched decision at the next rising edge. The trial bit is kept when the
decision is 1 (the output still sits high), and the next bit is set. done
rises at the 13th rising edge after the request, 5.2 us at 2.5 MHz, in the
same clock in which trim_mode,
search and out_reset fall. These three controls come from flip-flops, so that
no decoding glitch reaches a switch.

=============  =========  ===================================================
Pin            Direction  Function
=============  =========  ===================================================
clk            in         2.5 MHz clock of the amplifier
rst_n          in         asynchronous reset, low active: code 10000, done and
                          every control low
trim           in         a rising edge starts a search while the logic is idle
code_load      in         loads code_in at a rising edge of clk while idle
code_in[4:0]   in         stored code
decision       in         comparator output, 1 while the output sits high
code[4:0]      out        trim code to the DAC
done           out        high from the end of a search to the next search or
                          reset
search         out        high during a search, switches on the DAC's search cell
trim_mode      out        high during a search, sets the switches for trim
out_reset      out        high in the first clock of each bit
=============  =========  ===================================================

Read from the RTL, a trim edge and a code_load are both ignored during a
search, and the start of a search has priority over a code_load at the same
clock edge. Because rst_n also clears the trim synchroniser, a trim input that
is still high when rst_n is released is taken as a new edge, and a search
starts at the third rising edge after the release. The testbench checks all
four.

The search took three clocks a bit, two of them integrating, until the
trim bench's cost had to come down. With one integration clock the output
has 200 ns to move before the strobe, and one LSB at the OTA input gives
about 80 mV between the outputs at tt (read from the trim bench's record of
the nominal sample), so the comparator's worst offset of ten samples, 11 mV,
stands for about 0.11 mV at the input. The trim bench on the extracted core
gave the same codes and the same offsets to four digits with either search:
at tt on the nominal sample, at ss_cold on samples 1 and 2 and at ff_hot on
samples 1 to 3 (``signoff sim signoff/nookgain.toml trim --corner C
--samples N``, revisions fd22b45 and its successor with the shorter search,
the KLU solver and a 5 ns step limit).

Running the benches
-------------------

Both benches are command benches of signoff/nookgain.toml with no corner:
``logic`` (tcl/logic_bench.tcl) runs the reset test and the testbench in
Icarus, and ``flow`` (logic/flow.tcl) takes the logic through the stock
OpenROAD flow. You run them, after ``make logic``, with

::

   make logic-bench

which calls ``signoff sim signoff/nookgain.toml logic flow --corner tt -j 1``.
``make flow`` runs the flow script alone into build/flow. The logic bench
fails at once if build/logic/pga_trim.v is older than rtl/pga_trim.sv or
logic/synth.tcl, so a stale netlist is never tested. Note that a git
checkout of the RTL makes it newer, and ``make logic`` is then needed.

Reset test
----------

benches/pga_trim_reset.sv starts with every input unknown (x), clock
included. It asserts rst_n with the clock still unknown, then clocks three
periods in reset with the data inputs unknown, one with them all high, one
with them all low and one unknown again, and holds the clock unknown for half
a period. rst_n is then released between clock edges with trim and code_load
low, while code_in and decision stay unknown, because an idle logic must not
pass either on. Eight more clock periods follow. After each clock edge and
after each change of rst_n the test records every output bit that is x or z.
It counts each of the nine output bits once if it was ever unknown, and
prints the count as ``unknown_outputs``.

The test runs twice: on the RTL, and on the gate-level netlist
build/logic/pga_trim.v, which Yosys maps to the kit's cells with the typical
Liberty (logic/synth.tcl). The gate-level run uses the kit's functional models
($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog, primitives.v and
sky130_fd_sc_hd.v), which need ``FUNCTIONAL`` and ``UNIT_DELAY`` defined
(``-DFUNCTIONAL -DUNIT_DELAY=#1``) and no ``USE_POWER_PINS``. The bench
prints the sum of both runs.

A scratch copy of the RTL without the reset of done gave
``unknown_outputs = 1``, so the test sees a register left out of the reset.

Testbench around the model
--------------------------

benches/pga_trim_bench.sv connects pga_trim to the real-number model
(rtl/pga_model.sv) as in the amplifier: code, search, trim_mode and out_reset
drive the model, and its decision, latched at the falling edge of clk, comes
back. The model runs with its built-in typical parameters (no +pga_params),
at gain 4 with its inputs on vcm. Each offset case sets the model's untrimmed
offset with set_offset, raises trim in the low phase of clk, and follows the
search clock by clock. Every search must:

* start at the third rising edge with trim_mode and search high, and keep
  them high until done,
* have exactly five clocks with out_reset high,
* raise done at exactly the 13th rising edge, with no done before, and never
  take more than 40 clocks,
* drop trim_mode, search and out_reset with done, and hold the code and done
  for the following clocks,
* end on the code that a binary search reaches on the model's decisions,
  computed by the bench from offset_at(code, 1) > 0,
* end within one code (one LSB) of the code that minimises
  \|offset_at(code, 0)\|, and exactly on the end code past the DAC's reach.

The cases use fixed values only. Limits are counts of clocks, and the whole
bench stops after 20,000 clocks.

=====================================  =======  ================================================
Case                                   Count    What it checks
=====================================  =======  ================================================
reset values                           1        code 10000, done and controls low, in reset and
                                                after release
zero offset                            1        search at zero
ties                                   6        offsets where codes c and c + 1 leave the same
                                                residual (c = 0, 7, 15, 16, 23, 30)
decision on zero                       6        offsets where the trial code c decides on exactly
                                                zero (c = 16, 24, 8, 1, 17, 31)
reach ends                             2        offsets that codes 0 and 31 cancel exactly
sweep                                  81       -16 to +16 mV in 0.4 mV steps, both signs and past
                                                the reach
past the reach                         6        +/-20, +/-50 and +/-300 mV
code_load while idle                   4        01011, 00000, 11111 and 10101 load at the rising
                                                edge, not before, keep done, and hold after
                                                code_load falls
code_load during a search              1        a one-clock load in the 9th clock is dropped
code_load at the start of a search     1        a load at the edge that starts a search is
                                                dropped, and the code starts from 10000
trim during a search                   2        a second edge in the 9th clock, held high to six
                                                clocks after done, neither restarts nor follows
                                                the search, and a new edge then starts one
rst_n during a search                  2        rst_n in an out_reset clock clears code to 10000
                                                and every control at once, nothing resumes after
                                                release, and a new search then works
rst_n after done                       1        done falls and code returns to 10000 at once
trim held high through a reset         1        a trim raised in reset and held over the release
                                                starts a search at the third rising edge after it
=====================================  =======  ================================================

The bench reports each case as it runs and prints ``failures`` at the end.

Stock flow
----------

logic/flow.tcl runs the flow of $FLOW_HOME (platform sky130hd) with the
design configuration logic/flow.mk and the constraints logic/pga_trim.sdc,
up to its final report (``make finish``). The flow synthesises the RTL itself
with Yosys and its slang front end, so its netlist is not the one of
``make logic``. Every output goes to WORK_HOME, the folder ``flow`` of the
bench's run folder, or build/flow outside signoff, and the script fails if
any file under $FLOW_HOME is newer than its start. The flow's LVS is left
out, because it fails as installed.

==========================  ====================================================
Setting                     Value
==========================  ====================================================
clock                       400 ns (2.5 MHz)
decision                    input delay 0 to 10 ns after the falling edge of clk
other inputs                input delay 0 to 80 ns (20% of the period)
outputs                     output delay 0 to 80 ns, 20 fF load
input drivers               sky130_fd_sc_hd__buf_2
derate                      0.95 early, 1.05 late, on every delay
CORNERS                     slow (ss, 1.60 V, -40 C), fast (ff, 1.95 V, -40 C)
HOLD_SLACK_MARGIN           0.1 ns
CORE_UTILIZATION            40%
NUM_CORES                   2
==========================  ====================================================

The slow Liberty file is the kit's ss corner closest to the lowest supply of
1.62 V, and the fast one the ff corner closest to 1.98 V. Scratch runs of
OpenSTA on the final database with each of the kit's corners near the supply
range gave the least setup slack with ss_n40C_1v60 (188.34 ns against 188.61
ns with ss_100C_1v60) and the least hold slack with ff_n40C_1v95 (0.178 ns
against 0.179 ns with ff_100C_1v95). The port delays do not depend on the
clock tree, so the flow's own timing repair after the tree is kept
(SKIP_CTS_REPAIR_TIMING is not set).

After the flow, the script reads the detailed router's last count of
violations in 5_2_route.log and checks that 5_route_drc.rpt lists as many.
It then runs OpenSTA on 6_final.odb with the flow's extracted parasitics
(6_final.spef, one RC corner), once with the slow Liberty and once with the
fast, the constraints and the derate loaded, and the clock propagated. Each
run prints the worst setup and hold slack over every path group, the
asynchronous reset included, and the count of check_antennas. The bench
prints ``violations`` (routing plus antenna violations), and
``setup_slack_ns`` and ``hold_slack_ns``, the worst of the two corners. A
missing view, report or count fails the bench.

Results
-------

==========================  =========  ============================================
Figure                      Value      Run
==========================  =========  ============================================
unknown_outputs             0          logic: RTL 0, gate-level netlist 0
failures                    0          logic: 115 cases
violations                  0          flow: 0 routing, 0 antenna
setup_slack_ns              188.34     flow: slow corner, decision to code[3]
hold_slack_ns               0.178      flow: fast corner, code_load to code[1]
==========================  =========  ============================================

The figures come from ``signoff sim signoff/nookgain.toml logic flow
--corner tt``. The logic bench takes about 35 s on one core, most of it the
testbench (115 cases, 0.92 ms of simulated time). The flow
takes about 60 s of wall time and 75 s of CPU time (user and system) with
NUM_CORES = 2, and the two OpenSTA runs about 2 s more. Detailed routing
needed three iterations (7, 1 and 0 violations). The routed block is 48.76 um
square and holds 110 cells besides taps and fill: 18 flip-flops, 3 clock
buffers, and 26 buffers that the flow added (9 on inputs, 9 on outputs, 7 for
hold and 1 in placement). The large setup slack is that of the
decision, which arrives 10 ns after the falling edge of clk.

Planted fault
-------------

tests/faults/decision_sense.patch reads the comparator's decision with the
wrong sense in the search (``if (decision)`` in place of ``if (!decision)``).
Each bit is then cleared while the output sits high and kept while it sits
low, so the search runs away from the code that cancels the offset. The
``[[fault]]`` entry decision_sense in signoff/nookgain.toml rebuilds the logic
with ``make logic`` and must make the row logic_bench fail. With the patch
applied, the bench counted 238 failed checks (``failures = 238``), and the
reset test still printed ``unknown_outputs = 0``, because the fault leaves
every register reset.

In the CI run on 62a07fd, signoff's faults check planted the patch in a copy,
rebuilt the logic and ran the row logic_bench, which failed, while the row
held without the patch. A run of ``signoff run signoff/nookgain.toml --only
faults`` at two jobs first ran every row without faults and did not end
within signoff's 60 minutes, so that check is only worth running on the whole
machine.

Residual of the search with the model
-------------------------------------

The search keeps a bit while the offset with the search cell on is above
zero, so it ends on the highest code at which that offset is still positive.
The first typical parameters of the model gave its search cell (search_step)
the same sign as its LSB, a guess made before the model bench had measured
it. With them every search that ended above code 0 left 0.5 to 1.5 LSB, always
positive, and at zero offset it ended on code 15 with one LSB left. The model
bench measured the search cell at +0.392 mV against an LSB of -0.787 mV at tt,
and the model's typical parameters now hold those figures. The search then
leaves at most half an LSB of either sign, as the architecture describes under
Operation and as the transistor trim bench shows (at most 0.48 mV at the OTA
input in its mismatch runs). In the bench run on the model's current
parameters the largest residual within the reach was 0.3935 mV (0.50 LSB), in
the cases that tie two codes.

Failures met
------------

Timing each corner. The first STA step loaded both corners in one OpenSTA
session and asked for the worst slack of each by corner. The OpenROAD
installed here replaces corners with scenes, and report_worst_slack has no
corner option, so the step stopped with an error and the bench failed. Each
corner is now timed in its own OpenSTA run with one Liberty file loaded.

Fault check on an unbuilt clone. The first run of
``signoff run signoff/nookgain.toml --only faults`` judged every fault as
failing without its fault too. The clone had only the logic built, so every
analog row gave no value, and the RTL had been checked out again after the
fault's patch was made, so the logic bench refused the older netlist. The
clone was then built with ``make all`` before the check.
