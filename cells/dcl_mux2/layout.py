# dcl_mux2 layout
from nibblemux.layout import Slice, output_path

SITES = 10
slice_ = Slice("dcl_mux2", SITES)
slice_.template()
rules = slice_.rules
track = lambda k: slice_.track_x(k)
vbp_y = rules.bias_y("VBP")

OUT_N_TRACK, OUT_TRACK, A_N_TRACK, A_TRACK, S_N_TRACK, S_TRACK, B_TRACK, B_N_TRACK = 1, 2, 2, 3, 3, 5, 5, 6


def bottom_contact(device, finger, x):
    """Contact a gate straight below its end and jog on Metal1 to the via at x."""
    centre_x, y = slice_.gate_contact(device, "bottom", finger=finger)
    slice_.box("Metal1", min(centre_x, x) - 0.13, y - 0.08, max(centre_x, x) + 0.13, y + 0.08)
    return x, y


# draw the loads under the well
loads, jumper_y = slice_.dcl_load(OUT_TRACK, OUT_N_TRACK)

# place the steering devices in two rows that share CA and CB
# The lower row holds pair_a, sel_a, sel_b and pair_b on OUT, CA, CS, CB and OUT, and the
# upper row holds pair_a_n and pair_b_n on CA, OUT_N and CB. Sharing the diffusions keeps the
# p+ junction area small, and with it the leakage to the well in standby.
# Every pair device is 0.6 um wide, the least width that keeps the tail within 10% of IREF at ss,
# 3 uA and VLOW = 0.2 V with the inputs driven by dcl_buf.
steer = slice_.device("pmos", "2.4u", "0.13u", 0.75, 4.55, ng=4)
pairs_n = slice_.device("pmos", "1.2u", "0.13u", 1.26, 5.74, ng=2)
# The tail sits beside the upper row, above the end of the lower one, with its drain on the right.
tail = slice_.device("pmos", "1u", "1u", 2.88, 6.06)

out_x, out_n_x = track(OUT_TRACK), track(OUT_N_TRACK)

# join CA and CB between the rows
for lower, upper in ((1, 0), (3, 2)):
    low, high = steer.column(lower), pairs_n.column(upper)
    slice_.box("Metal1", low.left, low.top, high.right, high.bottom)

# contact the gates on the tracks of their pins
a_n = slice_.gate_contact(steer, "top", finger=0, x=track(A_N_TRACK))
b_n = slice_.gate_contact(steer, "top", finger=3, x=track(B_N_TRACK))
s_n = bottom_contact(steer, 1, track(S_N_TRACK))
s = bottom_contact(steer, 2, track(S_TRACK))
a = slice_.gate_contact(pairs_n, "top", finger=0, x=track(A_TRACK))
b = slice_.gate_contact(pairs_n, "top", finger=1, x=track(B_TRACK))
# The pads grow away from the rows to meet the Metal1 area rule, because the columns beside them leave no room sideways.
for x, y in (a_n, b_n, a, b):
    slice_.via1(x, y)
    slice_.box("Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.225)
for x, y in (s_n, s):
    slice_.via1(x, y)
    slice_.box("Metal1", x - 0.145, y - 0.225, x + 0.145, y + 0.105)

# join the OUT columns of the lower row under it
out_bar_y = 3.70
for index in (0, 4):
    slice_.column_to(steer, index, out_bar_y - 0.105)
slice_.box("Metal1", steer.column(0).left, out_bar_y - 0.105, steer.column(4).right, out_bar_y + 0.105)
slice_.via1(out_x, out_bar_y)

# join CS to the tail drain on Metal2
cs_y = steer.activ.center().y
cs_x, tail_x = steer.column_x(2), tail.column_x(1)
tail_y = tail.activ.center().y
slice_.via1(cs_x, cs_y)
slice_.box("Metal1", cs_x - 0.145, cs_y - 0.16, cs_x + 0.145, cs_y + 0.16)
slice_.via1(tail_x, tail_y)
slice_.wire("Metal2", cs_x, cs_y, tail_x, cs_y, 0.20)
slice_.wire("Metal2", tail_x, cs_y, tail_x, tail_y, 0.20)

# tie the tail source to VDD
slice_.column_to(tail, 0, slice_.height)

# strap the tail gate from below its row up to VBP
# The gate is contacted under the row, because the VDD tap leaves no room for a pad above it.
gate = slice_.gate_contact(tail, "bottom")
slice_.box("Metal1", gate[0] - 0.145, gate[1] - 0.13, gate[0] + 0.145, vbp_y)
slice_.rail_stack(gate[0], vbp_y)

# run OUT_N from the upper row over to its track
out_n_y = pairs_n.activ.center().y
slice_.via1(pairs_n.column_x(1), out_n_y)
slice_.box("Metal1", pairs_n.column_x(1) - 0.145, out_n_y - 0.16, pairs_n.column_x(1) + 0.145, out_n_y + 0.16)
slice_.wire("Metal2", out_n_x, out_n_y, pairs_n.column_x(1), out_n_y, 0.20)

# draw the pins
slice_.signal_pin("OUT_N", OUT_N_TRACK, loads.activ.center().y - 0.145, out_n_y + 0.10)
slice_.signal_pin("OUT", OUT_TRACK, jumper_y - 0.145, out_bar_y + 0.145)
slice_.signal_pin("A_N", A_N_TRACK, a_n[1] + 0.145 - 0.72, a_n[1] + 0.145)
slice_.signal_pin("B_N", B_N_TRACK, b_n[1] - 0.145, b_n[1] - 0.145 + 0.72)
slice_.signal_pin("S_N", S_N_TRACK, s_n[1] + 0.145 - 0.84, s_n[1] + 0.145)
slice_.signal_pin("S", S_TRACK, s[1] + 0.145 - 0.84, s[1] + 0.145)
slice_.signal_pin("A", A_TRACK, a[1] - 0.28, a[1] + 0.44)
slice_.signal_pin("B", B_TRACK, b[1] - 0.28, b[1] + 0.44)

slice_.write(output_path("dcl_mux2"))
