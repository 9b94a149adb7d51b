trimdac: trim DAC codes 0 to 31 on the OTA in a unity-gain loop at input common mode vcm, steps referred to the OTA input
.include spice/bench_parts.spice

* Supply and references
vss vss 0 0
vsup vsup 0 {vdd}
rsup vsup vdd 1
vcmsrc vcmsrc 0 {vcm}
rvcm vcmsrc vcm 500
rpd pd vss 1k

* Code bits, set by the control loop below
.param b4=0 b3=0 b2=0 b1=0 b0=0
bc4 c4src 0 v={b4}*v(vdd)
bc3 c3src 0 v={b3}*v(vdd)
bc2 c2src 0 v={b2}*v(vdd)
bc1 c1src 0 v={b1}*v(vdd)
bc0 c0src 0 v={b0}*v(vdd)
rc4 c4src code4 1k
rc3 c3src code3 1k
rc2 c2src code2 1k
rc1 c1src code1 1k
rc0 c0src code0 1k
rsearch search vss 1k

* The OTA in a unity-gain loop whose feedback holds its input common mode
* at vcm, as the switched-capacitor network does in the amplifier: the
* differential output goes back to the inputs with negative sign, so the
* output difference is the input-referred offset that the DAC sets
bxp xp 0 v={vcm} - (v(outp) - v(outn)) / 2
bxn xn 0 v={vcm} + (v(outp) - v(outn)) / 2
xbias vdd vss pd vbn vbnc vbp vbpc pga_bias
xcore vdd vss xp xn outp outn vcm pd vbn vbnc vbp vbpc
+ code4 code3 code2 code1 code0 search pga_core
cload_p outp vss 1p
cload_n outn vss 1p

.control
set num_threads=1
let offsets = vector(32)
let code = 0
while code < 32
  let b4 = floor(code / 16)
  let b3 = floor(code / 8) - 2 * floor(code / 16)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b0 = code - 2 * floor(code / 2)
  alterparam b4 = $&b4
  alterparam b3 = $&b3
  alterparam b2 = $&b2
  alterparam b1 = $&b1
  alterparam b0 = $&b0
  reset
  op
  let offsets[code] = v(outp) - v(outn)
  setplot const
  let code = code + 1
end

* Steps and reach about the midpoint between codes 15 and 16
let zero = (offsets[15] + offsets[16]) / 2
let lsb = 0
let smallest = 1
let index = 1
while index < 32
  let step = abs(offsets[index] - offsets[index - 1])
  if step > lsb
    let lsb = step
  end
  if step < smallest
    let smallest = step
  end
  let index = index + 1
end
let reach_low = abs(offsets[0] - zero)
let reach_high = abs(offsets[31] - zero)
let range = reach_low
if reach_high < range
  let range = reach_high
end
let lsb_mv = 1000 * lsb
let smallest_step_mv = 1000 * smallest
let range_mv = 1000 * range
* Transfer, code by code, about the same midpoint
let code = 0
while code < 32
  let transfer_mv = 1000 * (offsets[code] - zero)
  echo "transfer_mv_code$&code = $&transfer_mv"
  let code = code + 1
end
let code0_mv = 1000 * (offsets[0] - zero)
let code31_mv = 1000 * (offsets[31] - zero)
echo "code0_offset_mv = $&code0_mv"
echo "code31_offset_mv = $&code31_mv"
echo "smallest_step_mv = $&smallest_step_mv"
echo "lsb_mv = $&lsb_mv"
echo "range_mv = $&range_mv"
.endc
.end
