# OpenROAD-flow-scripts configuration of the dual-rail S-box block (sky130hd + Skedl cells).
# Run through `make block` from the repository root; paths come from the environment.
export DESIGN_NAME     = sbox_dr
export DESIGN_NICKNAME = sbox_dr
export PLATFORM        = sky130hd

export SYNTH_NETLIST_FILES = $(SKEDL_BLOCK_NETLIST)
export SDC_FILE            = $(SKEDL_ROOT)/block/constraint.sdc

export ADDITIONAL_LEFS = $(SKEDL_BUILD)/lef/skedl_dr.lef
export ADDITIONAL_LIBS = $(SKEDL_ROOT)/lib/skedl_dr__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(wildcard $(SKEDL_BUILD)/gds/skedl_dr__*.gds)

export POST_SYNTH_TCL = $(SKEDL_ROOT)/block/keep_netlist.tcl
export PRE_CTS_TCL    = $(SKEDL_ROOT)/block/pre_cts.tcl
export POST_CTS_TCL   = $(SKEDL_ROOT)/block/keep_pairs.tcl

# A fixed die: wide enough for the platform's met4 straps (pdn.tcl), ~25 % cell utilization.
# Core origin on the site grid (11 sites, 2 rows): the routing tracks (make_tracks.tcl) then
# sit over each cell as in any placed sky130hd block.
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 5.06 5.44 74.98 74.8
export PLACE_DENSITY = 0.35
# Timing-driven global placement: the ss corner's evaluate half-cycle needs the short wires
# (keep_netlist.tcl keeps the library's buffers out of its remove_buffers).
export GPL_TIMING_DRIVEN = 1
# Pair-aware placement after detailed placement (t and f wires of a pair alike); left out only
# for the baseline run that measures what it buys (make block-baseline).
ifneq ($(SKEDL_NO_PAIR_PLACE),1)
export POST_DETAIL_PLACE_TCL = $(SKEDL_ROOT)/block/pair_place.tcl
endif
export IO_CONSTRAINTS = $(SKEDL_ROOT)/block/io_pairs.tcl
# Ports are driven and received by library cells directly: a port buffer would split every
# output pair into a cell-to-buffer and a buffer-to-pin net.
export DONT_BUFFER_PORTS = 1
# Antenna diodes in pairs: the flow's repair is replaced by block/pair_antenna.tcl, which runs
# the same repair_antennas and then gives both rails of a pair the same diodes.
export SKIP_ANTENNA_REPAIR = 1
export POST_GLOBAL_ROUTE_TCL = $(SKEDL_ROOT)/block/pair_antenna.tcl
# Capacitance trimming of the pairs after detailed routing (block/pair_trim.tcl); left out for
# the baseline, like pair placement.
ifneq ($(SKEDL_NO_PAIR_PLACE),1)
export POST_DETAIL_ROUTE_TCL = $(SKEDL_ROOT)/block/pair_trim.tcl
endif
