duiker input and feedback network of one leg, summing node held, every code
.include $ROOT/benches/testbed.spice
.param code=15

* The summing node, the output and the park rail sit at the chain's levels at code 15, which the
* script sets as sum_level, out_level and park_level. Every code's levels lie within 6 mV of them.
VSP srcp 0 dc 0 ac 1
VSN srcn 0 dc 0
VSUPPLY vdd 0 {vdd}
VSUM sum 0 dc {sum_level} ac 0
VOUT out 0 dc {out_level} ac 0
VPARK park 0 dc {park_level} ac 0
XSENSOR srcp srcn inp inn sensor
XARRAY vdd 0 inp sum out park g3 g2 g1 g0 fbarray
XCODE vdd g3 g2 g1 g0 codepins code={code}

.control
set wr_vecnames
set wr_singlescale

foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  alterparam code=$code
  reset
  op

  * FROM THE SOURCE
  ac lin 1 300k 300k
  let current = i(vsum)
  let input = v(inp)
  let coupling = v(xsensor.xdp)
  wrdata network_source_{$code}.txt current input coupling
  destroy all

  * FROM THE OUTPUT
  * The park rail follows the output through the level shifter, so it moves with it.
  alter @vsp[acmag]=0
  alter @vout[acmag]=1
  alter @vpark[acmag]=1
  ac lin 1 300k 300k
  let current = i(vsum)
  wrdata network_output_{$code}.txt current
  destroy all

  * SUMMING NODE ITSELF
  alter @vout[acmag]=0
  alter @vpark[acmag]=0
  alter @vsum[acmag]=1
  ac lin 1 300k 300k
  let current = i(vsum)
  wrdata network_self_{$code}.txt current
  destroy all
  alter @vsum[acmag]=0
  alter @vsp[acmag]=1
end
.endc
.end
