# mux2_bus

mux2_bus is the demonstration block of nibblemux. It carries data from two DCL input pairs to one three-state bus pin through every row cell of the library, so that a placed and routed block shows the slices working together with OpenROAD. A dcl_latch holds the B pair while CLK is low, a dcl_mux2 selects the A pair or the held B pair, a dcl_buf passes it on, dcl2cmos turns it into a CMOS level and ebuf_x2 drives it onto BUS. One dcl_bias drives the VBP and VBN rails of every slice, and VLOW comes from outside.

| Instance | Cell | Connections |
| --- | --- | --- |
| bias | dcl_bias | IREF and PD from the pins, VBP and VBN onto the rails of every slice |
| latch | dcl_latch | B, B_N, CLK, CLK_N from the pins, Q and Q_N to mux B and B_N |
| mux | dcl_mux2 | A, A_N, S, S_N from the pins, B and B_N from latch, OUT and OUT_N to buffer |
| buffer | dcl_buf | OUT to converter IN, OUT_N to converter IN_N |
| converter | dcl2cmos | PD from the pin, OUT to driver A, OUT_N left open |
| driver | ebuf_x2 | OE from the pin, Z onto BUS |

The netlist is `mux2_bus.v`. The flow adds tap_end at both ends of every row and fill slices in the gaps.

## Pins

| Pin | Direction | Layer | Function |
| --- | --- | --- | --- |
| A, A_N | input | Metal3 | data pair passed while S is high |
| B, B_N | input | Metal3 | data pair passed while S is low, through the latch |
| CLK, CLK_N | input | Metal3 | clock pair of the latch, transparent while CLK is high |
| S, S_N | input | Metal3 | select pair |
| PD | input | Metal3 | power-down of dcl_bias and dcl2cmos, CMOS level, asserted high |
| IREF | inout | Metal3 | reference current I0, sunk out of the pin |
| OE | input | Metal3 | enable of the bus driver, active high |
| BUS | output | Metal3 | three-state bus, driven while OE is high |
| VLOW | inout | Metal4 | low rail of every gate, on the upper end of the left-hand tap_end strap |
| VDD, VSS | inout | Metal4 | supplies, on the power stripes at the upper and lower die edges |

The signal pins lie on the right-hand die edge, where place_pins puts them. The library has no tie cell, so the bus driver's enable is a pin of its own. Keep OE low while PD is high and until the bias has settled after PD falls, because dcl2cmos can pulse its output on release.

## Building

You need the library's views first (`make`), then:

```
make block
```

It runs `flow.tcl` in OpenROAD, which writes `build/block/mux2_bus.odb` and `build/block/mux2_bus.def` with its log in `build/block/mux2_bus.log`, and then `stream.py` in KLayout, which writes `build/block/mux2_bus.gds`. The routed check of the sign-off reads the database and the GDS:

```
signoff run signoff/nibblemux.toml --only routed
```

`make test` builds the block before it runs the sign-off.

## Flow

The flow reads the kit's technology LEF, the library's LEF and the Liberty of both corners, and takes the site, the tap_end width, the rail width and the position of the VLOW strap from them. The floorplan has three rows of 58 sites inside margins of one row and ten sites, and the routing tracks are those of the technology LEF, whose Metal2 and Metal3 pitches match the pin grid and the rail tracks. tapcell places tap_end at the row ends, mirrored on the right, and a dcl_fill_4 is fixed beside each tap_end to give the power stripes a column that has no Metal2.

VBP, VBN and VLOW are special nets, so the router leaves them to the rails and the tap_end straps that abutment joins. The tap_end columns are blocked from Metal4 up, because a stripe or wire on a strap shorts a supply to a bias net, and neither pdngen nor the router reports it. pdngen lays Metal1 over the rails and one VDD and one VSS stripe on Metal4 over each stripe column, with Via1 to Via3 stacks on the rails only, which joins the separate VDD rails of rows 0 and 2. After the pins are placed, global and detailed placement place the five slices and filler_placement fills the gaps with dcl_fill slices. The signal nets are routed on Metal2 and Metal3. The IN_N pin of dcl2cmos is reached through a Via2 from Metal3, since its own Metal2 is boxed in. The flow stops if detailed routing leaves a violation and reports the antenna check, which it cannot repair because the library has no antenna diode.

`stream.py` reads the DEF with the kit's layer map and copies each slice's layout from `build/gds` into its cell, so that the block's GDS holds every slice as it is drawn.

## Timing

The path from a data input to BUS has no register, so its delay is reported unconstrained. `sta.tcl` holds VLOW constant, gives the DCL inputs the 2 ns slew of a DCL gate's output and BUS the 1 pF of the shared bus. The arrival at BUS is the latency of the block, not a limit on its rate: at 200 Mb/s a bit lasts 5 ns, and a bit leaves the block about 1.6 bits (tt) to 2.2 bits (ss) after it enters. At ss the block does not run at 200 Mb/s onto a 1 pF bus, because ebuf_x2 puts 8 to 10 wrong bits of 127 on it (design review R35).

<!-- begin of the part generated by blocks/mux2_bus/sta_report.py; do not edit -->

Run by `python3 blocks/mux2_bus/sta_report.py` with OpenSTA on the Liberty files of `make all` and the block's netlist, without wire parasitics, with 2 ns slews on the DCL inputs and 1 pF on BUS.

| Stage | tt arrival (ns) | tt slew (ns) | ss arrival (ns) | ss slew (ns) |
| --- | --- | --- | --- | --- |
| A to mux/OUT (^) | 1.435 | 2.961 | 1.778 | 3.819 |
| A to buffer/OUT (^) | 2.850 | 2.485 | 3.636 | 3.219 |
| A to converter/OUT (^) | 4.877 | 0.198 | 6.132 | 0.379 |
| A to driver/Z (^) | 7.907 | 4.041 | 10.967 | 6.269 |
| OE to driver/Z (^) | 3.108 | 4.041 | 4.876 | 6.269 |

<!-- end of the generated part -->

A transistor-level run of the same path on the extracted netlists, with dcl_bias and its rated load, gave 7.650 ns at tt and 10.286 ns at ss from A to BUS (`tests/test_block_sta.py`, run on 2026-12-21 with the 0.6 um pairs of dcl_mux2), so OpenSTA reads 3% and 7% long on the Liberty of the 16 fF axes, because it passes each stage a slew rather than a waveform.

## Results

These figures are from the last run of `make block` and `signoff run signoff/nibblemux.toml --only routed`.

| Figure | Value |
| --- | --- |
| rows | 3 |
| die | 37.44 um by 37.80 um (1415 um2) |
| core | 27.84 um by 22.68 um (631 um2) |
| slices | 6 logic, 6 tap_end, 22 fill |
| utilisation of the core | 41.4% by the logic slices, 55.2% with tap_end |
| wire length | 364 um (115 um on Metal2, 248 um on Metal3) |
| detailed routing violations | 0 |
| antenna violations | 0 |
| run time of `make block` | 10 s with OpenROAD on two threads and the views built (2026-12-21) |
| routed check | PASS, 11 of 11 items: every row cell as drawn, KLayout DRC with no violation, LVS with 60 devices matching |

The routed check runs the kit's DRC deck without its density rules and does not judge timing or antennas. The block has no fill, and the kit's density deck run on its own reports the global minimum densities (AFil.g, GFil.g, M1.j to M5.j, TM1.c and TM2.c). The kit's KLayout fill macros fill only inside a seal ring, so they add nothing to a block. `signoff/pending` lists this.
