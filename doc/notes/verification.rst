Verification notes
==================

These are the failures met in the benches and extractors, each with its
cause and fix.

ADC switch at ss_cold. The bench's ADC front end was first a regular-
threshold transmission gate. At 1.05 V and ss_cold both of its devices are
close to off, so the 1 pF sampling capacitor charged through hundreds of
kOhm. The amplifier's output then carried a tail of about 3% of the step
with a time constant near 80 ns, which gave a settling time of 281 ns and a
gain error of 1.6% at ss_cold. The ADC's gate is now made of LVT devices.

Clock bridge into d_cosim. The first adc_bridge had separate low and high
thresholds. An edge passing between them went through an unknown level, and
Icarus counted a rising edge on the way into it and another on the way out,
so the trim logic ran at twice the clock rate and decided on outputs that
had integrated for half the time. The trimmed offset reached 1.75 mV at tt.
The bridge now has a single threshold at vdd/2.

Steps in the settling record. The extractor first took every zero crossing
of the input difference as a step, including the input coming back to zero
at the end of a phase, and it took the final value from the last sample of
the window, where the ADC's switch opening had already moved the output.
Steps are now strict crossings from one sign to the other, and the window
ends 5 ns before the falling clock edge.

Loop bench netlist. The loop bench builds the core from its sub-cells so
that the loops can be broken inside it, but sign-off includes only the
netlists of the leaves that a deck instantiates. The bench therefore holds
one unpowered pga_core, every pin on vss, to bring that netlist in.

Gain flip-flops in the noise bench. The operating point with clk held high
settles the retiming flip-flops on a state of their own (gain 1 at tt), and
a nodeset does not move them. The output noise does not depend on the
selection, because every group plate sits on an AC ground and the feedback
factor is the same at every gain, so the bench refers the output noise to
the input through four times the measured gain of the selection. It prints
the selection it found.

Input common mode of the trimdac bench. The bench first closed the OTA as a
unity-gain buffer with each output tied to the opposite input, so the input
pair sat at the output common mode rather than at vcm. The DAC's steps,
referred to the input, then moved with the common-mode error of the corner,
and the full run after the CMFB's first change missed the trim_lsb row
(figure not kept). The bench now feeds the output difference back through
two behavioural sources that hold the input common mode at vcm, as the
switched-capacitor network does in the amplifier.

Logic path in a folder with capitals. The first CI run on a clean clone in a
temporary folder (/tmp/tmp.bK4Q...) failed every trim sample, and one sample
never ended. ngspice lowercases the d_cosim model line, so vvp was asked for
a file that does not exist. It printed "Unable to open input file", the
search never ran, and in one sample the co-simulation thread and ngspice then
waited on each other forever. The deck now names the compiled logic by its
bare file name and ngspice runs in the run folder. The bench fails on vvp's
message if it appears.
