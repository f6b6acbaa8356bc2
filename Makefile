PYTHON ?= python3
BUILD ?= build
SETUP := $(BUILD)/.setup

.PHONY: all setup build test signoff clean study-well-forward doc-matching division-table division-start division-bench mc \
        study-splitter study-splitter-r2r study-splitter-headroom study-splitter-ptat study-splitter-loops \
        ota-sizing ota-bench ota-mismatch tau-table study-ota-junction study-ota-mismatch study-ota-corners \
        study-division-gmin study-side-matching study-side-trim study-side-chop study-side-leakage \
        check-low-current tau-start tau-bench tau-record study-integrator-headroom \
        supply-bench supply-record study-supply-blocks temp-start temp-record study-temp-models \
        tau-gmin rcomp-table

all: build

# SET-UP
# Packages come from Debian and PyPI by name, so a fresh machine needs only this target.
setup: $(SETUP)

$(SETUP): pyproject.toml
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make patch >/dev/null
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -e ".[test]"
	mkdir -p $(BUILD) && touch $@

# VIEWS
build: $(SETUP)
	$(PYTHON) -m iguana_ladder.build $(BUILD)

# CHECKS
test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/integrator.toml

# DOCUMENTS
division-table: $(SETUP)
	$(PYTHON) -m iguana_ladder.sizing.division iguana_ladder/sizing/division_table.csv

# The bench's nodesets start from this operating point at tt.
division-start: $(SETUP)
	$(PYTHON) -m iguana_ladder.benches.division start --work $(BUILD)/sizing/division_start

division-bench: $(SETUP)
	$(PYTHON) -m iguana_ladder.benches.division deck benches/division.sp

# The OTA's tail current comes from the kit's slope factors at tt, and the bench takes it from
# the table that this writes.
ota-sizing: $(SETUP)
	$(PYTHON) -m iguana_ladder.sizing.ota --work $(BUILD)/sizing/ota

ota-bench: $(SETUP)
	$(PYTHON) -m iguana_ladder.benches.ota benches/ota.sp

tau-table: $(SETUP)
	$(PYTHON) -m iguana_ladder.sizing.tau

# The tau bench's nodesets start from an operating point at each corner, found at tt from
# scratch and at the other corners from tt's; it takes a few minutes.
tau-start: $(SETUP)
	$(PYTHON) -m iguana_ladder.benches.tau start --work $(BUILD)/sizing/tau_start

tau-bench: $(SETUP)
	$(PYTHON) -m iguana_ladder.benches.tau deck benches/tau.sp

supply-bench: $(SETUP)
	$(PYTHON) -m iguana_ladder.benches.supply deck benches/supply.sp

# The tests hold tau at tt against a hand calculation from this record.
tau-record: build
	signoff sim signoff/integrator.toml tau --schematic --out $(BUILD)/tau_record
	$(PYTHON) -m iguana_ladder.benches.tau record $(BUILD)/tau_record/spec/tau tests/cases/tau.csv \
	    --command "signoff sim signoff/integrator.toml tau --schematic"

# The tests hold the supply current at tt against a sum of the bias currents from this record.
supply-record: build
	signoff sim signoff/integrator.toml supply --schematic --out $(BUILD)/supply_record
	$(PYTHON) -m iguana_ladder.benches.supply record $(BUILD)/supply_record/spec/supply tests/cases/supply.csv \
	    --command "signoff sim signoff/integrator.toml supply --schematic"

# R_comp at each corner, which the tests' hand figure of tau takes.
rcomp-table: $(SETUP)
	$(PYTHON) -m iguana_ladder.sizing.loop --work $(BUILD)/sizing/rcomp

# The temperature bench starts each temperature from its own nodesets, found from 27 C outwards.
temp-start: $(SETUP)
	$(PYTHON) -m iguana_ladder.benches.temp start --work $(BUILD)/sizing/temp_start

# The tests hold the drift of tau at code 0 against R_comp's from this record.
temp-record: build
	signoff sim signoff/integrator.toml temp --schematic --corner tt --out $(BUILD)/temp_record
	$(PYTHON) -m iguana_ladder.benches.temp record $(BUILD)/temp_record/spec/temp/tt tests/cases/temp.csv \
	    --command "signoff sim signoff/integrator.toml temp --schematic --corner tt"

# The tests hold tau at gmin of 1e-15 S against these runs at 1e-16 S, at tt and ss_cold.
tau-gmin: build
	$(PYTHON) -m iguana_ladder.benches.tau gmin tests/cases/tau_gmin_1e-16.csv --gmin 1e-16 --work $(BUILD)/tau_gmin

# MISMATCH
# Fixed-seed mismatch samples of the division bench at tt, on the schematic until the splitter is drawn.
SAMPLES ?= 40

mc: build
	signoff sim signoff/integrator.toml division --schematic --corner tt --samples $(SAMPLES)

ota-mismatch: build
	signoff sim signoff/integrator.toml ota --schematic --corner tt --samples $(SAMPLES)

doc-matching: build
	signoff extract signoff/integrator.toml prim_mirror
	$(PYTHON) -m iguana_ladder.sizing.matching build/extracted/prim_mirror.spice doc/mirror_matching.rst

clean:
	rm -rf $(BUILD)

# STUDIES
# Each study deck runs once a corner from build/studies, with the kit's library named in a
# wrapper deck because ngspice does not expand $PDK_ROOT in a path. A run fails on a missing
# kit, a non-zero exit, an error in the log or a log without figures.
STUDY_CORNERS ?= tt ff
KIT_LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

