PYTHON ?= python3
JOBS ?= 2
VENV := build/venv
PY := $(VENV)/bin/python
CONFIG := signoff/startup_clock.toml

.PHONY: all venv tables sizing plot schematics layout wiring predict block-report update-cells trim-report test signoff

all: layout wiring plot predict block-report

# ENVIRONMENT
venv: $(VENV)/ready
$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# DEVICE TABLES
tables: build/tables/ready
build/tables/ready: $(VENV)/ready coldstart/tables.py coldstart/mismatch.py coldstart/kit.py coldstart/spice.py
	$(PY) -m coldstart tables --out build/tables --jobs $(JOBS)
	touch $@

# SIZING AND VIEWS
sizing: build/sizing/cells.json
build/sizing/cells.json: build/tables/ready cells/wiring_references.json coldstart/trim.py coldstart/members.py coldstart/select.py coldstart/block.py coldstart/balance.py coldstart/reports.py coldstart/cell.py coldstart/ring.py coldstart/sizing.py coldstart/wiring.py $(wildcard coldstart/layout/*.py)
	$(PY) -m coldstart size --tables build/tables --out build/sizing --reports build/doc --jobs $(JOBS)

# Balance plot of the sizing run
plot: build/doc/balance.png
build/doc/balance.png: build/sizing/cells.json doc/balance_plot.py
	$(PY) doc/balance_plot.py --data build/sizing/balance.json --out $@

schematics: build/cells/ready
build/cells/ready: build/sizing/cells.json coldstart/netlist.py coldstart/block.py $(wildcard coldstart/layout/*.py)
	$(PY) -m coldstart cells --sizing build/sizing --out build/cells
	touch $@

layout: build/gds/ready
build/gds/ready: build/cells/ready $(wildcard coldstart/layout/*.py)
	$(PY) -m coldstart layout --sizing build/sizing --out build/gds
	touch $@

# WIRING OF THE DRAWN CELLS, FROM THEIR EXTRACTION
wiring: build/doc/wiring.md
build/doc/wiring.md: build/gds/ready $(wildcard cells/*.spice) coldstart/wiring.py
	signoff extract $(CONFIG)
	$(PY) -m coldstart wiring --sizing build/sizing --extracted build/extracted --gds build/gds --report $@ \
		--data build/sizing/wiring.json

# FREQUENCY OF EACH PREDICTED RING, WITH THE WIRING OF THE EXTRACTED CELLS
predict: build/sizing/frequency.json
build/sizing/frequency.json: build/doc/wiring.md coldstart/ring.py coldstart/trim.py
	$(PY) -m coldstart predict --tables build/tables --sizing build/sizing --jobs $(JOBS)

# SWITCHES, SELECT AND SIZE OF THE EXTRACTED BLOCK, WITH THE MEASURED LOAD TIME OF ONE SESSION
block-report: build/doc/block.md
build/doc/block.md: build/doc/wiring.md coldstart/bank_report.py coldstart/load_time.py
	$(PY) -m coldstart block-report --sizing build/sizing --extracted build/extracted --out $@

# Copy the generated schematics, wiring data, reports and plot over the committed ones. The sizing run
# estimates the wiring of its candidates from cells/wiring_references.json, which keeps every extracted member.
update-cells: schematics wiring plot block-report
	rm -f cells/*.spice
	cp build/cells/*.spice cells/
	cp build/sizing/wiring.json cells/wiring.json
	$(PY) -m coldstart wiring-references --data build/sizing/wiring.json --references cells/wiring_references.json
	cp build/doc/sizing.md build/doc/balance.md build/doc/balance.png build/doc/wiring.md build/doc/block.md doc/

# Trim report of the last sizing and signoff runs, committed in doc/trim.md as the record of those runs
COMMIT = $(shell git rev-parse --short HEAD)
SIZING_RUN ?= the sizing run of \`make\` at commit $(COMMIT)
SIGNOFF_RUN ?= \`signoff run signoff/startup_clock.toml\` at the same commit
trim-report:
	$(PY) -m coldstart trim-report --sizing build/sizing --signoff build/signoff/startup_clock --out doc/trim.md \
		--sizing-run "$(SIZING_RUN)" --signoff-run "$(SIGNOFF_RUN)"

# TESTS AND SIGN-OFF
test: all
	$(PY) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

# The clock bench writes the load and transient time of each ngspice session to its own log. The gain bench
# runs the same trim search, and its selection at tt must equal the clock bench's.
signoff:
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "clock bench sessions:"; grep -h '^\(clock\|search\):' build/signoff/startup_clock/spec/clock/*/command.log || true; \
	$(PY) benches/same_member.py --run build/signoff/startup_clock --corner tt || status=1; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status
