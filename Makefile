LEAVES := bias pseudores lna_ota lna_cmfb lshift fbarray buf_amp buf_cmfb
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(LEAVES:%=build/xschem/%.spice) build/benches/probed.spice build/xschem/duiker_ip.spice \
  build/xschem/duiker_example.spice
CONFIG := signoff/duiker.toml
CORNER := slow_cold

.PHONY: all netlists chain test pytest signoff clean layout pictures signoff-core crossed model sweep range compare-schematics plots

all: chain

netlists: $(NETLISTS)

# xschem exits 0 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "no netlist for $*"; exit 1; }

# The IP as one netlist, leaf cells from their schematics, for a user's deck
build/xschem/duiker_ip.spice: $(LEAVES:%=build/xschem/%.spice) spice/lna.spice spice/buffer.spice spice/duiker.spice
	{ echo "* duiker-amp, written by make from the leaf schematics and spice/"; cat $^; } > $@

# The example sheet is a top level, so it is netlisted without a .subckt around it. xschem finds
# duiker.sym in the folder that it runs in.
build/xschem/duiker_example.spice: xschem/duiker_example.sch xschem/duiker.sym
	@mkdir -p build/xschem "$(HOME)/.xschem"
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 0; set undo_type memory' \
	  -o ../build/xschem -N duiker_example.spice duiker_example.sch > ../build/xschem/duiker_example.log 2>&1
	@! grep -q "IS MISSING" $@ || { echo "duiker_example: a symbol is missing"; exit 1; }
	@test -s $@ || { cat build/xschem/duiker_example.log; echo "no netlist for duiker_example"; exit 1; }

build/benches/probed.spice: spice/lna.spice spice/buffer.spice spice/duiker.spice tools/probe_netlist.py
	python3 tools/probe_netlist.py spice $@

# BEHAVIOURAL MODEL
# OpenVAF tunes for the host CPU by default. A generic target keeps the library usable on other machines.
model: build/model/duiker.osdi

build/model/duiker.osdi: model/duiker.va
	@mkdir -p build/model
	openvaf --target_cpu generic -o $@ $<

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

chain: netlists layout
	signoff sim $(CONFIG) chain --corner tt --samples 0
	signoff sim $(CONFIG) gain --corner tt --samples 0

# one bench at one corner while designing, as in make bench-gain CORNER=tt
bench-%: netlists layout model
	signoff sim $(CONFIG) $* --corner $(CORNER) --samples 0

# Crossed corners, outside CI: each block's shortest bench and the noise bench at every crossing of
# benches/crossed.toml
CROSSED := slow_fast_passives fast_hot_low fast_cold slow_hot_high fast_cold_low fast_cold_passives \
  fast_cold_high fast_room_high fast_cold_high_typical fast_hot_low_typical fast_hot_typical
CROSSED_BENCHES := ota_open gain noise thd stability startup
# the follower-current clamp's step, where it acts
CLAMPED := fast_cold_low fast_cold_passives fast_cold_high fast_cold_high_typical fast_cold fast_room_high

crossed: netlists layout
	@mkdir -p build/crossed
	@for corner in $(CROSSED); do for bench in $(CROSSED_BENCHES); do \
	  signoff sim benches/crossed.toml $$bench --corner $$corner --samples 0 \
	    > build/crossed/$$bench.$$corner.log 2>&1; \
	  grep -E "^$$bench $$corner|^row " build/crossed/$$bench.$$corner.log; \
	done; done
	@for corner in $(CLAMPED); do \
	  signoff sim benches/crossed.toml clamp --corner $$corner --samples 0 > build/crossed/clamp.$$corner.log 2>&1; \
	  grep -E "^clamp $$corner|^row " build/crossed/clamp.$$corner.log; \
	done

# MODEL SWEEPS
# The model is fitted again from the transistors first, so the notes follow the design as it stands.
SWEEP_FIT := signoff sim $(CONFIG) model --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/sweep/fit
RANGE_FIT := signoff sim $(CONFIG) model --corner tt --samples 0 -j 1 --out build/range/fit

sweep: netlists layout model
	$(SWEEP_FIT)
	python3 tools/sweep.py build/sweep/fit --run "$(SWEEP_FIT)"

range: netlists layout model
	$(RANGE_FIT)
	python3 tools/range.py build/range/fit --run "$(RANGE_FIT)"

# DATASHEET PLOTS
# Curves from a tree that ran the whole sign-off (RUN) and one that ran make sweep and make range
# (MODEL_RUN), the sheets of the leaf cells and the example, and the drawn cells. rsvg-convert is
# Debian's librsvg2-bin.
RUN := .
MODEL_RUN := .
SHEETS := $(LEAVES) duiker_example

plots: pictures $(SHEETS:%=doc/schematics/%.png)
	python3 tools/plots.py --run $(RUN) --model-run $(MODEL_RUN)

doc/schematics/%.png: xschem/%.sch
	@mkdir -p build/svg doc/schematics "$(HOME)/.xschem"
	area=$$(python3 tools/plots.py --sheet-area xschem/$*.sch) && cd xschem && \
	  xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set dark_colorscheme 0' \
	  --command "xschem print svg $(CURDIR)/build/svg/$*.svg $$area; xschem exit closewindow force" \
	  $*.sch > $(CURDIR)/build/svg/$*.log 2>&1
	@test -s build/svg/$*.svg || { cat build/svg/$*.log; echo "no drawing of $*"; exit 1; }
	rsvg-convert -w 5000 -b white build/svg/$*.svg -o $@
	python3 tools/plots.py --trim $@

pytest:
	python3 -m pytest -q tests

signoff: netlists layout model
	signoff run $(CONFIG)

test: pytest signoff signoff-core

clean:
	rm -rf build

# SCHEMATIC AGAINST SCHEMATIC, after a sheet is redrawn: make compare-schematics BASE=7de3de6
BASE := HEAD
compare-schematics: netlists
	bash tools/compare_schematic.sh $(BASE)
