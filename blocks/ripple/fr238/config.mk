export DESIGN_NAME = ripple
export DESIGN_NICKNAME = ripple
export PLATFORM = fr238

export VERILOG_FILES = $(DESIGN_DIR)/../ripple.v
export VERILOG_DEFINES = -D INVERTER=fr238__inv_1 -D MUX=fr238__mux2_1 -D TIE=fr238__tie_1
export SDC_FILE = $(DESIGN_DIR)/../constraint.sdc
export DONT_BUFFER_PORTS = 1

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.65
export PDN_STRAP_PITCH = 8.0
