duiker gain, bandwidth and DC nodes over the sixteen codes
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/lna.spice
.include $ROOT/spice/buffer.spice
.include $ROOT/spice/duiker.spice
.param code=15

* SUPPLIES
VDD vdd 0 {vdd}
VLO vlo 0 {vdd}
VHOLD hold 0 0.36

* SOURCE AND SENSOR
VSP srcp 0 dc 0 ac 0.5
VSN srcn 0 dc 0 ac 0.5 180
XSENSOR srcp srcn inp inn sensor

* GAIN CODE
XCODE vdd g3 g2 g1 g0 codepins code={code}

XDUT vdd 0 inp inn outp outn g3 g2 g1 g0 duiker

* LOAD, I PHASE HELD ON
VP0 phase0 0 {vdd}
VP1 phase1 0 0
VP2 phase2 0 0
VP3 phase3 0 0
XMIX vlo outp outn hold phase0 phase1 phase2 phase3 bbip bbin bbqp bbqn mixer

.include $ROOT/build/benches/nodesets.spice

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* DC NODES AT TWO GMIN VALUES
* A cold pseudo-resistor conducts less than the default gmin, which would hide leakage errors.
* Vectors live in each analysis's plot, so the first result is carried over in a variable.
op
let lna_sum = max(abs(v(xdut.xlna.sump)-v(xdut.xlna.lsp)), abs(v(xdut.xlna.summ)-v(xdut.xlna.lsn)))
let lna_gate = max(abs(v(xdut.xlna.gnp)-v(xdut.vbn)), abs(v(xdut.xlna.gnm)-v(xdut.vbn)))
let buf_in = max(abs(v(xdut.xbuf.sump)-v(outn)), abs(v(xdut.xbuf.summ)-v(outp)))
let worst = max(lna_sum, max(lna_gate, buf_in))
echo "default gmin: summing $&lna_sum, nmos gates $&lna_gate, buffer inputs $&buf_in"
set worst_default = "$&worst"
option gmin=1e-15
op
let lna_sum = max(abs(v(xdut.xlna.sump)-v(xdut.xlna.lsp)), abs(v(xdut.xlna.summ)-v(xdut.xlna.lsn)))
let lna_gate = max(abs(v(xdut.xlna.gnp)-v(xdut.vbn)), abs(v(xdut.xlna.gnm)-v(xdut.vbn)))
let buf_in = max(abs(v(xdut.xbuf.sump)-v(outn)), abs(v(xdut.xbuf.summ)-v(outp)))
let worst = max($worst_default, max(lna_sum, max(lna_gate, buf_in)))
echo "gmin 1e-15: summing $&lna_sum, nmos gates $&lna_gate, buffer inputs $&buf_in"
let node_error_mv = 1000*worst
let tail_n_mv = 1000*v(xdut.xlna.xota.tail_n)
let tail_p_mv = 1000*(v(vdd)-v(xdut.xlna.xota.tail_p))
echo "node_error_mv = $&node_error_mv"
echo "tail_n_mv = $&tail_n_mv"
echo "tail_p_mv = $&tail_p_mv"
option gmin=1e-12

* AC OVER THE CODES
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  alterparam code=$code
  reset
  ac dec 10 100 100meg
  let h = (v(outp)-v(outn))/(v(srcp)-v(srcn))
  wrdata gain_{$code}.txt h
end
.endc
.end
