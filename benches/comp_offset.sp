comp_offset: pga_comp alone, input-referred offset by a binary search of single decisions at common mode vcm

* Differential input of the next decision, set by the control loop below
.param vd=0

* The decks of this cell need tight tolerances, or ngspice reverses small
* decisions at random (see the comparator's notes)
.option trtol=1

* Supplies
vss vss 0 0
vsup vsup 0 {vdd}
rsup vsup vdd 1

* Inputs through the source impedance of the notes' decks
vinp inpsrc 0 {vcm + vd / 2}
vinn innsrc 0 {vcm - vd / 2}
rinp inpsrc inp 100k
rinn innsrc inn 100k
cinp inp vss 0.3p
cinn inn vss 0.3p

* Enabled; clk high (reset) from the operating point, falling at 10 ns
ven ensrc 0 {vdd}
ren ensrc en 1k
vclk clksrc 0 PWL(0 {vdd} 10n {vdd} 11n 0)
rclk clksrc clk 1k

xcomp vdd vss inp inn clk en out pga_comp

* Next stage: one kit gate input
xload out vss vss vdd vdd load_out sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(out) v(vdd)

* Search from +/-64 mV in ten decisions, so that the last interval is
* 0.125 mV wide; each decision starts from the reset state
let low = -64e-3
let high = 64e-3
let steps = 10
let ones = 0
let undecided = 0
let step = 0
while step < steps
  let middle = (low + high) / 2
  alterparam vd = $&middle
  reset
  tran 20p 30n
  let level = v(out)[length(v(out)) - 1] / v(vdd)[length(v(vdd)) - 1]
  set level_value = "$&level"
  setplot const
  destroy all
  let level = $level_value
  if (level gt 0.1) and (level lt 0.9)
    let undecided = undecided + 1
  end
  if level gt 0.5
    let high = middle
    let ones = ones + 1
  else
    let low = middle
  end
  let step = step + 1
end

* A search that stayed at one end of the range has no trip point in it
let offset_mv = 1000 * (low + high) / 2
if (ones eq 0) or (ones eq steps)
  echo "comp_offset: the trip point lies outside +/-64 mV"
  let offset_mv = 1000
end
if undecided > 0
  echo "comp_offset: a decision ended between the rails"
  let offset_mv = 1000
end
let resolution_mv = 1000 * (high - low)
echo "decisions = $&steps"
echo "undecided = $&undecided"
echo "resolution_mv = $&resolution_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
