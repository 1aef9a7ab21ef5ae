# pumreg, a 1.8 V, 5 mA LDO on sky130

SIGNOFF ?= signoff
CONFIG := signoff/pumreg.toml
CORNER ?= tt_2v8_27C
BENCHES := function loadstep loadstep_nosre psrr stb driver_stb iq accuracy dropout startup
GENERATED := spice/pumreg_cout.spice spice/generated/pumreg_nosre.spice
CROSSINGS := ss_3v3_0C,ff_2v2_70C,ff_3v3_0C_rc_high,ss_2v2_70C_rc_low,ss_2v2_0C_rc_low
CROSSING_BENCHES := function iq dropout startup stb driver_stb loadstep

.PHONY: typ post corners cells crossings test unit generated regenerate layout extract clean

# every bench at one corner; missed rows are printed, and only a bench that could not run fails
typ: generated layout
	@mkdir -p build/typ
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner $(CORNER) > build/typ/sim.log 2>&1; \
		grep -v '^Not a sign-off' build/typ/sim.log; \
		if grep -q '; see ' build/typ/sim.log; then echo "typ: a bench could not run, see above"; exit 1; fi

# the corner benches at one corner on the drawn core (EA and driver extracted), load step first
POST_CORNER := $(if $(filter command line,$(origin CORNER)),$(CORNER),ss_2v2_70C)
post: generated layout
	@mkdir -p build/post
	$(SIGNOFF) sim $(CONFIG) loadstep $(filter-out loadstep,$(BENCHES)) --corner $(POST_CORNER) > build/post/sim.log 2>&1; \
		grep -v '^Not a sign-off' build/post/sim.log; \
		if grep -q '; see ' build/post/sim.log; then echo "post: a bench could not run, see above"; exit 1; fi

# the whole sign-off: every bench at every corner, with mismatch
corners: generated layout
	$(SIGNOFF) run $(CONFIG)

# the drawn cells, each signed off alone (drc, lvs, pex and its own row)
cells: layout
	for cell in $(LAYOUTS); do $(SIGNOFF) run signoff/$$cell.toml || exit 1; done

# shortest benches at the crossings of the ranges, outside CI; results go in doc/crossings.md
crossings: generated layout
	@mkdir -p build
	$(SIGNOFF) sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 2 \
		--out build/crossings > build/crossings.log 2>&1; \
		grep -v '^Not a sign-off' build/crossings.log; \
		if grep -q '; see ' build/crossings.log; then echo "crossings: a bench could not run, see above"; exit 1; fi

# what CI runs
test: unit cells corners

unit:
	python3 -m pytest -q tests

# generated netlists are built here and compared with the committed ones by the sign-off
generated: build/generated/pumreg_cout.spice build/generated/pumreg_nosre.spice

build/generated/pumreg_cout.spice: scripts/make_cout.py
	python3 scripts/make_cout.py $@

build/generated/pumreg_nosre.spice: scripts/make_nosre.py spice/pumreg.spice spice/pumreg_driver.spice
	python3 scripts/make_nosre.py $@

# drawn cells, from their Magic scripts into build/layout
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := pumreg_driver pumreg_ea

layout: $(LAYOUTS:%=build/layout/%.mag) $(LAYOUTS:%=build/layout/%.spice)

# Magic stays at its prompt after a script error, so a missing .mag is the failure
build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@ build/layout/$*.gds
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1
	@grep '^$*' build/layout/$*.log; test -f $@ || { tail -20 build/layout/$*.log; exit 1; }

# LVS takes the schematic without its estimated wire loads, which no layout can draw
build/layout/%.spice: spice/%.spice
	@mkdir -p build/layout
	grep -v '^cw_' $< > $@

extract: layout
	for cell in $(LAYOUTS); do $(SIGNOFF) extract signoff/$$cell.toml $$cell || exit 1; done

doc/%.png: build/layout/%.mag scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/$*.gds $@

# refresh the committed copies after a change to a generator or its sources
regenerate: generated
	cp build/generated/pumreg_cout.spice spice/pumreg_cout.spice
	cp build/generated/pumreg_nosre.spice spice/generated/pumreg_nosre.spice

clean:
	rm -rf build
