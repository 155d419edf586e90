# mk/model.mk: the real-number model's SNDR against input frequency (benches/model.py through signoff).
# Included from the top Makefile; paths are relative to the project's root.
#   make model [CORNER=tt] [TEMP=X]   the model bench at the corner's own supply and temperature (tt 27 C,
#                            ss -40 C, ff 85 C; TEMP=X on the command line: at X C, --at temp=X) with no mismatch
#                            (--samples 0: without it signoff runs the rows' ten seeds):
#                            its block runs, then SNDR at 10, 30, 60, 90 and 121 MHz (-0.5 dBFS, 1024 samples) and
#                            on the sim bench's own stimulus, printed as a table (build/model/) and drawn against
#                            frequency in build/model/POINT/sndr_frequency.png (scripts/build_plots.py).
# signoff sim exits 1 when a row it prints is missed or not measured; the table is printed first, then that exit
# is make's. Any other exit stops here, and a run that did not finish leaves no sndr.csv, which collect.py refuses.

.PHONY: model

model: layout
	@$(PYTHON) scripts/check_args.py conditions corner=$(CORNER) $(TEMP_ARG)
	$(PYDEPS)
	@echo "signoff sim $(CONFIG) model --corner $(CORNER) --samples 0$(AT_TEMP)"
	@$(FOLLOW) $(SIGNOFF_SIM).model/spec/model -- signoff sim $(CONFIG) model --corner $(CORNER) --samples 0$(AT_TEMP); rc=$$?; \
	  if [ $$rc -ne 0 ] && [ $$rc -ne 1 ]; then exit $$rc; fi; \
	  $(PYTHON) scripts/collect.py model $(SIGNOFF_SIM).model/spec/model build/model || exit 1; \
	  $(PYTHON) scripts/build_plots.py model build/model || exit 1; \
	  exit $$rc
