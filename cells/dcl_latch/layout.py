# dcl_latch layout
from nibblemux import steering
from nibblemux.layout import Slice, output_path

SITES = 10
slice_ = Slice("dcl_latch", SITES)
slice_.template()
rules = slice_.rules
track = slice_.track_x

# draw the steering core: pair_d, clk_d, clk_keep, keep below, pair_d_n and keep_n above
# The core is that of dcl_mux2, with the keep pair in place of the B pair.
core = steering.draw(slice_)
d_n, keep, clk_n, clk, d, keep_n = core.lower_left, core.lower_right, core.steer_n, core.steer_gate, core.upper_left, core.upper_right
q_n_x = track(steering.OUT_N_TRACK)

# join CS to the tail drain on Metal3, which leaves Metal2 free for the feedback of Q
(cs_x, cs_y), (tail_x, tail_y) = core.cs, core.tail_drain
slice_.via2(cs_x, cs_y)
slice_.box("Metal2", cs_x - 0.10, cs_y - 0.36, cs_x + 0.10, cs_y + 0.36)
slice_.wire("Metal3", cs_x, cs_y, tail_x, cs_y, 0.20)
slice_.via2(tail_x, cs_y)
slice_.wire("Metal2", tail_x, cs_y, tail_x, tail_y, 0.20)

# feed Q_N back to the keep gate of the lower row over Metal3
# Metal3 runs on the free track under the VDD shield, clear of the Metal2 of Q.
feedback_y = rules.track_y(13)
slice_.via2(q_n_x, feedback_y)
slice_.via2(keep[0], feedback_y)
slice_.wire("Metal3", q_n_x, feedback_y, keep[0], feedback_y, 0.20)
slice_.box("Metal2", keep[0] - 0.10, keep[1] - 0.145, keep[0] + 0.10, keep[1] - 0.145 + 0.72)

# feed Q back to the keep gate of the upper row, from the right-hand Q column up its own track
column_y = core.steer.activ.center().y
column_x = core.steer.column_x(4)
slice_.via1(column_x, column_y)
slice_.wire("Metal2", keep_n[0], column_y, column_x, column_y, 0.20)
slice_.wire("Metal2", keep_n[0], column_y, keep_n[0], keep_n[1], 0.20)

# draw the pins
slice_.signal_pin("Q_N", steering.OUT_N_TRACK, core.loads.activ.center().y - 0.145, core.out_n_y + 0.10)
slice_.signal_pin("Q", steering.OUT_TRACK, core.jumper_y - 0.145, core.out_bar_y + 0.145)
slice_.signal_pin("D_N", steering.LOWER_LEFT_TRACK, d_n[1] + 0.145 - 0.72, d_n[1] + 0.145)
slice_.signal_pin("CLK_N", steering.STEER_N_TRACK, clk_n[1] + 0.145 - 0.84, clk_n[1] + 0.145)
slice_.signal_pin("CLK", steering.STEER_TRACK, clk[1] + 0.145 - 0.84, clk[1] + 0.145)
slice_.signal_pin("D", steering.UPPER_LEFT_TRACK, d[1] - 0.28, d[1] + 0.44)

slice_.write(output_path("dcl_latch"))
