# dcl_buf layout
from nibblemux.layout import Slice, output_path

SITES = 9
slice_ = Slice("dcl_buf", SITES)
slice_.template()
rules = slice_.rules
track = lambda k: slice_.track_x(k)
vbp_y = rules.bias_y("VBP")

OUT_N_TRACK, OUT_TRACK, A_N_TRACK, A_TRACK = 1, 2, 2, 4
out_x, out_n_x = track(OUT_TRACK), track(OUT_N_TRACK)

# draw the loads under the well
loads, jumper_y = slice_.dcl_load(OUT_TRACK, OUT_N_TRACK)

# place the pair on one diffusion, OUT, CS and OUT_N, with the tail beside it
pair = slice_.device("pmos", "1u", "0.13u", 0.75, 5.00, ng=2)
tail = slice_.device("pmos", "1u", "1u", 2.40, 4.97)

# drop the OUT column of the pair onto the OUT track
out_y = 4.60
slice_.column_to(pair, 0, out_y)
slice_.via1(out_x, out_y)

# run the OUT_N column of the pair under it and across to the OUT_N track
out_n_y = 4.20
slice_.column_to(pair, 2, out_n_y - 0.08)
slice_.box("Metal1", out_n_x - 0.145, out_n_y - 0.08, pair.column(2).right, out_n_y + 0.08)
slice_.via1(out_n_x, out_n_y)

# join CS to the tail drain on Metal2
cs_y = pair.activ.center().y
cs_x, tail_x = pair.column_x(1), tail.column_x(0)
slice_.via1(cs_x, cs_y)
slice_.via1(tail_x, cs_y)
slice_.wire("Metal2", cs_x, cs_y, tail_x, cs_y, 0.20)

# tie the tail source to VDD and its gate to VBP
slice_.column_to(tail, 1, slice_.height)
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
