wake: pd released at eight clock phases, time until the output samples hold within 0.1%, gain set during power-down
.include spice/pga.spice
.include spice/bench_parts.spice
.include benches/include/amplify.spice

* pd falls at tpd; the worst phase is searched over one clock period in
* 50 ns steps, from just after a rising edge
.param tpd=1005n
vclk clksrc 0 PULSE(0 {vdd} 200n 1n 1n 199n {tper})
rclk clksrc clk 1k
vpd pdsrc 0 PWL(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
rpd pdsrc pd 1k

* g goes from gain 2 to gain 4 at 300 ns, while pd is still high, so the
* first sample after wake must come out at gain 4
vg1 g1src 0 PWL(0 0 300n 0 301n {vdd})
rg1 g1src g1 1k
vg0 g0src 0 PWL(0 {vdd} 300n {vdd} 301n 0)
rg0 g0src g0 1k

* Input: +0.1 V differential 5 ns into every p2, so that every sample
* should read 0.4 V
.param dv=0.1
vinp inpsrc 0 PULSE({vcm} {vcm+dv/2} 205n 1n 1n 194n {tper})
vinn innsrc 0 PULSE({vcm} {vcm-dv/2} 205n 1n 1n 194n {tper})
rinp inpsrc inp 1k
rinn innsrc inn 1k

.control
set num_threads=1
save v(outp) v(outn)
let worst = 0
let wake_gain_err_pct = -1
foreach release 605n 655n 705n 755n 805n 855n 905n 955n
  alterparam tpd = $release
  reset
  * KLU factors these matrices in a third of the time of the default
  * solver; reset puts the default back, so it is chosen after each reset
  option klu
  tran 2n 5.22u 0 5n
  let vd = v(outp) - v(outn)

  * Sample every p2; the last sample is taken as the settled value
  meas tran final find vd at=5198n
  let band = abs(0.001 * final)
  let first_good = 5.198e-6
  let k = 12
  let held = 1
  while k >= 1
    let at = 400e-9 * k - 2e-9
    meas tran sample find vd at=$&at
    if abs(sample - final) > band
      let held = 0
    end
    if held
      let first_good = at
    end
    let k = k - 1
  end
  let released = $release
  let wake_here = (first_good - released) * 1e6
  echo "wake_us_release_$release = $&wake_here"

  * The first full p2 after the release, against the settled gain-4 output
  meas tran first find vd at=1198n
  let gain_here = 100 * abs(first - final) / abs(final)
  echo "wake_first_err_pct_release_$release = $&gain_here"
  if abs(released - 805e-9) lt 1e-12
    let wake_gain_err_pct = gain_here
  end
  if wake_here > worst
    let worst = wake_here
  end
  setplot const
end
let wake_us = worst
echo "wake_us = $&wake_us"

* The release 5 ns after clk falls leaves the bias the whole p1 before the
* next p2, so that p2 gives the first valid sample after wake
echo "wake_gain_err_pct = $&wake_gain_err_pct"
.endc
.end
