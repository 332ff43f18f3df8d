# dcl_bias layout
import klayout.db as db

from nibblemux.layout import Slice, output_path

SITES = 23
slice_ = Slice("dcl_bias", SITES)
slice_.template()
rules = slice_.rules
vbp_y, vbn_y, vlow_y = rules.bias_y("VBP"), rules.bias_y("VBN"), rules.bias_y("VLOW")
nmos_top, pmos_bottom, pad_y = 3.30, 4.97, 3.63


def column_to(device, index, y):
    """Stretch a source or drain column of a device to height y."""
    column = device.column(index)
    slice_.box("Metal1", column.left, min(column.bottom, y), column.right, max(column.top, y))


# place the mirror: replica below, half mirror in two rows and reference in the well
replica = slice_.device("nmos", "4u", "0.6u", 0.36, 0.48, ng=4)
half_low = slice_.device("pmos", "1u", "1u", 0.36, 4.76, ng=2)
half_high = slice_.device("pmos", "1u", "1u", 0.36, 5.47, ng=2)
reference = slice_.device("pmos", "1u", "1u", 3.63, 4.97)

# place the power-down columns, each an NMOS under a PMOS on one gate
# The kit draws a 0.15 um device with its gate 0.03 um further right, so those are placed 0.03 um
# to the left to keep both gates of a column on one line.
columns = {"inverter": 5.55, "iref": 6.96, "vbn": 8.40, "switch": 9.84}
narrow = 0.03
inv_n = slice_.device("nmos", "0.3u", "0.13u", columns["inverter"], nmos_top - 0.3)
inv_p = slice_.device("pmos", "0.15u", "0.13u", columns["inverter"] - narrow, pmos_bottom)
iref_off = slice_.device("nmos", "0.3u", "0.13u", columns["iref"], nmos_top - 0.3)
switch_p = slice_.device("pmos", "0.15u", "0.13u", columns["iref"] - narrow, pmos_bottom)
vbn_down = slice_.device("nmos", "0.3u", "0.13u", columns["vbn"], nmos_top - 0.3)
switch_n = slice_.device("nmos", "0.15u", "0.13u", columns["switch"] - narrow, nmos_top - 0.28)
vbp_up = slice_.device("pmos", "0.3u", "0.13u", columns["switch"], pmos_bottom)

# tie sources to the supplies
for device, index in ((half_high, 0), (half_high, 2), (reference, 0), (inv_p, 0), (vbp_up, 1)):
    column_to(device, index, slice_.height)
for device, index in ((inv_n, 0), (iref_off, 1), (vbn_down, 0)):
    column_to(device, index, 0)

# join the reference gate and drain to VBP
gate = slice_.gate_contact(reference, "top")
slice_.rail_stack(gate[0], vbp_y)
column_to(reference, 1, vbp_y + 0.105)
slice_.wire("Metal1", gate[0], vbp_y, reference.column_x(1), vbp_y, 0.21)

# join the two rows of the half mirror and its gates to VBP
# The gates of both rows are one poly strip, so only the upper row is contacted.
for index in range(3):
    low, high = half_low.column(index), half_high.column(index)
    slice_.box("Metal1", low.left, low.bottom, high.right, high.top)
for finger in range(2):
    gate = slice_.gate_contact(half_high, "top", finger=finger)
    slice_.rail_stack(gate[0], vbp_y)

# join the replica gates to VBN through a poly bar above its drains
replica_gates = replica.gates
bar_y = replica.activ.top + 0.27
slice_.box("GatPoly", replica_gates[0].left, bar_y - 0.15, replica_gates[-1].right, bar_y + 0.15)
for gate in replica_gates:
    x = (gate.left + gate.right) / 2
    slice_.box("Cont", x - 0.08, bar_y - 0.08, x + 0.08, bar_y + 0.08)
slice_.box("Metal1", replica.gates[0].left + 0.17, bar_y - 0.08, replica.gates[-1].right - 0.17, bar_y + 0.08)
for index in (1, 3):
    column_to(replica, index, bar_y)

