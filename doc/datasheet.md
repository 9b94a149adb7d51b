# nookgain datasheet

nookgain is a fully differential switched-capacitor programmable-gain
amplifier for the column readout of a CMOS image sensor, on SKY130. It
amplifies the change of its input between the two halves of a clock period
(correlated double sampling) by 1, 2 or 4 at 2.5 MS/s, and by 8 beyond the
specification, and drives the 1 pF
sampling capacitors of an ADC. It powers down during line blanking, and its
offset is trimmed in production by a 5-bit current DAC in its folded-cascode
OTA, which an on-chip binary search sets.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | analog in | column signal; the input change between S1 opening and the end of p2 is amplified, full scale +/-0.5/G V differential |
| outp, outn | analog out | to the ADC's sampling capacitors, 1 pF per side; common mode 0.8 V, full scale +/-0.5 V differential |
| vcm | analog in | 0.8 V common-mode reference from the chip; draws under 1 uA |
| clk | digital in | 2.5 MHz sampling clock, 50% duty cycle; high = amplify (p2) |
| pd | digital in | power-down, high = off |
| g[1:0] | digital in | gain: 00 = 1, 01 = 2, 10 = 4, 11 = 8 |
| rst_n | digital in | asynchronous reset of the trim logic, active low; the code goes to 10000 |
| trim | digital in | a rising edge starts the offset search |
| code_in[4:0], code_load | digital in | a stored code, loaded at a rising clk edge while code_load is high and no search runs |
| code[4:0] | digital out | the trim code in use |
| done | digital out | high once a search has finished, low from its start and after reset |

All digital inputs are CMOS levels of the supply. The ADC should track the
outputs while clk is high and sample at the falling edge of clk.

## Modes

| mode | set by | what happens |
|---|---|---|
| amplify | pd low, no search | clk low (p1): the summing nodes and the feedback capacitors sit on vcm and the outputs are shorted. clk high (p2): the loop closes and the outputs settle to G times the input change since clk rose. |
| gain change | g[1:0] | the new gain is retimed at the rise of p1e, after the non-overlap that follows the falling edge of clk, and applies from the next p2; the sample in which g changes keeps the old gain. While pd or trim is active the gain register follows g, so the first sample after wake has the gain set during power-down |
| power-down | pd high | the bias and the OTA are off, the switches hold their p1 state, and the trim code is kept; the OTA is biased again within 0.29 us of pd falling, and the output is held within 0.1% at most 0.84 us after it (wake-up limit 1.5 us) |
| trim | rising edge on trim | the inputs are held on vcm, the feedback is opened, and the logic searches the code over 10 clock periods after 3 of synchronisation (see below); the outputs carry no valid sample |

## Results

The figures below come from `signoff run signoff/nookgain.toml` in the CI
run of .ci/run on revision 1a5c54b, on the whole amplifier at three corners:
tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot
(ff, 1.98 V, 85 C, res and cap low), except the differential phase margin,
which comes from the loop bench alone on revision a6b5403, with the same
netlists. The source column says what was simulated. "Extracted" is the
core (OTA, common-mode feedback, trim DAC), the bias generator and the
comparator from their drawn layouts with C-only parasitics, and the
switched-capacitor network and the trim logic's kit cells from their
schematics, with estimated wire loads. "Schematic" marks a row
that signoff holds as met on the schematic because its bench holds a cell
that is not laid out.

