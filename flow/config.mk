# afcml_block on OpenROAD-flow-scripts, ihp-sg13g2 platform (mk/block.mk runs it with
# AFCML = the repository and B = its build directory). The netlist is hand-written (no synthesis).
export DESIGN_NAME     = afcml_block
export DESIGN_NICKNAME = afcml_block
export PLATFORM        = ihp-sg13g2

export SYNTH_NETLIST_FILES = $(AFCML)/flow/afcml_block.v
export VERILOG_FILES       = $(AFCML)/flow/afcml_block.v
export SDC_FILE            = $(AFCML)/flow/constraint.sdc

# the library: site first, then the cells the netlist uses and the tap cell the flow adds
# (AFCML_TAP: tech/template.yaml taps.cell, passed by mk/block.mk)
AFCML_CELLS = $(sort $(shell grep -o '^ *afcml_[a-z0-9_]* ' $(AFCML)/flow/afcml_block.v) $(AFCML_TAP))
# routing abstracts of the cells' LEF (afcml/block.py abstract: Metal1/Metal2 OBS as one rectangle)
export ADDITIONAL_LEFS     = $(AFCML)/cells/afcml_site.lef $(foreach c,$(AFCML_CELLS),$(B)/block/lef/$(c).lef)
export ADDITIONAL_GDS      = $(foreach c,$(AFCML_CELLS),$(B)/gds/$(c).gds)
export ADDITIONAL_TYP_LIBS = $(AFCML)/views/afcml_typ.lib $(B)/block/afcml_stub.lib
export AFCML_PARAMS        = $(B)/block/params.tcl

# floorplan: EclSite3 rows only; the core origin sits on both routing pitches (0.42 / 0.48)
# (the platform sets PLACE_SITE = CoreSite with "=": mk/block.mk passes it on the command line)
export PLACE_SITE = EclSite3
# 16 rows of 11.34 um: 15 block rows and the bias row
export DIE_AREA   = 0 0 520.32 226.80
export CORE_AREA  = 20.16 22.68 500.16 204.12
export MAKE_TRACKS = $(AFCML)/flow/make_tracks.tcl
export TAPCELL_TCL = $(AFCML)/flow/place.tcl
export PDN_TCL     = $(AFCML)/flow/pdn.tcl
export PRE_FLOORPLAN_TCL = $(AFCML)/flow/dont_touch.tcl

# two free sites either side of a movable cell: no NWell gap under NW_b between neighbours
# (a tapless cell also keeps a tap cell's width either side for its taps: flow/pads.tcl)
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2
export PLACE_DENSITY = 0.80

# an ECL netlist written by hand: nothing may be buffered, resized or added (flow/dont_touch.tcl
# protects every instance and net; the gate checks that only afcml cells are in the result)
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 0
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_LAST_GASP = 1
export SKIP_GATE_CLONING = 1
export SKIP_PIN_SWAP = 1
# the library has no fill cell: the padding above keeps gaps wide enough instead (and the
# NWell over the gaps is added before sign-off: afcml/block.py wellfill, mk/block.mk)
export FILL_CELLS =
export TNS_END_PERCENT = 0
# its timing metrics assume a CMOS library (OpenSTA runs on its own: flow/sta.tcl)
export SKIP_REPORT_METRICS = 1

# power channels (flow/place.tcl, flow/pdn.tcl): width in sites; Metal4 stripe width and spacing
export AFCML_CHANNEL_SITES = 24
export AFCML_M4_WIDTH      = 1.2
export AFCML_M4_SPACING    = 0.8

# hooks: room for the taps of the tapless cells, the taps themselves after detailed placement
# (latch-up reach from the kit rule table: afcml/block.py tap_rule); no CTS on the ECL clocks
export PRE_DETAIL_PLACE_TCL  = $(AFCML)/flow/pads.tcl
export POST_DETAIL_PLACE_TCL = $(AFCML)/flow/taps.tcl
export PRE_CTS_TCL           = $(AFCML)/flow/cts.tcl
export POST_DETAIL_ROUTE_TCL = $(AFCML)/flow/check_grid.tcl

# IO pins on Metal4 / Metal5 (the cells block Metal1/Metal2 and hold their pins and tracks on
# Metal3), on the long edges only
export IO_PLACER_V = Metal4
export IO_PLACER_H = Metal5
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
