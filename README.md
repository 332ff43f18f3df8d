# nibblemux

nibblemux is a library of slices for IHP SG13G2 that serialise detector column data onto a shared bus. The data path is low-swing differential current logic (DCL), and the bus is driven by CMOS three-state drivers. Every slice is 7.56 um high and a whole number of 0.48 um sites wide, so a row of abutted slices shares its supplies (VDD, VSS on Metal1) and its bias rails (VLOW, VBN, VBP on Metal3) without routing.

## Cells

| Cell | Function | Sites |
| --- | --- | --- |
| dcl_buf | DCL buffer, OUT = A (an inverter by exchanging OUT and OUT_N) | 9 |
| dcl_mux2 | DCL 2-to-1 multiplexer, OUT = A S + B !S, after the seminar's multiplexer (Differential Current Logic, section IV.B) | 10 |
| dcl_latch | DCL D-latch, Q = D while CLK is high, held while CLK is low, after the seminar's D-latch (Differential Current Logic, section IV.B) | 10 |
| dcl2cmos | converter to CMOS levels, OUT = IN and OUT_N = !IN, both low while PD is high | 12 |
| ebuf_x2 | CMOS three-state bus driver, Z = A while OE is high, else high impedance | 8 |
| dcl_bias | bias generator: turns the reference current sunk from IREF into VBP and VBN, and turns every tail and load source off while PD is high | 23 |
| tap_end | row end with well and substrate taps and a Metal4 strap for each bias rail | 4 |
| dcl_fill_1, dcl_fill_2, dcl_fill_4 | fill with rails, taps and bias rails | 1, 2, 4 |

dcl_mux2 takes 36.3 um2, twice the 18.14 um2 of the kit's sg13g2_mux2_1. Its select pair S, S_N steers the tail current to the data pair of A or of B, and both data pairs share the output loads. The gates share one sizing: a tail of 1u/1u, pair devices of 0.13 um length (0.5 um wide in dcl_buf, 0.6 um in dcl_mux2), and per output a diode of 0.15u/3u beside a load source of 1u/0.6u. The pairs of dcl_mux2 are as narrow as the tail allows. Its conducting pair devices have their gates at VLOW, two in series, so at VLOW = 0.2 V they lift the common source node and take headroom from the tail, and 0.6 um is the least width that keeps the tail within 10% of IREF at ss, 3 uA and VLOW = 0.2 V with its inputs driven by dcl_buf.

dcl2cmos takes its data from a DCL pair and drives CMOS logic. Its first stage is a PMOS pair whose 1u/1u tail is biased from VBP, so it draws I0 like a gate, with an NMOS mirror load. That stage's output X swings from near VSS to the common source node of the pair, 0.65 to 1.07 V over the corners. The second stage is an NMOS switch against a 0.5u/0.4u PMOS source on VBP, so it switches where the switch carries about I0, inside the swing of X at every corner (`studies/converter`). Two NOR gates with PD give OUT and OUT_N at minimum size. While PD is high, X and the second stage's output are pulled to VSS and both outputs are low, so no CMOS gate input floats once the bias is off. Note that when PD falls with IN low, OUT pulses high until the second stage has settled, for about 1.7 ns with the bias running and until VBP settles when the bias wakes with it. Keep the bus driver disabled through wake-up.

ebuf_x2 drives the shared bus with a stack of two 2.24 um PMOS and a stack of two 1.48 um NMOS, the output sizes of the kit's sg13g2_ebufn_2. A NAND and a NOR of A and OE drive the data devices of the stacks, so that while OE is low every device of both stacks is off, where the kit's cell keeps one device of a stack on. The bias rails pass through the slice unconnected. Its leakage while disabled is its figure of merit; `studies/bus_driver` compares its drive with sg13g2_ebufn_2. At ss, 2 uA and 200 Mb/s ebuf_x2 does not carry PRBS7 onto a 1 pF bus (8 to 10 wrong bits of 127, design review R35). The bus load that it carries at the stated rate is not measured yet.