| parameter | condition | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| settling at gain 4 (ns) | 1 V differential step to 0.1%, 1 pF load, each input driven through 1 kOhm with no line capacitance | at most 160 | 111.7 | 155.2 | 85.4 | extracted |
| gain error at gain 4 (%) | 2.5 MS/s, +-0.4 V out | within 1 | 0.257 | 0.280 | 0.273 | extracted |
| worst gain error, gains 1, 2, 4 (%) | 2.5 MS/s, full scale | within 1 | 0.261 | 0.285 | 0.286 | extracted |
| offset after trim (mV) | input-referred, gain 4, worst of 10 mismatch samples | at most 1.0 | 0.60 | 0.57 | 0.64 | extracted |
| offset before trim (mV) | the same samples, code 10000 | reported | 7.00 | 7.02 | 7.05 | extracted |
| offset with the code trimmed at tt (mV) | worst of 10 samples | at most 1.5 (stretch) | 0.60 | 0.68 | 0.96 | extracted |
| trim DAC step (mV) | largest of 31, at the OTA input, nominal | at most 0.8 | 0.795 | 0.796 | 0.794 | extracted |
| trim DAC reach (mV) | each way, at the OTA input, nominal | at least 12 | 12.23 | 12.20 | 12.24 | extracted |
| trim reach beyond the untrimmed offset (mV) | least of 10 samples | at least 0 | 7.69 | 7.52 | 7.79 | extracted |
| phase margin, differential loop (deg) | gain 1, double injection at the OTA inputs | at least 55 | 85.1 | 92.6 | 84.4 | extracted |
| phase margin, common-mode loop (deg) | worst of amplify, reset and trim | at least 45 | 55.2 | 57.1 | 56.7 | extracted |
| wake-up (us) | pd falling to output held within 0.1% | at most 1.5 | 0.59 | 0.84 | 0.59 | extracted |
| supply current (uA) | amplifying, 2.5 MS/s | at most 400 at tt | 353 | | | extracted |
| power-down current (uA) | digital inputs held | at most 1 at ff_hot | | | 0.39 | schematic |
| bias start-up (us) | after a 20 us supply ramp | at most 1.5 | 0 | 0 | 0 | extracted |
| input-referred noise (uVrms) | gain 4, estimate from .noise plus kT/C | at most 200 (stretch) | 168 | 147 | 191 | extracted |
| model against transistors (mV) | settled output at gain 4, ten levels | at most 1 | 0.020 | 0.019 | 0.065 | model and extracted |

Gain 8 (g = 11) goes beyond the specification. Its rows are the project's
own, read where the ADC samples, at the falling edge of clk:

| parameter | condition | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| gain error at gain 8 (%) | full scale, at the sampling edge | within 1 | 0.506 | 0.929 | 0.473 | extracted |
| the same at 1.62 V (%) | ff, 1.62 V, 85 C, res and cap low | within 1 | | | 0.895 | extracted |
| linearity at gain 8 (% of 1 V) | five levels against their least-squares line | at most 0.1 | 0.008 | 0.035 | 0.007 | extracted |
| settling at gain 8 (ns) | 1 V step from the clock edge to 0.1% | at most 200 (stretch) | 192.6 | 250.5 | 150.3 | extracted |
| input-referred noise at gain 8 (uVrms) | estimate from .noise plus kT/C | at most 150 (stretch) | 95 | 84 | 108 | extracted |

At ss_cold gain 8 has not settled fully when the ADC samples, and about
half of its gain error there is that remaining settling, which is linear in
the signal and so shows as gain error.

The noise is an estimate from the .noise of the p2 network plus kT/C of the
summing nodes, because ngspice has no periodic noise analysis.

Under mismatch the largest trim DAC step exceeds 0.8 mV in 29 of 30 samples
(0.800 to 0.913 mV), as a stretch row of the project records, and the reach
of one side fell to 11.94 mV in one sample (ss_cold sample 9), while the
reach beyond each sample's untrimmed offset stayed at 7.5 mV or more. The
half-LSB search still keeps every trimmed offset under 1.0 mV.

The trim logic was judged in the same run:

| parameter | limit | figure | source |
|---|---|---|---|
| failed checks of its testbench around the model | 0 | 0 | Icarus, RTL and model |
| outputs unknown after reset | 0 | 0 | Icarus, RTL and gate-level netlist |
| routing and antenna violations after the stock flow | 0 | 0 | OpenROAD, sky130hd |
| worst setup slack at ss_n40C_1v60 and ff_n40C_1v95, 5% derate (ns) | at least 0 | 188.37 | OpenROAD |
| worst hold slack, the same corners (ns) | at least 0 | 0.162 | OpenROAD |

## Settling from a column source

