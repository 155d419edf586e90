# fosca_encoder on sky130_fd_sc_hd: the OpenROAD flow's configuration (ORFS at $FLOW_HOME).
# The flow runs on a copy of this folder under build/ (benches/flow.py copies it and sets FOSCA_FLOW_DIR to the
# copy); nothing here is written by the flow.
export DESIGN_NAME     = fosca_encoder
export DESIGN_NICKNAME = fosca_encoder
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FOSCA_RTL)
export SDC_FILE      = $(FOSCA_FLOW_DIR)/fosca_encoder.sdc
# Yosys reads the SystemVerilog with its built-in slang front end.
export SYNTH_HDL_FRONTEND = slang

# Yosys's ABC maps with the typical Liberty, to a delay target in ps that the flow reads from the SDC's -period;
# this SDC gives it as $period, and the flow's clock_period.txt came out empty (no target). The target is given
# here, half the period. In the two-stage encoder it did not change the mapping: the same stage-2 path (an or4_4 of
# 1.15 ns at the slow corner) and -0.80 ns of setup slack with and without it; the third pipeline stage closed it.
export ABC_CLOCK_PERIOD_IN_PS = 2000

# Timed and repaired at the kit's slow and fast Liberty corners (the corners the project's timing is judged at):
# slow 1.60 V 100 C, fast 1.95 V -40 C. Synthesis maps with the typical view (LIB_FILES, the platform's).
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Margins the repair aims past, so that the extracted layout keeps positive slack after routing.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# 132 registers and a 32-bit sorter, 5,980 um2 after synthesis. On a 90 x 90 um core the two-stage encoder filled
# 90 % after timing repair and the clock tree's detailed placement failed (DPL-0036); on this 130 x 130 um core the
# final design is 46 % (7,679 um2), placed loosely so that routing is easy.
export DIE_AREA       = 0 0 150 150
export CORE_AREA      = 10 10 140 140
export PLACE_DENSITY  = 0.55

# The machine is shared: the flow's tools run on two threads.
export NUM_CORES = 2

# The flow's final DRC: the platform's KLayout deck, in a run-time copy (written by benches/flow.py) that runs on
# one thread in place of the deck's four. Its checks are those of the platform's deck as it stands.
export KLAYOUT_DRC_FILE = $(FOSCA_FLOW_DIR)/sky130hd_one_thread.lydrc

# Figures per corner written after the final extraction (worst setup at slow, worst hold at fast, power).
export POST_FINAL_REPORT_TCL = $(FOSCA_FLOW_DIR)/figures.tcl