dcl_latch is dcl_mux2 with its B pair turned into a keep pair. The clock pair under the tail steers I0 to the D pair while CLK is high, and to the keep pair, whose gates take Q_N and Q, while CLK is low, so the keep pair holds the value that Q had when CLK fell. It has the 0.6 um pair devices and the 10 sites of dcl_mux2. Its layout shares the steering core of dcl_mux2 (`nibblemux/steering.py`). CS runs on Metal3, Q climbs a Metal2 track of its own to the upper keep gate, and Q_N reaches the lower keep gate on Metal3 under the VDD shield. Its hold is judged by a transient from each stored value, never by an operating point, because an operating point of a cross-coupled pair can land on its balanced point.

The other cells of release 2 are not built yet. `signoff/pending` lists them.

## Pin levels

A DCL pair carries one bit as two complementary nets. The true net is high when the bit is 1, and a gate reads the difference, so you route both nets of a pair side by side and never tie one of them. The low level of a gate output is VLOW and its high level is VLOW plus the swing, which the load diode sets from I0. CMOS pins swing from rail to rail.

| Pins | Kind | Levels |
| --- | --- | --- |
| A, A_N, B, B_N, S, S_N, D, D_N, CLK, CLK_N of the gates, IN, IN_N of dcl2cmos | DCL input pair | driven by a gate output; characterised at 0 and 0.45 V |
| OUT, OUT_N of dcl_buf and dcl_mux2, Q, Q_N of dcl_latch | DCL output pair | low at VLOW, high at VLOW plus the swing (0.50 V at tt, I0 = 2 uA, VLOW = 0) |
| PD of dcl2cmos and dcl_bias, A and OE of ebuf_x2 | CMOS input | VSS to VDD |
| OUT, OUT_N of dcl2cmos, Z of ebuf_x2 | CMOS output | VSS to VDD; Z is released while OE is low |
| IREF of dcl_bias | current input | sink I0 (1 to 3 uA, 2 uA nominal) from the pin; the pin sits near VDD less a PMOS threshold |
| VBP, VBN | bias rails | written by dcl_bias only; connect nothing else to them |
| VLOW | bias rail | 0 to 0.2 V from a low-impedance source outside, which sinks about 0.6 I0 for each DCL gate at VLOW = 0 (less as VLOW rises) and 2 I0 for each dcl_bias; it raises the low level of every gate and trims the swing |
| VDD, VSS | supplies | 1.2 V nominal, 1.08 to 1.32 V over the corners |

Set I0 and VLOW from the operating window in `doc/corners/operating_window.rst`. It gives the least swing of dcl_buf and dcl_mux2 at every corner for I0 of 1, 2 and 3 uA and VLOW of 0, 0.1 and 0.2 V, with the points outside 0.30 to 0.60 V marked, and the highest VLOW that keeps every I0 inside that range at each corner.

## Building

You need the IHP SG13G2 PDK under `$PDK_ROOT`, xschem, KLayout with its Python module for Python 3.11, OpenROAD, Magic, netgen, ngspice, and the sign-off command `signoff`, which is installed on the project's machines and is not part of this repository. Install the Python packages with `python3 -m pip install -r requirements.txt`.

| Command | What it does |
| --- | --- |
| `make` | builds every view from source into `build/`: layouts (`build/gds`), netlists exported from the schematics, LEF, Liberty for tt and ss, and Verilog |
| `make views` | copies the built netlists, LEF, Liberty and Verilog over the committed ones in `views/`, and the rated bias load over `benches/rated_load.inc` |
| `make check-slices` | checks every built slice against the template rules in `rules/slice.toml` |
| `make block` | places and routes the demonstration block `blocks/mux2_bus` into `build/block` |
| `make corners` | runs the benches at ff, sf and fs and at -40 C and 125 C besides tt and ss, on two cores unless you set `CORES`, and writes `doc/corners` (below) |
| `make datasheets` | writes `doc/datasheets` from the committed views and corner figures |
| `make test` | builds with one job per core, places and routes the block, runs the tests with pytest on one worker per core, then runs `signoff run signoff/nibblemux.toml`, and prints the wall time of each of these steps |

