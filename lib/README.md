# Liberty views of the Skedl dual-rail domino cells

`make lib` writes `skedl_dr__tt_025C_1v80.lib`, `skedl_dr__ss_100C_1v60.lib` and
`skedl_dr__ff_n40C_1v95.lib` (char/liberty.py) for every cell in `build/gds`, from the extracted
netlists (`build/pex/<cell>.spice`, Magic with capacitance) simulated with our libngspice driver
(char/domino.py on char/spice.py). Functions come from char/functions.py. `make verilog` then
writes `verilog/skedl_dr.v` with the tt delays. Do not edit these files by hand.

## Conventions (taken from the kit Liberty of the same corner at run time)
Units, thresholds (delay 50 %-50 %, transition 20 %-80 %), operating conditions and voltage maps
are the kit's. Tables are NLDM 7x7 on the index grid of the kit cell with the same name
(`sky130_fd_sc_hd__and2_1` for `skedl_dr__and2_1`; the kit `inv_<drive>` if there is none):
index_1 = input 20-80 % transition (the ramp we apply is index_1/0.6 end to end), index_2 = load
on the output rail (both rails carry the same load in a run).

## How precharge / evaluate is modelled
* **CLK is a clock pin** (`clock : true`). Per output rail there are two arcs from CLK:
  `timing_type : rising_edge` (cell_rise, rise_transition: evaluate, measured with the input code
  that fires that rail set up before CLK rises) and `timing_type : falling_edge` (cell_fall,
  fall_transition: precharge pulls the rail low). OpenSTA reports them as "Reg Clk to Q".
* **Why edge arcs, not a combinational CLK arc.** With `combinational` CLK -> X arcs OpenSTA
  propagates the *clock* through the cell: X_T becomes part of the clock network, the evaluate
  delay shows up as "clock network delay" and no data path starts at the cell (checked with a
  two-stage AND2 chain: the worst path was then the precharge fall, lumped into the clock). With
  edge arcs the clock stops at CLK, each cell launches its outputs at its own CLK edges, and the
  path `u1/CLK ^ -> u1/X_T ^ -> u2/X_T ^` is timed like any data path (tests/lib/test_liberty_sta.py).
* **Data arcs** (input rail -> output rail) are `combinational`, `positive_unate`, with
  cell_rise/rise_transition only: in evaluate a rail only rises; a data edge never makes a rail
  fall (the fall comes from CLK). The rail networks are monotone in the input rails, so every
  arc is positive unate; an arc exists from an input rail to an output rail when, with that input
  still null (both rails 0) the output rail is undecided and with the rail risen it fires
  (char/dualrail.py). They model a late input: CLK already high, the other inputs set, this input
  rising last. STA then takes max(CLK rise + CLK arc, data arrival + data arc) at each rail,
  which is the domino evaluate time.
* `function` of each rail is its pull-down network with the clock: e.g. X_T = `CLK&(A_T&B_T)`,
  X_F = `CLK&(A_F | B_F)` for the AND2.
* Where several codes exercise an arc (X_F of the AND2 fires for A=0, B=0 or both), the table
  uses the code with the largest delay at the middle grid point; the code is written as a
  comment (`/* vector: A=0 B=1 */`) in each timing group.
* Not modelled: the domino protocol itself (inputs must be monotonic in evaluate and must not
  change into an invalid code). There are no setup/hold checks: the feet are clocked, so inputs
  may change freely in precharge; STA does not check that an input does not fall in evaluate.

## Power
* `internal_power` per output rail and related pin, energy in pJ per output edge = supply
  (VPWR + VPB) energy of that edge - C_load*V^2/2 (the kit's convention: the tool adds
  C*V^2/2 per toggle as switching energy).
* CLK arcs additionally subtract the energy of a CLK edge with every input null (no rail fires),
  which is CLK's own pin `internal_power` (1-D on the CLK slew); a cycle then costs CLK pin +
  firing rail's rise + its fall, counted once. Data-arc energy is the whole supply energy of the
  late-input evaluate edge (minus C*V^2/2). Data input pins carry no internal_power.
* `leakage_power` per state: CLK low or high and every input valid or null (invalid codes are
  excluded), from a DC operating point; in evaluate the non-firing rail's keeper state is chosen
  with a `.nodeset` on the outputs and the outputs are checked. `cell_leakage_power` = mean.
* Pin capacitance: charge of the pin's source over each edge (rise/fall), maximum over CLK
  states and side codes; `capacitance` = the larger of the two.
* `max_capacitance` of a rail is the load at which its worst transition reaches the last slew
  index (1.5 ns tt/ff, 5 ns ss), interpolated; the tables still cover the kit's whole load grid.

## Static cells (char/static.py)
Cells of kind `static` in `char/functions.py` (`OTHER`) are ordinary CMOS gates and are
characterized from their extracted netlists like a kit cell, with the same driver and corners:
* `skedl_dr__clkbuf_1` (X = A) on the grid of the kit `sky130_fd_sc_hd__clkbuf_1`;
  `skedl_dr__cnor_1` (Y = !(A_T | A_F), inputs are the raw rails of one pair) on the grid of the
  kit `nor2_1`.
* One `combinational` arc per input and output, `timing_sense` from the function
  (clkbuf A -> X `positive_unate`, cnor A_T -> Y and A_F -> Y `negative_unate`), with cell_rise,
  cell_fall, rise_transition, fall_transition: each table point is one transient, the input
  rising then falling, the other inputs at the first code that makes the output depend on it
  (written as `/* vector: A_F=0 */`).
* **The clock buffer's A is not a clock pin** (`clock : false`), as in the kit's own clkbuf: A
  is where the clock enters, X drives the domino cells' CLK pins, and STA propagates the clock
  through the combinational A -> X arc, so the buffer's delay is clock network delay (both
  edges: rise starts evaluate, fall starts precharge). tests/lib checks a clkbuf -> AND2 -> AND2
  -> cnor path with a propagated clock.
* The completion NOR is a data gate: a rail rising in evaluate gives Y falling (done), the
  precharge fall of the rails gives Y rising.
* Internal power per output edge as for the domino cells (supply energy - C*V^2/2); input pins
  carry no internal_power (the energy of input edges that do not switch the output, e.g. A_T
  with A_F already high, is not modelled). Leakage per state: every input code (there are no
  invalid codes for a static gate; the cnor's A_T&A_F state is listed too). Pin capacitance:
  maximum over the other inputs' codes.
* Verilog: a continuous assign of the function through a `buf`, specify (rise, fall) from the
  tt tables at the middle grid point.
