# fosca-flash: 5-bit 250 MS/s interpolating flash ADC on SKY130.
#   make sim CORNER=tt [TEMP=27]   whole converter as transistors (encoder cosimulated): codes, DNL, INL, SNDR, power
#                                  (build/sim/POINT/: ramp_codes.png, sine_spectrum.png)
#   make mc SEEDS=10 CORNER=tt     every trip point of each fixed mismatch seed
#   make scan VIN=0.12             the 31-bit thermometer word shifted out at that differential input (volts)
#   make model CORNER=tt           the real-number model from block runs at that corner: SNDR against input frequency
#                                  (build/model/POINT/sndr_frequency.png)
#   make test                      what CI runs: signoff, the project's Python tests, the pending list
#   make layout                    draws the preamplifier array in Magic: build/layout/fosca_array.gds
#   make lvs                       signoff's drc, lvs and pex of the drawn array (signoff/fosca_array.toml)
#   make flow                      the encoder hardened by the OpenROAD flow (build/flow): slacks, DRC, power
# A corner means the same conditions in every command: its own supply and temperature from the locked limits
# (tt 1.8 V 27 C, ss 1.71 V -40 C, ff 1.89 V 85 C). TEMP=X given on make's command line runs sim, mc, scan and
# model at X C instead (signoff sim ... --at temp=X); the commands that simulate nothing at a temperature of
# their own (layout, lvs, flow, test, signoff, pytest, encoder-tb) refuse it with one line.
CORNER ?= tt
SEEDS ?= 10
VIN ?=
PYTHON ?= python3
# The user's variables stay away from the tools' environment (design review C6): a make variable given on the
# command line is exported to every recipe, and Icarus takes TEMP as its folder for temporary files.
unexport CORNER TEMP SEEDS VIN
CONFIG := signoff/fosca_flash.toml
SIGNOFF_SIM := build/signoff/fosca_flash.sim
# TEMP is read from make's command line only: in the environment, TEMP is many tools' temporary folder.
TEMP_GIVEN := $(filter command line,$(origin TEMP))
TEMP_ARG = $(if $(TEMP_GIVEN),'temp=$(TEMP)')
AT_TEMP = $(if $(TEMP_GIVEN), --at temp=$(TEMP))
ifeq ($(origin TEMP),environment)
ifneq ($(filter sim mc scan model,$(MAKECMDGOALS)),)
$(info note: TEMP in the environment ($(TEMP)) is not read; give TEMP=X on make's command line for another temperature)
endif
endif
NOTEMP_GOALS := $(filter layout lvs flow test signoff pytest encoder-tb,$(MAKECMDGOALS))
ifneq ($(and $(TEMP_GIVEN),$(NOTEMP_GOALS)),)
# refused while make reads this file, before any step: the checker's one line goes to stderr
$(shell $(PYTHON) scripts/check_args.py notemp=$(firstword $(NOTEMP_GOALS)) $(TEMP_ARG) >&2)
$(error stopped before any step)
endif
# signoff sim prints a bench's figures when it has ended; scripts/follow.py shows the `progress:` lines that the
# benches print while they run (periods done of the planned).
FOLLOW = $(PYTHON) scripts/follow.py
# matplotlib keeps its font cache and settings in the clone (build/), not in $HOME (one `make sim` in a clean clone
# with an empty HOME left $HOME/.cache/matplotlib and $HOME/.config/matplotlib).
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
# yosys (the encoder's benches and its flow) keeps its command history under XDG_STATE_HOME, in the clone too (the
# clean-clone CI run on 7828c9f left $HOME/.local/state/yosys/history in its empty HOME).
export XDG_STATE_HOME := $(CURDIR)/build/state
# What the benches, the plots of sim and model (scripts/build_plots.py) and the tests import that a registry serves,
# installed when missing (pip, no cache).
define PYDEPS
@$(PYTHON) -c 'import numpy' 2>/dev/null || $(PYTHON) -m pip install -q --no-cache-dir numpy
@$(PYTHON) -c 'import pytest' 2>/dev/null || $(PYTHON) -m pip install -q --no-cache-dir pytest
@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q --no-cache-dir matplotlib
endef

.PHONY: sim mc scan test cosim core pytest signoff pending clean layout lvs pydeps

-include mk/encoder.mk
-include mk/flow.mk
-include mk/model.mk

pydeps:
	$(PYDEPS)

core: cells/fosca_core.spice
cells/fosca_core.spice: scripts/gen_core.py
	$(PYTHON) scripts/gen_core.py

sim: cosim layout
	@$(PYTHON) scripts/check_args.py conditions corner=$(CORNER) $(TEMP_ARG)
	$(PYDEPS)
	@echo "signoff sim $(CONFIG) sim --corner $(CORNER)$(AT_TEMP)"
	@$(FOLLOW) $(SIGNOFF_SIM).sim/spec/sim -- signoff sim $(CONFIG) sim --corner $(CORNER)$(AT_TEMP)
	@$(PYTHON) scripts/collect.py sim $(SIGNOFF_SIM).sim/spec/sim build/sim
	@$(PYTHON) scripts/build_plots.py sim build/sim

# signoff sim exits 1 when a row it prints is missed or not measured (model_dnl: the model is not built yet,
# signoff/pending), which is no failure of this command: the trip points are still printed. Any other exit stops
# here, and a run that did not finish leaves no trips.csv, which collect.py refuses.
mc: layout
	@$(PYTHON) scripts/check_args.py conditions corner=$(CORNER) seeds=$(SEEDS) $(TEMP_ARG)
	$(PYDEPS)
	@echo "signoff sim $(CONFIG) trip --corner $(CORNER) --samples $(SEEDS)$(AT_TEMP)"
	@$(FOLLOW) $(SIGNOFF_SIM).trip/spec/trip -- signoff sim $(CONFIG) trip --corner $(CORNER) --samples $(SEEDS)$(AT_TEMP) \
	  || test $$? -eq 1
	@$(PYTHON) scripts/collect.py mc $(SIGNOFF_SIM).trip/spec/trip build/mc

scan: cosim layout
	@test -n "$(VIN)" || { echo "error: VIN is not set; allowed: a differential input in volts from -0.5 to 0.5" >&2; exit 2; }
	@$(PYTHON) scripts/check_args.py conditions corner=$(CORNER) vin=$(VIN) $(TEMP_ARG)
	$(PYDEPS)
	@echo "signoff sim $(CONFIG) scan --corner $(CORNER) --at vid=$(VIN)$(AT_TEMP)"
	@$(FOLLOW) $(SIGNOFF_SIM).scan/spec/scan -- signoff sim $(CONFIG) scan --corner $(CORNER) --at vid=$(VIN)$(AT_TEMP)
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
	$(PYDEPS)
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	$(PYDEPS)
	signoff run $(CONFIG)
	signoff run signoff/fosca_array.toml

pending:
	@echo "signoff/pending (what is not met or not built yet):"
	@cat signoff/pending

# Every part runs even when one fails: the project's tests (pytest) and the drawn array's sign-off run beside the
# converter's sign-off run, at a lower priority (the converter's runs queue up to its one long sim run, which ends
# the run: docs/cost.md); their output is printed after it, then the pending list; the exit code is any failure.
# numpy and pytest, which the tests and benches import, are installed first when missing (.ci/run relies on it).
test: cosim layout
	$(PYDEPS)
	@mkdir -p build; \
	nice -n 5 $(PYTHON) -m pytest -q --durations=12 tests > build/pytest.log 2>&1 & pid=$$!; \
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