`make test` is the test command, and CI runs it through `.ci/run`, which installs the packages first and prints the time that took. `make test` takes the number of cores from `nproc`, so it follows `taskset`, and `JOBS=N` sets it. The tests that share a fixed folder belong to one xdist group, so run pytest with `--dist loadgroup` when you run it with `-n` yourself. A clean-clone CI pinned to two cores (`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`) took 1167 s at commit ed3cc30 on 2026-12-21: installs 7 s, build 445 s, block 9 s, pytest 356 s and signoff 349 s. The same command took 1291 s at commit 42dcdbe earlier that day, with make and pytest run serially and the smaller Liberty tables, whose characterisation took about 190 s less on two cores. Other runs used the remaining cores of the machine during both. A run is signed off only when the last line that `signoff` prints is SIGNOFF PASS. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, each with its reason. That file holds every figure not yet met and every cell, view and fault of the requirements not built yet, so no release is cut while it has a row.

## Datasheets

`doc/datasheets/CELL.rst` holds one page for each cell of release 1, with its function, pins with their levels and their capacitance at tt and ss, area, delay and slew at tt and ss, supply current while biased at I0 = 2 uA, swing, tail current and standby current at every corner, and for a DCL gate the I0 and VLOW that hold its swing inside 0.30 to 0.60 V at every corner of the corner run. Each page puts the kit cell it compares with beside it, sg13g2_mux2_1 for the DCL gates and sg13g2_ebufn_2 for ebuf_x2. `make datasheets` writes the pages and their plots from the committed Liberty and LEF views, the corner figures in `doc/corners` and the kit's Liberty. The kit's delays are interpolated in the kit's own tables at the same point and never extrapolated, so a point beyond the kit's index, such as 1 pF on sg13g2_ebufn_2, is marked as outside it. `tests/test_datasheet.py` writes the pages again and fails when a committed page differs from them.

## Release figures

The table gives the main figures of release 1 at the sign-off corners. The datasheets give the rest, and `doc/corners` gives them at every corner. `make datasheets` writes this table.

<!-- begin of the part generated by nibblemux/datasheet.py; do not edit -->

| Figure | tt | ss | Run |
| --- | --- | --- | --- |
| dcl_buf swing at I0 = 2 uA, VLOW = 0 | 0.500 V | 0.574 V | corner run |
| dcl_buf tail current at I0 = 2 uA | 2.003 uA | 1.979 uA | corner run |
| dcl_mux2 swing at I0 = 2 uA, VLOW = 0 | 0.499 V | 0.572 V | corner run |
| dcl_mux2 tail current at I0 = 2 uA | 1.998 uA | 1.974 uA | corner run |
| dcl_latch swing at I0 = 2 uA, VLOW = 0 | 0.499 V | 0.572 V | corner run |
| dcl_latch tail current at I0 = 2 uA | 1.998 uA | 1.974 uA | corner run |
| dcl2cmos switching margin, least at I0 = 1 and 3 uA | 416 mV | 410 mV | corner run |
| dcl_buf slowest delay at 0.5 ns and 2 fF | 1.550 ns (A to OUT, rise) | 1.946 ns (A to OUT, rise) | characterisation |
| dcl_mux2 slowest delay at 0.5 ns and 2 fF | 2.081 ns (S to OUT, rise) | 2.509 ns (S to OUT, rise) | characterisation |
| dcl_latch slowest delay at 0.5 ns and 2 fF | 2.524 ns (CLK to Q, rise) | 3.106 ns (CLK to Q, rise) | characterisation |
| dcl2cmos slowest delay at 0.5 ns and 4 fF | 2.171 ns (IN to OUT_N, rise) | 2.400 ns (IN to OUT, rise) | characterisation |
| ebuf_x2 slowest delay at 0.5 ns and 23 fF | 0.420 ns (OE to Z enable, fall) | 0.682 ns (OE to Z enable, fall) | characterisation |
| ebuf_x2 slowest delay at 0.5 ns and 1 pF | 3.100 ns (A to Z, rise) | 4.863 ns (A to Z, rise) | characterisation |
| dcl_buf standby 1 us after PD is asserted | 21.7 pA | 331.0 pA | corner run |
| dcl_mux2 standby 1 us after PD is asserted | 57.6 pA | 780.7 pA | corner run |
| dcl_latch standby 1 us after PD is asserted | 53.8 pA | 788.3 pA | corner run |
| dcl2cmos standby 1 us after PD is asserted | 38.6 pA | 476.4 pA | corner run |
| ebuf_x2 standby 1 us after OE falls | 99.3 pA | 531.6 pA | corner run |
| dcl_bias standby 1 us after PD is asserted | 16.0 pA | 419.0 pA | corner run |
| dcl_buf area | 32.66 um2 | 32.66 um2 | layout |
| dcl_mux2 area | 36.29 um2 | 36.29 um2 | layout |
| dcl_latch area | 36.29 um2 | 36.29 um2 | layout |
| dcl2cmos area | 43.55 um2 | 43.55 um2 | layout |
| ebuf_x2 area | 29.03 um2 | 29.03 um2 | layout |
| dcl_bias area | 83.46 um2 | 83.46 um2 | layout |
| tap_end area | 14.52 um2 | 14.52 um2 | layout |
| dcl_fill_1 area | 3.63 um2 | 3.63 um2 | layout |
| dcl_fill_2 area | 7.26 um2 | 7.26 um2 | layout |
| dcl_fill_4 area | 14.52 um2 | 14.52 um2 | layout |

