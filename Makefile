KIT ?= sky130
PYTHON ?= python3
JOBS ?= $(shell nproc)

TESTS ?= tests

# the packages that goorc imports, installed once for each interpreter that PYTHON names
PYTHON_STAMP = build/python/$(subst /,-,$(shell command -v $(PYTHON) || echo missing)).stamp
MAGICRC_sky130 = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGICRC_sg13g2 = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# the layout generator of each kit, Magic's device generators on SKY130 and KLayout's PCells on SG13G2, whose
# library KLayout loads from the kit's folder on KLAYOUT_PATH
GENERATOR_sky130 = layout.tcl
GENERATOR_sg13g2 = layout.py
DRAW_sky130 = magic -dnull -noconsole -rcfile $(MAGICRC_sky130)
DRAW_sg13g2 = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

# ATTEMPT=N builds the recorded attempt design/KIT/attempts/N.toml in a folder of its own
ifdef ATTEMPT
BUILD = build/$(KIT)/attempts/$(ATTEMPT)
else
BUILD = build/$(KIT)
endif

# the tables depend on the sweep code and the corners alone, so a change elsewhere in goorc does not rebuild them
TABLE_SOURCES = goorc/sweeps.py goorc/pelgrom.py goorc/spice.py goorc/kits.py

# the tests read both kits and their drawn layouts, and naming the sizes here keeps make from deleting them
# as intermediate files
TEST_INPUTS = build/tables/sky130/build.json build/tables/sg13g2/build.json build/sky130/sizes.json build/sg13g2/sizes.json \
	build/sky130/plan.json build/sg13g2/plan.json build/sky130/correlator.spice build/sg13g2/correlator.spice \
	build/sky130/correlator.gds build/sky130/wiring.json build/sg13g2/correlator.gds build/sg13g2/wiring.json

.PHONY: all build attempt sizes schematic layout tables plots load-check window predict signoff signoff-attempt record test after-signoff \
	run-seconds pytest views benches cace antenna clean

all: signoff

