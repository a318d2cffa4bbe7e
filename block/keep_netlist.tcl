# After synthesis (POST_SYNTH_TCL): keep the pairs (keep_pairs.tcl) and the nets around the
# library's buffers, so that timing-driven global placement (remove_buffers) keeps the precharge
# clock driver and the done_n driver. pre_cts.tcl releases the clock net for CTS.
source [file join [file dirname [info script]] keep_pairs.tcl]
foreach net {clk_p done_or} { set_dont_touch [get_nets $net] }
