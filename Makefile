# the project's own environment comes first on every recipe's PATH, so that signoff's command
# benches and post scripts, which call python3, find the pinned packages; a distribution's
# python3 refuses pip installs into itself
BASE_PYTHON := $(shell command -v python3)
VENV ?= $(CURDIR)/.venv
export VENV
export PATH := $(VENV)/bin:$(PATH)
export VIRTUAL_ENV := $(VENV)
PYTHON := $(VENV)/bin/python3
BLOCKS := tia_core dc_cancel offset_loop limiter
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STIMULUS := benches/prbs7_3u.spice
EYE_RUN := build/signoff/borlume.sim.eye/spec/eye/tt
SWEEP_RUN := build/model_sweep
SWEEP_CORNERS := ss_hot,ss_cold,ff_cold,ff_hot,tt
PLOT_RUN := build/plots
PSRR_RUN := build/psrr
RECOVERY_RUN := build/recovery_eye
AMBIENT_RUN := build/ambient
AMBIENT_CORNERS := ss_hot,tt
HEADROOM_RUN := build/headroom
ALL_CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot
CROSSED_CORNERS := ff_hot_low_supply,ss_cold_high_supply,ss_hot_fast_passives,ss_cold_fast_passives,ff_cold_slow_passives,ff_hot_slow_passives
CROSSED_BENCHES := tia_ac chain_ac noise psrr offset_loop startup power test_current test_leak test_toggle isolation tia_loop model eye

.PHONY: check setup layout layout-picture test signoff stimulus eye recovery-eye datasheet model-sweep plots psrr-plot ambient-plot crossed headroom clean

check: layout test signoff

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@test -n "$(BASE_PYTHON)" || { echo "make: no python3 on PATH" >&2; exit 1; }
	test -x $(PYTHON) || $(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# a committed plot names the commit that made it, so plots are made from a clean tree only
COMMIT = $(shell git describe --always --dirty)
CLEAN_TREE = @case "$(COMMIT)" in *-dirty|"") echo "make: plots are made from a clean tree, commit first" >&2; exit 1;; esac

layout: setup
	@for block in $(BLOCKS); do \
		echo "$(PYTHON) layout/$$block.py build/gds/$$block.gds"; \
		$(PYTHON) layout/$$block.py build/gds/$$block.gds || exit 1; \
	done

layout-picture: layout
	$(CLEAN_TREE)
	for block in $(BLOCKS); do \
		$(PYTHON) -m borlume.layoutplot build/gds/$$block.gds doc/$${block}_layout.png \
			--label "make layout-picture at commit $(COMMIT)" || exit 1; \
	done

test: layout
	$(PYTHON) -m pytest -q

stimulus: setup
	$(PYTHON) -m borlume.stimulus $(STIMULUS)

# every configuration runs whole, and the pending list is printed even when one fails
signoff: layout stimulus
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

eye: layout stimulus
	$(CLEAN_TREE)
	signoff sim signoff/borlume.toml eye --corner tt --samples 0
	$(PYTHON) -m borlume.eyeplot $(EYE_RUN)/eye.dat doc/eye_tt.png \
		--label "make eye, run $(EYE_RUN) at commit $(COMMIT)"

# outside ci: the eye at tt 50 us after the steady light on the selected pixel steps from 0 to
# 100 ua at 1 us, with the pattern's mean from the start and its two periods from 51 us
recovery-eye: layout
	$(PYTHON) -m borlume.stimulus build/prbs7_recovery.spice --delay 51e-6
	signoff sim benches/recovery_eye.toml recovery_eye --corner tt --samples 0 --out $(RECOVERY_RUN)

# reads the values that make check leaves in build/signoff
# power is bounded at tt only, so signoff sim flags its value at the fast corners; a run
# that gives no value still fails in datasheet_figures
datasheet:
	signoff sim signoff/borlume.toml power --corner $(ALL_CORNERS) --out build/datasheet -j 2 || true
	$(PYTHON) -m borlume.datasheet doc/datasheet_table.rst $(CONFIGS)
	$(PYTHON) -m borlume.datasheet_figures doc/datasheet_figures.rst build/signoff/borlume/spec build/datasheet/spec \
		--config signoff/borlume.toml

