# CTS builds the precharge clock tree: release the clock nets only.
unset_dont_touch [get_nets {clk clk_p}]
