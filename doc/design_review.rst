Design review
=============

The findings below come from the design review of the architecture, held before any layout was drawn, and from a second set of cases raised against the plan. The later rows come from the third review, from the builds and corner runs of release 1, and from a fourth review of the plan for release 2 beside runs on the built release 1. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose test does not exist yet names the row of ``signoff/pending`` that holds it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At tt, I0 = 1 uA and VLOW = 0.2 V, a 100 mV plateau would need a diode that passes under 50 nA at 0.36 V, and such a diode reaches 1 uA only near 0.8 V, above the 0.60 V cap of the swing.
     - serious
     - The 100 mV width binds at VLOW = 0 only and is a stretch row at 0.2 V. The plateau level binds at both. The first-cut load missed the level at VLOW = 0.2 V by up to 25%, so the load source became 1u/0.6u, which saturates closer to VLOW, and the diode 0.15u/3u, which turns on later. That leaves the swing at ss 25 mV under its 0.60 V cap.
     - Rows load_plateau, load_plateau_vlow and load_level of the bench load_iv, and ``tests/test_load_iv.py``. The whole ``signoff run`` gave a plateau of at least 108 mV and a level error of at most 8.4% (both at ss, I0 = 1 uA). The stretch row reached 38 mV and is listed in ``signoff/pending``.
   * - R2
     - The kit's sg13g2_ebufn_2 leaks 115 pA (tt) and 709 pA (ss) disabled, against a standby row of 100 pA and 450 pA. Half of the sg13g2_mux2_1 leakage at ss is 489 pA, not 450 pA.
     - serious
     - The limit is the sg13g2_mux2_1 leakage at each corner (205 pA, 979 pA) and half of it is a stretch target. ebuf_x2 is measured disabled with A low.
     - The CELL_standby rows. dcl_bias draws 16 pA (tt) and 419 pA (ss), dcl_buf 22 pA and 331 pA, all under the targets. dcl_mux2 drew 42 pA and 448 pA with 0.3 um pairs and draws 57.6 pA and 780.7 pA with the 0.6 um pairs of R34 (``make corners``, 2026-12-21), over the target at ss, which ``library:stretch:standby_target`` lists. The rows of the cells not built yet are pending.
   * - R3
     - At I0 = 1 uA VBP is pulled from VDD by IREF alone and VBN is charged by I0/2, so a block of 30 slices misses 500 ns while the four-slice chain bench hides it.
     - serious
     - dcl_bias is rated for 32 gate slices, every bench with dcl_bias carries that load, the wake-up limit is 1 us and 300 ns is a stretch row.
     - Rows chain_wake and chain_wake_target: 127.8 ns and 128.2 ns at 2 uA and 224.5 ns and 222.7 ns at 1 uA (tt and ss), under the stretch target of 300 ns without a start-up boost, in the ``signoff run`` of a clean-clone CI on 2026-12-21 with the 0.6 um pairs of dcl_mux2. Every bench with dcl_bias carries the rated load of R13, which includes the shields of C1.
   * - R4
     - With the DAC kept on as an ideal 2 uA sink and only a series switch, the IREF pin falls below VSS and the DAC current flows from VDD through the VBP pull-up.
     - serious
     - PD also turns on an NMOS from the IREF pin to VSS.
     - The dcl_bias standby rows with the DAC sink on, met at both corners. With the VBP pull-up removed (the fault of ``tests/faults/dcl_bias_pd_unconnected.patch``) the row at tt fails at 30.1 nA, and ``tests/test_hand_calculations.py`` compares that with the decay of the reference diode.
   * - R5
     - A reference of 1u/0.5u and a tail of 1u/1u put I0/2 in each tail, so the diode of the conducting branch carries nothing and the swing falls to about 60 mV.
     - serious
     - The reference is the tail's own device, the half mirror has the same L and half the W, and the replica is the load source's device.
     - ``make check-mirror`` on the exported netlists, with its tests in ``tests/test_mirror_check.py``, and the rows dcl_buf_tail and dcl_mux2_tail (1.96 to 2.00 uA).
   * - R6
     - OpenROAD alternates rows, so the VDD rails of rows 0 and 2 are separate shapes, and a grid that follows only the Metal1 rails leaves rows without VDD.
     - serious
     - The block's power grid adds vertical stripes joined to every rail.
     - The routed check of ``signoff`` on blocks/mux2_bus, three rows with one VDD and one VSS stripe on Metal4 joined to every rail: PASS, 11 of 11 items, with LVS matching 60 devices.
   * - R7
     - At 2 uA and 5 fF the outputs cross after 0.97 ns, while the single-ended rise takes 1.10 ns and the fall 0.85 ns, so a crossing delay misses the 5% of the arcs check.
     - serious
     - Each output pin is characterised on its own at the library's thresholds on its stated swing.
     - The arcs check of ``signoff``, which passes for dcl_buf and dcl_mux2 at tt and ss, and ``tests/test_characterise.py``, which compares one arc with an independent ngspice run. The crossing delay is in ``studies/swing_delay``.
   * - R8
     - Exchanging OUT and OUT_N on the subcircuit line of the exported dcl2cmos netlist changes no device connection, and a rebuilt netlist undoes the patch.
     - moderate
     - Every cell states its port order in ``ports``, and the fault patches the source of the subcircuit line.
     - The ``ports`` of every cell in ``signoff/nibblemux.toml``, which the lvs item CELL/port_order compares. ``tests/faults/dcl2cmos_ports_swapped.patch`` gives OUT the fifth place and OUT_N the fourth in the symbol, and a trial run on a patched copy failed lvs:dcl2cmos, the check its ``[[fault]]`` names.
   * - R9
     - The kit's tap PCells are at least 0.78 um wide, so a one-site fill overhangs its outline, and two abutted slices put contacts 0.14 um apart.
     - moderate
     - The taps are strips of Activ with one contact centred in each site, drawn by ``nibblemux/layout.py`` from ``rules/slice.toml``.
     - The abutment check of ``signoff`` on every pair of slices, and ``make check-slices`` with its tests in ``tests/test_check_slices.py``.
   * - R10
     - A VLOW rail wider than the least width breaks the spacing to wires on tracks 1 and 3, so the rails would take five tracks.
     - moderate
     - VLOW is drawn at the least width on track 2. Rows longer than 75 gates need a VLOW feed in between.
     - ``make check-slices``, whose tests include a VLOW rail 10 nm too wide.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A full-swing net on the Metal3 track beside VBN couples into it. Magic's extraction of 250 um of Metal3 gives 52 fF to the next track and 16 fF to the track after it. With a 1.2 V edge through 25 fF onto 0.3 pF, VBN rises by 89 mV and the high level of OUT falls from 0.47 V to 0.13 V (schematic dcl_buf at tt). A blocked but empty track still leaves 16 fF, a 58 mV rise and a high level of 0.31 V.
     - serious
     - Tracks 3 and 5 carry Metal3 shields tied to VSS and tracks 14 and 16 shields tied to VDD, drawn in every slice and joined to the supplies in tap_end. The shields add about 0.42 fF per um of row to each bias line, which the rated load of dcl_bias includes.
     - ``make check-slices`` (shields on their tracks), the LEF obstructions, and the study ``studies/bias_coupling``. Pending: ``library:bench:bias_coupling`` for the bench on the routed block.
   * - C2
     - In the column macro the most significant select bit alone enables one of the two ebufs, so one drives the bus in power-down and fights any other macro on the bus.
     - serious
     - The macro gets an enable input, and each ebuf is enabled only when that input is high, PD is low and the select bit matches. A bench puts two macros on one bus with one idle.
     - Pending: ``library:cell:column_macro``, which states this rule.
   * - C3
     - With data held at 1 the wake-up bench can pass once VBP has settled, while VBN is still charging and a switching branch is not pulled to VLOW. With data held at 0, OUT reads as valid at once.
     - serious
     - chain_wake measures with data toggling at the stated rate throughout wake-up, from PD release to the point after which every bit is correct and the DCL swing stays at least 0.30 V.
     - ``benches/chain_wake.sp`` with ``nibblemux/chain_wake.py``, which samples the converter output and both DCL nets at mid-bit, each shifted by its own settled delay. ``tests/test_chain_wake.py`` measures the same waveform a second way (cross-correlated shifts, a window around mid-bit): 123.5 ns against 127.7 ns at tt and 2 uA.

