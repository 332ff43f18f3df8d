# dcl_buf layout
from nibblemux.layout import Slice, output_path

SITES = 20
slice_ = Slice("dcl_buf", SITES)
slice_.template()
rules = slice_.rules
width = slice_.width
centre = width / 2
mirror = lambda x: round(width - x, 6)
track = lambda k: slice_.track_x(k)

OUT_TRACK, A_N_TRACK = 6, 7
out_x, out_n_x = track(OUT_TRACK), track(SITES - OUT_TRACK)
bar_y, load_y, tap_y = 1.155, 1.70, 2.20

# place diodes along the bottom, the OUT branch left and OUT_N right
diode_p = slice_.device("nmos", "0.15u", "3u", 0.36, 0.60)
diode_n = slice_.device("nmos", "0.15u", "3u", mirror(0.36 + 3.74), 0.60)

# place load sources above them, their drains on the output tracks
load_p = slice_.device("nmos", "1u", "0.6u", out_x - 0.15, load_y)
load_n = slice_.device("nmos", "1u", "0.6u", mirror(out_x - 0.15 + 1.28), load_y)

# place pair and tail in the well
pair_a = slice_.device("pmos", "0.5u", "0.13u", out_x - 0.15, 5.47)
tail = slice_.device("pmos", "1u", "1u", centre - 0.84, 4.97)
pair_b = slice_.device("pmos", "0.5u", "0.13u", mirror(out_x - 0.15 + 0.81), 5.47)

# tie diode sources to VSS
for device, index in ((diode_p, 0), (diode_n, 1)):
    column = device.column(index)
    slice_.box("Metal1", column.left, 0, column.right, column.top)

# join each diode gate to its drain and to the output track
for device, drain, gate_x, track_x in ((diode_p, 1, 3.40, out_x), (diode_n, 0, mirror(3.40), out_n_x)):
    column = device.column(drain)
    gate = slice_.gate_contact(device, "top", x=gate_x)
    slice_.box("Metal1", column.left, column.bottom, column.right, gate[1] + 0.08)
    slice_.box("Metal1", min(track_x - 0.145, column.left), gate[1] - 0.08,
               max(track_x + 0.145, column.right), gate[1] + 0.08)
    slice_.via1(track_x, bar_y)

# join the load gates to the VBN rail
vbn_y = rules.bias_y("VBN")
gate_p = slice_.gate_contact(load_p, "top", x=load_p.gates[0].right - 0.15)
gate_n = slice_.gate_contact(load_n, "top", x=load_n.gates[0].left + 0.15)
slice_.wire("Metal1", gate_p[0] - 0.05, gate_p[1], gate_n[0] + 0.05, gate_n[1], 0.16)
slice_.wire("Metal1", centre, vbn_y, centre, gate_p[1], 0.16)
slice_.rail_stack(centre, vbn_y, pad=False)

# drop the load sources to the VLOW rail
vlow_y = rules.bias_y("VLOW")
for device, source in ((load_p, 1), (load_n, 0)):
    x = device.column_x(source)
    slice_.via1(x, tap_y)
    slice_.wire("Metal2", x, vlow_y, x, tap_y, 0.20)
    slice_.via2(x, vlow_y)

# join the load drains to the output tracks
slice_.via1(out_x, tap_y)
slice_.via1(out_n_x, tap_y)

# join the tail drain and the pair sources
cs_y = 4.63
for device, index in ((pair_a, 1), (tail, 0), (pair_b, 0)):
    column = device.column(index)
    slice_.box("Metal1", column.left, cs_y, column.right, column.bottom)
slice_.wire("Metal1", pair_a.column_x(1), cs_y, pair_b.column_x(0), cs_y, 0.16)

# tie the tail source to VDD
column = tail.column(1)
slice_.box("Metal1", column.left, column.top, column.right, slice_.height)

# join the tail gate to the VBP rail
vbp_y = rules.bias_y("VBP")
gate = slice_.gate_contact(tail, "top")
slice_.rail_stack(gate[0], vbp_y)

# bring the pair gates to the input pins
for device, pin_track, name in ((pair_a, A_N_TRACK, "A_N"), (pair_b, SITES - A_N_TRACK, "A")):
    track_x = track(pin_track)
    gate = slice_.gate_contact(device, "top")
    slice_.wire("Metal1", min(gate[0], track_x), vbp_y, max(gate[0], track_x), vbp_y, 0.21)
    slice_.box("Metal1", gate[0] - 0.13, vbp_y - 0.105, gate[0] + 0.13, vbp_y + 0.105)
    slice_.via1(track_x, vbp_y)
    slice_.signal_pin(name, pin_track, 5.60, vbp_y + 0.145)

# run the outputs from the pair drains to the loads
pin_top = 5.47
for track_x, pin_track, name in ((out_x, OUT_TRACK, "OUT"), (out_n_x, SITES - OUT_TRACK, "OUT_N")):
    slice_.via1(track_x, pin_top)
    slice_.signal_pin(name, pin_track, bar_y - 0.145, pin_top + 0.145)

slice_.write(output_path("dcl_buf"))
