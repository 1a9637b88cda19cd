# railtrim-sampler: build everything from source, run the whole macro at typical, test and sign off.
#   make          netlists, logic, then the whole macro at typical (function, gain, idd), printing its figures
#   make test     pytest, then `signoff run` whole on each configuration in signoff/, then signoff/pending
#   make ratio    regenerate trim/mirror_ratio.json (committed) from a typical schematic simulation
#                 (make test checks that the committed one is not stale: make ratio-check)
#   make gmid     the gm/ID sweeps of the kit's sg13_lv devices (build/gmid/)
#   make corners  every row's bench at every corner through signoff sim (recorded in build/corners.log)
#   make layout   the drawn blocks: build/layout/core.gds from layout/core.tcl (Magic, then EXTBlock over the rppd)
#                 and build/layout/sampler.gds from layout/sampler.tcl (Magic)
#   make layout-png  docs/<block>-layout.png of each drawn block from its GDS (KLayout, matplotlib; commit the result)
#   make logic-tb    the phase logic's self-checking bench (Icarus, typ/slow/fast Liberty delays), in build/logic_tb
#   make logic-reset the phase logic's reset test (Icarus, gate netlist from unknown inputs), in build/logic_reset
#   make flow        the phase logic through the kit's stock OpenROAD flow and its slack, in build/flow (about 45 s)
#   make datasheet RUN="..." [BUILD=build/signoff]   docs/*.png (tools/plots.py) and the generated parts of
#                 docs/datasheet.md and README.md (tools/datasheet.py) from a signoff run's folders; RUN names the run
#   make datasheet-check RUN="..." [BUILD=...]   fails if the committed generated text differs from that run's

#   make linearity   the behavioural model over a 1024-code ramp and a 4096-sample sine, its parameters from a model
#                 bench run at tt made first; writes docs/linearity.md (commit the result, failures too). Not in CI.
#   make mc       gain_err_mc, cm_track_mc, bias_trim_mc and the output offset over MC_SAMPLES (40) fixed seeds at tt,
#                 recorded in docs/mismatch.md (tools/mismatch.py; commit the result, failures too). Not in CI.
#   make model-plot  docs/model-hold.png alone (tools/plots.py) from the last `signoff sim ... model --corner tt`
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
PYTHON ?= python3
CONFIG := signoff/railtrim.toml
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export TMPDIR ?= /tmp

CELLS := core bias sampler
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LOGIC := build/rtl/phase_logic.spice

.PHONY: all netlists logic macro test pytest signoff pending ratio ratio-check gmid corners layout layout-png datasheet \
	datasheet-check clean logic-tb logic-reset flow linearity model-plot mc
.DELETE_ON_ERROR:

all: netlists logic layout macro

netlists: $(NETLISTS)

# core is hierarchical: its netlist holds ota and cmfb too.
build/xschem/core.spice: xschem/core.sch xschem/core.sym xschem/ota.sch xschem/ota.sym xschem/cmfb.sch xschem/cmfb.sym tools/netlist.sh
	tools/netlist.sh $< $@
build/xschem/%.spice: xschem/%.sch xschem/%.sym tools/netlist.sh
	tools/netlist.sh $< $@

logic: $(LOGIC)
$(LOGIC): rtl/phase_logic.sv tools/synth_logic.sh tools/gates2spice.py
	tools/synth_logic.sh

# The phase logic's own checks, outside signoff (signoff runs the same scripts as the command benches logic_tb,
# logic_reset and flow, in its own run folders).
logic-tb: $(LOGIC)
	bash benches/logic_tb.sh
logic-reset: $(LOGIC)
	bash benches/logic_reset.sh
flow: $(LOGIC)
	bash flow/run.sh

# The whole macro at typical: its figures, as signoff sim prints them.
macro: netlists logic layout
	@for bench in function gain idd; do signoff sim $(CONFIG) $$bench --corner tt --samples 0; done

test: netlists logic layout pytest ratio-check signoff pending

pytest: netlists logic
	$(PYTHON) -m pytest -q tests

signoff: netlists logic layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; rc=0; signoff run $$config || rc=$$?; \
	  $(PYTHON) tools/schedule.py build/signoff/$$(basename $$config .toml); [ $$rc = 0 ] || exit $$rc; done
	@echo "== the whole schedule (DR28)"; \
	  $(PYTHON) tools/schedule.py --sum $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config))))

# The schedule (DR28): each bench's runs, the faults' reruns, DRC, LVS and extraction, in core-seconds, from the
# run folders that `signoff run` left in build/signoff/ (tools/schedule.py; an unreadable folder is an error).
.PHONY: schedule
schedule:
	$(PYTHON) tools/schedule.py $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config))))

pending:
	@echo "== signoff/pending (unmet and not yet built)"; cat signoff/pending

