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

KLU after a reset. The wake bench runs one transient for each release of pd,
with alterparam and reset between them. With ``option klu`` set once before
the loop, a release took 34 s at tt and spent as much time factoring as the
trim bench's transient did with KLU on: reset puts the default solver back.
The option now follows each reset, and a release takes 22 s (scratch run of
the wake deck with one release, ngspice's rusage, on 05d26c4's circuit).

Operating point of the gain-8 noise run. The noise bench holds the gain
register's latches open through 1 kOhm on their retime net, so that the
operating point picks the groups of the gain under test. Once gain 8, the RC
delays and the extracted leaves were merged, the operating point of the
gain-8 .noise failed at ff_hot ("Transient op failed, timestep too small",
singular matrix at the latches' inner nodes), although the ``op`` just before
it had converged. A 100 or 10 Ohm pull moved the failure elsewhere. With
gmin at 1e-10 every operating point of the bench converges at the three
corners, and the figures moved by under 0.01 uV (gain 4: 167.896 against
167.89 at tt, 191.616 against 191.611 at ff_hot).

Trim DAC reach under mismatch. The project row that holds the DAC's reach
each way in every mismatch sample (at least 12 mV) missed in one sample once
the bias generator was simulated from its extraction: 11.79 mV in ss_cold
sample 5 on 05d26c4, and 11.94 mV in ss_cold sample 9 after the wider
cascodes, against 12.03 mV at worst before. The random draws follow the order
of the devices in the netlists, and the drawn leaves changed that order, so
the samples are other draws of the same spread rather than a worse circuit:
the nominal reach stayed at 12.20 mV. Each side of the transfer spans at most
15.5 steps of at most 0.8 mV, so the row has about 2% of room for the carry
error at mid-scale. The row stands in signoff/pending.

Bench repairs
-------------

Each repair below changes a bench and leaves the circuit alone. Every figure
comes from the schematic netlists (leaf cells with junction areas and
estimated wire loads) and from one run of
``signoff sim signoff/nookgain.toml BENCH --corner CORNER --samples 0 -j 1``,
that is, the nominal sample with no mismatch.

Trim reach. The trim bench referred the output step between codes 0 and 31
to the OTA input through the designed LSB (vcm/1008), so its noise gain
scaled with the DAC and a DAC of any strength printed the same reach. The
deck now also records the summing nodes (``xpga.xp``, ``xpga.xn``) at the
end of the same two p2 phases. The OTA holds its own input at minus its
offset, so the summing nodes move by the DAC's span referred to the OTA
input, and the noise gain is the output step over that step
(``measure::trim_reach``). A scratch copy of the core netlist with a second
top resistor in the DAC's divider, which halves dV, shows the difference.

.. list-table::
   :header-rows: 1

   * - Run (tt unless named)
     - noise gain
     - DAC span (mV)
     - reach_margin_mv
   * - old bench
     - 5.594
     - 24.60 (designed)
     - 12.302
   * - new bench
     - 5.650
     - 24.362
     - 12.181
   * - old formula, ff_hot
     - 5.692
     - 24.60 (designed)
     - 12.302
   * - new bench, ff_hot
     - 5.746
     - 24.373
     - 12.186
   * - old formula, half dV
     - 2.838
     - 24.60 (designed)
     - 12.302
   * - new bench, half dV
     - 5.650
     - 12.358
     - 6.179

The rows of the old formula at ff_hot and with half dV come from the new
bench's runs, with the old formula applied to their raw files. The old
formula printed 12.302 mV in all three runs. The half-dV netlist was never
committed.

Settling sequence. The settle bench stepped the input 500 ns into a 1.4 us
p2, so it never saw the start of p2: the release of S_or, the non-overlap,
and the ADC's 1 pF closing with the previous sample of the other sign on it.
Two ordinary periods at 2.5 MS/s now follow the long phases. They carry
full-scale samples of opposite signs, and the first is opposite to the end
of the last long phase. The specification's settling row asks for 0.1% of
the final value within 160 ns. The bench takes the final value 5 ns before
the falling clock edge and times each sample from the rising clock edge
(``measure::sample_steps``). settle_ns is the worst of the two long-phase
steps and the two samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_ns before
     - long-phase steps after
     - samples after (+, -)
     - settle_ns after
   * - tt
     - 99.092
     - 99.092, 98.787
     - 100.52, 100.24
     - 100.52
   * - ss_cold
     - 134.6
     - 134.63, 134.15
     - 132.57, 132.20
     - 134.63
   * - ff_hot
     - 76.0
     - 75.967, 75.759
     - 78.01, 77.82
     - 78.01

The ss_cold and ff_hot figures before the repair are those of the README's
table (``make signoff``).

Wake-up phases. The wake bench released pd at two phases, 5 ns after a
rising and 5 ns after a falling clock edge, so its figure could only move in
steps of the 400 ns sampling grid. It now releases pd at eight phases 50 ns
apart over one clock period (605 to 955 ns) and reports the worst. At tt
wake_us is 0.593 us before and after, and 0.593 us at ss_cold after. Every release from 605 to 955 ns first
holds at the sample at 1198 ns, so the worst release is the one just after
a rising edge, whose p2 is lost.

Kit path of the power-down bench. The pdcur bench included the kit's cell
library by an absolute path. It now names it under ``$PDK_ROOT``, which
ngspice expands. Under signoff the line is replaced by the kit cells that the
deck uses, as before. ipd_ua is 0.30592 uA at ff_hot and 0.0037 uA at tt,
the same as before.

Common-mode loop break. The loop bench broke the common-mode loop with one
voltage injection at the CMFB's sense gates. The sense side there (two
55 fF feed-forward capacitors and the native gates) is not light against
the outputs' 0.2 pF in the reset and trim states, so a voltage injection
alone reads the loop gain high. The bench now makes a second AC run with a
current injected into each sense node, the voltage sources left as
ammeters, and combines the two runs by Middlebrook's double-injection
formula, T = (Tv Ti - 1)/(Tv + Ti + 2), where Tv is the voltage ratio and
Ti the current ratio at the break (R. D. Middlebrook, "Measurement of loop
gain in feedback systems", International Journal of Electronics, 1975; Tian's
method gives the same loop gain). On a test loop of a controlled source,
a source resistance and an RC load, the formula matched the return ratio of
the controlled source at every frequency. The voltage-injection figures stay
printed as ``pm_cm_v_deg_STATE``, and the combined ones as
``pm_cm_dbl_deg_STATE``.

