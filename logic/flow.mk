# Trim logic in the stock flow

export DESIGN_NAME     = pga_trim
export DESIGN_NICKNAME = pga_trim
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(NOOKGAIN_ROOT)/rtl/pga_trim.sv
export SDC_FILE           = $(NOOKGAIN_ROOT)/logic/pga_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners. logic/flow.tcl names their Liberty files
# (SLOW_LIB_FILES, FAST_LIB_FILES), because it times them again at the end.
export CORNERS = slow fast

export CORE_UTILIZATION  = 40
export HOLD_SLACK_MARGIN = 0.1
