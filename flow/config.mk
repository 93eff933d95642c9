NR_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = nr_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(NR_ROOT)/rtl/nr_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(NR_ROOT)/flow/nr_seq.sdc

# the kit's liberty: typical for synthesis, slow and fast for repair
NR_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export LIB_FILES = $(NR_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(NR_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(NR_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast

# the stock grid's first strap pair needs 53.6 um of core each way, and its
# ring 17.5 um around the core
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.6

# liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.1

# fill cells only, no decap cells, as the kit's flow notes advise (a run with the
# platform's decap fill also routed clean here)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
