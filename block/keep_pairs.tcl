# Keep the hand-made dual-rail netlist as generated: no internal t/f net is merged, split,
# buffered or given a diode, so both rails of every pair keep their driver and receivers
# (cells stay free so that the power grid's global connections reach them; port nets stay
# free for the flow's input/output buffering and antenna repair).
foreach net [get_nets {*_t *_f}] {
  if {[llength [get_ports -quiet [get_full_name $net]]] == 0} {
    set_dont_touch $net
  }
}
