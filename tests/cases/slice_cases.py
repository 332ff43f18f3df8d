# Slice checker cases
import klayout.db as db

from nibblemux.fill import tap_end
from nibblemux.layout import Slice

SITES = 3
WIDTH = 1440
HEIGHT = 7560
PIN_TRACK = 1


def good(name):
    slice_ = Slice(name, SITES)
    slice_.template()
    slice_.signal_pin("A", PIN_TRACK, 2.5, 4.5)
    return slice_


def matches(shape, x=None, y=None):
    box = shape.bbox()
    centre_x, centre_y = (box.left + box.right) / 2, (box.bottom + box.top) / 2
    return (x is None or centre_x == x) and (y is None or centre_y == y)


def chosen(slice_, layer, x, y):
    found = [shape for shape in slice_.top.shapes(slice_.layer(layer)).each() if matches(shape, x, y)]
    if not found:
        raise ValueError(f"no {layer} shape centred at x={x}, y={y} to mutate")
    return found


def shift(slice_, layers, dx=0, dy=0, x=None, y=None):
    for layer in layers:
        for shape in chosen(slice_, layer, x, y):
            shape.transform(db.Trans(dx, dy))


def remove(slice_, layer, x=None, y=None):
    for shape in chosen(slice_, layer, x, y):
        slice_.top.shapes(slice_.layer(layer)).erase(shape)


def add(slice_, layer, *boxes):
    for box in boxes:
        slice_.top.shapes(slice_.layer(layer)).insert(db.Box(*box))


def pin_layers(layer):
    return (layer, layer + "_pin", layer + "_label")


# Mutations, each breaking one rule

def wide_boundary(slice_):
    remove(slice_, "prBoundary")
    add(slice_, "prBoundary", (0, 0, WIDTH + 1, HEIGHT))


def rail_off(slice_):
    shift(slice_, pin_layers("Metal1"), dy=5, y=0)


def missing_contact(slice_):
    remove(slice_, "Cont", x=720, y=0)


def wrong_track(slice_):
    shift(slice_, pin_layers("Metal3"), dy=2 * 420, y=1680)


def wide_bias_rail(slice_):
    for layer in ("Metal3", "Metal3_pin"):
        remove(slice_, layer, y=840)
        add(slice_, layer, (0, 735, WIDTH, 945))


def pin_off_grid(slice_):
    shift(slice_, pin_layers("Metal2"), dx=5, x=480)


def nwell_off(slice_):
    remove(slice_, "NWell")
    add(slice_, "NWell", (-240, 4205, WIDTH + 240, 7950))


def nwell_narrow(slice_):
    remove(slice_, "NWell")
    add(slice_, "NWell", (100, 4200, WIDTH + 240, 7950))


def shield_joined(slice_):
    add(slice_, "Metal3", (300, 1100, 900, 1300))


def shield_missing(slice_):
    remove(slice_, "Metal3", y=14 * 420)


def pin_unlabelled(slice_):
    remove(slice_, "Metal2_label")


def rail_unlabelled(slice_):
    remove(slice_, "Metal3_label", y=6300)


def extra_contact(slice_):
    add(slice_, "Cont", (1125, 7480, 1285, 7640))


def double_contact(slice_):
    add(slice_, "Cont", (160, -80, 320, 80))


MUTATIONS = {
    "wide_boundary": (wide_boundary, "boundary"),
    "rail_off": (rail_off, "VSS rail"),
    "missing_contact": (missing_contact, "ptap tap"),
    "wrong_track": (wrong_track, "VBN rail"),
    "wide_bias_rail": (wide_bias_rail, "VLOW rail"),
    "pin_off_grid": (pin_off_grid, "signal pin A"),
    "nwell_off": (nwell_off, "NWell edge"),
    "nwell_narrow": (nwell_narrow, "NWell edge"),
    "shield_joined": (shield_joined, "shield track 3"),
    "shield_missing": (shield_missing, "shield track 14"),
    "pin_unlabelled": (pin_unlabelled, "signal pin"),
    "rail_unlabelled": (rail_unlabelled, "VBP rail"),
    "extra_contact": (extra_contact, "ntap tap"),
    "double_contact": (double_contact, "ptap tap"),
}


# Unequal pairs on one layer, drawn in both orders

NWELL = (-240, 4200, WIDTH + 240, 7950)
UPPER_PSD = (-70, 4200, WIDTH + 70, 7380)
VSS_RAIL = (0, -220, WIDTH, 220)

PAIRS = {
    "nwell_below": ("NWell", NWELL, (600, 4195, 900, 5000), "NWell edge"),
    "nwell_inside": ("NWell", NWELL, (300, 4660, 1100, 6280), None),
    "psd_below": ("pSD", UPPER_PSD, (600, 4000, 900, 4600), "pSD edge"),
    "psd_inside": ("pSD", UPPER_PSD, (300, 4670, 1100, 6270), None),
    "rail_overlap": ("Metal1", VSS_RAIL, (0, -100, WIDTH, 300), "VSS rail"),
    "rail_strap": ("Metal1", VSS_RAIL, (430, 0, 590, 880), None),
}


def pair(name, case, extra_first):
    layer, drawn, extra, _ = PAIRS[case]
    slice_ = good(name)
    remove(slice_, layer, x=(drawn[0] + drawn[2]) / 2, y=(drawn[1] + drawn[3]) / 2)
    add(slice_, layer, *((extra, drawn) if extra_first else (drawn, extra)))
    return slice_


def strap_off(name):
    slice_ = tap_end(name)
    shift(slice_, ("Metal4", "Metal4_pin", "Metal4_label"), dx=5, x=960, y=HEIGHT / 2)
    return slice_


def mutated(name, case):
    slice_ = good(name)
    MUTATIONS[case][0](slice_)
    return slice_
