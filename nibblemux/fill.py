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
    return slice_


def build(name, sites):
    maker = tap_end if name == "tap_end" else fill
    maker(name, sites).write(output_path(name))
