duiker model in the testbed: 300 kHz gain at every code, then sweep and noise at code 15
.include $ROOT/benches/testbed.spice
.include duiker_fit.spice
.param code=15

VSP srcp 0 dc 0 ac 0.5
VSN srcn 0 dc 0 ac 0.5 180
NDUT vdd 0 inp inn outp outn g3 g2 g1 g0 duiker_fit
XBENCH vdd srcp srcn inp inn outp outn g3 g2 g1 g0 bbip bbin testbed code={code}

.control
pre_osdi $ROOT/build/model/duiker.osdi
set wr_vecnames
set wr_singlescale

* GAIN AT 300 KHZ
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  alterparam code=$code
  reset
  ac lin 1 300k 300k
  let h = (v(outp)-v(outn))/(v(srcp)-v(srcn))
  wrdata model_point_{$code}.txt h
  destroy all
end

* SWEEP AND NOISE AT CODE 15
ac dec 20 100 1g
let h = (v(outp)-v(outn))/(v(srcp)-v(srcn))
wrdata model_sweep.txt h
destroy all
noise v(outp,outn) vsp lin 1 300k 300k 1
setplot noise1
print onoise_spectrum > model_noise.txt
.endc
.end