Corner run: Made by `make corners` with ngspice 45 on 3 cores: 630 runs in 153 s, and 154 s for the whole target with what it had to build first, on 2026-12-21. The characterisation is the one that wrote the Liberty files in `views/lib` (Timing views), and `signoff run` simulates its grid points again in CI. Each slowest delay names its arc and the edge of the output at its own corner. The areas are the LEF sizes of the layouts.

<!-- end of the generated part -->

## Viewing a layout

`make gds` draws every cell into `build/gds`. Open one in KLayout with the kit's layer properties, so that the layers carry the kit's names and colours:

```
klayout -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp build/gds/dcl_mux2.gds
```

Add `-nn $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyt` to load the kit's technology as well, which the kit's DRC and LVS menus need. The routed demonstration block is `build/block/mux2_bus.gds` after `make block`.

## Layout

Each cell has a folder under `cells/` with its xschem schematic and symbol, which are the source of every netlist, and a KLayout Python script `layout.py` that draws the layout with the kit's SG13_dev PCells. The template (rails, tap strips, wells, bias rails and boundary) is drawn by `nibblemux/layout.py` from `rules/slice.toml`, the one table of the template's numbers. dcl_mux2 and dcl_latch share their loads, their two rows of steering devices and their tail, which `nibblemux/steering.py` draws. Each script then joins CS to the tail drain, adds its own wiring and draws its pins. The LEF writer `nibblemux/lef.py` reads the built layout, the symbol and the same table. Metal3 tracks 3, 5, 14 and 16, beside VBN and VBP, are blocked in every LEF so that the router cannot run a full-swing net next to a bias line.

No GDS, extracted netlist or waveform is committed. The netlists in `views/cdl`, the LEF in `views/lef`, the Liberty files in `views/lib` and the Verilog models in `views/verilog` are committed, and `signoff` checks that they equal the ones just built.

## Timing views

`nibblemux/characterise.py` simulates the netlists that `signoff extract` writes, at tt (1.2 V, 25 C) and ss (1.08 V, 125 C), with dcl_bias and its rated load as the fixture that `signoff/nibblemux.toml` gives the cell. Every arc of the cell table is one ngspice run per corner and input edge, listed by `python3 -m nibblemux.cells arcs` and written to files such as `build/char/tt/dcl_mux2.S_A_notB_rise.json`, and `make -j` runs them side by side. A run covers every side state that the arc's `when` allows and every point of the table below. The input pair of the arc switches together between the levels that `signoff/nibblemux.toml` states (0 and 0.45 V), and the other pairs hold their side state at those levels. Each output is measured on its own, at 50% (delay) and 20% to 80% (slew) of its own levels before and after the edge, which is how `signoff` measures a pin with stated levels. A CMOS input such as PD of dcl2cmos swings from rail to rail. An output that the arc's function holds must end where it started, and a pulse on the way is kept in the run's results and named by the Liberty writer. A three-state output that an edge enables starts at the other rail. One that an edge disables is timed by the current it drives into a source at half the supply, until that current has fallen to a tenth, so its disable delay does not depend on the load. Its capacitance is the charge over swing of a sweep from rail to rail with the driver off. The standing power of every input state is taken at its operating point, where a released output floats. The whole characterisation of release 1, 44 runs and the bias pins, took 419 s with `make -j2 lib` pinned to two cores (`taskset -c 2,3`, a run on 2026-12-21 while other runs used the remaining cores). The same command took 227 s on the axes of release 1 (0.05 to 9 ns and 0.5 to 8 fF) with 20 ns of settling, earlier that day on an otherwise idle machine.

