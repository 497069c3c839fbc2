export DESIGN_NAME = tm_decode
export PLATFORM = ihp-sg13g2

logic_dir := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(logic_dir)/tm_decode.sv
export SDC_FILE = $(logic_dir)/tm_decode.sdc

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The core is sized for the platform's grid, whose TopMetal1 straps need 53.6 um of core in both directions (PDN-0185), not for the cells.
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.4

# the platform's own tracks miss the 0.48 um site grid
export MAKE_TRACKS = $(logic_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(logic_dir)/fastroute.tcl

# fill without decap cells, because the flow fills after detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
