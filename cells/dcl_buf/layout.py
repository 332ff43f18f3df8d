# dcl_buf layout
from nibblemux.layout import CONT, Slice, output_path

SITES = 9
slice_ = Slice("dcl_buf", SITES)
slice_.template()
rules = slice_.rules
track = lambda k: slice_.track_x(k)
vlow_y, vbn_y, vbp_y = rules.bias_y("VLOW"), rules.bias_y("VBN"), rules.bias_y("VBP")

OUT_N_TRACK, OUT_TRACK, A_N_TRACK, A_TRACK = 1, 2, 2, 4
out_x, out_n_x = track(OUT_TRACK), track(OUT_N_TRACK)


def column_to(device, index, y):
    """Stretch a source or drain column of a device to height y."""
    column = device.column(index)
    slice_.box("Metal1", column.left, min(column.bottom, y), column.right, max(column.top, y))


# place the load sources on one shared VLOW diffusion, OUT_N on the left
loads = slice_.device("nmos", "2u", "0.6u", 0.33, 0.48, ng=2)

# place the diodes above them, drains on the left and sources on the right
diode_p = slice_.device("nmos", "0.15u", "3u", 0.33, 2.19)
diode_n = slice_.device("nmos", "0.15u", "3u", 0.33, 3.18)

# place the pair on one diffusion, OUT, CS and OUT_N, with the tail beside it
pair = slice_.device("pmos", "1u", "0.13u", 0.75, 5.00, ng=2)
tail = slice_.device("pmos", "1u", "1u", 2.40, 4.97)

# drop the shared load source to VLOW
slice_.rail_stack(loads.column_x(1), vlow_y, pad=False)

# join the load gates to the VBN rail through a poly bar over the VLOW column
bar_y = loads.activ.top + 0.27
slice_.box("GatPoly", loads.gates[0].left, bar_y - 0.15, loads.gates[1].right, bar_y + 0.15)
gate_x = [(gate.left + gate.right) / 2 for gate in loads.gates]
for x in gate_x:
    slice_.box("Cont", x - CONT / 2, bar_y - CONT / 2, x + CONT / 2, bar_y + CONT / 2)
slice_.box("Metal1", gate_x[0] - 0.13, bar_y - 0.08, gate_x[1] + 0.13, bar_y + 0.08)
slice_.via1(gate_x[1], bar_y)
slice_.via2(gate_x[1], vbn_y)
slice_.box("Metal2", gate_x[1] - 0.19, vbn_y - 0.17, gate_x[1] + 0.19, vbn_y + 0.21)

# tie the diode sources to VSS
column = diode_n.column(1)
slice_.box("Metal1", column.left, 0, column.right, column.top)

# join diode_p gate and drain, and bring them to the OUT track
gate = slice_.gate_contact(diode_p, "top", x=out_x)
column = diode_p.column(0)
slice_.box("Metal1", column.left, column.bottom, column.right, gate[1] + 0.08)
slice_.box("Metal1", column.left, gate[1] - 0.08, gate[0] + 0.13, gate[1] + 0.08)
slice_.via1(*gate)

# join diode_n gate and drain straight above the drain, on the OUT_N track
gate = slice_.gate_contact(diode_n, "top", x=diode_n.column_x(0))
column_to(diode_n, 0, gate[1])
slice_.m1_pad(*gate)
slice_.via1(out_n_x, diode_n.activ.center().y)

# join the OUT_N load drain to its track, and bring the OUT load drain across under diode_p
slice_.via1(out_n_x, loads.activ.center().y)
jumper_y = 2.12
column_to(loads, 2, jumper_y + 0.08)
slice_.box("Metal1", out_x - 0.145, jumper_y - 0.08, loads.column(2).right, jumper_y + 0.08)
slice_.via1(out_x, jumper_y)

# drop the OUT column of the pair onto the OUT track
out_y = 4.60
column_to(pair, 0, out_y)
slice_.via1(out_x, out_y)

# run the OUT_N column of the pair under it and across to the OUT_N track
out_n_y = 4.20
column_to(pair, 2, out_n_y - 0.08)
slice_.box("Metal1", out_n_x - 0.145, out_n_y - 0.08, pair.column(2).right, out_n_y + 0.08)
slice_.via1(out_n_x, out_n_y)

# join CS to the tail drain on Metal2
cs_y = pair.activ.center().y
cs_x, tail_x = pair.column_x(1), tail.column_x(0)
slice_.via1(cs_x, cs_y)
slice_.via1(tail_x, cs_y)
slice_.wire("Metal2", cs_x, cs_y, tail_x, cs_y, 0.20)

# tie the tail source to VDD and its gate to VBP
column_to(tail, 1, slice_.height)
gate = slice_.gate_contact(tail, "top")
slice_.rail_stack(gate[0], vbp_y)

# contact the pair gates above the row, on the tracks of their pins
a_n = slice_.gate_contact(pair, "top", finger=0, x=track(A_N_TRACK))
a = slice_.gate_contact(pair, "top", finger=1, x=track(A_TRACK))
for x, y in (a_n, a):
    slice_.via1(x, y)
    slice_.box("Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.225)

# draw the pins
slice_.signal_pin("OUT_N", OUT_N_TRACK, loads.activ.center().y - 0.145, out_n_y + 0.145)
slice_.signal_pin("OUT", OUT_TRACK, jumper_y - 0.145, out_y + 0.145)
slice_.signal_pin("A_N", A_N_TRACK, a_n[1] - 0.145, a_n[1] - 0.145 + 0.84)
slice_.signal_pin("A", A_TRACK, a[1] - 0.145, a[1] - 0.145 + 0.84)

slice_.write(output_path("dcl_buf"))
