# mk/encoder.mk: the encoder's cosimulation image and its ad-hoc Icarus check.
# Included from the top Makefile; paths are relative to the project's root.
#   make cosim        build/cosim/fosca_encoder.vvp, loaded by d_cosim (simulation="ivlng") in the benches
#   make encoder-tb   tests/encoder_tb.sv on rtl/fosca_encoder.sv (every code, bubbles, scan order)

IVERILOG ?= iverilog
VVP      ?= vvp

ENCODER_RTL   := rtl/fosca_encoder.sv
ENCODER_COSIM := benches/fosca_encoder_cosim.sv
COSIM_VVP     := build/cosim/fosca_encoder.vvp

.PHONY: cosim encoder-tb

cosim: $(COSIM_VVP)

$(COSIM_VVP): $(ENCODER_COSIM) $(ENCODER_RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s fosca_encoder_cosim -o $@ $(ENCODER_COSIM) $(ENCODER_RTL)

build/tb/encoder_tb.vvp: tests/encoder_tb.sv $(ENCODER_RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s encoder_tb -o $@ $(ENCODER_RTL) tests/encoder_tb.sv

encoder-tb: build/tb/encoder_tb.vvp
	$(VVP) -n $<
