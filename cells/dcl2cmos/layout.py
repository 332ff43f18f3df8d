# dcl2cmos layout
from nibblemux.layout import CONT, POLY_PAD, Slice, output_path

SITES = 12
slice_ = Slice("dcl2cmos", SITES)
slice_.template()
rules = slice_.rules
track = lambda k: slice_.track_x(k)
vbp_y = rules.bias_y("VBP")

OUT_TRACK, OUT_N_TRACK, PD_TRACK, IN_N_TRACK, IN_TRACK = 4, 6, 7, 9, 11

# The rows start where the well that the PMOS PCells draw meets the left edge.
LEFT = 0.31

# Metal1 levels between the rows
PD_LEVEL, Y_LEVEL, Z_LEVEL = 3.66, 4.05, 4.42


def centre(box):
    return (box.left + box.right) / 2


def gate_pad(device, finger, y, offset=0.0):
    """Run a gate up to a contacted poly pad at height y, offset sideways from the gate."""
    gate = device.gates[finger]
    x, half = centre(gate) + offset, POLY_PAD / 2
    slice_.box("GatPoly", gate.left, gate.top, gate.right, y)
    slice_.box("GatPoly", x - half, y - half, x + half, y + half)
    slice_.box("Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
    return x, y


def bar(y, x1, x2):
    slice_.box("Metal1", x1 - 0.13, y - 0.08, x2 + 0.13, y + 0.08)


def jog(x1, x2, y):
    """A Metal2 jog between a via and a track, as tall as the via pad."""
    slice_.box("Metal2", min(x1, x2) - 0.10, y - 0.145, max(x1, x2) + 0.10, y + 0.145)


# place the NMOS row
# Its columns are Z, VSS, OUT, VSS, OUT_N, VSS, Y, VSS and X, and its gates Y, PD, Y, PD, Z, PD, X and PD.
row_n = slice_.device("nmos", "1.2u", "0.13u", LEFT, 3.09, ng=8)
col = row_n.column_x
pitch = col(1) - col(0)

# place the PMOS row on the same gates
# inv_p, up_pd and up_out share one diffusion and up_out_n has its own, because the PD gate between
# them belongs to the NMOS row only.
row_p = slice_.device("pmos", "0.45u", "0.13u", LEFT, 4.66, ng=3)
up_out_n = slice_.device("pmos", "0.15u", "0.13u", LEFT + 4 * pitch, 4.66)

# place the pair, tail and source_y
pair = slice_.device("pmos", "0.6u", "0.13u", 4.11, 4.82, ng=2)
tail = slice_.device("pmos", "1u", "1u", 0.88, 6.08)
source_y = slice_.device("pmos", "0.5u", "0.4u", 3.83, 6.58)

# place the mirror, D under the pair's D
mirror = slice_.device("nmos", "1u", "1u", 2.37, 1.20, ng=2)

# join the shared gates
for finger, upper in ((0, row_p.gates[0]), (1, row_p.gates[1]), (2, row_p.gates[2]), (4, up_out_n.gates[0])):
    gate = row_n.gates[finger]
    slice_.box("GatPoly", gate.left, gate.top, gate.right, upper.bottom)

# run PD across its gates
# The first pad moves right, clear of the Y pad, and the last one left, clear of the X column.
pd_pads = [gate_pad(row_n, 1, PD_LEVEL, offset=0.08), gate_pad(row_n, 3, PD_LEVEL),
           gate_pad(row_n, 5, PD_LEVEL), gate_pad(row_n, 7, PD_LEVEL, offset=-0.14)]
bar(PD_LEVEL, pd_pads[0][0], pd_pads[-1][0])
slice_.via1(track(PD_TRACK), PD_LEVEL)

# run Y to its gates
# The first pad moves right, clear of the Z column.
y_pads = [gate_pad(row_n, 0, Y_LEVEL, offset=0.14), gate_pad(row_n, 2, Y_LEVEL)]
y_x = col(6)
bar(Y_LEVEL, y_pads[0][0], y_x)
slice_.via1(y_x, Y_LEVEL)

# run Z to its gates
z_pad = gate_pad(row_n, 4, Z_LEVEL)
z_x = col(0)
slice_.box("Metal1", z_x - 0.08, row_n.column(0).bottom, z_x + 0.08, row_p.column(0).top)
bar(Z_LEVEL, z_x, z_pad[0])

# join X of the clamp, switch and pair
# The pad moves left, clear of the pair gate above it.
x_pad = gate_pad(row_n, 6, Z_LEVEL, offset=-0.05)
slice_.column_to(row_n, 8, Z_LEVEL)
slice_.column_to(pair, 0, Z_LEVEL)
bar(Z_LEVEL, x_pad[0], col(8))

# strap the VSS columns to the rail
strap_y = 2.63
for index in (1, 3, 5, 7):
    slice_.column_to(row_n, index, strap_y - 0.08)
bar(strap_y, col(1) - 0.05, col(7) + 0.05)
slice_.column_to(row_n, 1, 0)

# bring the NMOS OUT, OUT_N and Y columns up to Metal2
# The columns grow downwards to meet the Metal1 area rule.
n_y = row_n.activ.center().y
for index in (2, 4, 6):
    slice_.column_to(row_n, index, strap_y + 0.26)
    slice_.via1(col(index), n_y)

# bring the PMOS OUT and OUT_N columns up to Metal2
# The columns grow sideways to meet the Metal1 area rule.
p_y = row_p.activ.center().y
out_p, out_n_p = row_p.column(3), up_out_n.column(0)
slice_.box("Metal1", out_p.left, out_p.bottom, out_p.right + 0.155, out_p.top)
slice_.box("Metal1", out_n_p.left - 0.065, out_n_p.bottom, out_n_p.right + 0.21, out_n_p.top)
slice_.via1(row_p.column_x(3), p_y)
slice_.via1(up_out_n.column_x(0), p_y)

# join OUT and OUT_N across the rows
out_x = track(OUT_TRACK)
jog(col(2), out_x, n_y)
jog(out_x, row_p.column_x(3), p_y)
slice_.wire("Metal2", col(4), n_y, col(4), p_y, 0.20)
slice_.signal_pin("OUT", OUT_TRACK, n_y - 0.145, p_y + 0.145)
slice_.signal_pin("OUT_N", OUT_N_TRACK, n_y - 0.145, p_y + 0.145)

# join the UP columns
up_y = 5.20
for device, index in ((row_p, 2), (up_out_n, 1)):
    slice_.column_to(device, index, up_y)
bar(up_y, row_p.column_x(2), up_out_n.column_x(1))

# tie the PMOS sources to VDD
slice_.column_to(row_p, 1, tail.activ.bottom)
slice_.column_to(tail, 0, slice_.height)
slice_.column_to(source_y, 1, slice_.height)

# strap the tail and source_y gates to VBP
# The source_y contact moves right, clear of the Y line.
gate = slice_.gate_contact(tail, "bottom")
slice_.box("Metal1", gate[0] - 0.145, gate[1] - 0.08, gate[0] + 0.145, vbp_y)
slice_.rail_stack(gate[0], vbp_y)
gate = slice_.gate_contact(source_y, "bottom", x=centre(source_y.gates[0]) + 0.01)
slice_.rail_stack(gate[0], vbp_y)

# join the tail drain to the pair
cs_y = 5.88
slice_.column_to(tail, 1, cs_y - 0.08)
slice_.column_to(pair, 1, cs_y + 0.08)
bar(cs_y, tail.column_x(1) + 0.05, pair.column_x(1) - 0.05)

# run Y down from source_y
# The drain column lies right of the Y line, so a Metal1 stub carries it over to the via.
source_y_mid = source_y.activ.center().y
slice_.box("Metal1", y_x - 0.105, source_y_mid - 0.13, source_y.column(0).right, source_y_mid + 0.13)
slice_.via1(y_x, source_y_mid)
slice_.wire("Metal2", y_x, n_y, y_x, source_y_mid, 0.20)

# contact the pair gates
# The pads sit outside the gates and grow outwards for the Metal1 area rule, because CS runs up
# between them.
in_n = slice_.gate_contact(pair, "top", finger=0, x=centre(pair.gates[0]) - 0.155)
in_ = slice_.gate_contact(pair, "top", finger=1, x=centre(pair.gates[1]) + 0.155)
for x, y in (in_n, in_):
    slice_.via1(x, y)
slice_.box("Metal1", in_n[0] - 0.30, in_n[1] - 0.105, in_n[0] + 0.145, in_n[1] + 0.135)
slice_.box("Metal1", in_[0] - 0.145, in_[1] - 0.105, in_[0] + 0.33, in_[1] + 0.135)
jog(in_n[0], track(IN_N_TRACK), in_n[1])
jog(in_[0], track(IN_TRACK), in_[1])

# join the mirror gates to D
bar_y = mirror.activ.top + 0.27
mirror_gates = [centre(gate) for gate in mirror.gates]
slice_.box("GatPoly", mirror.gates[0].left, bar_y - 0.15, mirror.gates[1].right, bar_y + 0.15)
for x in mirror_gates:
    slice_.box("Cont", x - CONT / 2, bar_y - CONT / 2, x + CONT / 2, bar_y + CONT / 2)
slice_.column_to(mirror, 2, bar_y)
bar(bar_y, mirror_gates[0], mirror.column_x(2) - 0.05)
slice_.column_to(mirror, 1, 0)

# run D up to the pair
# The pair's D column grows downwards for the area rule, and its via sits low, clear of the IN pad.
mirror_y = mirror.activ.center().y
d_x, d_y = mirror.column_x(2), pair.activ.center().y - 0.05
slice_.box("Metal1", d_x - 0.08, Z_LEVEL + 0.26, d_x + 0.08, pair.activ.top)
slice_.via1(d_x, mirror_y)
slice_.via1(d_x, d_y)
slice_.wire("Metal2", d_x, mirror_y, d_x, d_y, 0.20)

# run X up from the mirror
x_route_y, x_drop = 2.35, col(7)
slice_.via1(mirror.column_x(0), mirror_y)
slice_.wire("Metal2", mirror.column_x(0), mirror_y, mirror.column_x(0), x_route_y, 0.20)
slice_.wire("Metal2", mirror.column_x(0), x_route_y, x_drop, x_route_y, 0.20)
slice_.wire("Metal2", x_drop, x_route_y, x_drop, Z_LEVEL, 0.20)
slice_.via1(x_drop, Z_LEVEL)

# draw the pins
# IN_N runs down over the pair and stops clear of the X via below it.
slice_.signal_pin("PD", PD_TRACK, PD_LEVEL - 0.145, PD_LEVEL - 0.145 + 0.84)
slice_.signal_pin("IN_N", IN_N_TRACK, in_n[1] + 0.17 - 0.84, in_n[1] + 0.17)
slice_.signal_pin("IN", IN_TRACK, in_[1] - 0.145, in_[1] - 0.145 + 0.84)

slice_.write(output_path("dcl2cmos"))