Findings of the third review
----------------------------

The third review read the requirements and the changed plan with the first built cells, beside a trial of the tool path and a set of extracted simulations. The figures in the column "Covered by" come from ``signoff run signoff/nibblemux.toml --only spec`` on the extracted netlists of the cells as drawn then (dcl_buf 9 sites, dcl_mux2 10 sites with 0.3 um pairs, dcl_bias 23 sites), with the inputs of the DC benches at 0 and 0.45 V, unless the row names another run. R34 gives the figures of dcl_mux2 since its resize.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - At ss, IREF = 3 uA and VLOW = 0 dcl_buf reached 0.654 V, over a 0.60 V cap applied across the rated range, although the tail still delivered 2.93 uA. The cap was meant to keep the conducting pair in saturation, but that device works as a switch.
     - serious
     - The cap protects the tail's headroom. The swing is held to 0.60 V at 2 uA and 0.70 V at 1 and 3 uA, and the tail current to within 10% of IREF at VLOW = 0 and 0.2 V. The benches print the tail error over every input state and take VLOW as a parameter. The pairs of dcl_mux2 are 0.3 um wide, which costs tail headroom at ss and 3 uA but halves its standby current.
     - Rows dcl_buf_swing_range and dcl_mux2_swing_range, greatest 0.651 V and 0.632 V (ss, 3 uA). Rows dcl_buf_tail_error and dcl_mux2_tail_error, greatest 2.9% and 5.6% (ss, 3 uA, VLOW = 0.2 V).
   * - R12
     - At tt and 1 uA, 30 mismatch samples of dcl_buf gave a mean high level of 0.404 V and a sigma of 27 mV, so mean less three sigma was 0.32 V, close to the 0.30 V floor.
     - serious
     - The row runs at 1 uA and judges mean less three sigma. The load source and its replica in dcl_bias each set about half of the sigma. A larger load source in the gate raises the level error at VLOW = 0.2 V and ss past 10%, because the diode already conducts on the short plateau there, so the gate's load stays at 1u/0.6u and the replica and its half mirror became four units each. ``studies/load_sizing`` gives the sigma over 200 samples as 28.9 mV with one unit and 20.9 mV with four.
     - Rows dcl_buf_swing_mismatch and dcl_mux2_swing_mismatch over their 30 fixed samples: 0.316 V (mean 0.399 V, sigma 27.6 mV) and 0.350 V (mean 0.403 V, sigma 17.9 mV). The dcl_buf figure lies 25 mV under the study's 200-sample estimate with the same devices, so its margin is thin.
   * - R13
     - Thirty-two dcl_buf slices of 9.6 um were estimated to present 449 fF on VBN and 513 fF on VBP, more than the fixture's 0.4 pF and 0.5 pF, and wider dcl_mux2 slices would add more.
     - serious
     - ``make rated-load`` (``nibblemux/rated_load.py``) takes the widest gate slice of the cell table, ties its shields as a row does, and measures its capacitance on each rail by AC at the operating point of dcl_bias, at tt and ss. It writes 32 times the greater figure to ``benches/rated_load.inc``, which every bench with dcl_bias includes and both fixtures hold. For the old 9.6 um dcl_buf this gave 410 fF on VBP and 418 fF on VBN, under the review's estimate. The gates are now narrower, and dcl_mux2 (4.8 um) is the widest, so the rated load is 0.353 pF on VBP and 0.349 pF on VBN.
     - ``tests/test_rated_load.py``, which compares the AC figure with the charge that a 10 mV step draws (within 5%) and holds the fixtures and benches to the generated values. The ``rebuilt`` check compares the committed include with the one just built. The wake-up rows run on this load.
   * - R14
     - dcl_bias drew 457 pA at ss but 3.1 nA at tt and 125 C, 5.9 nA at sf and 18 nA at ff and 1.32 V, mostly through its 0.13 um IREF switches, so standby was not judged where it is worst.
     - moderate
     - The IREF switches and the PMOS of the PD inverter are now 0.15 um wide, which took dcl_bias at ss from 707 pA (with four half mirror units) to 419 pA. A longer channel leaked more in a trial on the schematic (1.5 nA at ss with L = 0.3 um). The table of every corner is the work of ``make corners``.
     - Rows dcl_bias_standby_tt and _ss at 16 pA and 419 pA, under the targets. The standby table of ``make corners`` (Standby table) gives dcl_bias 1.55 nA at tt 125 C, 2.88 nA at sf 125 C and 10.4 nA at ff 1.32 V 125 C, each under half the kit's sg13g2_mux2_1 simulated at that corner (3.30, 5.82 and 17.8 nA), so no change was made.
   * - R15
     - The budget gave a swing floor of 0.37 V at ss, but every swing row binds 0.30 V.
     - moderate
     - The budget states 0.30 V at both corners, as the rows do.
     - The swing rows of dcl_buf_dc and dcl_mux2_dc.
   * - R16
     - OpenROAD places the right-hand tap_end mirrored, and a stripe pitch of 14.4 um put Metal4 stripes on its VBP and VLOW straps, shorting them to the supplies without a word from pdngen, the router or the kit's DRC.
     - serious
     - The block flow blocks stripes and routes over every tap_end column.
     - The flow blocks Metal4 and up over every tap_end column. The routed check's LVS on blocks/mux2_bus passes, so no stripe shorts a strap.
   * - R17
     - A dcl_buf output has a slew of 2.0 to 2.8 ns, but the input-slew axis of the Liberty tables stopped at 1 ns, so OpenSTA extrapolated every DCL-to-DCL arc without a warning, and in a chain of three dcl_buf the extrapolated delay fell as the input slew rose.
     - serious
     - The input-slew axis is 0.05, 0.5, 2, 5 and 9 ns, past the largest output slew of the library's gates at ss with 8 fF (6.6 ns for dcl_buf, 7.1 ns for dcl_mux2). The bends of delay and slew against input slew sit on grid points. Since R38 the axis is 0.02, 0.5, 2, 6 and 16 ns, for the 16 fF load axis.
     - ``tests/test_slew_axis.py``, which runs ``nibblemux/slew_axis.py`` on the committed Liberty files and on cases just under and just past the last index. The arcs check of ``signoff`` on every table.
   * - R18
     - OpenSTA dropped every VBP, VBN and VLOW connection of a Verilog netlist (STA-0201), OpenROAD warned ORD-2001 and ORD-2002 for every cell, and a path through A_N was unconstrained because no arc started there.
     - serious
     - The bias rails are inout pins without timing in the Liberty and Verilog views of every cell that has them, and both pins of each pair carry arcs, written in pair form so that the arc from X_N is the event of the arc from X with the opposite sense. The fill cells and tap_end carry the kit's fill and physical-only attributes.
     - ``tests/test_sta.py``, which reads three dcl_buf and a dcl_mux2 in a chain with the bias nets into OpenSTA at both corners and fails on any warning, on a bias pin not found and on an unconstrained path from an A_N input; copies of the Liberty without the bias pins or without the A_N arcs must fail it. ``tests/test_openroad_views.py``, in which OpenROAD reads the kit's technology LEF with the library's LEF and Liberty and links the same chain without a warning, while the copy without the bias pins gives ORD-2002. The liberty and arcs checks of ``signoff`` on the arcs of both pins.

