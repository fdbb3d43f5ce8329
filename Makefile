LEAVES := bias pseudores lna_ota lna_cmfb lshift fbarray buf_amp buf_cmfb
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(LEAVES:%=build/xschem/%.spice) build/benches/probed.spice
CORNERS := tt slow_cold fast_hot
CONFIG := signoff/duiker.toml

.PHONY: all netlists chain test pytest signoff clean layout pictures signoff-core

all: chain

netlists: $(NETLISTS)

# xschem exits 0 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "no netlist for $*"; exit 1; }

build/benches/probed.spice: spice/lna.spice spice/buffer.spice spice/duiker.spice tools/probe_netlist.py
	python3 tools/probe_netlist.py spice $@

# The benches start their operating points from the state that a power-up run settles to, because
# the gigaohm pseudo-resistor nodes defeat ngspice's DC solver from a cold start.
build/benches/nodesets.spice: $(NETLISTS) $(wildcard spice/*.spice) benches/fixture.spice benches/settled.sp tools/nodesets.py
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) settled --corner $$corner --samples 0 || exit 1; \
	  mkdir -p build/settled/$$corner; \
	  cp build/signoff/duiker.sim.settled/spec/settled/$$corner/settled.raw build/settled/$$corner/ || exit 1; \
	done
	python3 tools/nodesets.py build/settled $@

# LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := fbarray lna_cmfb lna_ota

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/pcells.gds: layout/pcells.py
	@mkdir -p build/layout
	$(PYTHON_EXE) layout/pcells.py $@

# Magic reports a Tcl error and still exits 0, so the log is checked as well as the output.
build/layout/%.gds: layout/core.tcl build/layout/pcells.gds
	@mkdir -p build/layout
	rm -f $@
	LAYOUT_OUT=$(CURDIR)/build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl \
	  < /dev/null > build/layout/magic.log 2>&1
	@! grep -i "error" build/layout/magic.log || exit 1
	@test -s $@ || { cat build/layout/magic.log; echo "no layout for $*"; exit 1; }

signoff-core: netlists layout
	signoff run signoff/core.toml

pictures: $(DRAWN:%=doc/%.png)

doc/%.png: build/layout/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

chain: netlists build/benches/nodesets.spice
	signoff sim $(CONFIG) chain --corner tt --samples 0
	signoff sim $(CONFIG) gain --corner tt --samples 0

pytest:
	python3 -m pytest -q tests

signoff: netlists build/benches/nodesets.spice
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