The settling row holds with each input driven through 1 kOhm and no line
capacitance. In a sensor the column line is a source follower's output
resistance with a picofarad or more of line on each input, and the input
capacitors (1 pF a side at gain 4) charge through it. The table gives the
settling time at gain 4 (the settle bench, the same steps and samples as the
row) for each source resistance and line capacitance a side, from `make
column-source` on 8e8ec73 (extracted core, bias and comparator). "Not
settled" means that a step or a sample at 2.5 MS/s was still moving when
its phase ended.

| source | line a side | tt (ns) | ss_cold (ns) |
|---|---|---|---|
| 1 kOhm | 0 | 111.7 | 155.2 |
| 1 kOhm | 1 pF | 112.7 | 156.1 |
| 1 kOhm | 2 pF | 113.9 | 157.0 |
| 2 kOhm | 0 | 117.7 | 161.6 |
| 2 kOhm | 1 pF | 120.7 | 164.0 |
| 2 kOhm | 2 pF | 124.5 | 166.7 |
| 5 kOhm | 0 | 136.8 | 181.8 |
| 5 kOhm | 1 pF | 151.6 | 193.5 |
| 5 kOhm | 2 pF | 172.6 | not settled |
| 10 kOhm | 0 | 171.2 | not settled |
| 10 kOhm | 1 pF | not settled | not settled |
| 10 kOhm | 2 pF | not settled | not settled |

Only 1 kOhm keeps the 160 ns limit at ss_cold, with up to 2 pF of line. At
tt 5 kOhm with up to 1 pF holds it. A column source of a few kOhm therefore
needs a buffer between the line and the amplifier at 2.5 MS/s.

## Curves

tools/plots.tcl made these plots with `make plots` on 14df68d: the settle,
trimdac and model benches at tt from that run, and the trim bench's ten
mismatch samples at each corner from the CI run on 1a5c54b (the same
circuit), all on the amplifier with its core, bias generator and comparator
extracted from their layouts. `make plots` makes them again from runs of
your own.

![Settling at gain 4](plots/settling_g4.png)

Settling at gain 4 at tt: the output difference for an input step that takes
it from -0.5 to +0.5 V in a long p2, and its error against the final value.
The error falls below 0.1% of 1 V within 160 ns (settle bench).

![Gain error against output level](plots/gain_error_g4.png)

Gain error at gain 4 against the output level at tt, from the ten samples of
the model bench's agreement run: the transistors, and the model with the
parameters measured at tt.

![Offset before and after trim](plots/offset_trim.png)

Input-referred offset at gain 4 of each of the ten fixed-seed mismatch samples
at each corner, before trim (code 10000) and after the search at that corner.

![Trim DAC transfer](plots/dac_transfer.png)

Offset that the trim DAC adds at the OTA input against the code, at tt
(trimdac bench). Higher codes lower the output.

![Layout of the core](pga_core_layout.png)

The drawn core: folded-cascode OTA with its common-centroid input pair and
folding sources, the split-pair common-mode feedback and the trim DAC
(48,164 um2).

![Layout of the bias generator](pga_bias_layout.png)

The drawn bias generator: the beta multiplier's pair and mirrors
interdigitated with dummies, its res_high_po resistors in one array with
dummy ends, and the start-up beside the reference (8,473 um2).

![Layout of the comparator](pga_comp_layout.png)

The drawn comparator: the input pair and both cross-coupled pairs
common-centroid, with dummies, and the decision wire clear of the inputs
(3,686 um2).


## Real-number model

rtl/pga_model.sv is a real-number SystemVerilog model of the amplifier for
your chip simulations. Its ports are those of the amplifier without the trim
logic: inp, inn, vcm, outp and outn are `real`, and clk, pd, g[1:0],
code[4:0], search, trim_mode, out_reset and decision are logic. Connect
rtl/pga_trim.sv between them as the macro does. The model was run in Icarus
Verilog (`iverilog -g2012`) only.