Findings of the dcl2cmos build
------------------------------

These came up while dcl2cmos was designed and drawn (12 sites, 43.5 um2). The figures are from ``signoff run signoff/nibblemux.toml`` on the extracted netlists and from ``python3 studies/converter/converter.py``, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - The first stage's output X swings from near VSS to the common source node of the pair, which is 0.65 V at ff, 1.08 V, 125 C and 1 uA and up to 1.07 V elsewhere. A plain inverter at a 1.2 V supply switches near the middle of the supply, outside that range at the low corners.
     - serious
     - The second stage is an NMOS switch (0.15u/0.13u) against a PMOS source on VBP (0.5u/0.4u), so it switches where the switch carries about I0, between 0.35 V and 0.61 V over the corners, and tracks the bias.
     - Row dcl2cmos_switch_margin of ``signoff/nibblemux.toml`` at tt and ss and 1 and 3 uA (least 410 mV, ss and 1 uA). ``studies/converter`` at ff, sf and fs at 1.2 V and 25 C and at 1.08 V and 125 C: least 301 mV, at ff, 1.08 V, 125 C and 1 uA. ``tests/test_converter.py`` compares the study's run with ``signoff sim`` at tt and 1 uA.
   * - R20
     - The review of the architecture estimated two kit-sized inverters in dcl2cmos at 137 pA (tt) and 885 pA (ss) in power-down, over the target at ss. A first cut with 0.3 um output devices and a 0.5u/0.5u source drew 732 pA at ss on the schematic.
     - moderate
     - Every CMOS device of the converter is 0.15 um wide, the first stage's pair is 0.3 um, and the PD device of the two NOR gates is shared. While PD is high, X and the second stage's output are pulled to VSS, so no gate input floats and every path across the supply holds an off device.
     - Rows dcl2cmos_standby_tt and _ss at 38.6 pA and 476 pA, under the targets of 103 pA and 489 pA, with little room at ss.
   * - R21
     - When PD falls with IN low, OUT pulses high, to 1.2 V for about 1.7 ns at tt with the bias running, because the second stage's output starts from VSS and the PMOS source charges it with about I0. With the bias waking at the same time the pulse lasts until VBP settles.
     - moderate
     - None in this release. Holding that node high in power-down moves the pulse to OUT_N with IN high, and a release without any pulse needs a complementary first stage, another I0 of static current. The README tells you to keep the bus driver disabled through wake-up.
     - The characteriser keeps the pulse in its results and the Liberty writer names it. Pending: ``library:cell:dcl2cmos:release_pulse``.
   * - R22
     - The rise of OUT passes two stacked 0.15 um PMOS, which slow down at ss, while its fall waits for the PMOS source to charge the second stage's output with about I0, which slows down at low I0. The duty-cycle distortion therefore changes sign with the corner and grows at 1 uA.
     - moderate
     - The source is 0.4 um long rather than 0.5 um, which centres the distortion between tt and ss at 2 uA. Wider output PMOS halve it at ss but take the standby at ss past the target (516 pA on the schematic).
     - ``studies/converter`` on PRBS7 at the stated rate with 10 fF on each output: -186 ps at tt and +329 ps at ss at 200 Mb/s (6.6% of a bit), and -888 ps at tt and -163 ps at ss at 100 Mb/s (8.9% of a bit). ``tests/test_converter.py`` compares the ss, 200 Mb/s figure with a clock pattern and ngspice's own measures (+341 ps).
   * - R23
     - The fixture's PD source was named vpd, which is the name that the logic and arcs checks of ``signoff`` give the source of a PD input, so every run of dcl2cmos failed with "device already exists".
     - moderate
     - The fixture's sources carry a _fixture suffix, and the characteriser names its drive sources vdrive_PIN.
     - The logic and arcs checks of ``signoff`` on dcl2cmos.

