Real-number model
=================

rtl/pga_model.sv models the amplifier at the pins of the ``pga`` subcircuit,
so that a sensor chip's simulations and the trim logic's testbench can run
without transistors. It reads like the equations of the switched-capacitor
stage:

- At the rising edge of clk, S1 opens and the model samples the input
  difference as the reference of correlated double sampling.
- After the non-overlap (``p2_delay_ns``), the output difference moves
  towards ``G (1 + gain_error) (vin - reference) + noise_gain offset(code)``
  with the closed-loop time constant ``tau_ns``, and no faster than
  ``slew_v_ns``. These hold at gains 1, 2 and 4, which share one feedback
  factor; gain 8 follows from them as described below.
- In p1, in power-down, and while the outputs are reset in trim mode, the
  output difference is zero. The outputs sit at ``vcm + output_cm`` plus or
  minus half the difference.
- The OTA's input offset is ``offset + lsb (code - 16) + search_step``
  (the last term only while search is high). ``offset`` is the offset at
  mid-scale, which is what the product shows after reset.
- After pd falls, the OTA is biased after ``ready_ns``, and only then does
  the output move.
- In trim mode the loop is open, so the output integrates the offset at
  ``noise_gain / tau_ns`` per ns, slew-limited, and the comparator's
  decision is latched at each falling edge of clk.
- The gain register loads g at the falling edge of clk while pd and
  trim_mode are low, and follows g while either is high. pga_sc loads on the
  rise of p1e, a non-overlap after that edge, but the model's output is zero
  in p1, so the difference does not show.

Without a parameter file the model uses the figures of the model bench at tt.
With ``+pga_params=FILE`` it reads ``name = value`` lines, one a parameter,
and stops on an unknown name or an unreadable line.

Gain 8
------

The feedback factor is Cu/(5 Cu + Cp) at gains 1, 2 and 4, and
``noise_gain``, its inverse, is measured at gain 4. Group D adds 4 Cu at gain
8, so the model takes ``noise_gain + 4`` as the noise gain there and scales
the gain error (1/(A beta)) and ``tau_ns`` by ``(noise_gain + 4) /
noise_gain``, about 1.69. The slew stays as measured, because the tail current
and the load set it. The offset reaches the output through the noise gain of
gain 8. Cp is taken as at gain 4: the closed S_D and group D's own node add
an estimated 20 fF, 0.08 Cu, which would change these figures by under 1%. No transistor
run is needed for gain 8, and the model bench prints the figures that its
parameters give for it. With the parameters of ``signoff sim
signoff/nookgain.toml model`` on f58145e they are:

==========================  =========  =========  =========
Gain 8 in the model          tt         ss_cold    ff_hot
==========================  =========  =========  =========
noise gain                   9.826      9.731      9.949
gain error (%)               -0.462     -0.506     -0.489
time constant (ns)           23.05      31.65      17.45
==========================  =========  =========  =========

A short Icarus testbench outside the project ran the model with the same
parameters on the pga bench's gain-8 samples (g changed from 10 to 11 in a
p2, then +-62.5 mV, read 1 ns before the falling edge of clk). It gave a gain
error of -0.48% at tt, -0.72% at ss_cold and -0.49% at ff_hot, against
-0.53%, -1.00% and -0.50% from the transistors in the pga bench (a2f99cd). The
model starts each p2 from a zero output difference, while on transistors the
ADC's 1 pF comes back with the last sample's charge, here the other end of the
range. At ss_cold, where settling is not over at the sampling edge, the model
therefore reads about 0.3% closer to the final value. The agreement row holds
gain 4 only, where the samples are settled. On f58145e it gave 0.027, 0.026
and 0.069 mV at tt, ss_cold and ff_hot, as before gain 8 was added.

The trim logic's testbench around the model (benches/pga_trim_bench.sv) holds
eight cases of the gain besides the searches:

===================================  =====  ===============================================
Case                                 Count  What it checks
===================================  =====  ===============================================
search at gain 8                     1      a search with g = 11 ends as at gain 4, because
                                            trim mode puts every group on vcm
amplify at gain 8                    1      +50 and -62.5 mV come out at gain 8 after it
gain change in p2                    3      4 to 8, 8 to 4 and 4 to 1: the sample in whose
                                            p2 g changes keeps the old gain, the next has
                                            the new one
g set in power-down                  3      gains 4, 8 and 2 set while pd is high reach the
                                            first sample after pd falls 5 ns into p1
===================================  =====  ===============================================

Each sample must lie within 1% of the nominal gain, with the model's gain error
and the held code's offset through the noise gain added. ``make logic-bench``
on f58145e ran 123 cases with ``failures = 0``.

Model bench
-----------

The ``model`` bench (tcl/model_bench.tcl) runs at every corner. It simulates
the whole amplifier, with the core from its extraction, through signoff's
header and netlist in two transient runs, and shares nothing with the other
benches:

- The characterisation run releases pd at 100 ns, then samples zero input
  at codes 16, 0 and 31 and at code 16 with the search cell (two periods
  each), then +-0.1 V at gain 4 (four periods), then a long p2 of 1.4 us in
  which the output steps from -0.5 to +0.5 V. The offsets are referred to
  the OTA input through the noise gain, measured from the output and
  summing-node steps between codes 0 and 31. The slew is the fastest 2 ns
  change after the step, the time constant a least-squares fit to the log
  of the error between 5% and 0.1% of the step, and ``ready_ns`` the time
  after which the bias line vbn stays within 0.5% of its final level.
- The agreement run samples ten output levels from -0.5 to +0.5 V at gain 4
  and code 16. The model runs in Icarus on the same schedule with the
  parameters just written, and ``settled_diff_mv`` is the largest
  difference of the settled outputs (2 ns before the falling edge of clk).

The extractors (slew, time constant, settling of the bias line, worst
difference) and the PWL stimulus have tests in tests/model.test.

Failures met
------------

Parameter lines read as figures. The bench first echoed its parameter file
as ``name = value`` lines, and signoff took each as a figure of the bench.
The parameters are now printed with a ``model:`` prefix, and only the
figures are printed bare.

A figure smaller than its limit expects. ``settled_diff_mv`` came out at
0.027 to 0.069 mV against a limit of 1 mV, and signoff asked whether it was
printed in the wrong unit. It is in mV, so the bench lists it under
``as_printed``.


A register that loads in power-down. The model first loaded the gain at every
falling edge of clk, pd or not. The testbench's cases of a gain set during
power-down then still passed with the following of g removed from the model,
because the falling edges during power-down loaded g anyway, which pga_sc's
gated clock does not do. The model now loads at the falling edge only while pd
and trim_mode are low, and with the following removed those cases fail.

Planted fault
-------------

The fault reference_resistor_length draws one of the seven reference
resistors of the bias generator ten times too long, a slip of one digit.
Every bias current falls, and the slew, which follows the tail current,
falls by about 15%. Its ``[[fault]]`` entry holds
the settling row, which it fails at ss_cold. The model bench was run once
with the same slip, outside CI, on the amplifier with the extracted core:

======================  ==========  ==========  ==========  ==========
figure                  tt          tt, fault   ss_cold     ss_cold, fault
======================  ==========  ==========  ==========  ==========
slew (V/us)             39.67       33.89       29.88       25.29
time constant (ns)      13.65       15.62       18.62       21.41
gain error (%)          -0.274      -0.327      -0.298      -0.375
bias ready (us)         0.136       0.162       0.167       0.229
model agreement (mV)    0.027       0.023       0.027       0.068
======================  ==========  ==========  ==========  ==========

The model follows the slower amplifier, so the agreement row cannot see
the slip. The settling row does: 177 ns at ss_cold against 160 ns, in a run
of the settle bench with the slip.