| parameter | meaning | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gain_error | relative gain error at gains 1, 2 and 4 | -2.566e-3 | -2.800e-3 | -2.727e-3 |
| tau_ns | closed-loop time constant in p2 at gains 1, 2 and 4 (ns) | 13.70 | 18.69 | 10.47 |
| slew_v_ns | slew limit of the output difference (V/ns) | 0.0376 | 0.0266 | 0.0538 |
| noise_gain | output offset over OTA input offset at gains 1, 2 and 4 | 5.822 | 5.728 | 5.943 |
| offset | OTA input offset at code 10000 (V), nominal sample | -0.391e-3 | -0.389e-3 | -0.393e-3 |
| lsb | OTA input offset per code step (V) | -0.787e-3 | -0.786e-3 | -0.788e-3 |
| search_step | OTA input offset of the search cell (V) | 0.392e-3 | 0.391e-3 | 0.393e-3 |
| output_cm | output common mode off vcm (V) | -10.3e-3 | -17.7e-3 | -3.9e-3 |
| ready_ns | from pd falling to a biased OTA (ns) | 203 | 287 | 173 |

The columns come from the model bench in the CI run on 1a5c54b, which
measured them on the amplifier with the extracted core, bias generator and
comparator. At gain 8 the model scales the gain error and the time constant
by the ratio of the noise gains, (noise_gain + 4) / noise_gain, because group
D adds four units to the input side. `offset` there is that
of the nominal sample, whose OTA has no mismatch. Set your own untrimmed offset
with the model's `set_offset` task, or with an `offset` line in the file.

Pass a parameter file with `+pga_params=FILE`, one `name = value` a line.
The model bench writes one for each corner (pga_model.params in its run
folder). Without a file the model uses the tt column.

## Offset trim in production

The offset search runs on the chip. Your tester supplies the clock, starts
the search, reads the code, stores it (in fuses, for example), and restores
it at every power-up. Every time below is in periods of clk (400 ns at
2.5 MHz), counted in rising edges of clk.

### Trim sequence

1. Power the amplifier with clk running at 2.5 MHz, vcm at 0.8 V and pd low.
   Wait at least 4 clock periods, so that the bias has started.
2. Pull rst_n low for at least one clock period and release it. The code is
   now 10000 and done is low.
3. Raise trim. The logic synchronises it over two rising edges of clk and
   starts the search at the third: trim_mode rises, and the inputs no longer
   affect the outputs. Keep trim high until done rises, then lower it. Only
   its rising edge starts a search, so a trim that stays high does not
   restart one.
4. Wait for done. The search takes two clock periods for each of the five
   bits (one of output reset and one of integration), so done rises at the
   13th rising edge of clk after trim rises. Wait at least 15 periods before
   you read a timeout as a failure.
5. Read code[4:0] while done is high, and store it.
6. Lower trim. The amplifier amplifies again from the next clock period with
   the new code.

| step | pins | time from the rising edge of trim |
|---|---|---|
| start of search | trim_mode high, code 10000, done low | 3rd rising edge of clk |
| each bit, from bit 4 down | one period of output reset, one of integration, decision at the edge that ends them | 2 periods a bit |
| end of search | done high, code final, amplify resumes | 13th rising edge of clk |

A rising edge of trim or a code_load during a search is ignored, and a
search that starts at the same clock edge as a code_load wins. Pulling rst_n
low during a search stops it, returns the code to 10000 and leaves done low.
Keep trim low while you release rst_n, because the reset also clears the
synchroniser, so a trim that is still high is taken as a new edge and starts
a search at the third rising edge after the release.

### Restoring the code at power-up

1. Pull rst_n low and release it, as in step 2 above.
2. Put the stored code on code_in[4:0] and hold code_load high across one
   rising edge of clk, with trim low. code[4:0] takes the stored code at
   that edge.
3. Lower code_load. The code holds until the next reset or search.

### Checks after trim

- done is high within 15 clock periods of the trim edge.
- code[4:0] is neither 00000 nor 11111. A code at either end means the
  untrimmed offset may lie beyond the DAC's reach (at least 12 mV at the OTA
  input), so reject the part.
- With the code loaded, gain 4 and the inputs held still, the output
  difference sampled by the ADC is within 4 mV, which is 1.0 mV referred to
  the input at gain 4.
- The code read back after a code_load equals the stored one.