Findings of the ebuf_x2 build
-----------------------------

ebuf_x2 is 8 sites (29.0 um2). The figures are from ``signoff run signoff/nibblemux.toml`` on the extracted netlists and from ``python3 studies/bus_driver/bus_driver.py``, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - The kit's sg13g2_ebufn_2 keeps one device of an output stack on while disabled, so its disabled leakage is that of one off 2.24 um PMOS or 1.48 um NMOS with the full supply across it: 945 pA and 1.9 nA at ss with the bus held low, on the schematic with A low and high.
     - serious
     - A NAND and a NOR of A and OE drive the data devices, so every device of both stacks is off while OE is low, with the enable devices at the rails. The output sizes are the kit's, and at 1 pF the delays are within 2% (tt) and 8% (ss) of sg13g2_ebufn_2. At 23 fF the fall is 60% to 80% slower, because the NOR of 0.15 um devices drives the NMOS stack's gate.
     - Rows ebuf_x2_standby_tt and _ss, the greatest of A low and high with the bus held low and high: 99.3 pA and 531.6 pA, under the limits of 205 pA and 979 pA. ``studies/bus_driver`` for the drive, and ``tests/test_bus_driver.py``, which compares the study's delays at 23 fF with the Liberty tables within 5%.
   * - R25
     - With the bus held low, ebuf_x2 still draws 531.6 pA at ss, over the target of 489 pA. The helper's trial on the extracted netlist showed the junction of the Z drains to be small, and removing the four output PMOS fingers took the figure to 77 pA. On the schematic a longer PMOS channel did not lower it (506 pA at 0.13 um, 517 pA at 0.15 and 0.18 um), while a wider one raised it.
     - moderate
     - None in this release. The current grows with the width of the off PMOS that has the full supply from gate to drain, so only a narrower stack, with less drive than the kit's cell, would meet the target.
     - The stretch row ebuf_x2_standby_target_ss. Pending: ``library:stretch:standby_target``.
   * - R26
     - One microsecond after OE falls, the floating node between the NMOS stack's devices is still 52 mV under VSS, pulled there through the gate of the enable device, and the supply current at tt is three times its settled value (109 pA against 36 pA on the schematic with the bus held low).
     - moderate
     - The bench measures as the specification asks, 1 us after the driver is disabled from normal operation, so the figure includes this settling.
     - Row ebuf_x2_standby_tt (99.3 pA against a target of 103 pA).
   * - R27
     - A disabled three-state output has no transition to time, and the kit's tables for sg13g2_ebufn_2 give disable delays that do not change with the load.
     - moderate
     - The characteriser times a disable by the current that the driver pushes into a source at half the supply, from the enable's 50% point until the current has fallen to a tenth, and gives the time from nine tenths to a tenth as its transition. The tables therefore do not depend on the load either. The capacitance of Z with the driver off is the charge over swing of a sweep from rail to rail. An enable starts from the other rail, as ``signoff`` simulates it.
     - The arcs check of ``signoff`` on the enable arcs. ``tests/test_bus_driver.py`` compares an enable to each level and a disable from each level with ngspice's own measures, within 5%.
   * - R28
     - The mirror check took every gate to have a tail and DCL loads, so it failed on dcl2cmos, which has a tail and no loads, and on ebuf_x2, which has neither.
     - moderate
     - The check compares the tail of every gate with DCL inputs and the load sources of every gate with DCL outputs.
     - ``make check-mirror`` and ``tests/test_mirror_check.py``.