# run VBN from the replica up to the half mirror drains
vbn_x = half_low.column_x(1)
slice_.via1(vbn_x, bar_y)
slice_.box("Metal1", replica.column(1).left, bar_y - 0.105, vbn_x, bar_y + 0.08)
slice_.via2(vbn_x, vbn_y)
slice_.wire("Metal2", vbn_x, vbn_y, vbn_x, 5.0, 0.20)
slice_.via1(vbn_x, 5.0)

# drop the replica sources to VLOW
for index in (0, 2, 4):
    slice_.rail_stack(replica.column_x(index), vlow_y, pad=False)

# raise the gate of switch_n to the pad line of the other columns
# Its contact columns end 0.125 um below the gate instead of 0.18 um, so a pad straight on the
# gate would leave its via too close to the IREF column.
gate = switch_n.gates[0]
pad_line = nmos_top + 0.18
slice_.box("GatPoly", gate.left, gate.top, gate.right, pad_line)
switch_n.gates[0] = db.DBox(gate.left, gate.bottom, gate.right, pad_line)

# join each column's NMOS and PMOS gates through a contacted pad between them
pads = {}
for name, nmos, pmos, offset in (("inverter", inv_n, inv_p, -0.15), ("iref", iref_off, switch_p, 0.15),
                                 ("vbn", vbn_down, None, 0.0), ("switch", switch_n, vbp_up, 0.15)):
    gate = nmos.gates[0]
    centre = (gate.left + gate.right) / 2
    pads[name] = slice_.gate_contact(nmos, "top", x=centre + offset)
    if pmos:
        slice_.box("GatPoly", gate.left, pads[name][1] + 0.15, gate.right, pmos.gates[0].bottom)
    slice_.box("Metal1", pads[name][0] - 0.145, pad_y - 0.105, pads[name][0] + 0.145, pad_y + 0.215)
    slice_.via1(*pads[name])

# join the drains across each column
for nmos, pmos, index in ((inv_n, inv_p, 1), (iref_off, switch_p, 0), (switch_n, vbp_up, 0)):
    low, high = nmos.column(index), pmos.column(index)
    slice_.box("Metal1", min(low.left, high.left), low.bottom, max(low.right, high.right), high.top)

# join switch_p and vbp_up to VBP
for device, index in ((switch_p, 1), (vbp_up, 0)):
    x = device.column_x(index)
    column_to(device, index, vbp_y)
    slice_.rail_stack(x, vbp_y)

# drop the vbn_down drain to VBN
x = vbn_down.column_x(1)
column_to(vbn_down, 1, vbn_y)
slice_.rail_stack(x, vbn_y, pad=False)

# run PD to the pads of the inverter, iref_off and vbn_down
slice_.wire("Metal2", pads["inverter"][0], pad_y, pads["vbn"][0], pad_y, 0.20)
slice_.signal_pin("PD", 14, 2.90, pad_y + 0.10)

# run PD_N from the inverter output to the switch pad
pd_n_y = 4.60
inverter_x = inv_n.column_x(1)
slice_.via1(inverter_x, pd_n_y)
slice_.wire("Metal2", inverter_x, pd_n_y, pads["switch"][0], pd_n_y, 0.20)
slice_.wire("Metal2", pads["switch"][0], pad_y, pads["switch"][0], pd_n_y, 0.20)

# run IREF under the NMOS row from iref_off to switch_n
iref_y = 2.55
for device, index in ((iref_off, 0), (switch_n, 1)):
    x = device.column_x(index)
    column_to(device, index, iref_y - 0.105)
    slice_.via1(x, iref_y)
slice_.wire("Metal2", iref_off.column_x(0), iref_y, switch_n.column_x(1), iref_y, 0.20)
slice_.signal_pin("IREF", 20, 1.85, iref_y + 0.10)

slice_.write(output_path("dcl_bias"))
