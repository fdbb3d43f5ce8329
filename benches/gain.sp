duiker gain, bandwidth, DC nodes and LNA loop gain over the sixteen codes
.include $ROOT/benches/testbed.spice
.include $ROOT/build/benches/probed.spice
.include state.spice
.param code=15

VSP srcp 0 dc 0 ac 0.5
VSN srcn 0 dc 0 ac 0.5 180
XDUT vdd 0 inp inn outp outn g3 g2 g1 g0 duiker_probed
XBENCH vdd srcp srcn inp inn outp outn g3 g2 g1 g0 bbip bbin testbed code={code}

.control
set wr_vecnames
set wr_singlescale

foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  alterparam code=$code
  reset

  * DC NODES AT TWO GMIN VALUES
  * A cold pseudo-resistor conducts less than the default gmin, which would hide leakage errors.
  option gmin=1e-15
  op
  wrnodev op_{$code}_gmin15.ic
  option gmin=1e-12
  op
  wrnodev op_{$code}.ic

  * GAIN
  ac dec 10 100 100meg
  let h = (v(outp)-v(outn))/(v(srcp)-v(srcn))
  wrdata gain_{$code}.txt h
  destroy all

  * LNA LOOP GAIN AT 300 KHZ
  * The loop is cut at the OTA outputs with the source silent, as in the stability bench.
  alter @vsp[acmag]=0
  alter @vsn[acmag]=0
  alter @v.xdut.xlna.vprobe_outp[acmag]=1
  alter @v.xdut.xlna.vprobe_outn[acmag]=1
  alter @v.xdut.xlna.vprobe_outn[acphase]=180
  ac lin 1 300k 300k
  let va = (v(xdut.xlna.drive_outp) - v(xdut.xlna.drive_outn))/2
  let ia = (i(v.xdut.xlna.vprobe_outp) - i(v.xdut.xlna.vprobe_outn))/2
  set voltage_run = $curplot
  alter @v.xdut.xlna.vprobe_outp[acmag]=0
  alter @v.xdut.xlna.vprobe_outn[acmag]=0
  alter @i.xdut.xlna.iprobe_outp[acmag]=1
  alter @i.xdut.xlna.iprobe_outn[acmag]=1
  alter @i.xdut.xlna.iprobe_outn[acphase]=180
  ac lin 1 300k 300k
  let v1 = {$voltage_run}.va
  let i1 = {$voltage_run}.ia
  let v2 = (v(xdut.xlna.drive_outp) - v(xdut.xlna.drive_outn))/2
  let i2 = (i(v.xdut.xlna.vprobe_outp) - i(v.xdut.xlna.vprobe_outn))/2
  wrdata loop_{$code}.txt v1 i1 v2 i2
  alter @i.xdut.xlna.iprobe_outp[acmag]=0
  alter @i.xdut.xlna.iprobe_outn[acmag]=0
  alter @vsp[acmag]=0.5
  alter @vsn[acmag]=0.5
  destroy all
end
.endc
.end