# outside ci: the text output stays in build/model_sweep.txt
# a missed row is a result here, so the runs' exit codes are not kept; the sweep fails on any
# corner whose run left no figures, and the old runs are removed so none is read twice
model-sweep: layout
	rm -rf $(SWEEP_RUN) $(SWEEP_RUN)_crossed
	signoff sim signoff/borlume.toml model --corner $(SWEEP_CORNERS) --out $(SWEEP_RUN) -j 2 > build/model_sweep.txt 2>&1 || true
	signoff sim corners/crossed.toml model --corner $(CROSSED_CORNERS) --out $(SWEEP_RUN)_crossed -j 2 \
		>> build/model_sweep.txt 2>&1 || true
	$(PYTHON) -m borlume.model_sweep $(SWEEP_RUN) doc/model_sweep.rst --crossed $(SWEEP_RUN)_crossed \
		>> build/model_sweep.txt 2>&1 || { tail -n 20 build/model_sweep.txt; exit 1; }
	tail -n 1 build/model_sweep.txt

plots: layout
	$(CLEAN_TREE)
	signoff sim signoff/borlume.toml model --corner $(ALL_CORNERS) --out $(PLOT_RUN) -j 2
	$(PYTHON) -m borlume.modelplot $(PLOT_RUN) doc --label "make plots, run $(PLOT_RUN) at commit $(COMMIT)"

# a missed psrr row must not stop the plot, which shows the miss; a run that wrote no
# psrr.dat still fails in psrrplot
psrr-plot: layout
	$(CLEAN_TREE)
	signoff sim signoff/borlume.toml psrr --corner $(ALL_CORNERS) --out $(PSRR_RUN) -j 2 || true
	$(PYTHON) -m borlume.psrrplot $(PSRR_RUN) doc/psrr.png --label "make psrr-plot, run $(PSRR_RUN) at commit $(COMMIT)"

# a missed row must not stop the plot, which shows the miss; the old run is removed so that
# a corner whose run wrote no sweep fails in ambientplot
ambient-plot: layout
	$(CLEAN_TREE)
	rm -rf $(AMBIENT_RUN)
	signoff sim signoff/borlume.toml model --corner $(AMBIENT_CORNERS) --out $(AMBIENT_RUN) -j 2 || true
	$(PYTHON) -m borlume.ambientplot $(AMBIENT_RUN) doc/sensitivity_ambient.png \
		--label "make ambient-plot, run $(AMBIENT_RUN) at commit $(COMMIT)"

# every bench once at the corners that cross the locked ones, outside CI; a missed row
# is printed and does not stop the others
crossed: layout stimulus
	@for bench in $(CROSSED_BENCHES); do \
		echo "== $$bench"; \
		signoff sim corners/crossed.toml $$bench --corner $(CROSSED_CORNERS) --samples 0 -j 6 \
			--out build/crossed/$$bench | grep -v "^$$bench "; \
	done

# outside ci: drain headroom on the schematic at every locked and crossed corner, in the dark and
# with steady light on the selected pixel; a margin under 50 mV is printed as a result, while a
# failed run or a missing value stops the target
HEADROOM_STEADY := 2u,20u,100u
headroom: setup
	rm -rf $(HEADROOM_RUN)
	signoff sim signoff/borlume.toml headroom --corner $(ALL_CORNERS) --schematic --samples 0 \
		--out $(HEADROOM_RUN)/locked -j 2 > $(HEADROOM_RUN).log 2>&1 || { tail -n 20 $(HEADROOM_RUN).log; exit 1; }
	signoff sim signoff/borlume.toml headroom --corner $(ALL_CORNERS) --schematic --samples 0 --at steady=$(HEADROOM_STEADY) \
		--out $(HEADROOM_RUN)/locked_lit -j 2 >> $(HEADROOM_RUN).log 2>&1 || { tail -n 20 $(HEADROOM_RUN).log; exit 1; }
	signoff sim corners/crossed.toml headroom --corner $(CROSSED_CORNERS) --schematic --samples 0 \
		--out $(HEADROOM_RUN)/crossed -j 2 >> $(HEADROOM_RUN).log 2>&1 || { tail -n 20 $(HEADROOM_RUN).log; exit 1; }
	signoff sim corners/crossed.toml headroom --corner $(CROSSED_CORNERS) --schematic --samples 0 --at steady=$(HEADROOM_STEADY) \
		--out $(HEADROOM_RUN)/crossed_lit -j 2 >> $(HEADROOM_RUN).log 2>&1 || { tail -n 20 $(HEADROOM_RUN).log; exit 1; }
	$(PYTHON) -m borlume.headroom --run $(HEADROOM_RUN)/locked $(ALL_CORNERS) --run $(HEADROOM_RUN)/crossed $(CROSSED_CORNERS) \
		--lit $(HEADROOM_RUN)/locked_lit $(ALL_CORNERS) $(HEADROOM_STEADY) --lit $(HEADROOM_RUN)/crossed_lit $(CROSSED_CORNERS) $(HEADROOM_STEADY) \
		--out build/headroom.txt --label "schematic, make headroom at commit $(COMMIT)"

clean:
	rm -rf build
