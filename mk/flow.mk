# mk/flow.mk: the encoder hardened in sky130_fd_sc_hd by the OpenROAD flow. Included from the top Makefile.
#   make flow     runs the flow (flow/, ORFS at $FLOW_HOME) in build/flow and prints its figures:
#                 setup and hold slack at the slow and fast Liberty corners, DRC count, power, run time

.PHONY: flow

flow:
	$(PYTHON) benches/flow.py build/flow
