VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python3
CONFIGS := signoff/diorc.toml $(filter-out signoff/diorc.toml %.limits.toml,$(wildcard signoff/*.toml))

# signoff's command benches call python3 by name, so the venv goes first on their path
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: check test signoff lock model logic design rings-start rings-match logic-smoke jitter-seeds ramp

check: test signoff

# a half-built venv is removed, so the next make builds it again
$(VENV): requirements.txt
	rm -rf $@
	python3 -m venv $@
	$@/bin/pip install -q -r requirements.txt || { rm -rf $@; exit 1; }
	touch $@

test: $(VENV)
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, because the longest chain (the settle bench) leaves cores idle at its end
signoff: $(VENV)
	@mkdir -p build && rm -f build/signoff-*.status build/signoff-*.log
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run $$config > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.status ) & \
	done; wait; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/signoff-$$name.log; \
		test "$$(cat build/signoff-$$name.status 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

lock: $(VENV)
	signoff sim signoff/diorc.toml settle --corner tt
	signoff sim signoff/diorc.toml loop --corner tt

model: $(VENV)
	signoff sim signoff/diorc.toml model --corner tt

logic: $(VENV)
	$(PYTHON) scripts/logic.py

# the rings' start and band steps at the corners whose rows CI leaves out, with the sequencer's hold of 448 cycles,
# each corner's print kept in build/
# The start runs then take about 75 CPU-minutes each, so a copy of the configuration with a longer patience runs them.
RINGS_HOLD := 14e-6
rings-start: $(VENV)
	@mkdir -p build
	sed 's/^include = .*/&\npatience = 4/' signoff/diorc.toml > build/rings_start.toml
	for corner in ss_hot ff_cold; do \
		signoff sim build/rings_start.toml rings_start --corner $$corner -D rings_hold=$(RINGS_HOLD) \
			--out build/rings-start-$$corner > build/rings-start-$$corner.log 2>&1; \
		status=$$?; cat build/rings-start-$$corner.log; test $$status = 0 || exit 1; \
	done

# ring 2 against ring 1 in more mismatch samples than CI's three, at each sign-off corner, the print kept in build/
MATCH_SAMPLES := 20
rings-match: $(VENV)
	@mkdir -p build
	signoff sim signoff/diorc.toml rings_match --samples $(MATCH_SAMPLES) --out build/rings-match \
		> build/rings-match.log 2>&1; status=$$?; cat build/rings-match.log; exit $$status

# the jitter's seed study at tt, ten seeds a channel over 1 ms each, its print kept in build/. signoff's status also
# counts the model rows still pending, so the study's own table, written only by a whole run, decides
JITTER_CHANNELS := all
jitter-seeds: $(VENV)
	@mkdir -p build && rm -f build/jitter-seeds.txt
	-signoff sim signoff/diorc.toml model --corner tt -D jitter_seeds=10 -D jitter_record_us=1000 \
		-D jitter_channels=$(JITTER_CHANNELS) --out build/jitter-seeds > build/jitter-seeds.log 2>&1
	cat build/jitter-seeds.log
	cp build/jitter-seeds/spec/model/tt/jitter_seeds.txt build/jitter-seeds.txt
	cat build/jitter-seeds.txt

# the temperature ramp at each sign-off corner, with the rings measured on every code it crosses; each corner's
# print kept in build/. signoff's status also counts rows pending elsewhere, so the bench's ramp_losses line decides
ramp: $(VENV)
	@mkdir -p build
	for corner in tt ss_hot ff_cold; do \
		signoff sim signoff/diorc.toml model --corner $$corner -D ramp=on --out build/ramp-$$corner \
			> build/ramp-$$corner.log 2>&1; \
		cat build/ramp-$$corner.log; \
		grep -q "^ramp_losses = " build/ramp-$$corner/spec/model/$$corner/command.log || exit 1; \
	done

design: $(VENV)
	$(PYTHON) scripts/design.py --real $(REAL)

# directed Icarus runs of the control logic, the sequence on a behavioural plant and the range pick
logic-smoke:
	@mkdir -p build
	iverilog -g2012 -o build/smoke_test.vvp tb/smoke_test.sv rtl/*.sv
	vvp -n build/smoke_test.vvp | tee build/smoke_test.log
	grep -q "^smoke: pass" build/smoke_test.log
	iverilog -g2012 -o build/pick_test.vvp tb/pick_test.sv rtl/diorc_regs.sv rtl/diorc_pick.sv
	vvp -n build/pick_test.vvp | tee build/pick_test.log
	grep -q "^pick: 0 errors" build/pick_test.log
