# gracewake_lna: netlists, measurement code, tests and sign-off

PDK_ROOT ?= /opt/pdk
override PDK := ihp-sg13g2
export PDK_ROOT PDK

PYTHON ?= python3
# the tools' own Python, which carries the klayout module
PYTHON_EXE ?= /opt/eda/bin/python3
VENV := .venv
VPY := $(VENV)/bin/python
CONFIG := signoff/gracewake_lna.toml
CORE_CONFIG := signoff/lna_core.toml
BENCHES := wakeup startup mode oneshot sparam noise power pdown
TT_RUNS := $(addprefix tt-,$(BENCHES))
# parallel ngspice runs of the simulation targets, each on one thread; make tt's
# longest bench (wakeup, about 200 CPU seconds) then sets its time on 4 cores
SIM_JOBS ?= 4
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

LEAVES := lna_cascode lna_bias lna_mode lna_oneshot
SCHEMATICS := $(addprefix xschem/,$(addsuffix .sch,$(LEAVES) lna_core) $(addsuffix .sym,$(LEAVES)))

# xschem runs with a HOME of its own under build/, because its per-user files
# (~/.xschem/recent_files, a user xschemrc) changed the symbol search between runs.
XSCHEM_HOME := $(CURDIR)/build/xschem-home
XSCHEM := HOME=$(XSCHEM_HOME) PWD=$(CURDIR) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' --tcl 'set top_is_subckt 1'

.PHONY: all venv model model-check datasheet readme s2p netlist gds lef extract layout-png kit-rules test tt $(TT_RUNS) mismatch-ss-hot oneshot esd-drive signoff ci pending lf-sweep crossings route-inductance clean

all: netlist venv model

# Python environment
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --upgrade pip
	$(VPY) -m pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)/.done

# Verilog-A model
model: build/model/gracewake_lna.osdi

build/model/gracewake_lna.osdi: model/gracewake_lna.va
	mkdir -p build/model
	openvaf $< -o $@

# Netlists from the schematics
netlist: build/netlist/lna_core.spice

build/netlist/lna_core.spice: $(SCHEMATICS) xschem/xschemrc
	rm -rf $(XSCHEM_HOME)
	mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o build/netlist -N lna_core.spice xschem/lna_core.sch
	test -s $@

# Drawn core
gds: build/gds/lna_core.gds

build/gds/lna_core.gds: layout/lna_core.tcl
	mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/lna_core.tcl </dev/null
	test -s $@
	$(PYTHON_EXE) layout/fix_gds.py $@

# LEF abstract of the drawn core, pins on their own metal and the rest obstruction
lef: build/lef/lna_core.lef

build/lef/lna_core.lef: build/gds/lna_core.gds layout/write_lef.tcl
	mkdir -p build/lef
	rm -f $@
	cd build/lef && magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/write_lef.tcl </dev/null
	test -s $@

# Extracted core for the design runs outside sign-off
extract: netlist gds
	signoff extract $(CORE_CONFIG) lna_core

# Picture of the drawn core for the README
layout-png: gds
	$(PYTHON_EXE) layout/render_png.py build/gds/lna_core.gds doc/lna_core_layout.png $(PDK_ROOT)/$(PDK)

# Our own measure of LU.b and the wide-metal spacing rules on the drawn core
kit-rules: gds venv
	$(VPY) scripts/kit_rules.py build/gds/lna_core.gds --cell lna_core

# Measurement code tests
test: venv
	$(VPY) -m pytest -q tests

# Every bench at the typical corner, nominal devices only
# The benches run as parallel jobs of a second make, longest first, each ngspice
# run on one thread, and -O holds each bench's output until the bench ends. The
# start-up bench runs its two ramps side by side. A failed bench fails the target
# once the others have finished. Logs stay in build/tt.
tt: netlist gds venv model
	@$(MAKE) --no-print-directory -k -j $(SIM_JOBS) -O $(TT_RUNS)

$(TT_RUNS): tt-%:
	@mkdir -p build/tt
	@status=0; \
	signoff sim $(CONFIG) $* --corner tt --samples 0 -j $(if $(filter startup,$*),2,1) >build/tt/$*.log 2>&1 || status=$$?; \
	grep -v '^Not a sign-off' build/tt/$*.log; \
	exit $$status

# Ten fixed-seed mismatch samples at ss_hot, where the least S21 sits: least S21,
# largest NF and power of each sample, then their spread (sigma with n - 1). A
# design run outside CI.
MISMATCH_OUT := build/mismatch_ss_hot
SAMPLES := 1 2 3 4 5 6 7 8 9 10

