# dcl_mux2 layout
from nibblemux import steering
from nibblemux.layout import Slice, output_path

SITES = 10
slice_ = Slice("dcl_mux2", SITES)
slice_.template()

# draw the steering core: pair_a, sel_a, sel_b, pair_b below, pair_a_n and pair_b_n above
core = steering.draw(slice_)
a_n, b_n, s_n, s, a, b = core.lower_left, core.lower_right, core.steer_n, core.steer_gate, core.upper_left, core.upper_right

# join CS to the tail drain on Metal2
(cs_x, cs_y), (tail_x, tail_y) = core.cs, core.tail_drain
slice_.wire("Metal2", cs_x, cs_y, tail_x, cs_y, 0.20)
slice_.wire("Metal2", tail_x, cs_y, tail_x, tail_y, 0.20)

# draw the pins
slice_.signal_pin("OUT_N", steering.OUT_N_TRACK, core.loads.activ.center().y - 0.145, core.out_n_y + 0.10)
slice_.signal_pin("OUT", steering.OUT_TRACK, core.jumper_y - 0.145, core.out_bar_y + 0.145)
slice_.signal_pin("A_N", steering.LOWER_LEFT_TRACK, a_n[1] + 0.145 - 0.72, a_n[1] + 0.145)
slice_.signal_pin("B_N", steering.LOWER_RIGHT_TRACK, b_n[1] - 0.145, b_n[1] - 0.145 + 0.72)
slice_.signal_pin("S_N", steering.STEER_N_TRACK, s_n[1] + 0.145 - 0.84, s_n[1] + 0.145)
slice_.signal_pin("S", steering.STEER_TRACK, s[1] + 0.145 - 0.84, s[1] + 0.145)
slice_.signal_pin("A", steering.UPPER_LEFT_TRACK, a[1] - 0.28, a[1] + 0.44)
slice_.signal_pin("B", steering.UPPER_RIGHT_TRACK, b[1] - 0.28, b[1] + 0.44)

slice_.write(output_path("dcl_mux2"))
