# Liberty views of the Skedl dual-rail domino cells (and their static, converter and latch cells)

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

## Converter cells (char/converter.py)
Cells of kind `converter` in `char/functions.py` (`OTHER`) take one single-rail input and give
one dual-rail pair: `skedl_dr__s2dr_1` (A -> X_T = A, X_F = !A). CLK low (precharge): both rails
low; CLK high (evaluate): the rail of A's value fires. Contract (reports/family.md): A is stable
from a setup time before CLK rises until CLK falls. Delay grid: the kit `inv_1` (the kit has no
cell of that name), as for the domino cells.
* **CLK arcs** per rail as for the domino cells: `rising_edge` (cell_rise, rise_transition) and
  `falling_edge` (cell_fall, fall_transition), measured with A held from t = 0 at the value that
  fires that rail (written as `/* vector: A=1 */`); the other rail must stay below 10 % VDD or
  the point fails. `function`: X_T = `CLK&A`, X_F = `CLK&!A`.
* **A is a data pin with no arc to the rails** (A must not move in evaluate, so no A -> X delay
  exists to time). It carries two constraint groups to CLK on the 3x3 grid of the kit's
  positive-edge flop `dfxtp_1` (template `vio_3_3_1`, read from the kit Liberty of the same
  corner: index_1 = CLK 20-80 % slew, index_2 = A slew, 0.01 / 0.5 / 1.5 ns);
  `rise_constraint` is for A rising (X_T must fire), `fall_constraint` for A falling:
  - `setup_rising`: the smallest time from A's 50 % crossing to CLK's rising 50 % crossing for
    which, in one transient (A switched from the other value, CLK rising), the rail of A's new
    value ends evaluate within 2 % of VDD, its CLK -> rail delay is at most 10 % above the delay
    with A switched long before (so the `rising_edge` tables hold whenever setup is met), and the
    other rail never reaches 10 % VDD. Negative values (slow CLK edges) mean A may still arrive
    after CLK's 50 % point.
  - `hold_falling`: A's old value fires its rail in evaluate; A then switches near CLK's fall.
    The value is the smallest time from CLK's falling 50 % crossing to A's 50 % crossing for
    which the rail of A's new value never reaches 10 % VDD (to the end of the run, well into
    precharge) and the fired rail ends precharge low. The measured values are negative
    (A may switch a little before CLK falls: the input buffer and the pull-down need that long to
    lift the quiet rail); the family contract (A stable until CLK falls) is stricter and is what
    the Verilog model checks ($hold limit 0).
  - Each point is a bisection (bracket +-(CLK ramp + A ramp + 1 ns), resolution 0.2 ps) on the
    extracted netlist, output load = the smallest load of the delay grid (largest glitch on the
    quiet rail). A transient that ngspice stops with "timestep too small" (seen near
    the hold boundary at ff) is re-run at half the time step, at most twice.
* **Power**: the CLK arcs' `internal_power` is the whole supply energy of the edge minus
  C*V^2/2 (CLK has no pin internal_power: every CLK edge of a converter moves one rail, there is
  no "null" input to separate a CLK-only energy). A's pin `internal_power` (1-D on its slew) is
  the supply energy of an A edge in precharge (CLK low, where the contract lets A move): the
  input buffer switches, no rail does; this is the energy that gives the converter its high NED.
* **Leakage** per state (CLK, A) from DC operating points (keeper state from a `.nodeset`, the
  outputs checked). **Pin capacitance**: CLK maximum over A = 0 / 1; A with CLK low.
* **Verilog**: CLK low -> both rails 0; CLK high -> X_T |= A, X_F |= !A (monotone as the
  hardware: A changing in evaluate leaves both rails 1, the invalid code the domino models turn
  into X); A or CLK not 0/1 in evaluate -> X on both rails. Specify: CLK -> rail (rise, fall) at
  the middle grid point, `$setup(A, posedge CLK)` with the larger of the rise/fall setup at the
  middle constraint point, `$hold(negedge CLK, A)` likewise but not below 0; a notifier sets
  both rails to X.

## Latch cells (char/latch.py)

The dual-rail precharged latch (Q = D) times as a domino buffer: CLK rising_edge / falling_edge
arcs to Q_T and Q_F and positive-unate D_T -> Q_T, D_F -> Q_F arcs, measured by the domino bench.
What makes it a latch is capture (reports/family.md, contract after the seed thesis, Table 4.1):
once a Q rail fired, D precharging or the other D rail rising is ignored until CLK falls, so
there is no constraint on D's falling edge. The functional constraint on D's rising edge is a
`setup_falling` check of each D rail to CLK (rise_constraint only; D rails never fall in
evaluate), on the kit flop's 3x3 constraint grid (CLK slew x D slew), each point a bisection
to 0.2 ps: the Q rail must cross 50 % no later than 1.10x its D -> Q delay with CLK falling long
after, reach 90 % VDD, and the other Q rail stay below 10 % VDD. OpenSTA reports it as a setup
check of D against the falling CLK edge. The Verilog model (verilog/skedl_dr.v) captures the
first rail (rail interlock) and carries `$setup(posedge D_x, negedge CLK, t)` at the middle point.