.. list-table::
   :header-rows: 1

   * - State
     - tt, voltage
     - tt, double
     - ff_hot, voltage
     - ff_hot, double
     - ss_cold, voltage
     - ss_cold, double
   * - amplify
     - 57.73
     - 56.24
     - 52.13
     - 50.70
     - 63.33
     - 61.77
   * - reset
     - 54.87
     - 43.54
     - 54.62
     - 43.78
     - 59.55
     - 46.77
   * - trim
     - 55.05
     - 43.55
     - 54.88
     - 43.85
     - 59.67
     - 46.76

The two differ by 11 degrees in the reset and trim states at tt and ff_hot,
so pm_cm_deg is now the worst state of the double injection. It is 43.54
degrees at tt and 43.78 degrees at ff_hot, under the specification's 45
degrees, and 46.76 degrees at ss_cold. The feed-forward capacitors were
then enlarged from W=L=5 to W=L=7, and the double injection now reads 59.2,
62.7 and 58.7 degrees at tt, ss_cold and ff_hot (see the design failure
"Common-mode margin with the ADC off" in the pga_core notes). With the
larger capacitors the voltage injection alone reads 21 to 22 degrees high in
the reset and trim states.

Differential loop break. The differential loop is broken between the
summing nodes (xp_sc, xn_sc) and the OTA inputs. The summing nodes are
driven through the capacitor network, and the load side is the input
pair's gates, which is not light against it, so the bench reads this loop
too by a voltage injection and a current injection (1 A into each OTA
input, in opposite phase, the voltage sources left as ammeters), combined by
the same formula. pm_diff_deg is the combined figure; the voltage injection
alone stays printed as ``pm_diff_v_deg``, and the unity-gain frequencies as
``ugf_diff_v_mhz`` and ``ugf_diff_dbl_mhz``. ``signoff sim
signoff/nookgain.toml loop`` on a6b5403 (extracted core, bias generator and
comparator, pga_sc from its schematic, ADC tracking, gain 1):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - phase margin, voltage injection alone (deg)
     - 93.86
     - 97.76
     - 94.32
   * - phase margin, double injection (deg)
     - 85.14
     - 92.65
     - 84.40
   * - unity-gain frequency, voltage injection alone (MHz)
     - 13.22
     - 5.42
     - 17.43
   * - unity-gain frequency, double injection (MHz)
     - 11.50
     - 5.02
     - 14.90

