# ebuf_x2 layout
from nibblemux.layout import CONT, POLY_PAD, Slice, output_path

SITES = 8
slice_ = Slice("ebuf_x2", SITES)
slice_.template()
track = lambda k: slice_.track_x(k)

Z_TRACK, A_TRACK, OE_TRACK = 3, 4, 7
z_x = track(Z_TRACK)

# Metal1 levels between the logic rows
NG_LEVEL, A_LEVEL, PG_LEVEL = 3.59, 3.93, 4.27


def centre(box):
    return (box.left + box.right) / 2


def poly(x1, y1, x2, y2):
    slice_.box("GatPoly", x1, y1, x2, y2)


def contact(x, y):
    """A contact on a square poly pad, with its Metal1 pad."""
    half = POLY_PAD / 2
    poly(x - half, y - half, x + half, y + half)
    slice_.box("Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
    slice_.m1_pad(x, y)
    return x, y


def bar(y, x1, x2):
    slice_.box("Metal1", x1 - 0.08, y - 0.08, x2 + 0.08, y + 0.08)


# place the logic rows on shared gates
# The PMOS row holds nor_p_oe, nor_p_a, nand_p_oe, nand_p_a and oe_p on NG, NP, VDD, PG, VDD and
# OE_N. The NMOS row under its first four gates holds the NOR and NAND devices on VSS, NG, VSS, NM
# and PG.
row_p = slice_.device("pmos", "0.75u", "0.13u", 0.31, 4.51, ng=5)
row_n = slice_.device("nmos", "0.6u", "0.13u", 0.31, 3.05, ng=4)
col = row_p.column_x
gate_x = [centre(gate) for gate in row_p.gates]
oe_gate = row_p.gates[4]

# place oe_n on the oe_p gate
oe_n = slice_.device("nmos", "0.15u", "0.13u", gate_x[4] - 0.435, 2.52)

# place the output stacks
# Each stack is one diffusion with Z in its middle (VDD, up_en, PU, up_data, Z, up_data, PU, up_en,
# VDD above, and the same with the NMOS below), so both Z fingers share one drain of the least
# contacted width, because that junction leaks into Z in standby.
up = slice_.device("pmos", "4.48u", "0.13u", gate_x[0] - 0.405, 5.66, ng=4)
down = slice_.device("nmos", "2.96u", "0.13u", z_x - 1.17, 0.78, ng=4)
up_en = up.gates[0], up.gates[3]
down_en = down.gates[0], down.gates[3]

# join the logic gates across the rows
for finger in range(4):
    upper, lower = row_p.gates[finger], row_n.gates[finger]
    poly(upper.left, lower.top, upper.right, upper.bottom)
poly(oe_gate.left, oe_n.gates[0].top, oe_gate.right, oe_gate.bottom)

# run OE_N in poly from nor_oe through up_en
# A bar over the stack, clear of the up_data ends, joins the other finger and runs down the right
# side to the inverter output, so OE_N needs no Metal1 across the PG and VDD wiring.
poly(up_en[0].left, row_p.gates[0].top, up_en[0].right, up_en[0].bottom)
bar_bottom = up.gates[1].top + 0.18
for finger in up_en:
    poly(finger.left, finger.top, finger.right, bar_bottom)
side_x = col(5)
poly(up_en[0].left, bar_bottom, side_x + 0.065, bar_bottom + 0.13)
inverter_y = 5.25
poly(side_x - 0.065, inverter_y, side_x + 0.065, bar_bottom + 0.13)
contact(side_x, inverter_y)

# join OE_N of oe_p and oe_n
slice_.column_to(row_p, 5, inverter_y)
slice_.column_to(oe_n, 1, inverter_y)

# run OE in poly to down_en
oe_x, oe_y = track(OE_TRACK), 2.195
nand_oe = row_n.gates[2]
poly(nand_oe.left, oe_y - 0.065, oe_x, oe_y + 0.065)
poly(nand_oe.left, oe_y, nand_oe.right, nand_oe.bottom)
poly(oe_gate.left, oe_y, oe_gate.right, oe_n.gates[0].bottom)
poly(down_en[1].left, down_en[1].top, down_en[1].right, oe_y)

# contact OE on its track
contact(oe_x, oe_y)
poly(oe_gate.left, oe_y - 0.15, oe_x, oe_y + 0.15)
slice_.box("Metal1", oe_x - 0.145, oe_y - 0.16, oe_x + 0.145, oe_y + 0.16)
slice_.via1(oe_x, oe_y)

# join the down_en fingers under the stack
bar_top = down.gates[1].bottom - 0.18
for finger in down_en:
    poly(finger.left, bar_top, finger.right, finger.bottom)
poly(down_en[0].left, bar_top - 0.13, down_en[1].right, bar_top)

# contact up_data below the stack
pg_y = 5.40
poly(up.gates[1].left, pg_y - 0.15, up.gates[2].right, pg_y + 0.15)
contact(up.column_x(2), pg_y)

# run PG up to up_data and down to the NMOS row
slice_.column_to(row_p, 3, pg_y)
bar(pg_y, up.column_x(2), col(3))
slice_.column_to(row_p, 3, PG_LEVEL)
slice_.column_to(row_n, 4, PG_LEVEL)
bar(PG_LEVEL, col(3), col(4))

# contact down_data above the stack
ng_y = 1.78
poly(down.gates[1].left, down.gates[1].top, down.gates[2].right, ng_y + 0.15)
ng_pad = contact(centre(down.gates[1]), ng_y)

# run NG across the rows
slice_.column_to(row_p, 0, NG_LEVEL)
slice_.column_to(row_n, 1, NG_LEVEL)
bar(NG_LEVEL, col(0), col(1))

# run NG down on Metal2, clear of the Z track
ng_x, row_n_y, ng_via_y = 1.00, row_n.activ.center().y, ng_y + 0.08
slice_.via1(ng_x, row_n_y)
slice_.via1(ng_x, ng_via_y)
slice_.box("Metal1", ng_x - 0.145, ng_y - 0.08, ng_pad[0] + 0.13, ng_via_y + 0.105)
slice_.wire("Metal2", ng_x, ng_via_y, ng_x, row_n_y, 0.20)

# contact the A gates between the rows
# The right pad moves left, clear of the PG column beside it.
a_left = contact(gate_x[1], A_LEVEL)
a_right = contact(gate_x[3] - 0.12, A_LEVEL)
bar(A_LEVEL, a_left[0] + 0.05, a_right[0] - 0.05)

# bring A onto its track
# The via sits a little low, clear of the PG column above it.
a_x, a_y = track(A_TRACK), A_LEVEL - 0.025
slice_.via1(a_x, a_y)

# strap the NMOS VSS columns to down_en
strap_y = 2.79
for index in (0, 2):
    slice_.column_to(row_n, index, strap_y - 0.08)
bar(strap_y, col(0), col(2))
slice_.box("Metal1", down.column(0).left, down.column(0).top, col(0) + 0.08, strap_y)
slice_.column_to(oe_n, 0, 1.40)
slice_.box("Metal1", down.column(4).left, 1.30, oe_n.column(0).right, down.column(4).top)
for index in (0, 4):
    slice_.column_to(down, index, 0)

# grow NP and NM for the area rule
slice_.column_to(row_p, 1, 4.22)
slice_.column_to(row_n, 3, 2.74)

# tie the PMOS row to VDD
vdd_y = 5.05
slice_.column_to(row_p, 2, vdd_y + 0.08)
slice_.column_to(up, 0, vdd_y - 0.08)
slice_.box("Metal1", up.column(0).left, vdd_y - 0.08, row_p.column(2).right, vdd_y + 0.08)
slice_.column_to(row_p, 4, up.activ.bottom + 0.18)
slice_.box("Metal1", up.column(4).left, up.activ.bottom, row_p.column(4).right, up.activ.bottom + 0.18)
for index in (0, 4):
    slice_.column_to(up, index, slice_.height)

# join PU across the upper stack on Metal2
pu_y = up.activ.top - 0.25
for index in (1, 3):
    slice_.via1(up.column_x(index), pu_y)
slice_.wire("Metal2", up.column_x(1), pu_y, up.column_x(3), pu_y, 0.29)

# join ND under the lower stack
nd_y = down.activ.bottom - 0.26
for index in (1, 3):
    slice_.column_to(down, index, nd_y - 0.08)
bar(nd_y, down.column_x(1), down.column_x(3))

# bring Z of both stacks onto its track
z_low, z_high = down.activ.bottom + 0.25, up.activ.bottom + 0.25
slice_.via1(z_x, z_low)
slice_.via1(z_x, z_high)

# draw the pins
# Z runs the whole way between the stacks. A and OE are open to a router from below.
slice_.signal_pin("Z", Z_TRACK, z_low - 0.145, z_high + 0.145)
slice_.signal_pin("A", A_TRACK, a_y + 0.145 - 0.84, a_y + 0.145)
slice_.signal_pin("OE", OE_TRACK, oe_y + 0.145 - 0.84, oe_y + 0.145)

slice_.write(output_path("ebuf_x2"))
