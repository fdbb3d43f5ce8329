lna_ota open loop in place, highest-gain code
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
* The loop stays closed, so the ratio of output to summing-node voltages is the OTA's own gain with
* its real load and bias. Its low-frequency plateau lies above the NMOS coupling corner (a few
* hundred Hz) and below the OTA's dominant pole, so it is read at 2 kHz.
op
wrnodev op.ic
ac dec 20 100 1g
let open_loop = (v(xdut.lnap)-v(xdut.lnan))/(v(xdut.xlna.sump)-v(xdut.xlna.summ))
let open_db = db(open_loop)
meas ac dc_gain_db find open_db at=2k
meas ac unity when open_db=0 fall=last
let gbw_mhz = unity/1e6
echo "gbw_mhz = $&gbw_mhz"
let open_phase = 180/pi*ph(open_loop)
meas ac phase_at_unity find open_phase at=$&unity
.endc
.end
