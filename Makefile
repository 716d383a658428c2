# Roctane: netlists, layouts and checks of the proving block sdm2
SHELL := bash
PYTHON ?= python3
PDK ?= sky130A
export PDK

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
CELLS := ota_fc ota_fc2
BENCHES := ota_dc ota_dc2

NETLISTS := $(CELLS:%=build/netlist/%.spice)
TB_NETLISTS := $(BENCHES:%=build/tb/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)

INSTALLED := build/.installed

.PHONY: all install netlists gds test pytest signoff gain-check extracted-check noise-check loop blocks loop-speed loop-study clean check-env size apply size-check size-speed

all: install netlists gds

# the Python packages that the project imports (pyproject.toml), once until it changes
install: $(INSTALLED)

$(INSTALLED): pyproject.toml
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -e ".[test]"
	@touch $@

check-env:
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -d "$$PDK_ROOT/$(PDK)" || { echo "no kit at $$PDK_ROOT/$(PDK)"; exit 1; }
	@mkdir -p "$$HOME/.xschem"

netlists: $(NETLISTS) $(TB_NETLISTS)

# cells: LVS form, one .subckt a file
build/netlist/%.spice: xschem/%.sch xschem/%.sym | check-env
	@mkdir -p $(@D)
	$(XSCHEM) --tcl 'set top_subckt 1; set lvs_netlist 1' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt $* into $@"; exit 1; }

# testbenches: simulation form, cells included
build/tb/%.spice: xschem/tb/%.sch $(wildcard xschem/*.sch xschem/*.sym) | check-env
	@mkdir -p $(@D)
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@test -s $@ || { echo "xschem wrote no $@"; exit 1; }

gds: $(GDS)

build/gds/%.gds: layout/cells/%.py build/netlist/%.spice $(wildcard layout/*.py layout/cells/*.py layout/primitives/*.py) | $(INSTALLED)
	@mkdir -p $(@D)
	$(PYTHON) -m layout.cells.$* build/netlist/$*.spice $@

gain-check: build/tb/ota_dc.spice $(INSTALLED)
	$(PYTHON) -m roctane.bench.ota_gain $<

# ota_dc on the schematic and on the extracted cell at tt, 27 C, 1.8 V
extracted-check: build/tb/ota_dc.spice $(NETLISTS) $(GDS) $(INSTALLED)
	signoff extract signoff/sdm2.toml ota_fc
	$(PYTHON) -m roctane.bench.extracted build/tb/ota_dc.spice build/extracted/ota_fc.spice

# the first OTA's white noise held on Ci, .noise at tt, 125 C against step two's formula
noise-check: build/tb/ota_dc.spice $(INSTALLED)
	$(PYTHON) -m roctane.blocks.ota_noise_check

# behavioural loop of the proving block: design record, speed, studies of doc/loop_study.md
loop: $(INSTALLED)
	$(PYTHON) -m roctane.cli loop design/sdm2/target.toml

# step two: block specifications, with step one again; design/sdm2/blocks.toml and report.md
blocks: check-env $(INSTALLED)
	$(PYTHON) -m roctane.cli blocks design/sdm2/target.toml --jobs $$(nproc)

# gm/ID tables of step three into build/luts, one file a kind and corner; a file whose stamp is current is kept
.PHONY: luts
luts: check-env $(INSTALLED)
	$(PYTHON) -m roctane.cli lut --out build/luts

# step three: steps one and two, then the OTAs and switches from the gm/ID tables; sizes into the schematics
size: luts
	$(PYTHON) -m roctane.cli size design/sdm2/target.toml --jobs $$(nproc)

apply: $(INSTALLED)
	$(PYTHON) -m roctane.cli apply design/sdm2/target.toml

# the tool's predictions against ota_dc on the schematic and the extracted cells, and against an ngspice .op
size-check: luts netlists gds
	$(PYTHON) -m roctane.gmid.check design/sdm2/target.toml

# time of roctane size from the target on one core, and of a full table sweep on every core
size-speed: $(INSTALLED)
	$(PYTHON) -m roctane.gmid.speed

loop-speed: $(INSTALLED)
	$(PYTHON) -m roctane.loop.speed

loop-study: $(INSTALLED)
	@mkdir -p build/loop
	for study in swings sensitivity capacitors seeds; do \
		$(PYTHON) -m roctane.loop.study $$study --jobs $$(nproc) > build/loop/$$study.md || exit 1; \
	done
	$(PYTHON) -m roctane.loop.reference > build/loop/reference.md
	$(PYTHON) -m roctane.loop.algebra > build/loop/algebra.txt

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@mkdir -p build
	signoff run signoff/sdm2.toml 2>&1 | tee build/signoff.out; test $${PIPESTATUS[0]} -eq 0
	@tail -n 1 build/signoff.out | grep -Eq '^SIGNOFF (PASS|OPEN) ' || { echo "the sign-off verdict is neither PASS nor OPEN"; exit 1; }

test: pytest signoff

clean:
	rm -rf build
