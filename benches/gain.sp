duiker gain, bandwidth and DC nodes over the sixteen codes
.include $ROOT/benches/testbed.spice
.include $ROOT/spice/lna.spice
.include $ROOT/spice/buffer.spice
.include $ROOT/spice/duiker.spice
.include state.spice
.param code=15

VSP srcp 0 dc 0 ac 0.5
VSN srcn 0 dc 0 ac 0.5 180
XDUT vdd 0 inp inn outp outn g3 g2 g1 g0 duiker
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

  ac dec 10 100 100meg
  let h = (v(outp)-v(outn))/(v(srcp)-v(srcn))
  wrdata gain_{$code}.txt h
end
.endc
.end
