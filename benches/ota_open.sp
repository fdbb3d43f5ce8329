lna_ota open loop in place, highest-gain code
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
* The loop stays closed, so the ratio of output to summing-node voltages is the OTA's own gain with
* its real load and bias. Its low-frequency plateau lies above the NMOS coupling corner (a few
* hundred Hz) and below the OTA's dominant pole, so it is read at 2 kHz.
op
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
