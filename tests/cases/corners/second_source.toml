# A configuration with one corner that the sign-off corners leave out, so that signoff sim runs a bench there
# beside nibblemux/corners.py (tests/test_corners.py)
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 125

[library]
cells = ["dcl_buf", "dcl2cmos", "dcl_bias"]
layout = "build/gds/{cell}.gds"
schematic = "build/views/cdl/{cell}.cdl"

[[cell]]
name = "dcl_buf"
ports = "A A_N OUT OUT_N VBP VBN VLOW VDD VSS"

[[cell]]
name = "dcl2cmos"
ports = "IN IN_N PD OUT OUT_N VBP VBN VLOW VDD VSS"

[[cell]]
name = "dcl_bias"
ports = "IREF PD VBP VBN VLOW VDD VSS"

[[bench]]
name = "dcl_buf_dc"
deck = "benches/dcl_buf_dc.sp"

[[bench]]
name = "dcl_buf_standby"
deck = "benches/dcl_buf_standby.sp"

[[bench]]
name = "load_iv"
deck = "benches/load_iv.sp"
post = "python3 -m nibblemux.load_iv"

[[bench]]
name = "dcl2cmos_margin"
deck = "benches/dcl2cmos_margin.sp"
