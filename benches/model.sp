duiker transistor figures for the model: 300 kHz gain at every code, then loops, noise and swing at code 15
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

* GAIN AT 300 KHZ
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  alterparam code=$code
  reset
  op
  wrnodev op_{$code}.ic
  ac lin 1 300k 300k
  let h = (v(outp)-v(outn))/(v(srcp)-v(srcn))
  wrdata point_{$code}.txt h
  destroy all
end

* SWING AND SUPPLY AT CODE 15
* Each output can move until its NMOS driver or its PMOS source leaves saturation. The LNA output
* moves down until the NMOS cascode, pair or tail does, and up until the PMOS cascode or load does.
op
let buffer_low = @n.xdut.xbuf.xamp.xm20.nsg13_lv_nmos[vds] - @n.xdut.xbuf.xamp.xm20.nsg13_lv_nmos[vdss]
let buffer_high = @n.xdut.xbuf.xamp.xm22.nsg13_lv_pmos[vds] - @n.xdut.xbuf.xamp.xm22.nsg13_lv_pmos[vdss]
let lna_low = @n.xdut.xlna.xota.xmtn.nsg13_lv_nmos[vds] - @n.xdut.xlna.xota.xmtn.nsg13_lv_nmos[vdss] + @n.xdut.xlna.xota.xmnp.nsg13_lv_nmos[vds] - @n.xdut.xlna.xota.xmnp.nsg13_lv_nmos[vdss] + @n.xdut.xlna.xota.xmcp.nsg13_lv_nmos[vds] - @n.xdut.xlna.xota.xmcp.nsg13_lv_nmos[vdss]
let lna_high = @n.xdut.xlna.xota.xmkp.nsg13_lv_pmos[vds] - @n.xdut.xlna.xota.xmkp.nsg13_lv_pmos[vdss] + @n.xdut.xlna.xota.xmlp.nsg13_lv_pmos[vds] - @n.xdut.xlna.xota.xmlp.nsg13_lv_pmos[vdss]
let supply = -i(v.xbench.vsupply)
print buffer_low buffer_high lna_low lna_high supply > swing.txt

* LOOPS IN PLACE AT CODE 15
ac dec 20 100 1g
let source = (v(srcp)-v(srcn))/2
let lna = (v(xdut.lnap)-v(xdut.lnan))/2
let sum = (v(xdut.xlna.sump)-v(xdut.xlna.summ))/2
let buffer_sum = (v(xdut.xbuf.summ)-v(xdut.xbuf.sump))/2
let out = (v(outp)-v(outn))/2
wrdata sweep.txt source lna sum buffer_sum out
destroy all

* NOISE AT CODE 15
* The same grid at the LNA outputs and at the buffer outputs splits the buffer's own noise from the LNA's.
noise v(xdut.lnap,xdut.lnan) vsp dec 10 1k 10meg
setplot noise1
wrdata noise_lna.txt onoise_spectrum
noise v(outp,outn) vsp dec 10 1k 10meg
setplot noise3
wrdata noise_out.txt onoise_spectrum
.endc
.end
