# rift12t: a 12-track SKY130 flip-flop library. Every target runs a Python
# module a person can run by hand with the same arguments.
PYTHON_SYSTEM ?= /usr/bin/python3
VENV    := .venv
PY      := $(VENV)/bin/python
BUILD   := build
FLOW_HOME ?= /opt/orfs/flow
LIB_GDS := $(BUILD)/gds/rift12t.gds
SOURCES := $(shell find rift -name '*.py') $(wildcard schematics/*.spice)

.PHONY: all venv gds mag lef verilog docs datasheets views-check lib libcheck kitlib crosscheck drc lvs signoff sim kitxor block orfs clusters gcd check report clean

all: gds mag lef verilog docs datasheets

# /usr/bin/python3 carries klayout.db; the venv sees it and adds pytest.
venv: $(VENV)/.done
$(VENV)/.done:
	$(PYTHON_SYSTEM) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet -r requirements.txt
	$(PY) -c "import klayout.db, pytest"
	touch $@

gds: venv
	$(PY) -m rift.layout.build $(LIB_GDS)

mag: venv
	$(PY) -m rift.views.magic $(BUILD)/mag

lef: venv
	$(PY) -m rift.views.lef lef/rift12t.lef

verilog: venv
	$(PY) -m rift.views.verilog verilog

docs: venv
	$(PY) -m rift.views.template_doc docs/template.md

# One datasheet per cell from the views and the Liberty files (its size from
# the LEF, so after lef); the layout pictures go to the build folder and are
# linked, not committed.
datasheets: gds lef
	$(PY) -m rift.report.datasheet docs/cells --pictures $(BUILD)/pictures --gds $(LIB_GDS)

# The committed views (the four targets above) against a fresh generation
# into a temporary folder: one line per file that differs, is missing or is
# extra, exit 1 if any. make check runs it through pytest (tests/test_views.py,
# tests/test_datasheets.py), on the committed files as they are.
views-check: venv
	$(PY) -m rift.views.committed

# One Liberty file per corner, from ngspice on each cell's parasitic extraction.
# Incremental: a cell and corner whose recorded input digests (rift.char.inputs)
# still hold keeps its text; `make lib FULL=1` characterizes every cell
# (hours of CPU: README, "Liberty"). JOBS=N runs N simulations side by side.
lib: mag
	$(PY) -m rift.char.run --mag $(BUILD)/mag --out lib --work $(BUILD)/char --reuse lib \
	    $(if $(FULL),--full) $(if $(JOBS),--jobs $(JOBS))

# Every entry of the committed Liberty files against an independent
# simulation (rift.checks.liberty_sim), into reports/liberty_sim.tsv and
# reports/liberty_sim.md; CI holds the files to that record on every run
# (hours of CPU: README, "Liberty"). JOBS=N runs N simulations side by side.
libcheck: mag
	$(PY) -m rift.checks.liberty_record run --lib lib --build $(BUILD) --workdir $(BUILD)/liberty_record \
	    $(if $(JOBS),--jobs $(JOBS))
	$(PY) -m rift.report.readme README.md

# The kit's own cells (their Magic views, extracted as ours are) on the same
# benches, models and points, for reports/compare.md: lib/kit/.
kitlib: venv
	$(PY) -m rift.char.kit --out lib/kit --work $(BUILD)/char-kit

# Our flops' clock-to-Q on the kit's combined model set at tt and ss, a
# cross-check of the standard set the Liberty is characterized on: lib/crosscheck/.
crosscheck: mag
	$(PY) -m rift.char.crosscheck --mag $(BUILD)/mag --out lib/crosscheck --work $(BUILD)/char-combined

# Sign-off runs DRC (Magic and KLayout), LVS, the port-order and label checks
# and the Magic/GDS XOR per cell, and DRC of the abutment array.
signoff drc lvs: all
	$(PY) -m rift.checks.signoff --build $(BUILD)

sim: all
	$(PY) -m rift.checks.sim_support $(LIB_GDS) --workdir $(BUILD)/sim
	$(PY) -m pytest -q -rA tests/test_sim_flops_schematic.py tests/test_sim_flops_extracted.py tests/test_sim_comb.py

# No rift12t cell may equal a kit cell in diff, poly and met1, in any orientation.
kitxor: gds
	$(PY) -m rift.checks.kit_xor $(LIB_GDS)

report: all
	$(PY) -m rift.checks.signoff --build $(BUILD) --reports reports
	$(PY) -m rift.report.area reports/area.md
	$(PY) -m rift.report.compare reports/compare.md
	# the mode each cell's extraction reaches, checked against the Liberty built on it
	$(PY) -m rift.report.extraction reports/extraction.md --mag $(BUILD)/mag --work $(BUILD)/extraction
	# the datasheets quote the sign-off reports just rewritten
	$(PY) -m rift.report.datasheet docs/cells --pictures $(BUILD)/pictures --gds $(LIB_GDS)
	# the figures not yet met, from the reports just rewritten
	$(PY) -m rift.report.unmet
	$(PY) -m rift.report.readme README.md

# The demo block (tests/cases/block/rift_demo.v): yosys, OpenROAD P&R, STA at
# tt, ss and ff on the extracted SPEF, merged-GDS DRC (Magic and KLayout), netgen
# LVS, the rail-fold proof and the unstrapped-rail fault (~30 s).
block: all
	$(PY) -m rift.block.flow --build $(BUILD)/block
	$(PY) -m rift.report.readme README.md

# OpenROAD-flow-scripts on the rift12t platform folder with one design of
# block/orfs/designs (`make orfs ORFS_DESIGN=gcd`); rift_shift by default.
ORFS_DESIGN ?= rift_shift
orfs: gds
	$(MAKE) -C $(FLOW_HOME) PLATFORM_DIR=$(CURDIR)/block/orfs/rift12t \
	    DESIGN_CONFIG=$(CURDIR)/block/orfs/designs/$(ORFS_DESIGN)/config.mk \
	    WORK_HOME=$(CURDIR)/$(BUILD)/orfs NUM_CORES=2

# OpenROAD's flop clustering measured: each design of rift.block.clusters
# (block/orfs/designs/rift_lanes and gcd_clusters) through ORFS with
# CLUSTER_FLOPS=0 and =1, figures and block sign-off of both into
# reports/blocks/<design>.json and reports/blocks.md (~45 min on a busy
# 8-core machine; CLUSTER_DESIGNS=rift_lanes runs one). make check runs
# rift_lanes with CLUSTER_FLOPS=1 again and holds it to the committed data
# (tests/test_orfs_lanes.py), and checks all the data.
CLUSTER_DESIGNS ?= rift_lanes gcd_clusters
clusters: all
	$(PY) -m rift.block.clusters --work $(BUILD)/clusters --designs $(CLUSTER_DESIGNS)
	$(PY) -m rift.report.readme README.md

# ORFS's gcd on rift12t and on ORFS's sky130hd platform at the same clock,
# with our block sign-off of the rift12t run: reports/blocks/gcd.json and
# reports/blocks.md (the sky130hd run alone takes ~10 min on a busy machine;
# GCD_PLATFORMS=rift12t reruns ours and keeps the stored sky130hd figures).
GCD_PLATFORMS ?= rift12t sky130hd
gcd: all
	$(PY) -m rift.block.gcd --work $(BUILD)/gcd --platforms $(GCD_PLATFORMS)
	$(PY) -m rift.report.readme README.md

# Every check, including the fault suite, which rewrites reports/faults.md
# when every damage ran and was caught; then the list of promised figures not
# yet met (targets.toml), printed on every run and written to reports/unmet.md.
# The exit status is pytest's; when pytest passed, the list's own (it fails
# only when a figure cannot be measured, never for a figure not yet met).
# check builds only into build/ (the GDS and Magic views the checks read) and
# never rewrites a committed view: the tests compare the committed LEF,
# Verilog, template and datasheets with a fresh generation, and the LEF
# check, sign-off and the block flows read the committed LEF users receive.
check: gds mag
	status=0; listed=0; \
	$(PY) -m pytest -q tests --faults-report reports/faults.md || status=$$?; \
	$(PY) -m rift.report.unmet || listed=$$?; \
	if [ $$status -eq 0 ]; then status=$$listed; fi; exit $$status

clean:
	rm -rf $(BUILD) .pytest_cache
