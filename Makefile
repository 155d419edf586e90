# fosca-flash: 5-bit 250 MS/s interpolating flash ADC on SKY130.
#   make sim CORNER=tt TEMP=27   whole converter as transistors (encoder cosimulated): codes, DNL, INL, SNDR, power
#   make mc SEEDS=10 CORNER=tt   every trip point of each fixed mismatch seed
#   make scan VIN=0.12           the 31-bit thermometer word shifted out at that differential input (volts)
#   make model CORNER=tt         the real-number model from block runs at that corner: SNDR against input frequency
#   make test                    what CI runs: signoff, the project's Python tests, the pending list
#   make layout                  draws the preamplifier array in Magic: build/layout/fosca_array.gds
#   make lvs                     signoff's drc, lvs and pex of the drawn array (signoff/fosca_array.toml)
#   make flow                    the encoder hardened by the OpenROAD flow (build/flow): slacks, DRC, power
CORNER ?= tt
TEMP ?= 27
SEEDS ?= 10
VIN ?=
PYTHON ?= python3
# The user's variables stay away from the tools' environment (design review C6): a make variable given on the
# command line is exported to every recipe, and Icarus takes TEMP as its folder for temporary files.
unexport CORNER TEMP SEEDS VIN
CONFIG := signoff/fosca_flash.toml
SIGNOFF_SIM := build/signoff/fosca_flash.sim

.PHONY: sim mc scan test cosim core pytest signoff pending clean layout lvs

-include mk/encoder.mk
-include mk/flow.mk
-include mk/model.mk

core: cells/fosca_core.spice
cells/fosca_core.spice: scripts/gen_core.py
	$(PYTHON) scripts/gen_core.py

sim: cosim layout
	@$(PYTHON) scripts/check_args.py corner=$(CORNER) temp=$(TEMP)
	signoff sim $(CONFIG) sim --corner $(CORNER) --at temp=$(TEMP)
	@$(PYTHON) scripts/collect.py sim $(SIGNOFF_SIM).sim/spec/sim build/sim

# signoff sim exits 1 when a row it prints is missed or not measured (model_dnl: the model is not built yet,
# signoff/pending), which is no failure of this command: the trip points are still printed. Any other exit stops
# here, and a run that did not finish leaves no trips.csv, which collect.py refuses.
mc: layout
	@$(PYTHON) scripts/check_args.py corner=$(CORNER) seeds=$(SEEDS)
	signoff sim $(CONFIG) trip --corner $(CORNER) --samples $(SEEDS) || test $$? -eq 1
	@$(PYTHON) scripts/collect.py mc $(SIGNOFF_SIM).trip/spec/trip build/mc

scan: cosim layout
	@test -n "$(VIN)" || { echo "error: VIN is not set; allowed: a differential input in volts from -0.5 to 0.5" >&2; exit 2; }
	@$(PYTHON) scripts/check_args.py corner=$(CORNER) vin=$(VIN)
	signoff sim $(CONFIG) scan --corner $(CORNER) --at vid=$(VIN)
	@$(PYTHON) scripts/collect.py scan $(SIGNOFF_SIM).scan/spec/scan build/scan

# The drawn preamplifier array: Magic runs layout/fosca_array.tcl from the project's root.
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/fosca_array.gds
build/layout/fosca_array.gds: layout/fosca_array.tcl cells/fosca_array.spice
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/fosca_array.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "error: magic wrote no $@ (build/layout/magic.log)" >&2; exit 1; }

lvs: layout
	signoff run signoff/fosca_array.toml --only drc,lvs,pex

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	signoff run $(CONFIG)
	signoff run signoff/fosca_array.toml

pending:
	@echo "signoff/pending (what is not met or not built yet):"
	@cat signoff/pending

# Every part runs even when one fails: the project's tests (pytest) and the drawn array's sign-off run beside the
# converter's sign-off run, at a lower priority (the converter's runs queue up to its one long sim run, which ends
# the run: docs/cost.md); their output is printed after it, then the pending list; the exit code is any failure.
test: cosim layout
	@mkdir -p build; \
	nice -n 5 $(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & pid=$$!; \
	nice -n 5 signoff run signoff/fosca_array.toml > build/fosca_array_signoff.log 2>&1 & aid=$$!; \
	signoff run $(CONFIG); s=$$?; \
	wait $$aid; a=$$?; \
	wait $$pid; p=$$?; \
	echo "the drawn array (signoff run signoff/fosca_array.toml):"; cat build/fosca_array_signoff.log; \
	echo "project tests (pytest):"; cat build/pytest.log; \
	echo "signoff/pending (what is not met or not built yet):"; cat signoff/pending; \
	exit $$(( p != 0 || s != 0 || a != 0 ))

clean:
	rm -rf build
