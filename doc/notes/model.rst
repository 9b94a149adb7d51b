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
  ``slew_v_ns``.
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
- The gain select is retimed at the falling edge of clk, as pga_sc does.

Without a parameter file the model uses the figures of the model bench at tt.
With ``+pga_params=FILE`` it reads ``name = value`` lines, one a parameter,
and stops on an unknown name or an unreadable line.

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