# goorc itself is never installed, so that each clone runs its own code from its root, where python -m finds it first
$(PYTHON_STAMP): pyproject.toml
	mkdir -p $(@D)
	$(PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(*project["dependencies"], *project["optional-dependencies"]["test"], sep="\n")' > $(@:.stamp=.txt)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r $(@:.stamp=.txt)
	touch $@

sizes: $(BUILD)/sizes.json

schematic: $(BUILD)/correlator.spice

# an attempt needs no LEF
ifdef ATTEMPT
LAYOUT = $(BUILD)/correlator.gds $(BUILD)/wiring.json
else
LAYOUT = $(BUILD)/correlator.gds $(BUILD)/correlator.lef $(BUILD)/wiring.json
endif

layout: $(LAYOUT)

build: sizes schematic layout

ifneq ($(filter attempt signoff-attempt record,$(MAKECMDGOALS)),)
ifndef ATTEMPT
$(error make $(MAKECMDGOALS) needs ATTEMPT=N, for design/$(KIT)/attempts/N.toml)
endif
endif

attempt: build

tables: build/tables/$(KIT)/build.json

build/tables/%/build.json: signoff/%.limits.toml $(TABLE_SOURCES) | $(PYTHON_STAMP)
	$(PYTHON) -m goorc tables $* --jobs $(JOBS)

plots: tables | $(PYTHON_STAMP)
	$(PYTHON) -m goorc plot $(KIT)

# the tables are an order-only prerequisite, so a copy whose files all carry new times keeps them
build/%/sizes.json build/%/bias.spice build/%/plan.json: design/%/correlator.toml $(wildcard goorc/*.py) | $(PYTHON_STAMP) build/tables/%/build.json
	$(PYTHON) -m goorc size $*

build/%/correlator.spice build/%/correlator.sch build/%/correlator.sym: build/%/sizes.json $(wildcard templates/*.j2) | $(PYTHON_STAMP)
	$(PYTHON) -m goorc schematic $*

# make takes these rules over the two above for an attempt's folder, as their stem is the shorter
build/$(KIT)/attempts/%/sizes.json build/$(KIT)/attempts/%/bias.spice build/$(KIT)/attempts/%/plan.json: design/$(KIT)/attempts/%.toml $(wildcard goorc/*.py) \
		| $(PYTHON_STAMP) build/tables/$(KIT)/build.json
	$(PYTHON) -m goorc size $(KIT) --intent $< --build $(@D)

build/$(KIT)/attempts/%/correlator.spice build/$(KIT)/attempts/%/correlator.sch build/$(KIT)/attempts/%/correlator.sym: \
		build/$(KIT)/attempts/%/sizes.json $(wildcard templates/*.j2) | $(PYTHON_STAMP)
	$(PYTHON) -m goorc schematic $(KIT) --build $(@D)

# the generator reads the plan beside the sizes, which make would otherwise delete as an intermediate file
.PRECIOUS: build/%/plan.json build/$(KIT)/attempts/%/plan.json

DRAW = SIZES_FILE=$< GDS_FILE=$@ $(DRAW_$(word 2,$(subst /, ,$@))) $(word 2,$^) < /dev/null > $(@D)/layout.log 2>&1 \
	|| (tail -20 $(@D)/layout.log; exit 1)

build/sky130/correlator.gds: build/sky130/sizes.json design/sky130/$(GENERATOR_sky130) build/sky130/plan.json
	$(DRAW)
	test -s $@

build/sg13g2/correlator.gds: build/sg13g2/sizes.json design/sg13g2/$(GENERATOR_sg13g2) build/sg13g2/plan.json
	$(DRAW)
	test -s $@

build/$(KIT)/attempts/%/correlator.gds: build/$(KIT)/attempts/%/sizes.json design/$(KIT)/$(GENERATOR_$(KIT)) build/$(KIT)/attempts/%/plan.json
	$(DRAW)
	test -s $@

# the layout generator writes the wiring report beside the GDS
build/%/wiring.json: build/%/correlator.gds
	test -s $@

$(BUILD)/correlator.lef: $(BUILD)/correlator.gds design/lef.tcl
	GDS_FILE=$< LEF_FILE=$@ magic -dnull -noconsole -rcfile $(MAGICRC_$(KIT)) design/lef.tcl < /dev/null > $(BUILD)/lef.log 2>&1 \
		|| (tail -20 $(BUILD)/lef.log; exit 1)
	test -s $@

load-check: $(BUILD)/sizes.json | $(PYTHON_STAMP)
	$(PYTHON) -m goorc load-check $(KIT) --build $(BUILD)

window: $(BUILD)/correlator.spice | $(PYTHON_STAMP)
	$(PYTHON) -m goorc window $(KIT) --build $(BUILD)

# the operating point and k* of the built design against their prediction at every corner, and its drawn
# figures against its intent at tt, before it is signed off; the window's test writes the study to
# $(BUILD)/window.json
PREDICTION_TESTS = tests/test_prediction.py::test_prediction_matches_the_operating_point tests/test_prediction.py::test_load_figures_at_tt \
	tests/test_prediction.py::test_drawn_figures_hold_the_intent_at_tt tests/test_window.py::test_switching_ratio_against_the_dc_sweep

$(BUILD)/predicted: $(BUILD)/correlator.spice | $(PYTHON_STAMP)
	GOORC_BUILD=$(BUILD) $(PYTHON) -m pytest -q -rf $(PREDICTION_TESTS)
	touch $@

predict: $(BUILD)/predicted

# an attempt is signed off only once its prediction holds; the run's time, cores and verdict go beside its build
signoff-attempt: attempt $(BUILD)/predicted
	$(PYTHON) -m goorc signoff-attempt $(KIT) $(ATTEMPT)

record: | $(PYTHON_STAMP)
	$(PYTHON) -m goorc record $(KIT) $(ATTEMPT)

# a planted fault runs tests in a copy of the project, which builds nothing for them
signoff: build $(TEST_INPUTS)
	signoff run signoff/$(KIT).toml

test: $(TEST_INPUTS) | $(PYTHON_STAMP)
	$(PYTHON) -m pytest -q tests --ignore=tests/test_after_signoff.py --junitxml=build/pytest.xml

# holds the sign-offs' extracted detection to the schematic's, after both sign-offs
after-signoff: | $(PYTHON_STAMP)
	$(PYTHON) -m pytest -q -rf tests/test_after_signoff.py

# the run-seconds of the last sign-off of KIT, summed from its run folders
run-seconds: | $(PYTHON_STAMP)
	$(PYTHON) -m goorc run-seconds $(KIT)

# runs the tests without building anything first
pytest: | $(PYTHON_STAMP)
	$(PYTHON) -m pytest -q -rf $(TESTS)

# renders the sign-off's bench decks, the CACE testbenches and the CACE datasheet from templates/benches
benches: build/$(KIT)/sizes.json build/$(KIT)/correlator.sym | $(PYTHON_STAMP)
	$(PYTHON) -m goorc benches $(KIT)

# CACE on the schematic and, where the kit has a layout, on CACE's own extraction of it; outside CI, whose
# sign-off is signoff's
CACE_SOURCES_sky130 = schematic rcx
CACE_SOURCES_sg13g2 = schematic

cace: build | $(PYTHON_STAMP)
	$(foreach source,$(CACE_SOURCES_$(KIT)),$(PYTHON) -m goorc cace $(KIT) --source $(source) --jobs $(JOBS) &&) true

# the kit's own antenna check on the drawn layout, which signoff's DRC leaves aside; any violation fails
antenna: $(BUILD)/correlator.gds | $(PYTHON_STAMP)
	$(PYTHON) -m goorc antenna $(KIT) --build $(BUILD)

# copies the built LEF over the committed one after a layout change
views: $(BUILD)/correlator.lef
	cp $(BUILD)/correlator.lef design/$(KIT)/correlator.lef

clean:
	rm -rf build