Findings of the block build
---------------------------

blocks/mux2_bus was placed and routed by ``make block`` (three rows, 37.44 um by 37.80 um) and judged by ``signoff run signoff/nibblemux.toml --only routed``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - The kit's density deck, which the routed check does not run, reports the global minimum densities on the unfilled block (Activ 4.8% against 35%, GatPoly 2.9% against 15%), and the kit's fill macros fill only inside a seal ring.
     - moderate
     - None yet. Activ alone would need about seven times what the slices draw.
     - Pending: ``library:block:density``.
   * - R30
     - The block's pin list has no enable for ebuf_x2, and the library has no tie cell, so the driver cannot be enabled from inside the block.
     - moderate
     - The block has one more input pin, OE. Its README tells you to hold it low while PD is high and until the bias has settled, because dcl2cmos can pulse its output on release (R21).
     - The routed check and the block's netlist.
   * - R31
     - The path from a data input to BUS has no register, so a clocked STA constraint of one bit (5 ns) reads as a violation of 3 to 6 ns, which is latency, not a limit on the rate.
     - minor
     - ``blocks/mux2_bus/sta.tcl`` reports the path unconstrained, and the README states the latency in bits.
     - ``tests/test_block_sta.py``, which compares the OpenSTA arrival with a transistor-level run of the same path within 10% (4% at tt, 7% at ss).


Findings of the corner runs
---------------------------

