# dcl_bias layout
from nibblemux.layout import Slice, output_path

SITES = 21
slice_ = Slice("dcl_bias", SITES)
slice_.template()
rules = slice_.rules
vbp_y, vbn_y, vlow_y = rules.bias_y("VBP"), rules.bias_y("VBN"), rules.bias_y("VLOW")
nmos_top, pmos_bottom, pad_y = 3.30, 4.97, 3.63


def column_to(device, index, y):
    """Stretch a source or drain column of a device to height y."""
    column = device.column(index)
    slice_.box("Metal1", column.left, min(column.bottom, y), column.right, max(column.top, y))


# place the mirror: replica below, half mirror and reference in the well
replica = slice_.device("nmos", "1u", "0.6u", 0.76, 1.70)
half = slice_.device("pmos", "0.5u", "1u", 0.36, 5.47)
reference = slice_.device("pmos", "1u", "1u", 2.40, 4.97)

# place the power-down columns, each an NMOS under a PMOS on one gate
columns = {"inverter": 4.56, "iref": 6.00, "vbn": 7.44, "switch": 8.88}
inv_n = slice_.device("nmos", "0.3u", "0.13u", columns["inverter"], nmos_top - 0.3)
inv_p = slice_.device("pmos", "0.3u", "0.13u", columns["inverter"], pmos_bottom)
iref_off = slice_.device("nmos", "0.3u", "0.13u", columns["iref"], nmos_top - 0.3)
switch_p = slice_.device("pmos", "0.5u", "0.13u", columns["iref"], pmos_bottom)
vbn_down = slice_.device("nmos", "0.3u", "0.13u", columns["vbn"], nmos_top - 0.3)
switch_n = slice_.device("nmos", "0.5u", "0.13u", columns["switch"], nmos_top - 0.5)
vbp_up = slice_.device("pmos", "0.3u", "0.13u", columns["switch"], pmos_bottom)

# tie sources to the supplies
for device, index in ((half, 0), (reference, 0), (inv_p, 0), (vbp_up, 1)):
    column_to(device, index, slice_.height)
for device, index in ((inv_n, 0), (iref_off, 1), (vbn_down, 0)):
    column_to(device, index, 0)

# join the reference gate and drain to VBP, and the half mirror gate
gate = slice_.gate_contact(reference, "top")
slice_.rail_stack(gate[0], vbp_y)
column_to(reference, 1, vbp_y + 0.105)
slice_.wire("Metal1", gate[0], vbp_y, reference.column_x(1), vbp_y, 0.21)
gate = slice_.gate_contact(half, "top")
slice_.rail_stack(gate[0], vbp_y)

# join the replica gate and drain, and both to VBN with the half mirror drain
gate = slice_.gate_contact(replica, "top", x=1.55)
column = replica.column(1)
slice_.box("Metal1", column.left, column.bottom, column.right, gate[1] + 0.08)
slice_.box("Metal1", gate[0] - 0.13, gate[1] - 0.08, column.right, gate[1] + 0.08)
vbn_x = replica.column_x(1)
slice_.via1(vbn_x, 2.20)
slice_.via1(vbn_x, 5.72)
slice_.wire("Metal2", vbn_x, vbn_y, vbn_x, 5.72, 0.20)
slice_.via2(vbn_x, vbn_y)

# drop the replica source to VLOW
vlow_x = replica.column_x(0)
slice_.via1(vlow_x, 2.20)
slice_.wire("Metal2", vlow_x, vlow_y, vlow_x, 2.20, 0.20)
slice_.via2(vlow_x, vlow_y)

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
    slice_.box("Metal1", low.left, low.bottom, low.right, high.top)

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
slice_.signal_pin("PD", 12, 2.90, pad_y + 0.10)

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
slice_.signal_pin("IREF", 18, 1.85, iref_y + 0.10)

slice_.write(output_path("dcl_bias"))
