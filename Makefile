PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STIMULUS := benches/prbs7_3u.spice
EYE_RUN := build/signoff/borlume.sim.eye/spec/eye/tt

.PHONY: check layout layout-picture test signoff stimulus eye datasheet clean

check: layout test signoff

layout:
	$(PYTHON) layout/tia_core.py build/gds/tia_core.gds

layout-picture: layout
	$(PYTHON) -m borlume.layoutplot build/gds/tia_core.gds doc/tia_core_layout.png

test: layout
	$(PYTHON) -m pytest -q

stimulus:
	$(PYTHON) -m borlume.stimulus $(STIMULUS)

# every configuration runs whole, and the pending list is printed even when one fails
signoff: layout stimulus
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

eye: stimulus
	signoff sim signoff/borlume.toml eye --corner tt --samples 0
	$(PYTHON) -m borlume.eyeplot $(EYE_RUN)/eye.dat doc/eye_tt.png

# reads the values that make check leaves in build/signoff
datasheet:
	$(PYTHON) -m borlume.datasheet doc/datasheet_table.rst $(CONFIGS)

clean:
	rm -rf build