| Table point | Values |
| --- | --- |
| input slew (20% to 80%) | 0.02, 0.5, 2, 6, 16 ns |
| load on each DCL output | 0.5, 2, 4, 8, 16 fF |
| load on each CMOS output (dcl2cmos) | 1, 4, 12, 35, 100 fF |
| load on the bus output of ebuf_x2 | 4, 23, 100, 1000, 1500 fF |

The DCL load axis reaches 16 fF, because a select net of a multiplexer tree drives several select pairs and their wiring (13.5 fF for one select of an 8:1 tree of dcl_mux2 routed by OpenROAD). The bus axis reaches 1.5 pF, the bus of the column macro with the off capacitance of every other driver on it. The input-slew axis must reach beyond the largest output slew that the library's own gates produce at ss with 16 fF, because a static timing tool extrapolates past the last index without a warning. That slew is 10.7 ns for dcl_buf and 11.0 ns for dcl_mux2. At the other end it starts under the fastest output slew of the library, 27 ps of ebuf_x2 at tt. The delay falls with the input slew up to about 0.5 ns and then rises, and the output slew has its least value near 2 ns, so both bends sit on grid points. Each run lets the outputs settle for 60 ns after the input edge, because a DCL output at 16 fF and ss settles with a time constant of about 8 ns, and the levels after the edge are read at the end of the run. In two runs of `python3 -m nibblemux.characterise dcl_mux2.S_A_notB ss rise` on 2026-12-21, one with the 20 ns of release 1 and one with 60 ns, the rising OUT at 16 fF ended 5.6% short of its level with 20 ns, and its slew read 11% fast (9.26 against 10.40 ns at 0.05 ns input slew). At 8 fF the slew read 2% fast. `python3 -m nibblemux.slew_axis views/lib/*.lib` fails when a transition table of a file exceeds its last input slew or falls under its first. It also fails when the load axis of an output starts over the least input capacitance that the output can drive (pins of pairs for a DCL output, CMOS inputs for a CMOS one), when a DCL output's axis ends under 16 fF, or when a three-state output's axis ends under the 1.5 pF bus load. Delays must rise with the load along every row of a table, and so must slews wherever they exceed the input slew. A slew under the input slew may fall with the load, because the output then follows the input ramp. The disable delay of a three-state output does not depend on the load.

A latch is timed on the same grid for its D to Q arc and for its rising CLK to Q arc, which starts from the other value stored. Its setup and hold of D against the falling CLK and its least CLK high pulse are searched by `nibblemux/constraints.py` over data and clock slews of 0.02, 2 and 16 ns at a load of 0.5 fF. Each search step is one ngspice deck that holds many copies of the latch, each with its own data offset and bias rails that follow one dcl_bias fixture, and three steps narrow most points to 10 ps. A final deck checks that the latch is disturbed 30% short of every table value. Setup stores the new value with no glitch and under 1% push-out of the output, and hold keeps each stored output on its side of the stated output levels, which is how `signoff` simulates them. `python3 -m nibblemux.cells constraints` lists these runs, and the six of dcl_latch took 226 s with `make -j2` on two cores (2026-12-21).

`nibblemux/liberty.py` writes the Liberty files from these runs. Each table entry is the slowest side state at that point. Both pins of a pair carry arcs, so that a timing tool finds a path through A_N as well as through A. Functions and `when` conditions are written in pair form, in which X stands for X&!X_N, and the arc from X_N has the tables of the arc from X with the opposite sense. The pins of each cell follow its symbol, besides VDD and VSS.

| Pins | Liberty | Verilog |
| --- | --- | --- |
| input pairs (A, A_N) | input, capacitance as charge over swing | input, in the specify paths |
| outputs (OUT, OUT_N) | output, with arcs from both pins of every pair | output, x while any pair is not complementary |
| VBP, VBN, VLOW | inout, no timing and no capacitance | inout |
| IREF, PD of dcl_bias | inout and input, with the capacitance that `nibblemux/bias_pins.py` measures | inout and input |
| PD of dcl2cmos | input with arcs to both outputs, characterised with the bias running | input, in the specify paths; it settles the outputs whatever the pair |
| Z of ebuf_x2 | three-state output with `three_state : "!OE"`, its capacitance with the driver off, an arc from A and the enable and disable arcs from OE | output, `1'bz` while OE is low; the path from OE carries the enable delays |

