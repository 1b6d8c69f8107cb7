PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STIMULUS := benches/prbs7_3u.spice
EYE_RUN := build/signoff/borlume.sim.eye/spec/eye/tt

.PHONY: check test signoff stimulus eye clean

check: test signoff

test:
	$(PYTHON) -m pytest -q

stimulus:
	$(PYTHON) -m borlume.stimulus $(STIMULUS)

# every configuration runs whole, and the pending list is printed even when one fails
signoff: stimulus
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

eye: stimulus
	signoff sim signoff/borlume.toml eye --corner tt --samples 0
	$(PYTHON) -m borlume.eyeplot $(EYE_RUN)/eye.dat doc/eye_tt.png

clean:
	rm -rf build
