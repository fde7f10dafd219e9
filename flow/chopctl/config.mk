export DESIGN_NAME = chopctl
export DESIGN_NICKNAME = chopctl
export PLATFORM = sky130hd

CHOPCTL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(CHOPCTL_FLOW)/../../rtl/chopctl.sv
export SDC_FILE = $(CHOPCTL_FLOW)/constraint.sdc

# a 10 um margin keeps the edge pins clear of the power straps, which the router could not
# resolve on a die sized by utilisation alone (57 um, a strap 1 um from the edge)
export DIE_AREA = 0 0 75 75
export CORE_AREA = 10 10 65 65
export PLACE_DENSITY = 0.60

# slow at the lowest supply and hottest, fast at the highest supply and coldest, both
# beyond the channel's 1.7 V to 1.9 V and 0 C to 70 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# margin for the 5 % derate of the sign-off report, which the flow does not apply
export HOLD_SLACK_MARGIN = 0.2
