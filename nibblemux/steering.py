# Two-level steering core of dcl_mux2 and dcl_latch
from dataclasses import dataclass

# Output tracks, then the tracks of the gate contacts: left and right gates of the lower row, the two
# steering gates under it, and left and right gates of the upper row.
OUT_N_TRACK, OUT_TRACK = 1, 2
LOWER_LEFT_TRACK, LOWER_RIGHT_TRACK, STEER_N_TRACK, STEER_TRACK, UPPER_LEFT_TRACK, UPPER_RIGHT_TRACK = 2, 6, 3, 5, 3, 5


@dataclass
class Core:
    loads: object
    jumper_y: float
    steer: object
    pairs_n: object
    tail: object
    lower_left: tuple
    lower_right: tuple
    steer_n: tuple
    steer_gate: tuple
    upper_left: tuple
    upper_right: tuple
    out_bar_y: float
    out_n_y: float
    cs: tuple
    tail_drain: tuple


def bottom_contact(slice_, device, finger, x):
    """Contact a gate straight below its end and jog on Metal1 to the via at x."""
    centre_x, y = slice_.gate_contact(device, "bottom", finger=finger)
    slice_.box("Metal1", min(centre_x, x) - 0.13, y - 0.08, max(centre_x, x) + 0.13, y + 0.08)
    return x, y


def draw(slice_):
    """The loads, the two rows of steering devices, the tail and the outputs of a gate with a steering pair over two
    data pairs. The caller joins CS to the tail drain and draws the pins."""
    rules = slice_.rules
    track = slice_.track_x
    vbp_y = rules.bias_y("VBP")

    # draw the loads under the well
    loads, jumper_y = slice_.dcl_load(OUT_TRACK, OUT_N_TRACK)

    # place the steering devices in two rows that share the nodes under each data pair
    # The lower row holds the left data device, both steering devices and the right data device on OUT,
    # the left node, CS, the right node and OUT, and the upper row holds the complements on the left
    # node, OUT_N and the right node. Sharing the diffusions keeps the p+ junction area small, and with
    # it the leakage to the well in standby. Every pair device is 0.6 um wide, the least width that
    # keeps the tail within 10% of IREF at ss, 3 uA and VLOW = 0.2 V with the inputs driven by dcl_buf.
    steer = slice_.device("pmos", "2.4u", "0.13u", 0.75, 4.55, ng=4)
    pairs_n = slice_.device("pmos", "1.2u", "0.13u", 1.26, 5.74, ng=2)
    # The tail sits beside the upper row, above the end of the lower one, with its drain on the right.
    tail = slice_.device("pmos", "1u", "1u", 2.88, 6.06)

    # join the nodes under the data pairs between the rows
    for lower, upper in ((1, 0), (3, 2)):
        low, high = steer.column(lower), pairs_n.column(upper)
        slice_.box("Metal1", low.left, low.top, high.right, high.bottom)

    # contact the gates on their tracks
    lower_left = slice_.gate_contact(steer, "top", finger=0, x=track(LOWER_LEFT_TRACK))
    lower_right = slice_.gate_contact(steer, "top", finger=3, x=track(LOWER_RIGHT_TRACK))
    steer_n = bottom_contact(slice_, steer, 1, track(STEER_N_TRACK))
    steer_gate = bottom_contact(slice_, steer, 2, track(STEER_TRACK))
    upper_left = slice_.gate_contact(pairs_n, "top", finger=0, x=track(UPPER_LEFT_TRACK))
    upper_right = slice_.gate_contact(pairs_n, "top", finger=1, x=track(UPPER_RIGHT_TRACK))
    # The pads grow away from the rows to meet the Metal1 area rule, because the columns beside them leave no room sideways.
    for x, y in (lower_left, lower_right, upper_left, upper_right):
        slice_.via1(x, y)
        slice_.box("Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.225)
    for x, y in (steer_n, steer_gate):
        slice_.via1(x, y)
        slice_.box("Metal1", x - 0.145, y - 0.225, x + 0.145, y + 0.105)

    # join the OUT columns of the lower row under it
    out_bar_y = 3.70
    for index in (0, 4):
        slice_.column_to(steer, index, out_bar_y - 0.105)
    slice_.box("Metal1", steer.column(0).left, out_bar_y - 0.105, steer.column(4).right, out_bar_y + 0.105)
    slice_.via1(track(OUT_TRACK), out_bar_y)

    # contact CS and the tail drain
    cs = (steer.column_x(2), steer.activ.center().y)
    tail_drain = (tail.column_x(1), tail.activ.center().y)
    slice_.via1(*cs)
    slice_.box("Metal1", cs[0] - 0.145, cs[1] - 0.16, cs[0] + 0.145, cs[1] + 0.16)
    slice_.via1(*tail_drain)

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
    slice_.wire("Metal2", track(OUT_N_TRACK), out_n_y, pairs_n.column_x(1), out_n_y, 0.20)

    return Core(loads, jumper_y, steer, pairs_n, tail, lower_left, lower_right, steer_n, steer_gate, upper_left,
                upper_right, out_bar_y, out_n_y, cs, tail_drain)
