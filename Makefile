# ==============================================================================
# Makefile  Gratwin set-up, benches and sign-off
# ==============================================================================

CONFIG  := signoff/gratwin.toml
CONFIGS := signoff/gratwin.toml signoff/doubler.toml
CORNER  ?= tt
BENCH   ?= frontend
VENV    := build/venv
STAMP   := build/.setup
GDS     := build/gds/doubler.gds
MERGED  := build/extracted/doubler_merged.spice
PYTHON  ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: setup layout merged model plot frontend bench test pending lock clean
.PHONY: sweeps points por_mismatch por_100 startup_wave field_change_wave model_sweep plots

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
# Debian packages and a Python environment for the scripts. signoff, ngspice,
# openvaf, the SKY130 kit and python3's numpy (which the model testbench,
# started by signoff, imports) come with the machine and are checked, not
# installed.

$(STAMP): requirements.txt
	command -v signoff >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }
	command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 1; }
	command -v openvaf >/dev/null || { echo "error: openvaf is not on PATH"; exit 1; }
	python3 -c "import numpy" || { echo "error: the model testbench needs numpy in python3"; exit 1; }
	test -f "$$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" || { echo "error: no sky130A kit under PDK_ROOT"; exit 1; }
	if [ "$$(id -u)" = 0 ]; then \
	    apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make rsync python3-venv >/dev/null; \
	fi
	mkdir -p build
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

setup: $(STAMP)

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

$(GDS): layout/doubler.py
	mkdir -p $(dir $@)
	$(PYTHON) layout/doubler.py $@

layout: $(GDS)

# The front end's benches simulate the core with its fingers merged, since
# Magic's one device a finger makes every carrier bench several times slower.
$(MERGED): $(GDS) scripts/merge_fingers.py tests/test_merge_fingers.py circuits/doubler.spice
	signoff extract signoff/doubler.toml doubler
	python3 tests/test_merge_fingers.py
	python3 scripts/merge_fingers.py build/extracted/doubler.spice $@

merged: $(MERGED)

# ------------------------------------------------------------------------------
# Averaged model
# ------------------------------------------------------------------------------

OSDI := build/model/gratwin.osdi

$(OSDI): model/gratwin.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

model: $(OSDI)

plot: $(GDS)
	$(PYTHON) layout/plot.py $(GDS) doc/plots/doubler_layout.png

# ------------------------------------------------------------------------------
# Main job and single benches
# ------------------------------------------------------------------------------
# Both simulate the drawn core from its merged extraction, so they build it.

frontend: $(STAMP) merged
	signoff sim $(CONFIG) frontend --corner $(CORNER)

bench: $(STAMP) merged
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Datasheet sweeps and plots
# ------------------------------------------------------------------------------
# Outside CI. sweeps runs the transistor points, the POR's mismatch samples,
# the start-up waveform and the model over load and field (about 50
# CPU-minutes, two runs at a time), then draws the plots. plots draws from the committed tables in doc/sweeps/ alone, so it
# leaves the start-up plot, whose waveform stays in build/, as it is.

points: $(STAMP) merged
	$(VENV)/bin/python scripts/transistor_points.py

por_mismatch: $(STAMP)
	signoff sim $(CONFIG) por --corner tt,ss_cold,ff_hot --samples 30 -j 2
	$(VENV)/bin/python scripts/datasheet_plots.py por-collect

# 100 samples at another seed than the rows', about 8 minutes on two cores
por_100: $(STAMP)
	$(VENV)/bin/python scripts/por_margins.py

startup_wave: $(STAMP) merged
	signoff sim $(CONFIG) startup --corner tt --at amp=0.85 --at heavy=0 -j 1
	$(VENV)/bin/python scripts/datasheet_plots.py startup

# The run exits non-zero while its coil-end row is missed (signoff/pending);
# the plot reads each run's own waveform and fails if one is missing.
field_change_wave: $(STAMP) merged
	signoff sim $(CONFIG) field_change --corner tt --at amp=0.85 --at heavy=0,1 -j 2 || echo "note: a field_change row is missed"
	$(VENV)/bin/python scripts/datasheet_plots.py field-change

# The model's error is taken at the transistor points, so it runs after them.
model_sweep: $(STAMP) $(OSDI) merged points
	$(VENV)/bin/python scripts/model_sweep.py

sweeps: points por_mismatch startup_wave model_sweep
	$(MAKE) plots

plots: $(STAMP)
	$(VENV)/bin/python scripts/datasheet_plots.py efficiency vout por

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
# The script tests, the whole run of each configuration, then the list of what
# is not met or not built yet. A failure of the tests or of any run fails the
# target, but every run still goes ahead. The configurations run side by side,
# each into a log of its own that is printed whole once both have ended. The
# pytest cache is left off to keep the tree clean.

RUN_LOGS := build/logs

test: $(STAMP) layout merged model
	status=0; \
	$(VENV)/bin/python -m pytest -q -p no:cacheprovider tests || status=1; \
	mkdir -p $(RUN_LOGS); \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( signoff run $$config > $(RUN_LOGS)/$$name.log 2>&1; echo $$? > $(RUN_LOGS)/$$name.status ) & \
	done; \
	wait; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cat $(RUN_LOGS)/$$name.log; \
	    [ "$$(cat $(RUN_LOGS)/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo; echo "Pending (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending; \
	exit $$status

pending:
	grep -vE '^\s*(#|$$)' signoff/pending

# Refreshes the project's copy of the locked limits from the shared folder.
lock:
	rsync -rl --exclude pending ../shared/lock/ .
	signoff lock

clean:
	rm -rf build spec