mismatch-ss-hot: netlist gds venv
	@mkdir -p build
	@status=0; \
	signoff sim $(CONFIG) sparam noise power --corner ss_hot --samples 10 -j $(SIM_JOBS) \
	  --out $(MISMATCH_OUT) >$(MISMATCH_OUT).log 2>&1 || status=$$?; \
	grep '^row ' $(MISMATCH_OUT).log; \
	figure() { awk -v name=$$1 '$$1 == name && $$2 == "=" { value = $$3 } END { print value }' $$2; }; \
	for n in $(SAMPLES); do \
	  run=ss_hot_sample_$$n; \
	  echo $$n $$(figure s21_min_db $(MISMATCH_OUT)/spec/sparam/$$run/post.log) \
	    $$(figure nf_max_db $(MISMATCH_OUT)/spec/noise/$$run/post.log) \
	    $$(figure p_mw $(MISMATCH_OUT)/spec/power/$$run/run.log); \
	done | awk ' \
	  BEGIN { printf "%-8s %12s %12s %10s\n", "sample", "S21 min dB", "NF max dB", "P mW" } \
	  NF != 4 { printf "sample %s: a figure is missing, see $(MISMATCH_OUT).log\n", $$1; bad = 1; next } \
	  { printf "%-8s %12.3f %12.3f %10.3f\n", $$1, $$2, $$3, $$4; \
	    for (i = 2; i <= 4; i++) { sum[i] += $$i; square[i] += $$i * $$i; \
	      if (n == 0 || $$i < low[i]) low[i] = $$i; if (n == 0 || $$i > high[i]) high[i] = $$i }; n++ } \
	  END { if (n < 2) exit 1; \
	    for (i = 2; i <= 4; i++) { mean[i] = sum[i] / n; \
	      spread = (square[i] - n * mean[i] * mean[i]) / (n - 1); sigma[i] = sqrt(spread > 0 ? spread : 0) }; \
	    printf "%-8s %12.3f %12.3f %10.3f\n", "least", low[2], low[3], low[4]; \
	    printf "%-8s %12.3f %12.3f %10.3f\n", "largest", high[2], high[3], high[4]; \
	    printf "%-8s %12.3f %12.3f %10.3f\n", "mean", mean[2], mean[3], mean[4]; \
	    printf "%-8s %12.3f %12.3f %10.3f\n", "sigma", sigma[2], sigma[3], sigma[4]; \
	    exit bad }' || status=1; \
	exit $$status

# The one-shot bench at every corner: BOOST, PRE, the offset on G when BOOST ends,
# the clean-up time constant and the margin. Sign-off runs it too, for its rows of
# our own; this target prints its figures alone and fails when a corner fails.
oneshot: netlist gds venv
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) oneshot --corner $$corner --samples 0 -j 1 --out build/oneshot/$$corner || exit 1; \
	done

# The input ESD pair under a 5.5 GHz tone in low gain at tt, stepped in available
# power: gain and diode currents at each level, the level where either diode's
# rectified current reaches 1 uA and the 1 dB compression point. A design run
# outside CI, on the extracted core.
ESD_LEVELS ?= -30,-20,-15,-10,-7.5,-5,-2.5,0,2.5,5,7.5,8,8.5,9,9.5,10
ESD_OUT := build/esd_drive

esd-drive: netlist gds venv
	signoff sim $(CONFIG) esd_drive --corner tt --samples 0 -j $(SIM_JOBS) --at pin_dbm=$(ESD_LEVELS) --out $(ESD_OUT)
	$(VPY) -m gracewake.esd --sweep $(ESD_OUT)/spec/esd_drive

# Sign-off, every corner and mismatch sample
signoff: netlist gds lef venv model
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

ci: netlist venv model test gds kit-rules pending signoff

# Neutralisation coil sweep at tt
lf-sweep: netlist venv
	$(VPY) scripts/lf_sweep.py

# Passives against transistors, outside the sign-off corners, on the extracted core
crossings: extract venv
	$(VPY) scripts/crossings.py

# Estimated route inductances at the cascode gates and S, on the extracted core
route-inductance: extract venv
	$(VPY) scripts/route_inductance.py

# The model against the extracted transistors over the band, and a two-tone run on the
# transistors in both modes, at MODEL_CORNER (make model-check MODEL_CORNER=ff_hot): a
# design run outside CI. The bench's exit status is kept, so a failed run stops here.
MODEL_CORNER ?= tt
MODEL_RUN := build/signoff/model_check.$(MODEL_CORNER)

model-check: netlist gds venv model
	signoff sim $(CONFIG) model --corner $(MODEL_CORNER) -j 1 --out $(MODEL_RUN)
	$(VPY) scripts/model_check.py $(MODEL_RUN)/spec/model/$(MODEL_CORNER) build/model_check --corner $(MODEL_CORNER)

# Datasheet curves and table from the last sign-off run (make signoff) and the
# mode bench at tt, with the README's tables
datasheet: venv readme
	signoff sim $(CONFIG) mode --corner tt
	$(VPY) scripts/datasheet_plots.py build/signoff/gracewake_lna build/signoff/gracewake_lna.sim.mode doc
	$(VPY) scripts/datasheet_table.py build/signoff/gracewake_lna/spec/values.csv doc/datasheet_table.rst

# The README's results tables from the last sign-off run
readme: venv
	$(VPY) scripts/readme_table.py build/signoff/gracewake_lna/spec/values.csv README.md

# Touchstone files of every corner in the four settings of LG and LP, for system simulation
s2p: netlist venv
	signoff sim $(CONFIG) sparam --samples 0
	$(VPY) scripts/touchstone.py build/signoff/gracewake_lna.sim.sparam/spec/sparam build/s2p

clean:
	rm -rf build