Note that the bias rails appear in every cell that has them, fill and end cells included, so a netlist written from these views carries the bias nets. Because the rails have no timing, your SDC should hold top-level bias ports constant (`set_case_analysis`), as `tests/cases/sta/chain.sdc` does. The fill cells carry dont_touch, dont_use and is_filler_cell, and tap_end carries dont_touch and dont_use, as the kit marks its own fill and physical-only cells.

Each gate lists the leakage of every input state, with its `when` in pair form, and the writer fails when no run held a state. The leakage of a gate is its static power with the bias on, about 2.4 uW at tt, because a DCL gate draws I0 whenever it is biased. Its internal energy is negative: the supply current stays at I0 through an edge, so the supplies deliver nothing beyond the static current, and the table holds that less the C VDD^2 / 2 of the two loads, as `signoff` counts it.

`nibblemux/verilog.py` writes a Verilog model of every cell with a specify path for every Liberty arc, conditional (`if`) where the arc has a `when`. The delays are the middle entries of the typical tables, at 2 ns and 4 fF for a DCL output, and are written in whole ps. A condition is written as a sum of products of pins without parentheses, such as `if (A&!A_N&!B&B_N)`, because Yosys reads no parentheses in a specify condition, and a three-state output is driven by a `bufif0` primitive. `tests/test_verilog.py` reads every model in Yosys with and without `-specify` and fails on any warning, and simulates one path of each gate in iverilog.

The studies in `studies/` each have a README with their results and the run that made them.

| Study | What it covers |
| --- | --- |
| swing_delay | the swing and delay of every DCL gate against the seminar's formulas, from the benches, the Liberty and the characterisation; its README is written by `python3 studies/swing_delay/swing_delay.py` |
| load_sizing | load, diode and bias unit sizes against the swing, tail, plateau, level and mismatch limits; `python3 studies/load_sizing/load_sizing.py` writes its results table |
| bias_coupling | the coupling of a full-swing net into the bias rails, and the supply-tied shields; `bash studies/bias_coupling/run.sh` |
| bus_driver | the delay and slew of ebuf_x2 beside the kit's sg13g2_ebufn_2 at 23 fF and 1 pF; `python3 studies/bus_driver/bus_driver.py` |
| converter | the switching margin of dcl2cmos at tt, ss and the other processes, and its duty-cycle distortion at the stated rate; `python3 studies/converter/converter.py` |

## Adding a cell

The cell table `cells/library.toml` is the one list of the library's cells. The Makefile, the LEF, Liberty and Verilog writers, the characteriser, the mirror check, the rated bias load, the corner run and the datasheet writer all read it, so a cell enters every view and document through its row. The comment at the top of the table explains each key.

A new DCL gate touches the files below. You write the files of the first rows yourself, and the commands named in the last three rows write the rest.

