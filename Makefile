# sha: the specification sized into netlist and layout, then the tests and the sign-off
SPEC ?= specs/sha.spec
SIZES = build/sha/sizes.tcl
# the testbenches' own modules leave the sizes alone
TOOL = $(filter-out lamhold/bench.tcl lamhold/settling.tcl lamhold/feedthrough.tcl lamhold/tail.tcl lamhold/split.tcl lamhold/dft.tcl lamhold/thd.tcl lamhold/sndr.tcl lamhold/rc_sampler.tcl lamhold/noise.tcl,$(wildcard lamhold/*.tcl)) bin/lamhold
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: sha spec size netlist noise benches layout picture extract test venv independent signoff size-time clean

sha: spec size netlist noise benches layout

spec: build/sha/spec.json

build/sha/spec.json: $(SPEC) lamhold/spec.tcl lamhold/sizes.tcl
	mkdir -p build/sha
	tclsh bin/lamhold spec --json $(SPEC) > $@.part
	mv $@.part $@

size: $(SIZES)

$(SIZES): $(SPEC) $(TOOL) benches/levels.sp benches/swing.sp benches/followers_acq.sp benches/followers_hold.sp build/sha/spec.json
	tclsh bin/lamhold size $(SPEC)
	cp build/sha/sizing.md doc/sizing.md

netlist: build/netlist/sha.spice

build/netlist/sha.spice: $(SIZES) lamhold/netlist.tcl lamhold/topology.tcl lamhold/sizes.tcl
	tclsh bin/lamhold netlist $(SIZES) $@

# the sampled and the hold noise of the schematic at each corner, which the
# sndr bench reads
NOISE = $(foreach corner,tt ss_hot ff_cold,build/noise/$(corner).spice)

noise: $(NOISE)

$(NOISE) &: build/netlist/sha.spice $(SIZES) lamhold/noise.tcl lamhold/fit.tcl lamhold/spice.tcl lamhold/equations.tcl
	tclsh bin/lamhold noise build/netlist/sha.spice build/noise $(SIZES)

# testbenches drawn in xschem, netlisted to the decks that signoff runs; each
# takes its levels from the sizes, and a deck without them is refused
BENCHES = supply settling feedthrough pedestal thd sndr rc_sampler

benches: $(BENCHES:%=build/benches/%.spice)

build/benches/%.spice: benches/%.sch $(SIZES) xschemrc lamhold/bench.tcl
	mkdir -p build/benches "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o build/benches $< > build/benches/$*.out 2>&1 || (cat build/benches/$*.out; exit 1)
	test -s $@
	tclsh bin/lamhold agree $@ $(SIZES)

# wall time and ngspice runs of one sizing from scratch, as a benchmark
size-time:
	rm -rf build/size-time
	mkdir -p build/size-time
	LAMHOLD_BUILD=build/size-time tclsh bin/lamhold size $(SPEC) > build/size-time/size.out
	tail -1 build/size-time/size.out
	rm -rf build/size-time

layout: build/gds/sha.gds

build/gds/sha.gds: $(SIZES) layout/sha.tcl layout/draw.tcl layout/floorplan.tcl lamhold/topology.tcl lamhold/sizes.tcl
	mkdir -p build
	LAMHOLD_SIZES=$(SIZES) $(MAGIC) layout/sha.tcl < /dev/null > build/layout.log 2>&1 || (tail -5 build/layout.log; exit 1)
	test -s $@

# the picture of the layout in doc/, drawn by KLayout's Python module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

picture: build/gds/sha.gds layout/render.py
	$(KLAYOUT_PYTHON) layout/render.py build/gds/sha.gds doc/sha-layout.png

extract: build/pex/sha.spice

build/pex/sha.spice: build/gds/sha.gds layout/extract.tcl
	mkdir -p build/pex
	$(MAGIC) layout/extract.tcl < /dev/null > build/pex/extract.log 2>&1 || (tail -5 build/pex/extract.log; exit 1)
	test -s $@

test: sha extract
	tclsh tests/all.tcl
	$(MAKE) independent
	signoff run signoff/sha.toml

# NumPy and SciPy in a virtual environment of their own, because a
# distribution's python3 refuses pip outside one
PYTHON = build/venv/bin/python3

$(PYTHON):
	rm -rf build/venv
	python3 -m venv build/venv
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy==2.4.6 scipy==1.17.1

venv: $(PYTHON)

independent: $(PYTHON)
	$(PYTHON) tests/independent/solves.py
	$(PYTHON) tests/independent/spec_lock.py
	$(PYTHON) tests/independent/dft.py
	$(PYTHON) tests/independent/sndr.py
	$(PYTHON) -m unittest discover -s tests/independent -p 'test_*.py'

signoff: sha
	signoff run signoff/sha.toml

clean:
	rm -rf build
