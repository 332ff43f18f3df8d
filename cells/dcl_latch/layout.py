# dcl_latch layout
from nibblemux.layout import Slice, output_path

SITES = 10
slice_ = Slice("dcl_latch", SITES)
slice_.template()
rules = slice_.rules
track = lambda k: slice_.track_x(k)
vbp_y = rules.bias_y("VBP")

Q_N_TRACK, Q_TRACK, D_N_TRACK, D_TRACK, CLK_N_TRACK, CLK_TRACK, KEEP_N_TRACK, KEEP_TRACK = 1, 2, 2, 3, 3, 5, 5, 6


def bottom_contact(device, finger, x):
    """Contact a gate straight below its end and jog on Metal1 to the via at x."""
    centre_x, y = slice_.gate_contact(device, "bottom", finger=finger)
    slice_.box("Metal1", min(centre_x, x) - 0.13, y - 0.08, max(centre_x, x) + 0.13, y + 0.08)
    return x, y


# draw the loads under the well
loads, jumper_y = slice_.dcl_load(Q_TRACK, Q_N_TRACK)

# place the steering devices in two rows that share CD and CK
# The lower row holds pair_d, clk_d, clk_keep and keep on Q, CD, CS, CK and Q, and the upper
# row holds pair_d_n and keep_n on CD, Q_N and CK, as in dcl_mux2 with the keep pair in place
# of the B pair. Every pair device is 0.6 um wide, as in dcl_mux2.
steer = slice_.device("pmos", "2.4u", "0.13u", 0.75, 4.55, ng=4)
pairs_n = slice_.device("pmos", "1.2u", "0.13u", 1.26, 5.74, ng=2)
# The tail sits beside the upper row, above the end of the lower one, with its drain on the right.
tail = slice_.device("pmos", "1u", "1u", 2.88, 6.06)

q_x, q_n_x = track(Q_TRACK), track(Q_N_TRACK)

# join CD and CK between the rows
for lower, upper in ((1, 0), (3, 2)):
    low, high = steer.column(lower), pairs_n.column(upper)
    slice_.box("Metal1", low.left, low.top, high.right, high.bottom)

# contact the gates on the tracks of their pins, and the keep gates on their own tracks
d_n = slice_.gate_contact(steer, "top", finger=0, x=track(D_N_TRACK))
keep = slice_.gate_contact(steer, "top", finger=3, x=track(KEEP_TRACK))
clk_n = bottom_contact(steer, 1, track(CLK_N_TRACK))
clk = bottom_contact(steer, 2, track(CLK_TRACK))
d = slice_.gate_contact(pairs_n, "top", finger=0, x=track(D_TRACK))
keep_n = slice_.gate_contact(pairs_n, "top", finger=1, x=track(KEEP_N_TRACK))
# The pads grow away from the rows to meet the Metal1 area rule, because the columns beside them leave no room sideways.
for x, y in (d_n, keep, d, keep_n):
    slice_.via1(x, y)
    slice_.box("Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.225)
for x, y in (clk_n, clk):
    slice_.via1(x, y)
    slice_.box("Metal1", x - 0.145, y - 0.225, x + 0.145, y + 0.105)

# join the Q columns of the lower row under it
out_bar_y = 3.70
for index in (0, 4):
    slice_.column_to(steer, index, out_bar_y - 0.105)
slice_.box("Metal1", steer.column(0).left, out_bar_y - 0.105, steer.column(4).right, out_bar_y + 0.105)
slice_.via1(q_x, out_bar_y)

# join CS to the tail drain on Metal3, which leaves Metal2 free for the feedback of Q
cs_y = steer.activ.center().y
cs_x, tail_x = steer.column_x(2), tail.column_x(1)
tail_y = tail.activ.center().y
slice_.via1(cs_x, cs_y)
slice_.box("Metal1", cs_x - 0.145, cs_y - 0.16, cs_x + 0.145, cs_y + 0.16)
slice_.via2(cs_x, cs_y)
slice_.box("Metal2", cs_x - 0.10, cs_y - 0.36, cs_x + 0.10, cs_y + 0.36)
slice_.wire("Metal3", cs_x, cs_y, tail_x, cs_y, 0.20)
slice_.via2(tail_x, cs_y)
slice_.via1(tail_x, tail_y)
slice_.wire("Metal2", tail_x, cs_y, tail_x, tail_y, 0.20)

# tie the tail source to VDD
slice_.column_to(tail, 0, slice_.height)

# strap the tail gate from below its row up to VBP
# The gate is contacted under the row, because the VDD tap leaves no room for a pad above it.
gate = slice_.gate_contact(tail, "bottom")
slice_.box("Metal1", gate[0] - 0.145, gate[1] - 0.13, gate[0] + 0.145, vbp_y)
slice_.rail_stack(gate[0], vbp_y)

# run Q_N from the upper row over to its track
q_n_y = pairs_n.activ.center().y
slice_.via1(pairs_n.column_x(1), q_n_y)
slice_.box("Metal1", pairs_n.column_x(1) - 0.145, q_n_y - 0.16, pairs_n.column_x(1) + 0.145, q_n_y + 0.16)
slice_.wire("Metal2", q_n_x, q_n_y, pairs_n.column_x(1), q_n_y, 0.20)

# feed Q_N back to the keep gate of the lower row over Metal3
# Metal3 runs on the free track under the VDD shield, clear of the Metal2 of Q.
feedback_y = rules.track_y(13)
slice_.via2(q_n_x, feedback_y)
slice_.via2(keep[0], feedback_y)
slice_.wire("Metal3", q_n_x, feedback_y, keep[0], feedback_y, 0.20)
slice_.box("Metal2", keep[0] - 0.10, keep[1] - 0.145, keep[0] + 0.10, keep[1] - 0.145 + 0.72)

# feed Q back to the keep gate of the upper row, from the right-hand Q column up its own track
column_y = steer.activ.center().y
column_x = steer.column_x(4)
slice_.via1(column_x, column_y)
slice_.wire("Metal2", keep_n[0], column_y, column_x, column_y, 0.20)
slice_.wire("Metal2", keep_n[0], column_y, keep_n[0], keep_n[1], 0.20)

# draw the pins
slice_.signal_pin("Q_N", Q_N_TRACK, loads.activ.center().y - 0.145, q_n_y + 0.10)
slice_.signal_pin("Q", Q_TRACK, jumper_y - 0.145, out_bar_y + 0.145)
slice_.signal_pin("D_N", D_N_TRACK, d_n[1] + 0.145 - 0.72, d_n[1] + 0.145)
slice_.signal_pin("CLK_N", CLK_N_TRACK, clk_n[1] + 0.145 - 0.84, clk_n[1] + 0.145)
slice_.signal_pin("CLK", CLK_TRACK, clk[1] + 0.145 - 0.84, clk[1] + 0.145)
slice_.signal_pin("D", D_TRACK, d[1] - 0.28, d[1] + 0.44)

slice_.write(output_path("dcl_latch"))
