# Fill and row-end slices
from .layout import Slice, output_path


def fill(name, sites):
    slice_ = Slice(name, sites)
    slice_.template()
    return slice_


def tap_end(name="tap_end", sites=4):
    slice_ = Slice(name, sites)
    slice_.template()
    rules = slice_.rules
    half = float(rules.straps["width"]) / 2

    # join each bias rail to its full-height strap
    for net in ("VLOW", "VBN", "VBP"):
        x = float(rules.straps[net])
        slice_.pin(rules.straps["layer"], net, x - half, 0, x + half, slice_.height)
        slice_.via3(x, rules.bias_y(net))

    # tie the shields to their supplies on one Metal2 drop each
    # The Via1 sits on a Metal1 stub clear of the rail, because a flipped row puts its own copy beside it.
    x = float(rules.straps["VLOW"])
    for net in ("VSS", "VDD"):
        rail_y = float(rules.rails[net]["y"])
        inward = 1 if rail_y == 0 else -1
        via_y = rail_y + inward * 0.45
        slice_.box("Metal1", x - 0.145, rail_y, x + 0.145, via_y + inward * 0.105)
        slice_.via1(x, via_y)
        tracks = [rules.track_y(track) for track, supply in rules.shields.items() if supply == net]
        far = max(tracks, key=lambda y: abs(y - rail_y))
        slice_.wire("Metal2", x, via_y, x, far, 0.20)
        for y in tracks:
            slice_.via2(x, y)
    return slice_


def build(name, sites):
    maker = tap_end if name == "tap_end" else fill
    maker(name, sites).write(output_path(name))