Crossings
---------

The CI corners pair slow transistors with high passives, 1.62 V and -40 C,
and fast transistors with low passives, 1.98 V and 85 C. The specification's
ranges allow other combinations as well, and the ones that can hurt are the
corners of benches/crossings.toml, which includes the configuration and adds
them:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - res and cap
   * - ``tt_162v_85c_rclow``, ``tt_162v_85c_rchigh``
     - tt
     - 1.62
     - 85
     - low, high
   * - ``ss_162v_85c_rclow``, ``ss_162v_85c_rchigh``
     - ss
     - 1.62
     - 85
     - low, high
   * - ``ff_162v_85c_rclow``, ``ff_162v_85c_rchigh``
     - ff
     - 1.62
     - 85
     - low, high
   * - ``ff_198v_85c_rchigh``
     - ff
     - 1.98
     - 85
     - high (ff_hot with its passives swapped)
   * - ``ss_162v_m40c_rclow``
     - ss
     - 1.62
     - -40
     - low (ss_cold with its passives swapped)
   * - ``ff_198v_m40c_rclow``, ``ff_198v_m40c_rchigh``
     - ff
     - 1.98
     - -40
     - low, high

``make crossings`` runs each block's shortest bench once at every one of
these corners, on the nominal sample, with
``signoff sim benches/crossings.toml`` and ``JOBS`` runs at a time (three
unless you set it). It writes its runs under build/crossings/sim and its log
to build/crossings/crossings.log, and prints the rows. It then runs the phase
check of pga_sc alone (tools/phases.tcl, see Phase timing in the pga_sc notes)
at the three CI corners and at every crossing, two runs at a time, and writes
it to build/crossings/phases.log. It fails if a row is missed or if the p1e
lead or a non-overlap is under 2 ns at any corner. The rows that hold a
mismatch run (the trim bench's) are left out there, so the trim figures below
are held to their limits by hand.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Run time at tt
   * - pga_core, pga_sc, pga_bias
     - pga (gains 1, 2 and 4, gain change in p2)
     - 28 s
   * - pga_core (trim DAC)
     - trimdac
     - 6 s
   * - pga_bias
     - startup
     - 1 s
   * - pga_comp
     - trim (the only bench that strobes the comparator)
     - about 100 s, 3 to 4 minutes off tt because the search first runs at tt

Note that the rows sat_margin_ff_162v and function_ff_162v also run the pga
bench at 1.62 V at each corner of the set, because ``--corner`` replaces a
row's corners but keeps its ``at``.

The first run missed the saturation row at four corners. Every other figure
of the four benches held its limit. The limiting device was the LVT
common-mode part of the folding sources in every case (see "Headroom at
1.62 V, 85 C and res low" in the pga_core notes). After the change described
there, the whole set holds. Each cell below gives the figure before and
after the change, and the result is that of the run after it. Both runs are
``make crossings`` on the schematic netlists (leaf cells with junction areas
and estimated wire loads), the first on revision dab33ef and the second on
revision 9ecea64.

The pga bench, before and after (``make crossings``, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_err_worst_pct (at most 1)
     - cm_excursion_mv (at most 50)
     - sat_margin_mv (at least 50)
     - gain_change_err_pct (at most 1)
     - Result
   * - ``tt_162v_85c_rclow``
     - 0.920 / 0.661
     - 17.7 / 15.5
     - 13.1 (miss) / 60.8
     - 0.242 / 0.161
     - pass
   * - ``tt_162v_85c_rchigh``
     - 0.587 / 0.480
     - 11.1 / 9.7
     - 67.6 / 103.3
     - 0.135 / 0.110
     - pass
   * - ``ss_162v_85c_rclow``
     - 0.939 / 0.645
     - 24.3 / 21.3
     - 6.3 (miss) / 55.1
     - 0.219 / 0.135
     - pass
   * - ``ss_162v_85c_rchigh``
     - 0.585 / 0.460
     - 16.9 / 15.3
     - 65.8 / 101.9
     - 0.124 / 0.092
     - pass
   * - ``ff_162v_85c_rclow``
     - 0.937 / 0.705
     - 10.6 / 9.1
     - 17.2 (miss) / 64.5
     - 0.280 / 0.204
     - pass
   * - ``ff_162v_85c_rchigh``
     - 0.612 / 0.522
     - 3.7 / 2.5
     - 67.2 / 104.8
     - 0.159 / 0.143
     - pass
   * - ``ff_198v_85c_rchigh``
     - 0.273 / 0.248
     - 3.1 / 4.5
     - 109.5 / 112.8
     - 0.020 / 0.018
     - pass
   * - ``ss_162v_m40c_rclow``
     - 0.461 / 0.357
     - 18.8 / 16.5
     - 26.4 (miss) / 59.6
     - 0.025 / 0.016
     - pass
   * - ``ff_198v_m40c_rclow``
     - 0.270 / 0.239
     - 0.7 / 1.8
     - 58.9 / 85.6
     - 0.005 / 0.004
     - pass
   * - ``ff_198v_m40c_rchigh``
     - 0.227 / 0.211
     - 5.7 / 6.7
     - 79.5 / 87.4
     - 0.004 / 0.003
     - pass

At the two corners of fast transistors, 1.98 V and -40 C, the new rows
also run the pga bench at 1.62 V. After the change it gives a worst gain
error of 0.357% and 0.302% there, and a saturation margin of 56.5 mV and
79.6 mV (res and cap low, high).

The trimdac bench:

.. list-table::
   :header-rows: 1

   * - Corner
     - lsb_mv (at most 0.8)
     - range_mv (at least 12)
     - Result
   * - ``tt_162v_85c_rclow``
     - 0.7935 / 0.7937
     - 12.23 / 12.23
     - pass
   * - ``tt_162v_85c_rchigh``
     - 0.7943 / 0.7944
     - 12.23 / 12.23
     - pass
   * - ``ss_162v_85c_rclow``
     - 0.7930 / 0.7933
     - 12.22 / 12.23
     - pass
   * - ``ss_162v_85c_rchigh``
     - 0.7940 / 0.7941
     - 12.23 / 12.23
     - pass
   * - ``ff_162v_85c_rclow``
     - 0.7938 / 0.7940
     - 12.23 / 12.23
     - pass
   * - ``ff_162v_85c_rchigh``
     - 0.7945 / 0.7946
     - 12.23 / 12.23
     - pass
   * - ``ff_198v_85c_rchigh``
     - 0.7947 / 0.7947
     - 12.24 / 12.24
     - pass
   * - ``ss_162v_m40c_rclow``
     - 0.7949 / 0.7951
     - 12.20 / 12.20
     - pass
   * - ``ff_198v_m40c_rclow``
     - 0.7960 / 0.7960
     - 12.21 / 12.21
     - pass
   * - ``ff_198v_m40c_rchigh``
     - 0.7966 / 0.7966
     - 12.21 / 12.21
     - pass

The startup bench (ibias_run_ua is the running current of one unit, for
reference):

.. list-table::
   :header-rows: 1

   * - Corner
     - start_us (at most 1.5)
     - ibias_run_ua
     - Result
   * - ``tt_162v_85c_rclow``
     - 0.00 / 0.00
     - 2.362 / 2.362
     - pass
   * - ``tt_162v_85c_rchigh``
     - 0.00 / 0.00
     - 1.699 / 1.699
     - pass
   * - ``ss_162v_85c_rclow``
     - 0.00 / 0.00
     - 2.454 / 2.454
     - pass
   * - ``ss_162v_85c_rchigh``
     - 0.00 / 0.00
     - 1.761 / 1.761
     - pass
   * - ``ff_162v_85c_rclow``
     - 0.00 / 0.00
     - 2.272 / 2.272
     - pass
   * - ``ff_162v_85c_rchigh``
     - 0.00 / 0.00
     - 1.638 / 1.638
     - pass
   * - ``ff_198v_85c_rchigh``
     - 0.00 / 0.00
     - 1.711 / 1.711
     - pass
   * - ``ss_162v_m40c_rclow``
     - 0.00 / 0.00
     - 1.754 / 1.754
     - pass
   * - ``ff_198v_m40c_rclow``
     - 0.00 / 0.00
     - 1.728 / 1.728
     - pass
   * - ``ff_198v_m40c_rchigh``
     - 0.00 / 0.00
     - 1.243 / 1.243
     - pass

The trim bench on its nominal sample, each figure held by hand to the limit
of its row:

.. list-table::
   :header-rows: 1

   * - Corner
     - offset_mv (at most 1.0)
     - reach_margin_mv (at least 0)
     - typcode_offset_mv (at most 1.5, stretch)
     - cm_excursion_mv (at most 50)
     - gain_err_ends_pct (at most 1)
     - Result
   * - ``tt_162v_85c_rclow``
     - 0.562 / 0.562
     - 12.17 / 12.19
     - 0.562 / 0.562
     - 17.7 / 15.5
     - 0.926 / 0.666
     - pass
   * - ``tt_162v_85c_rchigh``
     - 0.545 / 0.545
     - 12.20 / 12.20
     - 0.545 / 0.545
     - 11.1 / 9.7
     - 0.588 / 0.480
     - pass
   * - ``ss_162v_85c_rclow``
     - 0.562 / 0.562
     - 12.17 / 12.19
     - 0.562 / 0.562
     - 24.3 / 21.3
     - 0.943 / 0.647
     - pass
   * - ``ss_162v_85c_rchigh``
     - 0.545 / 0.545
     - 12.20 / 12.21
     - 0.545 / 0.545
     - 16.9 / 15.3
     - 0.585 / 0.462
     - pass
   * - ``ff_162v_85c_rclow``
     - 0.562 / 0.562
     - 12.18 / 12.19
     - 0.562 / 0.562
     - 10.6 / 9.1
     - 0.945 / 0.711
     - pass
   * - ``ff_162v_85c_rchigh``
     - 0.545 / 0.545
     - 12.19 / 12.20
     - 0.545 / 0.545
     - 3.7 / 2.5
     - 0.616 / 0.525
     - pass
   * - ``ff_198v_85c_rchigh``
     - 0.546 / 0.546
     - 12.21 / 12.21
     - 0.546 / 0.546
     - 3.1 / 4.5
     - 0.272 / 0.247
     - pass
   * - ``ss_162v_m40c_rclow``
     - 0.562 / 0.562
     - 12.17 / 12.18
     - 0.562 / 0.562
     - 18.8 / 16.5
     - 0.460 / 0.356
     - pass
   * - ``ff_198v_m40c_rclow``
     - 0.563 / 0.562
     - 12.19 / 12.19
     - 0.563 / 0.562
     - 0.7 / 1.8
     - 0.269 / 0.239
     - pass
   * - ``ff_198v_m40c_rchigh``
     - 0.545 / 0.544
     - 12.19 / 12.19
     - 0.545 / 0.544
     - 5.7 / 6.7
     - 0.226 / 0.210
     - pass

The change moves every bench that the bias lines or the OTA reach, so each
of them was run again at the three CI corners, nominal sample,
``signoff sim signoff/nookgain.toml BENCH --corner tt,ss_cold,ff_hot
--samples 0 -j 3`` (schematic). The figures before the change at tt come
from the same command on revision 8a943c0, whose circuit is that of
revision dab33ef, and those at ss_cold and ff_hot from the netlists of
revision dab33ef. Each cell gives the figure before and after.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - worst gain error, gains 1, 2, 4 (%, at most 1)
     - 0.317 / 0.269
     - 0.351 / 0.293
     - 0.342 / 0.294
   * - output common mode off vcm (mV, at most 50)
     - 8.8 / 7.5
     - 12.0 / 10.3
     - 2.3 / 1.1
   * - saturation margin (mV, at least 50)
     - 71.5 / 93.8
     - 54.4 / 78.1
     - 78.5 / 107.8
   * - settling at gain 4 (ns, at most 160)
     - 104.3 / 102.3
     - 144.8 / 141.9
     - 79.2 / 77.7
   * - gain error at gain 4 (%, at most 1)
     - 0.310 / 0.264
     - 0.341 / 0.286
     - 0.327 / 0.280
   * - trim DAC largest step (mV, at most 0.8)
     - 0.7949 / 0.7950
     - 0.7959 / 0.7959
     - 0.7942 / 0.7943
   * - trim DAC reach (mV, at least 12)
     - 12.22 / 12.22
     - 12.20 / 12.20
     - 12.24 / 12.24
   * - differential phase margin, voltage injection alone (deg, at least 55)
     - 100.3 / 99.0
     - 96.5 / 95.3
     - 96.9 / 95.4
   * - common-mode phase margin (deg, at least 45)
     - 43.70 / 41.47
     - 48.97 / 46.28
     - 41.81 / 40.97
   * - wake-up (us, at most 1.5)
     - 0.593 / 0.593
     - 0.693 / 0.643
     - 0.593 / 0.593
   * - supply current (uA, at most 400 at tt)
     - 351.5 / 351.5
     - 245.5 / 245.4
     - 480.8 / 480.8
   * - power-down current (uA, at most 1 at ff_hot)
     - 0.004 / 0.004
     - 0.001 / 0.001
     - 0.389 / 0.389
   * - bias start-up (us, at most 1.5)
     - 0.0 / 0.0
     - 0.0 / 0.0
     - 0.0 / 0.0
   * - noise estimate (uVrms, at most 200, stretch)
     - 169.3 / 169.0
     - 153.5 / 152.9
     - 192.8 / 192.6

Nothing that met its row before misses it now. The common-mode phase margin
falls by 2.2 to 2.7 degrees, because the wider PMOS cascodes load the
folding nodes, through which the common-mode loop closes. These runs were
made before the feed-forward capacitors went to W=L=7 (see "Common-mode
margin with the ADC off" in the pga_core notes), so the margin still missed
the specification's 45 degrees at tt and ff_hot here. With both changes and
the core extracted from its layout, the loop bench reads 63.2, 66.2 and
59.5 degrees at tt, ss_cold and ff_hot, and the settle bench 153.3 ns at
ss_cold (``signoff sim`` of each bench on the merged revision, extracted
core, nominal sample). With the CMFB's replica MDC left at W=2 the margin
would fall further, to 39.3 degrees at ff_hot (scratch loop run, schematic,
small capacitors). Supply current binds
at tt only, and power-down current at ff_hot only.

The trim bench's rows over the ten fixed-seed mismatch samples after the
change (``signoff sim signoff/nookgain.toml trim --corner tt,ss_cold,ff_hot
-j 3``, schematic) give the worst sample of each corner below. No mismatch
run of this revision was made before the change, so these figures have no
column to compare with.

.. list-table::
   :header-rows: 1

   * - Figure (worst of 10 samples)
     - tt
     - ss_cold
     - ff_hot
   * - trimmed offset (mV, at most 1.0)
     - 0.565
     - 0.508
     - 0.539
   * - untrimmed offset (mV, reported)
     - 4.95
     - 5.07
     - 4.95
   * - trim reach beyond the untrimmed offset (mV, at least 0)
     - 8.94
     - 8.74
     - 8.95
   * - offset with the code trimmed at tt (mV, at most 1.5, stretch)
     - 0.565
     - 0.763
     - 0.539
   * - output common mode off vcm (mV, at most 50)
     - 30.9
     - 37.9
     - 22.3
   * - gain error toward either swing end (%, at most 1)
     - 0.303
     - 0.340
     - 0.329

Every row holds. The common-mode figure of 37.9 mV at ss_cold (sample 6) is
the closest to its limit.

Crossings on the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` ran again once the core was drawn and extracted, with the
PMOS cascodes at W=4 and the feed-forward capacitors at W=L=7, on revision
8c007fa. The core came from its extraction (layout/extract.tcl) and the other
blocks from their schematics, nominal sample. Every row held at every one of
the ten corners. The worst figure of each, with the corner that gave it:

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - Worst
     - Corner
   * - worst gain error, gains 1, 2, 4 (at most 1%)
     - 0.738%
     - ``ff_162v_85c_rclow``
   * - Vds - Vdsat of the OTA's sinks, sources and tail (at least 50 mV)
     - 55.4 mV
     - ``ss_162v_85c_rclow``
   * - output common mode off vcm (at most 50 mV)
     - 20.3 mV
     - ``ss_162v_85c_rclow``
   * - gain change during p2 (at most 1%)
     - 0.216%
     - ``ff_162v_85c_rclow``
   * - trim DAC largest step (at most 0.8 mV)
     - 0.7967 mV
     - ``ff_198v_m40c_rchigh``
   * - trim DAC reach (at least 12 mV)
     - 12.201 mV
     - ``ss_162v_m40c_rclow``
   * - bias start-up (at most 1.5 us)
     - 0 us
     - every corner
   * - trimmed offset, trim bench (at most 1.0 mV, held by hand)
     - 0.583 mV
     - ``ff_198v_m40c_rclow``
   * - gain error toward a swing end, trim bench (at most 1%, held by hand)
     - 0.744%
     - ``ff_162v_85c_rclow``

The least room is in the gain error at fast transistors, 1.62 V, 85 C and
low passives, where the top of the swing still compresses a little, and in
the saturation margin at the slow corner of the same supply and
temperature.

Crossings with the RC phase generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The phase generator of pga_sc had never been run at the crossings. Its delays
became RC delays (see the design failures in the pga_sc notes), and ``make
crossings JOBS=2`` ran once on revision 813c8bd, which holds that change. The
core came from its extraction and the other blocks from their schematics,
nominal sample. The run took 42 minutes of wall time (36 for the benches and
5 for the phase check) with other runs on the machine. Every row held at every one of the ten corners, and the phase check
held the p1e lead and every non-overlap between 2 and 6 ns there and at the
three CI corners. No figure failed.

The pga bench:

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_err_worst_pct (at most 1)
     - cm_excursion_mv (at most 50)
     - sat_margin_mv (at least 50)
     - gain_change_err_pct (at most 1)
     - Result
   * - ``tt_162v_85c_rclow``
     - 0.691
     - 14.4
     - 61.1
     - 0.170
     - pass
   * - ``tt_162v_85c_rchigh``
     - 0.500
     - 8.9
     - 103.4
     - 0.117
     - pass
   * - ``ss_162v_85c_rclow``
     - 0.672
     - 20.3
     - 55.4
     - 0.142
     - pass
   * - ``ss_162v_85c_rchigh``
     - 0.479
     - 14.4
     - 101.9
     - 0.097
     - pass
   * - ``ff_162v_85c_rclow``
     - 0.738
     - 8.1
     - 64.8
     - 0.216
     - pass
   * - ``ff_162v_85c_rchigh``
     - 0.544
     - 1.6
     - 104.9
     - 0.151
     - pass
   * - ``ff_198v_85c_rchigh``
     - 0.257
     - 5.4
     - 112.8
     - 0.019
     - pass
   * - ``ss_162v_m40c_rclow``
     - 0.370
     - 15.6
     - 59.8
     - 0.019
     - pass
   * - ``ff_198v_m40c_rclow``
     - 0.249
     - 2.7
     - 85.7
     - 0.006
     - pass
   * - ``ff_198v_m40c_rchigh``
     - 0.219
     - 7.4
     - 87.4
     - 0.005
     - pass

At the three corners at 1.98 V the rows sat_margin_ff_162v and
function_ff_162v also ran the pga bench at 1.62 V. It gave a worst gain error
of 0.544%, 0.371% and 0.313% and a saturation margin of 104.9, 56.7
and 79.7 mV at ``ff_198v_85c_rchigh``, ``ff_198v_m40c_rclow`` and
``ff_198v_m40c_rchigh``.

The trimdac and startup benches:

.. list-table::
   :header-rows: 1

   * - Corner
     - lsb_mv (at most 0.8)
     - range_mv (at least 12)
     - start_us (at most 1.5)
     - ibias_run_ua
     - Result
   * - ``tt_162v_85c_rclow``
     - 0.7938
     - 12.23
     - 0.00
     - 2.362
     - pass
   * - ``tt_162v_85c_rchigh``
     - 0.7944
     - 12.23
     - 0.00
     - 1.699
     - pass
   * - ``ss_162v_85c_rclow``
     - 0.7933
     - 12.23
     - 0.00
     - 2.454
     - pass
   * - ``ss_162v_85c_rchigh``
     - 0.7941
     - 12.23
     - 0.00
     - 1.761
     - pass
   * - ``ff_162v_85c_rclow``
     - 0.7941
     - 12.23
     - 0.00
     - 2.272
     - pass
   * - ``ff_162v_85c_rchigh``
     - 0.7946
     - 12.23
     - 0.00
     - 1.638
     - pass
   * - ``ff_198v_85c_rchigh``
     - 0.7948
     - 12.24
     - 0.00
     - 1.711
     - pass
   * - ``ss_162v_m40c_rclow``
     - 0.7951
     - 12.20
     - 0.00
     - 1.754
     - pass
   * - ``ff_198v_m40c_rclow``
     - 0.7961
     - 12.21
     - 0.00
     - 1.728
     - pass
   * - ``ff_198v_m40c_rchigh``
     - 0.7967
     - 12.21
     - 0.00
     - 1.243
     - pass

The trim bench on its nominal sample, each figure held by hand to the limit of
its row:

.. list-table::
   :header-rows: 1

   * - Corner
     - offset_mv (at most 1.0)
     - reach_margin_mv (at least 0)
     - typcode_offset_mv (at most 1.5, stretch)
     - cm_excursion_mv (at most 50)
     - gain_err_ends_pct (at most 1)
     - Result
   * - ``tt_162v_85c_rclow``
     - 0.579
     - 12.19
     - 0.579
     - 14.4
     - 0.696
     - pass
   * - ``tt_162v_85c_rchigh``
     - 0.559
     - 12.20
     - 0.559
     - 8.9
     - 0.503
     - pass
   * - ``ss_162v_85c_rclow``
     - 0.578
     - 12.19
     - 0.578
     - 20.3
     - 0.676
     - pass
   * - ``ss_162v_85c_rchigh``
     - 0.558
     - 12.20
     - 0.558
     - 14.4
     - 0.480
     - pass
   * - ``ff_162v_85c_rclow``
     - 0.581
     - 12.19
     - 0.581
     - 8.1
     - 0.744
     - pass
   * - ``ff_162v_85c_rchigh``
     - 0.560
     - 12.20
     - 0.560
     - 1.6
     - 0.547
     - pass
   * - ``ff_198v_85c_rchigh``
     - 0.562
     - 12.21
     - 0.562
     - 5.4
     - 0.257
     - pass
   * - ``ss_162v_m40c_rclow``
     - 0.577
     - 12.18
     - 0.577
     - 15.6
     - 0.369
     - pass
   * - ``ff_198v_m40c_rclow``
     - 0.582
     - 12.19
     - 0.582
     - 2.7
     - 0.248
     - pass
   * - ``ff_198v_m40c_rchigh``
     - 0.560
     - 12.19
     - 0.560
     - 7.4
     - 0.218
     - pass

The phase check (tools/phases.tcl, schematic netlist of pga_sc alone), in ns:

.. list-table::
   :header-rows: 1

   * - Corner
     - p1e lead, least (at least 2)
     - non-overlap, least (at least 2)
     - non-overlap, most
     - Result
   * - ``tt_162v_85c_rclow``
     - 2.93
     - 2.80
     - 3.11
     - pass
   * - ``tt_162v_85c_rchigh``
     - 4.64
     - 4.72
     - 5.03
     - pass
   * - ``ss_162v_85c_rclow``
     - 3.07
     - 2.85
     - 3.24
     - pass
   * - ``ss_162v_85c_rchigh``
     - 4.75
     - 4.73
     - 5.11
     - pass
   * - ``ff_162v_85c_rclow``
     - 2.89
     - 2.79
     - 3.07
     - pass
   * - ``ff_162v_85c_rchigh``
     - 4.63
     - 4.76
     - 5.05
     - pass
   * - ``ff_198v_85c_rchigh``
     - 4.15
     - 4.35
     - 4.57
     - pass
   * - ``ss_162v_m40c_rclow``
     - 3.30
     - 3.04
     - 3.46
     - pass
   * - ``ff_198v_m40c_rclow``
     - 2.31
     - 2.31
     - 2.51
     - pass
   * - ``ff_198v_m40c_rchigh``
     - 3.75
     - 3.94
     - 4.14
     - pass

At the CI corners the same run gave a lead of 3.31, 5.01 and 2.53 ns and a
non-overlap of 3.33 to 3.59, 4.96 to 5.38 and 2.52 to 2.74 ns at tt, ss_cold
and ff_hot. The pga_sc notes give every figure of the check.

Against the run on 8c007fa, with the transistor-level phase generator, each
worst figure in the table of the section above is the same to the digits shown
there, at the same corner, except the trimmed offset at
``ff_198v_m40c_rclow`` (0.583 then, 0.582 mV now). The least room is still in
the gain error at ``ff_162v_85c_rclow`` and the saturation margin at
``ss_162v_85c_rclow``.