``make corners`` ran the specification's benches at tt, ss, ff, sf and fs, each at -40, 25 and 125 C (Corner runs).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - At ss 25 C the kit's sg13g2_mux2_1 draws 16.6 pA at its operating point, but dcl_mux2 reads 40.2 pA and ebuf_x2 75.6 pA 1 us after PD. Settled, they draw under 1 pA. At -40 C and 25 C the leakage is too small to discharge the outputs, the common source nodes and the floating stack nodes of ebuf_x2 within 1 us, so the figure at 1 us is mostly that discharge.
     - moderate
     - None in the cells, because a gate has no PD input to clamp its nodes. The standby benches now also print the settled current, and the standby table gives both, so that you can see the current of a long idle period.
     - The standby table of ``make corners``. Pending: ``library:corners:standby_limit``.
   * - R33
     - The load plateau and level that hold at tt and ss fail elsewhere. At ff 1.32 V 125 C and 1 uA the plateau is 30 mV and the level is 28.7% off I0/2, and at ss -40 C and 1 uA the level is 22.7% off.
     - serious
     - None yet. The load was sized at tt and ss only (studies/load_sizing). With the inputs at 0 and 0.45 V the swing at those points held 0.303 V at least (ff 125 C, 1 uA). With the inputs driven by dcl_buf (R34) dcl_buf keeps 0.3005 V there, and dcl_mux2 falls to 0.296 V.
     - The corner report of ``make corners``. Pending: ``library:corners:load_plateau``, ``library:corners:load_level`` and ``library:corners:dcl_mux2_swing_range``.

Findings of the fourth review
-----------------------------