ratio: netlists logic layout
	$(PYTHON) trim/make_ratio.py

ratio-check: netlists logic layout
	$(PYTHON) trim/make_ratio.py --check

gmid:
	$(PYTHON) tools/gmid.py

corners: netlists logic layout
	@for bench in $$($(PYTHON) -c "import tomllib;print(' '.join(b['name'] for b in tomllib.load(open('$(CONFIG)','rb'))['bench']))"); do \
	  for corner in tt ss_cold ff_hot; do signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 || true; done; \
	done 2>&1 | tee build/corners.log

# The drawn core. Magic writes build/layout/core_magic.gds; tools/gds_extblock.py adds EXTBlock over the rppd.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
layout: build/layout/core.gds build/layout/sampler.gds
build/layout/core.gds: layout/core.tcl tools/gds_extblock.py
	mkdir -p build/layout
	rm -f build/layout/core_magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep "core.tcl:" build/layout/magic.log
	@grep -q "core.tcl: wrote" build/layout/magic.log || { grep -i "error" build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) tools/gds_extblock.py build/layout/core_magic.gds $@
# The drawn sampler (no resistor: Magic's GDS is the sampler's).
build/layout/sampler.gds: layout/sampler.tcl layout/paint.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sampler.tcl > build/layout/sampler_magic.log 2>&1 || { tail -20 build/layout/sampler_magic.log; exit 1; }
	@grep "sampler.tcl:" build/layout/sampler_magic.log
	@grep -q "sampler.tcl: wrote" build/layout/sampler_magic.log || { grep -i "error" build/layout/sampler_magic.log; exit 1; }

# Each drawn block's PNG (KLayout renders the GDS; matplotlib adds the scale bar and the matching groups).
layout-png: build/layout/core.gds build/layout/sampler.gds tools/layout_png.py
	$(PYTHON) tools/layout_png.py core build/layout/core.gds docs/core-layout.png
	$(PYTHON) tools/layout_png.py sampler build/layout/sampler.gds docs/sampler-layout.png

# The datasheet from a signoff run (CI's, or `make test`'s): BUILD holds railtrim/ and core/ as signoff run leaves them.
BUILD ?= build/signoff
datasheet:
	@test -n "$(RUN)" || { echo "make datasheet: name the run, e.g. RUN=\"the clean-clone .ci/run at commit abc1234, 2026-12-25\""; exit 1; }
	$(PYTHON) tools/plots.py $(BUILD)/railtrim --run "$(RUN)" --out docs
	$(PYTHON) tools/datasheet.py --run "$(RUN)" --railtrim $(BUILD)/railtrim --core $(BUILD)/core

datasheet-check:
	@test -n "$(RUN)" || { echo "make datasheet-check: name the run with RUN=..."; exit 1; }
	$(PYTHON) tools/datasheet.py --check --run "$(RUN)" --railtrim $(BUILD)/railtrim --core $(BUILD)/core

# The model's long records: its parameters from the model bench at tt (block runs on the transistors), then
# tools/linearity.py. A failed model run is recorded in docs/linearity.md too.
linearity: netlists logic layout
	signoff sim $(CONFIG) model --corner tt --samples 0 || { $(PYTHON) tools/linearity.py --failed "the model bench run (signoff sim $(CONFIG) model --corner tt --samples 0) failed"; exit 1; }
	$(PYTHON) tools/linearity.py

# The mismatch record: the rows' benches over MC_SAMPLES fixed seeds at tt (signoff's own draw: samples 1 to 8 are CI's),
# one ngspice thread a run, MC_JOBS runs at once. The record is written even when runs failed (they are listed), and
# the target then fails with signoff's status. About 40 x 400 core-seconds at 40 samples.
MC_SAMPLES ?= 40
MC_JOBS ?= $(shell nproc)
MC_RUN ?= make mc at commit $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- . ':!docs/mismatch.md' || echo ' with uncommitted changes'), $(shell date -u +%F)
mc: netlists logic layout
	status=0; signoff sim $(CONFIG) gain cm_track trim --corner tt --samples $(MC_SAMPLES) -j $(MC_JOBS) --out build/mc \
	  > build/mc.log 2>&1 || status=$$?; tail -5 build/mc.log; \
	$(PYTHON) tools/mismatch.py --run "$(MC_RUN)" --folder build/mc --samples $(MC_SAMPLES) --out docs/mismatch.md; \
	exit $$status

MODEL_RUN ?= signoff sim signoff/railtrim.toml model --corner tt (build/signoff/railtrim.sim.model)
model-plot: tools/plots.py
	$(PYTHON) tools/plots.py build/signoff/railtrim.sim.model --only model-hold --run "$(MODEL_RUN)" --out docs

clean:
	rm -rf build
