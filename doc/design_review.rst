Design review
=============

The findings below come from the design review of the architecture, held before any layout was drawn, and from a second set of cases raised against the plan. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose test does not exist yet names the row of ``signoff/pending`` that holds it.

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
     - The CELL_standby rows. dcl_bias drew 52 pA (tt) and 457 pA (ss), dcl_buf 47 pA and 528 pA, so dcl_buf misses the ss target. The rows of the cells not built yet are pending.
   * - R3
     - At I0 = 1 uA VBP is pulled from VDD by IREF alone and VBN is charged by I0/2, so a block of 30 slices misses 500 ns while the four-slice chain bench hides it.
     - serious
     - dcl_bias is rated for 32 gate slices, every bench with dcl_bias carries that load, the wake-up limit is 1 us and 300 ns is a stretch row.
     - Rows chain_wake and chain_wake_target, pending until dcl2cmos exists. Every bench with dcl_bias carries 0.5 pF on VBP and 0.4 pF on VBN, the rated load with the shields of C1.
   * - R4
     - With the DAC kept on as an ideal 2 uA sink and only a series switch, the IREF pin falls below VSS and the DAC current flows from VDD through the VBP pull-up.
     - serious
     - PD also turns on an NMOS from the IREF pin to VSS.
     - The dcl_bias standby rows with the DAC sink on, met at both corners. With the VBP pull-up removed (the fault of ``tests/faults/dcl_bias_pd_unconnected.patch``) the row at tt fails at 10.8 nA, and ``tests/test_hand_calculations.py`` compares that with the decay of the reference diode.
   * - R5
     - A reference of 1u/0.5u and a tail of 1u/1u put I0/2 in each tail, so the diode of the conducting branch carries nothing and the swing falls to about 60 mV.
     - serious
     - The reference is the tail's own device, the half mirror has the same L and half the W, and the replica is the load source's device.
     - ``make check-mirror`` on the exported netlists, with its tests in ``tests/test_mirror_check.py``, and the row dcl_buf_tail (1.99 to 2.01 uA).
   * - R6
     - OpenROAD alternates rows, so the VDD rails of rows 0 and 2 are separate shapes, and a grid that follows only the Metal1 rails leaves rows without VDD.
     - serious
     - The block's power grid adds vertical stripes joined to every rail.
     - The routed check of ``signoff`` on a block of at least three rows. Pending: ``nibblemux:routed``.
   * - R7
     - At 2 uA and 5 fF the outputs cross after 0.97 ns, while the single-ended rise takes 1.10 ns and the fall 0.85 ns, so a crossing delay misses the 5% of the arcs check.
     - serious
     - Each output pin is characterised on its own at the library's thresholds on its stated swing.
     - The arcs check of ``signoff``, which passes for dcl_buf at tt and ss, and ``tests/test_characterise.py``, which compares one arc with an independent ngspice run. The crossing delay is in ``studies/swing_delay``.
   * - R8
     - Exchanging OUT and OUT_N on the subcircuit line of the exported dcl2cmos netlist changes no device connection, and a rebuilt netlist undoes the patch.
     - moderate
     - Every cell states its port order in ``ports``, and the fault patches the source of the subcircuit line.
     - The ``ports`` of every cell in ``signoff/nibblemux.toml``, which the lvs item CELL/port_order compares. Pending: ``library:fault:dcl2cmos_ports_swapped``.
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
     - Pending: ``nibblemux:spec:chain_wake``, whose reason states this definition.