| File | What the gate adds |
| --- | --- |
| `cells/CELL/CELL.sch` | the xschem schematic, the source of every netlist; the mirror check finds the tail as `Mtail` and the load sources as `Mload_p` and `Mload_n` |
| `cells/CELL/CELL.sym` | the symbol, whose pin order and directions the LEF, the Liberty file and the datasheet follow |
| `cells/CELL/layout.py` | the KLayout script that draws the slice on the template of `rules/slice.toml` |
| `cells/library.toml` | a `[[cell]]` row with the kind, the input pairs, the true output and its function, and the arcs, each with an optional `when` condition; for the corner run and the datasheet, the `benches` with `standby_after`, the `datasheet_loads`, the `kit` cell with its `kit_arcs`, the `load_curve` and the `note` |
| `signoff/nibblemux.toml` | the cell in `[library] cells`, a `[[cell]]` entry with its `ports` in the symbol's order, its `legal` pairs, input and output `levels`, `step_ns` and the dcl_bias `fixture`, a `[[bench]]` entry for each new bench and a `[[fault]]` entry for its fault patch |
| `benches/CELL_dc.sp` | the dc bench: swing and tail current with each input pair driven by a dcl_buf on the same dcl_bias, taking `iref` and `vlow` as parameters |
| `benches/CELL_standby.sp` | the standby bench: `idd_pa` 1 us after PD is asserted and `idd_settled_pa` |
| `signoff/nibblemux.limits.toml` | the rows of the specification that bind the gate at tt and ss; they belong to the specification and come from its owner, not with the cell |
| `tests/faults/CELL_*.patch` | the deliberate fault that the specification names for the cell, if any |
| `signoff/pending` | a row for every figure that the gate does not meet yet, and no longer the row that lists it as not built |
| `README.md` | a row of the table of cells |
| `views/cdl/CELL.cdl`, `views/lef/CELL.lef`, `views/lib/*.lib`, `views/verilog/CELL.v`, `benches/rated_load.inc` | written by `make views`; the rated load changes only when the new gate is the widest |
| `doc/corners/*` | written by `make corners`: the gate's jobs, its column of the standby table and, for a dc bench, its table of the operating window |
| `doc/datasheets/CELL.rst` and its plots, the generated part of `README.md` | written by `make datasheets`, which `make corners` runs |

A gate with CMOS inputs lists them in `cmos_inputs`, a gate whose outputs are not complements gives each output its function in `outputs`, and `cmos_outputs = true` gives rail-to-rail outputs the CMOS load axis. Only gates without CMOS outputs count for the rated bias load and the load sources of the mirror check, and only they take a dc bench. A converter such as dcl2cmos takes a `margin` bench instead. A bias, end or fill cell needs the folder, its row, its entry in `signoff/nibblemux.toml` and the views, and a bias cell needs a standby bench as well.

You can check the row before anything is built. `python3 -m nibblemux.cells arcs --table FILE` lists the arcs that the characteriser will run, and `make -n TABLE=FILE lib` shows the characterisation runs that the Makefile would start for that copy of the table. `make datasheets` stops before it writes a page and names what a cell lacks, such as its symbol, its Liberty cell, a key of its row or the figures of its benches. `tests/test_cell_table.py` adds a made-up gate to a copy of the table and checks that each of these readers takes it.

## Benches

The benches in `benches/` are ngspice decks that `signoff` runs on the extracted netlists at tt and ss. Each one that contains dcl_bias models the read-out chip's bias DAC as an ideal sink on IREF that stays on in power-down, and loads the bias lines with the rated load of 32 slices of the widest gate with their shields. `make rated-load` extracts it into `benches/rated_load.inc` (0.353 pF on VBP and 0.349 pF on VBN with dcl_mux2 as the widest gate).

| Bench | Figures |
| --- | --- |
| load_iv | plateau_mv and level_err_pct of one load of dcl_buf, from `nibblemux/load_iv.py` |
| dcl_buf_dc, dcl_mux2_dc, dcl_latch_dc | swing_v, the least single-ended swing over every input state, itail_ua in each state, itail_err_pct, the largest error of the tail current against the measured IREF, high_v and low_v, the lower high level and the higher low level of the two outputs, and in_high_v and in_low_v, the same for the input pairs. Each input pair is driven by a dcl_buf on the same dcl_bias, as in a chain, so the input levels follow VLOW, I0 and the corner. dcl_latch_dc holds the latch transparent, with CLK high from a dcl_buf |
| dcl_bias_standby, dcl_buf_standby, dcl_mux2_standby, dcl_latch_standby, dcl2cmos_standby | idd_pa, the cell's own supply current 1 us after PD is asserted (dcl2cmos: the greater of IN high and IN low, each driven by a dcl_buf), and idd_settled_pa, the same current at an operating point with PD asserted throughout. dcl_bias_standby also gives idd_biased_ua, the supply current of dcl_bias just before PD is asserted, which its datasheet reports |
| ebuf_x2_standby | idd_pa, the greatest supply current of ebuf_x2 1 us after OE falls, over A low and high and the bus held low and high, and idd_settled_pa, the greatest at an operating point with OE low |
| dcl_latch_hold | hold_mv, the least differential level of Q and Q_N over 10 us with CLK low and D opposite, from each stored value, by a transient |
| toggle_rate_dcl_buf, toggle_rate_dcl_mux2, toggle_rate_dcl_latch | eye_v, the least differential eye at mid-bit on the outputs of a chain of four gates of one kind (the latches transparent) carrying PRBS7 (`benches/prbs7.inc`) at the rate `rate`, by default the stated rate for `iref`, and wrong_bits at the last output, through `nibblemux/toggle_rate.py`. `make toggle` searches the highest rate in steps of 25 Mb/s with `nibblemux/toggle_table.py` and writes `doc/toggle/table.rst`; it runs outside CI |
| dcl2cmos_margin | margin_mv, the least distance of the second stage's switching point from the high and low level of X, with dcl_buf driving the input |
| chain_wake | t_ns, the time from the release of PD to the point after which every bit at the dcl2cmos output is right and both DCL nets hold at least 0.30 V at mid-bit, with dcl_bias, dcl_mux2, dcl_buf and dcl2cmos carrying PRBS7 (`benches/prbs7_long.inc`) at the stated rate, through `nibblemux/chain_wake.py`; bits_ns, mux_ns and buf_ns give each criterion alone |
| dcl2cmos_dcd | rise_ps, fall_ps and dcd_ps of OUT on PRBS7 (`benches/prbs7.inc`, written by `nibblemux/prbs.py`) at the stated rate, through `nibblemux/duty_cycle.py`; no row uses it, so `signoff run` leaves it to `signoff sim` and the study |