study-well-forward:
	test -f "$(KIT_LIB)"
	mkdir -p $(BUILD)/studies
	for corner in $(STUDY_CORNERS); do \
	    deck=$(BUILD)/studies/well_forward_$$corner; \
	    printf '* well_forward at %s\n.lib %s %s\n.include %s\n' $$corner $(KIT_LIB) $$corner \
	        $(CURDIR)/studies/well_forward.sp > $$deck.sp; \
	    ngspice -b $$deck.sp > $$deck.log 2>&1 || exit 1; \
	    if grep -qi error $$deck.log; then exit 1; fi; \
	    echo "corner $$corner"; \
	    grep -E '_at_[0-9.]+ = [-0-9.eE+]+$$' $$deck.log || exit 1; \
	done

# The splitter studies write their tables into doc/splitter/, one ngspice thread a run.
STUDY_JOBS ?= 4

study-splitter: $(SETUP)
	$(PYTHON) studies/splitter.py --out doc/splitter/sections.rst --work $(BUILD)/studies/splitter --jobs $(STUDY_JOBS)

study-splitter-r2r: $(SETUP)
	$(PYTHON) studies/splitter_r2r.py --out doc/splitter/r2r.rst --work $(BUILD)/studies/r2r

study-splitter-headroom: $(SETUP)
	$(PYTHON) studies/splitter_headroom.py --out doc/splitter/headroom.rst --work $(BUILD)/studies/headroom

study-splitter-ptat: $(SETUP)
	$(PYTHON) studies/splitter_ptat.py --out doc/splitter/ptat.rst --work $(BUILD)/studies/ptat --jobs $(STUDY_JOBS)

study-splitter-loops: $(SETUP)
	$(PYTHON) studies/splitter_loops.py --out doc/splitter/loops.rst --work $(BUILD)/studies/loops --jobs $(STUDY_JOBS)

study-division-gmin: $(SETUP)
	$(PYTHON) studies/division_gmin.py --out doc/splitter/gmin.rst --work $(BUILD)/studies/division_gmin

study-temp-models: build
	$(PYTHON) studies/temp_models.py --out doc/integrator/temp_models.rst --work $(BUILD)/studies/temp_models

study-ota-junction: $(SETUP)
	$(PYTHON) studies/ota_junction.py --out doc/ota/junction.rst --work $(BUILD)/studies/ota_junction

# Rewrites build/spice/ota.spice for each variant and puts the drawn cell back at the end.
study-ota-mismatch: build
	$(PYTHON) studies/ota_mismatch.py --out doc/ota/mismatch.rst --samples $(SAMPLES)

study-ota-corners: build
	$(PYTHON) studies/ota_corners.py --out doc/ota/corners.rst --work $(BUILD)/studies/ota_corners

study-integrator-headroom: $(SETUP)
	$(PYTHON) studies/integrator_headroom.py --out doc/integrator/headroom.rst --work $(BUILD)/studies/integrator_headroom --jobs $(STUDY_JOBS)

# Each block's own supply current from a rewritten copy of the schematic, one run a corner.
study-supply-blocks: $(SETUP)
	$(PYTHON) studies/supply_blocks.py --out doc/integrator/supply.rst --work $(BUILD)/supply_blocks --jobs 3

# Every FET of the integrator under 100 pA at code 15, ff_hot and tt at 85 C, against a copy of
# itself at zero gate drive. Misses are listed in the document and do not fail the target.
check-low-current: build
	$(PYTHON) -m iguana_ladder.benches.low_current --out doc/integrator/low_current.rst --work $(BUILD)/checks/low_current

# The master-slave bias's two loops on the integrator schematic, three runs at once. The margin
# check writes the record that the start-up check takes its maximum step from, and both rewrite
# doc/integrator/loop_checks.rst from the two records.
.PHONY: check-loop-margin check-loop-startup

check-loop-margin: $(SETUP)
	$(PYTHON) -m iguana_ladder.benches.loop_margin --work $(BUILD)/loops_margin --record tests/cases/loop_margin.csv \
	    --out doc/integrator/loop_checks.rst

check-loop-startup: $(SETUP)
	$(PYTHON) -m iguana_ladder.benches.loop_startup --work $(BUILD)/loops_startup --margins tests/cases/loop_margin.csv \
	    --record tests/cases/loop_startup.csv --out doc/integrator/loop_checks.rst

# SIDE MATCHING
# Outside CI. The budget runs 200 fixed-seed samples of the side path with one device group's
# mismatch on at a time; the other three run each candidate's deciding cases.
SIDE_SAMPLES ?= 200

study-side-matching: $(SETUP)
	$(PYTHON) studies/side_budget.py --out doc/side_matching/budget.rst --work $(BUILD)/studies/side_budget --samples $(SIDE_SAMPLES) --jobs $(STUDY_JOBS)

study-side-trim: $(SETUP)
	$(PYTHON) studies/side_trim.py --out doc/side_matching/trim.rst --work $(BUILD)/studies/side_trim --jobs $(STUDY_JOBS)

study-side-chop: $(SETUP)
	$(PYTHON) studies/side_chop.py --out doc/side_matching/chop.rst --work $(BUILD)/studies/side_chop --jobs $(STUDY_JOBS)

study-side-leakage: $(SETUP)
	$(PYTHON) studies/side_leakage.py --out doc/side_matching/leakage.rst --work $(BUILD)/studies/side_leakage --jobs $(STUDY_JOBS)
