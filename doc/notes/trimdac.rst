Trim DAC under mismatch
=======================

Design
------

The trim DAC (pga_trimdac, typed out by tools/gen_trimdac.tcl) has three
binary cells of 1, 2 and 4 fingers a side for code bits 0 to 2, and three
equal segments of 8 fingers a side for bits 3 and 4. A thermometer decoder
switches segment 1 on from code 8, segment 2 from code 16 and segment 3
from code 24. Each cell is a pair of the input pair's own LVT finger
(nfet_01v8_lvt, W = 1.26 um, L = 0.5 um) on as many NMOS unit tails, with
its gates swapped between vcm and vref = vcm 47/48. A cell of n fingers moves
the offset referred to the OTA input by n 2 dV/42, so one LSB is 0.794 mV at
tt. The search cell (one finger) is unchanged.

Every current mirrored from vbn is made of one NMOS unit, nfet_01v8 with
W = 4 um and L = 2 um: the bias generator's diode and K = 4 device, the input
pair's tail, the sinks, the CMFB tails and the DAC tails. The top leg of the
vref divider is nine res_high_po_0p35 units (three strings of three in
parallel), which equals one unit of the 47 below it.

Where the spread comes from
---------------------------

A step of the DAC is set by the ratio of a cell's transconductance to the
input pair's, and at the small swing of dV a cell's transconductance follows
its tail current. The kit's mismatch model (the nfet_01v8 and nfet_01v8_lvt
parameter files under $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice) gives,
per device of area W L:

==========================================  ==============  ==============
Parameter                                   slope (um)      sigma of unit
==========================================  ==============  ==============
nfet_01v8 vth0, W = 2 L = 1                 3.356 mV        2.37 mV
nfet_01v8 voff, W = 2 L = 1                 7.0 mV          4.95 mV
nfet_01v8 vth0, W = 4 L = 2                 3.356 mV        1.19 mV
nfet_01v8 voff, W = 4 L = 2                 7.0 mV          2.47 mV
nfet_01v8_lvt vth0, W = 1.26 L = 0.5        5.456 mV        6.87 mV
res_high_po_0p35 body, W = 0.35 L = 40      0.0347          0.93 %
==========================================  ==============  ==============

A unit tail runs at Iu = I0/42 (1.8 uA at tt) in moderate inversion, with
gm/Id near 15 /V. Its threshold and voff shifts therefore give a current
error of about 4.5% (one sigma) for the W = 2 um, L = 1 um unit, and half
that for four times the area at the same W/L. The current error of a cell of
n units is the unit's error divided by the square root of n, so its step
error in LSB is the unit's error times the square root of n.

The LVT fingers hardly matter. A cell's own offset is the same in both of
its states and cancels in every step. It only lowers the cell's
transconductance by the square of its offset over about 73 mV (2 n UT), which
is 1.8% for the one-finger cell and 0.2% for an 8-finger segment.

At a carry every cell that turns on is matched against every cell that turns
off, and their errors add as independent terms. In the binary DAC the step
from code 15 to 16 sets the 16-unit cell against the other 15 units, so its
sigma is the unit's error times the square root of 31 LSB:
0.045 x 5.57 = 0.25 LSB, or 0.2 mV. That is the spread that the first cut
showed. The range of the DAC is half the sum of all 31 steps, so its relative
error is the unit's error over the square root of 31 (0.8%), plus the error
of dV, which scales every step at once and is set by the divider's single top
unit (0.91%), plus the error of the input pair's transconductance through its
42-unit tail (0.7%). Together these give about 1.4% of the 12.2 mV range.

Changes
-------

Each change acts on one of these terms, and none adds current.

- The NMOS unit is four times the area at the same W/L (W = 4 um, L = 2 um),
  which halves the error of every tail. It is used for every device on vbn,
  so that the ratios of the bias generator, the input pair's tail and the
  DAC stay exact by construction.
- Bits 3 and 4 are three unary segments. Every carry now sets at most 8 units
  against 7, so the worst step's sigma goes from the square root of 31 to the
  square root of 15 units. The total number of fingers on each folding node
  stays 32, so the folding-node capacitance and the DAC's tail current
  (0.76 I0) do not change. The decoder adds ten minimum logic devices on
  the code lines, and the third segment four more native pass devices.
- The divider's top leg is nine units, which cuts the error of dV to 0.31%.

The larger unit adds gate and junction capacitance on vbn and at the sinks.
The sinks' drain junctions sit on the NMOS cascodes' sources, below the
folding nodes. The differential phase margin, read then by voltage injection
alone, stays above 96 degrees and the common-mode margin above 50 degrees. The bias current falls by about 5%,
because the beta multiplier's devices now sit in another model bin, and with
it the supply current (351 uA at tt) and the speed: settling at gain 4 went
from 134.6 to 144.8 ns at ss_cold (limit 160 ns).

Results
-------

All figures are from the schematic (leaf cells with junction areas and
estimated wire loads) and the trimdac bench. Largest step and reach are
referred to the OTA input. A run reads
``signoff sim signoff/nookgain.toml trimdac --corner CORNER --samples N -j 3``.

=============================  =====  =======  ===============  ==============
Design, corner                 N      LSB      largest step     reach
=============================  =====  =======  ===============  ==============
first cut, tt                  0      0.794    0.794            12.21
first cut, tt                  10     --       0.82 to 1.13     11.90 to 12.34
W = 4 L = 2 unit, tt           10     --       0.81 to 0.98     12.01 to 12.27
W = 4 L = 2 unit, ss_cold      10     --       0.82 to 1.03     11.94 to 12.26
with the 3 x 3 top leg,        30     --       0.80 to 1.06     12.03 to 12.32
ss_cold
final, tt                      0      0.795    0.795            12.22
final, ss_cold                 0      0.796    0.796            12.20
final, ff_hot                  0      0.794    0.794            12.24
final, tt                      10     --       0.80 to 0.92     12.11 to 12.25
final, ss_cold                 10     --       0.81 to 0.96     12.04 to 12.22
final, ff_hot                  10     --       0.80 to 0.89     12.15 to 12.26
final, ss_cold                 30     --       0.81 to 0.97     11.98 to 12.33
=============================  =====  =======  ===============  ==============

Note that each change of the netlist redraws the samples, because every
device takes its own draw in order, so the sample of a given number is not
the same die from one row to the next. Compare the spreads, not the samples.

The reach now has a sigma of about 0.077 mV (30 samples at ss_cold), or
0.63% of 12.2 mV, which agrees with the three terms above after the changes
(0.40%, 0.31% and 0.34%). The nominal reach is only 0.2 mV above 12 mV,
because the LSB must stay at or below 0.8 mV, so about one die in
a hundred can still fall short of 12 mV at ss_cold. The largest step under
mismatch stays above 0.8 mV in nearly every sample, because the nominal LSB
is 0.794 mV and any spread adds to the largest of 31 steps. The half step
that the search leaves is at most 0.48 mV at the OTA input in these runs.

``make mismatch`` ran the trimdac and trim benches over 100 fixed-seed
samples at tt on revision 059975f, with the core simulated from its
extracted layout (the same rows as above, so the samples are new draws
again). The reach each way was 12.017 to 12.311 mV, so every sample held
12 mV, the least by 0.017 mV (sample 90). The largest step was 0.807 to
0.972 mV (sample 48), so the 0.8 mV stretch row was missed in all 100
samples, and the smallest step 0.631 to 0.780 mV. The nominal sample gave
an LSB of 0.795 mV and a reach of 12.225 mV.