The dc benches and load_iv take IREF and VLOW as the parameters iref and vlow, which the rows of the specification set (for example `--at iref=1u,3u --at vlow=0,0.2`), and `--samples 30` runs the mismatch samples.

You can run one bench while designing with `signoff sim signoff/nibblemux.toml BENCH --corner tt`.

## Corners

The sign-off corners are tt (1.2 V, 25 C) and ss (1.08 V, 125 C). `make corners` runs the benches of the specification (dcl_buf_dc, dcl_mux2_dc, load_iv and the standby benches) and dcl2cmos_margin on the extracted netlists at tt, ss, ff, sf and fs, each at -40, 25 and 125 C. ff runs at 1.32 V and ss at 1.08 V, the supplies of the kit's fast and slow Liberty, and sf and fs run at 1.2 V. The dc benches run at I0 of 1, 2 and 3 uA and VLOW of 0, 0.1 and 0.2 V, and load_iv at VLOW of 0 and 0.2 V. `nibblemux/corners.py` runs each deck in its own folder under `build/corners/runs` with one ngspice thread, on `CORES` workers (two by default), and also simulates the kit's sg13g2_mux2_1 and sg13g2_ebufn_2 in standby at every corner.

| File | Contents |
| --- | --- |
| `build/corners/figures.csv`, `build/corners/tables/CELL.FIGURE.md` | every figure of every run, and one table per figure |
| `doc/corners/report.rst` | the run that made the figures, and the worst point of each row of the specification over the corners |
| `doc/corners/operating_window.rst` | the least swing of dcl_buf and dcl_mux2 against I0, VLOW and corner |
| `doc/corners/standby.rst` | the standby current of every cell of release 1 beside the kit cells, with the limit, the target and the cells that miss them |
| `doc/corners/figures.csv`, `doc/corners/load_curve.csv` | the figures and the load curves at tt and ss, which the datasheets read |

The committed pages are generated, and `python3 -m nibblemux.corners --pages` writes them again from the committed figures. The rows of the specification bind at tt and ss. Elsewhere `make corners` judges them as information, and the rows they miss are listed in `signoff/pending` under `library:corners:`. The standby limit at each corner is the kit's sg13g2_mux2_1 figure at that corner, from its Liberty at tt 1.2 V 25 C, ss 1.08 V 125 C and ff 1.32 V -40 C and otherwise simulated, and the target is half of it.

Note that the specification reads standby 1 us after PD, to catch a bias line that is left floating. At -40 C and 25 C the inner nodes of a cell are still discharging then, so that figure is mostly the discharge and several cells miss the kit's operating-point leakage. The standby table therefore also gives the settled current, which is what a chain draws through a long idle period.

## Tests

`tests/` holds the project's own tests, `tests/cases/` the inputs that the tests write, and `tests/faults/` the deliberate test bugs that `signoff` plants in a copy of the project.