The fourth review read the requirements and the plan for release 2, beside runs on the extracted cells of release 1 and schematic probes of dcl_mux4, dcl_latch, the peaking load, cmos2dcl and ebuf_x4. R34 to R41 and R48 come from those runs and trials, and R42 to R47 from reading the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R34
     - The DC benches hold every input pair at 0 and 0.45 V at any VLOW, while a gate drives its outputs between VLOW and VLOW plus its swing. On the extracted dcl_mux2 at ss, 1.08 V, 125 C, IREF = 3 uA and VLOW = 0.2 V, inputs driven by dcl_buf left the tail 20.6% short of IREF, where the bench's levels gave 5.6%. At -40 C the shortfall was 27.1%. The locked row dcl_mux2_tail_error therefore passes on levels that no chain produces.
     - serious
     - Each input pair of every DC bench is driven by a dcl_buf on the same bias, and dcl_mux2 is resized so that it holds the row when driven that way.
     - The tail-error and swing rows of dcl_buf_dc and dcl_mux2_dc, whose benches now drive every input pair from a dcl_buf on the same dcl_bias, and ``tests/test_driven_benches.py``, which fails unless the low input level at VLOW = 0.2 V is within 10 mV of VLOW. On the driven benches (``signoff sim`` of dcl_mux2_dc on the extracted netlists at every point of the rows, 2026-12-21), the worst tail error of dcl_mux2 was 4.2% at tt and 20.6% at ss with 0.3 um pairs and is 2.6% and 9.3% with 0.6 um pairs, the least width that holds. The least swing at VLOW = 0 went from 0.413 V to 0.414 V, and mean less three sigma at tt and 1 uA from 0.318 V to 0.321 V. The S to OUT delay at 0.5 ns and 2 fF rose from 1.904 ns to 2.081 ns at tt and from 2.331 ns to 2.507 ns at ss, and the standby at ss from 447.6 pA to 780.7 pA, over the target. dcl_buf holds with its 0.5 um pairs (6.1% at ss). ``make corners`` finds the row missed at ss -40 C and 25 C (12.7% and 11.7%), listed as ``library:corners:dcl_mux2_tail_error``.
   * - R35
     - The extracted chain of dcl_mux2, dcl_buf, dcl2cmos and ebuf_x2 was run with PRBS7 at ss, 2 uA and 200 Mb/s onto a 1 pF bus. Between 8 and 10 of the 127 bits were wrong, because the bus rose in 25 ns (10% to 90%) and fell in 6.5 ns. The DCL nets and the output of dcl2cmos had no errors.
     - serious
     - The column macro drives its 1 pF bus with ebuf_x4. A bus_rate row holds each driver at the stated rate on its rated bus load, and the datasheet of ebuf_x2 gives the load that it can carry.
     - Pending: ``library:cell:ebuf_x4`` and ``library:bench:bus_rate`` (release 2, step 6).
   * - R36
     - In a schematic chain of five dcl_mux2, a PMOS from OUT to the gate of the diode, with its own gate at VSS, cut the stage delay by 10% to 26%. The highest PRBS7 rate that kept a 0.30 V eye did not rise anywhere, and at tt and 2 uA it dropped from 300 to 200 Mb/s. When the diode's gate drops under the threshold of the PMOS, the PMOS turns off, so the level of that node depends on the previous bits.
     - moderate
     - The form of dcl_mux2_pk is chosen by a study of resistor forms judged on the PRBS7 eye at the stated rate. The toggle table gives both loads whatever the study finds.
     - Pending: ``library:cell:dcl_mux2_pk`` and ``library:proof:toggle_table`` (release 2, step 5).
   * - R37
     - A schematic dcl_mux4 with 0.3 um pairs and inputs driven by gates lost 38% of its tail current at ss, 1.08 V, -40 C, 3 uA and VLOW = 0.2 V, with 82 mV left across the tail. At the same point but 125 C, a latched dcl_mux2 lost 30%.
     - serious
     - The pairs are made wider and sized together with the toggle row of R42. For dcl_mux4 at that point, 1.5 um pairs gave a loss of 8.3% and 2 um pairs 7.0%.
     - Pending: ``library:cell:dcl_mux4`` and ``library:cell:dcl_mux2_latched`` (release 2, steps 2 and 3). dcl_mux2 itself is resized for two levels under R34.
   * - R38
     - OpenROAD routed an 8:1 tree of seven dcl_mux2 in which one select net carried 13.5 fF and two outputs 9.7 fF and 11.7 fF. The DCL load axis of the Liberty tables ends at 8 fF, so OpenSTA extrapolated these arcs without a warning.
     - serious
     - The DCL load axis is 0.5, 2, 4, 8 and 16 fF, and the input-slew axis is 0.02, 0.5, 2, 6 and 16 ns, past the largest output slew of the library at ss with 16 fF (11.0 ns for dcl_mux2) and under its fastest (27 ps of ebuf_x2 at tt). The load axis of ebuf_x2 is 4, 23, 100, 1000 and 1500 fF. Each run now settles for 60 ns after the edge instead of 20 ns, because at 16 fF and ss the rising output of dcl_mux2 ended 5.6% short of its level after 20 ns and its slew read 11% fast. A select driver at twice I0 is planned for the column macro.
     - ``tests/test_slew_axis.py`` (``test_load_axes_cover_the_tree_and_the_bus``, ``test_axis_covers_every_output_slew`` and ``test_axis_starts_under_every_output_slew`` over the committed Liberty files, with cases just inside and just past each end), and the ``arcs`` check of ``signoff run``, which simulates the new grid again.
   * - R39
     - Yosys stops with a syntax error on the specify blocks of the Verilog models of dcl_mux2 and dcl2cmos when they are read by a plain ``read_verilog``, because a condition is written ``if ((...))``. With ``read_verilog -specify`` they are read, but with 169 warnings.
     - moderate
     - The Verilog writer writes each condition as a sum of products without parentheses (``if (A&!A_N&!B&B_N)``), its delays in whole ps, and a three-state output through ``bufif0``, which Yosys reads without its tri-state warning.
     - ``tests/test_verilog.py``: ``test_yosys_reads_model`` reads every model in ``views/verilog`` with plain ``read_verilog`` and with ``read_verilog -specify`` and fails on any warning or error, and ``test_iverilog_applies_the_path_delay`` simulates a conditional path of each gate in iverilog.
   * - R40
     - Two kit rows of 3.78 um each have VSS at both ends, while a 7.56 um slice has VSS at its foot and VDD at its head. A kit inverter therefore cannot be placed in a row of slices, and the enable logic of the column macro has no place to go.
     - moderate
     - Every gate that a block needs is a slice of the library. This includes a CMOS enable slice for the column macro.
     - Pending: ``library:cell:column_macro`` (release 3).
   * - R41
     - For a latched dcl_mux2 with 2 um pairs in hold at ss and -40 C, the DC operating point settled with OUT and OUT_N both at 0.383 V.
     - serious
     - Hold is judged by a transient that starts from each stored value.
     - The ``dcl_latch_hold`` rows of ``signoff run`` (a transient from each stored value, 10 us), and ``tests/test_latch_benches.py``: ``test_hold_against_the_waveform`` and ``test_hold_fails_with_the_keep_pair_swapped`` (-13 mV with the keep pair swapped). The row misses at 1 uA and VLOW = 0.2 V, where the transparent swing is already under 0.30 V (``nibblemux:spec:dcl_latch_hold``). dcl_mux2_latched: ``library:bench:dcl_mux2_latched_hold``.
   * - R42
     - In a schematic chain of six dcl_mux4, the 1.5 um pairs that fix R37 lost every bit at ss, 125 C, 1 uA and 100 Mb/s, with an eye of -0.19 V. They also failed at ss, 2 uA and 200 Mb/s, where 0.3 um pairs kept a 0.42 V eye at 1 uA.
     - serious
     - Cells with three levels are sized against the tail-error and toggle rows at once, and the data pairs can stay narrower. A miss at ss, 3 uA and VLOW = 0.2 V is listed, and the operating window shows where the cell holds.
     - Pending: ``library:proof:toggle_table`` and ``library:cell:dcl_mux4``.
   * - R43
     - Finding one constraint point by bisection took about 16 runs in the probe, each about 2.7 core-seconds. At least sixteen 3 by 3 tables at two corners need about 4,600 runs, which is more than an hour and a half on two cores. The whole characterisation is allowed 15 minutes.
     - moderate
     - One deck holds many copies of the latch, each with its own data offset. The complement pin is taken together with its true pin, and the resolution is 10 ps. This brings the constraint characterisation of release 2 within 5 minutes on two cores.
     - ``nibblemux/constraints.py`` holds many copies of the latch in one deck, each with its own data offset, and narrows each point to 10 ps in three runs at most points (five for the pulse at 16 ns). The six constraint runs of dcl_latch took 226 s with ``make -j2`` on two cores, and the step times of CI print the whole build. ``tests/test_constraints.py`` (``test_search_narrows_to_the_resolution``, ``test_setup_against_bisection``). The budget for dcl_mux2_latched is still open: ``library:proof:latch_arcs``.
   * - R44
     - An ebuf_x4 with the output stacks of sg13g2_ebufn_4 drew 1041 pA at ss while disabled with the bus held low, over the 979 pA of sg13g2_mux2_1. Whenever a macro is idle another driver holds the bus low, so this is the state that matters.
     - moderate
     - Each cell of a later release is held to the kit cell that does the same job, with half of that cell's figure as the target. These are sg13g2_ebufn_4 for ebuf_x4, sg13g2_mux4_1 for dcl_mux4 and sg13g2_dlhq_1 for the latches.
     - ``dcl_latch_standby`` rows of ``signoff run`` hold dcl_latch to sg13g2_dlhq_1 (53.8 pA at tt, 788.3 pA at ss, 1.3 pA over its target there: ``library:stretch:dcl_latch_standby_target``). Pending: ``library:cell:ebuf_x4`` and ``library:cell:dcl_mux4``. Their standby rows come with the cells.
   * - R45
     - In a latch that is open while CLK is high, a data edge 3 ns before the clock falls reaches Q about 1.9 ns ahead of the clock edge. The clock edge then causes no output edge, so no clock-to-output delay exists to push out. The hold times found by the probe were between -1.07 and -1.97 ns.
     - serious
     - Setup and hold are characterised by the criteria that ``signoff`` simulates, taken from its decks before the tables are built. R48 gives these criteria.
     - The ``arcs`` check of ``signoff run`` simulates every setup, hold and pulse group of dcl_latch at tt and ss, works at each and is disturbed 30% short of it (166 items of dcl_latch), and ``tests/test_constraints.py`` (``test_push_out_limit``, ``test_held_low_output_limit``, ``test_held_high_output_limit``, ``test_generous_setup_fails_the_short_check``).
   * - R46
     - At ff, 1.32 V, 125 C and 1 uA, a schematic chain of dcl_mux2 at 100 Mb/s kept every bit, but with an eye of only 0.28 V, and the DC swing of dcl_buf was 0.298 V. Every row binds at tt and ss only, so none of them sees this.
     - serious
     - ``make corners`` runs the toggle bench at every corner, and the operating window gives the I0 and VLOW that hold at each corner.
     - The toggle rows of ``signoff run`` at tt and ss, with ``tests/test_toggle_rate.py``. Pending: ``library:proof:toggle_rate_corners``, because ``make corners`` does not run a toggle bench yet. The operating window (``doc/corners/operating_window.rst``) gives the swing at every corner, but not the eye yet.
   * - R47
     - To force the pair gates of cmos2dcl in power-down, a device must act on its input A, which the CMOS driver upstream also holds, so the two would fight.
     - moderate
     - cmos2dcl has no PD input. Its tail is off once dcl_bias is in power-down, and the logic driving A keeps its level.
     - Pending: ``library:cell:cmos2dcl`` (release 2, step 4).
   * - R48
     - A hand-written Liberty for dcl_latch was judged by ``signoff run --only logic,liberty,arcs`` at tt. Setup must store the new value with under 1% push-out, so a setup of 2.0 ns failed as too generous, the cell working at 1.4 ns. Hold lets the stored output move by half its swing, so -1.1 ns failed and -0.4 ns passed. The min_pulse_width attribute is not simulated, and a missing pulse group or CLK_N constraint passes without a word. The power-up operating point sat at the balanced point (Q = Q_N = 0.197 V), so three of the four leakage states went uncompared.
     - serious
     - The constraints are characterised by the criteria of sign-off. The pulse width is a timing group, the constraints come from both pins of each pair, and ``start`` sets the state at power-up.
     - The criteria of ``nibblemux/constraints.py`` were read from the decks and verdicts of ``signoff``: setup stores the new value with no glitch and under 1% push-out, and hold keeps each stored output on its side of its stated levels (at or under 0.1 V low, at or over 0.3 V high), which is half the swing only for the low output. The pulse is a ``min_pulse_width`` timing group on CLK and CLK_N, constraints come from D and D_N against CLK and CLK_N, and ``start`` holds Q low at power-up. Covered by the ``arcs`` and ``liberty`` checks of ``signoff run`` and ``tests/test_constraints.py``. The leakage deck of ``signoff`` still loses states of the latch (``library:tool:latch_leakage_states``).
