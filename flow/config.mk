export DESIGN_NAME = por_trim_sar
export DESIGN_NICKNAME = por_trim_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/por_trim_sar.sv
export SDC_FILE = $(DESIGN_DIR)/por_trim_sar.sdc
# one module: flat
export SYNTH_HIERARCHICAL = 0

# repaired at both corners: sky130hd slow and fast views as sign-off takes them (ss 1.60 V 100 C, ff 1.95 V -40 C)
SKY130_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# about 900 um2 of cells; a 60 um die takes three met4 and three met5 straps, VDD and VSS both
export DIE_AREA = 0 0 60 60
# core on the site grid (0.46 x 2.72 um), 5 um in from the die for the pins
export CORE_AREA = 5.52 5.44 54.28 54.4
# cells spread out: the straps, not the cells, set the die
export PLACE_DENSITY = 0.5

# hold repaired to 0.1 ns past zero; setup has most of a microsecond
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0

# fixed seed for the detailed router
export OR_SEED = 7
