# Slice checker
import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import rules as rule_table

BIAS = ("VLOW", "VBN", "VBP")


def nm(value, positive=True):
    number = round(float(value) * 1000)
    if positive and number <= 0:
        raise ValueError(f"{value} is not a positive length")
    return number


def um(value):
    text = f"{value / 1000:.4f}"
    return text[:-1] if text.endswith("0") else text


class Limits:
    """The rule table in nanometres; a gap or a garbled value raises RuleError here, before any slice."""

    def __init__(self, path):
        try:
            rules = rule_table.load(path)
            self.layers = rules.layers
            self.site, self.height = nm(rules.site_width), nm(rules.height)
            self.rails = {name: (rail["layer"], nm(rail["width"]), nm(rail["y"], False))
                          for name, rail in rules.rails.items()}
            taps = rules.taps
            self.activ, self.contact = nm(taps["activ_height"]), nm(taps["contact_size"])
            self.contact_pitch, self.contact_offset = nm(taps["contact_pitch"]), nm(taps["contact_offset"], False)
            self.taps = {kind: self.rails[taps[kind]["rail"]] for kind in ("ptap", "ntap")}
            self.track_pitch, self.track_width = nm(rules.metal3["pitch"]), nm(rules.metal3["width"])
            if "shields" not in rules.metal3:
                raise KeyError("metal3.shields")
            self.shields = rules.shields
            if not set(self.shields.values()) <= set(self.rails):
                raise ValueError(f"shield nets {sorted(self.shields.values())} are not all supply rails")
            self.bias = {name: int(rules.bias[name]["track"]) * self.track_pitch for name in BIAS}
            self.pin_layer, self.pin_pitch, self.pin_width = (
                rules.pins["layer"], nm(rules.pins["pitch"]), nm(rules.pins["width"]))
            self.nwell, self.psd, self.centre = nm(rules.nwell_y), nm(rules.psd_y), nm(rules.wells["centre"])
            self.boundary = rules.table["boundary"]["layer"]
            self.strap_layer, self.strap_width = rules.straps["layer"], nm(rules.straps["width"])
            self.straps = {net: nm(rules.straps[net]) for net in BIAS}
            drawn = ["Metal3", self.pin_layer, self.strap_layer] + [rail[0] for rail in self.rails.values()]
            names = [self.boundary, "Activ", "Cont", "pSD", "NWell"]
            names += [layer + suffix for layer in drawn for suffix in ("", "_pin", "_label")]
            missing = [name for name in names if name not in self.layers]
            if missing:
                raise KeyError(f"layers {', '.join(missing)}")
        except (KeyError, TypeError, ValueError, AttributeError, UnicodeDecodeError, OSError) as error:
            raise rule_table.RuleError(f"rule table lacks or garbles {error}") from error


def spans(region, lower, upper):
    """Intervals along y over which region covers every x from lower to upper."""
    if region.is_empty():
        return []
    extent = region.bbox()
    strip = db.Box(lower, extent.bottom - 1, upper, extent.top + 1)
    gaps = sorted((p.bbox().bottom, p.bbox().top) for p in (db.Region(strip) - region).each())
    covered, start = [], strip.bottom
    for bottom, top in gaps:
        if bottom > start:
            covered.append((start, bottom))
        start = max(start, top)
    return covered


def find(intervals, position):
    return next((interval for interval in intervals if interval[0] <= position <= interval[1]), None)


class SliceCheck:
    def __init__(self, path, limits):
        self.path = Path(path)
        self.name = self.path.stem
        self.limits = limits
        self.failures = []

    def fail(self, rule, message):
        self.failures.append(f"{self.name}: {rule}: {message}")

    def region(self, name):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*self.limits.layers[name])))

    def labels(self, layer, box):
        found = db.Texts(self.top.begin_shapes_rec(self.layout.layer(*self.limits.layers[layer + "_label"])))
        return [label.string for label in found.each() if box.contains(db.Point(label.x, label.y))]

    def run(self):
        self.width = self.read() and self.boundary()
        if not self.width:
            return
        limits = self.limits
        # supply rails and taps
        for name, (layer, width, y) in limits.rails.items():
            self.rail(f"{name} rail", layer, y, width, name)
        self.taps()
        # bias rails and shields
        for name, y in limits.bias.items():
            self.rail(f"{name} rail", "Metal3", y, limits.track_width, name)
        self.shields()
        # pins and wells
        self.pins()
        self.edge("NWell edge", "NWell", limits.nwell, upper_only=False)
        self.edge("pSD edge", "pSD", limits.psd, upper_only=True)
        # check straps where the slice has Metal4
        if not self.region(limits.strap_layer).is_empty():
            self.straps()

    def read(self):
        if not self.path.is_file():
            return self.fail("file", f"{self.path} not found")
        self.layout = db.Layout()
        try:
            self.layout.read(str(self.path))
        except RuntimeError as error:
            return self.fail("file", f"unreadable: {error}")
        tops = [cell.name for cell in self.layout.top_cells()]
        if tops != [self.name]:
            return self.fail("file", f"top cells {tops}, expected only {self.name}")
        if round(self.layout.dbu * 1e6) != 1000:
            return self.fail("file", f"database unit {self.layout.dbu} um, rule 0.001")
        self.top = self.layout.top_cell()
        self.extent = self.top.bbox()
        return True

    def boundary(self):
        limits = self.limits
        shapes = list(self.region(limits.boundary).each())
        if len(shapes) != 1 or not shapes[0].is_box():
            return self.fail("boundary", f"{len(shapes)} shapes on {limits.boundary}, rule one rectangle")
        box = shapes[0].bbox()
        if box.left or box.bottom:
            self.fail("boundary", f"lower left corner at ({um(box.left)}, {um(box.bottom)}), rule the origin")
        if box.width() % limits.site:
            self.fail("boundary", f"width {um(box.width())} is not a whole number of {um(limits.site)} sites")
        if box.height() != limits.height:
            self.fail("boundary", f"height {um(box.height())}, rule {um(limits.height)}")
        return box.width()

    def rail(self, rule, layer, y, width, name=None):
        found = find(spans(self.region(layer), 0, self.width), y)
        if found is None:
            return self.fail(rule, f"no {layer} across x=0 to {um(self.width)} on y={um(y)}")
        self.measure(rule, found, "y", y, width)
        if name and find(spans(self.region(layer + "_pin"), 0, self.width), y) != found:
            self.fail(rule, f"no {layer}_pin shape matching the rail")
        if name and name not in self.labels(layer, db.Box(0, found[0], self.width, found[1])):
            self.fail(rule, f"no {layer} label {name} on the rail")

    def measure(self, rule, found, axis, centre, width):
        lower, upper = found
        if lower + upper != 2 * centre:
            self.fail(rule, f"centred at {axis}={um((lower + upper) / 2)}, rule {um(centre)}")
        if upper - lower != width:
            self.fail(rule, f"width {um(upper - lower)}, rule {um(width)}")

    def taps(self):
        limits = self.limits
        contacts = list(self.region("Cont").each())
        for kind, (_, rail_width, y) in limits.taps.items():
            rule = f"{kind} tap"
            self.rail(rule, "Activ", y, limits.activ)
            places = dict.fromkeys(range(limits.contact_offset, self.width, limits.contact_pitch), 0)
            half = rail_width // 2

            # count the contacts under the rail by place
            for contact in contacts:
                box = contact.bbox()
                if box.top <= y - half or box.bottom >= y + half:
                    continue
                twice = box.left + box.right
                if not contact.is_box() or box.width() != limits.contact or box.height() != limits.contact:
                    self.fail(rule, f"contact {box.to_dtype(0.001)} is not a {um(limits.contact)} square")
                elif box.bottom + box.top != 2 * y or twice % 2 or twice // 2 not in places:
                    self.fail(rule, f"contact centred at ({um(twice / 2)}, {um((box.bottom + box.top) / 2)}) "
                                    f"is off its place")
                else:
                    places[twice // 2] += 1
            for x, count in places.items():
                if count == 0:
                    self.fail(rule, f"no contact at x={um(x)}")
                elif count > 1:
                    self.fail(rule, f"{count} contacts at x={um(x)}, rule 1")

    def shields(self):
        limits = self.limits
        metal = self.region("Metal3").merged()
        half = limits.track_width // 2
        for track in limits.shields:
            rule, y = f"shield track {track}", track * limits.track_pitch
            self.rail(rule, "Metal3", y, limits.track_width)
            shield = db.Region(db.Box(0, y - half, self.width, y - half + limits.track_width))
            joined = metal.interacting(shield) - shield
            if not joined.is_empty():
                self.fail(rule, f"Metal3 at {joined.bbox().to_dtype(0.001)} joins the shield")

    def pins(self):
        limits = self.limits
        layer, pitch = limits.pin_layer, limits.pin_pitch
        drawn = self.region(layer)
        for pin in self.region(layer + "_pin").each():
            box = pin.bbox()
            twice = box.left + box.right
            names = self.labels(layer, box)
            rule, where = " ".join(["signal pin"] + names[:1]), f"at {box.to_dtype(0.001)}"
            if not names:
                self.fail(rule, f"{where} has no {layer} label")
            if not pin.is_box() or box.width() != limits.pin_width or box.height() <= box.width():
                self.fail(rule, f"{where} is not a vertical rectangle {um(limits.pin_width)} wide")
            elif twice % (2 * pitch):
                self.fail(rule, f"centred at x={um(twice / 2)}, off the {um(pitch)} track grid")
            elif not 0 < twice < 2 * self.width:
                self.fail(rule, f"centred at x={um(twice / 2)}, outside the slice")
            if not (db.Region(box) - drawn).is_empty():
                self.fail(rule, f"{where} is not covered by {layer}")

    def edge(self, rule, layer, y, upper_only):
        slice_box = db.Box(0, self.extent.bottom - 1, self.width, self.extent.top + 1)
        inside = self.region(layer) & db.Region(slice_box)
        # keep the upper pSD region, not the substrate tap implant
        shapes = [p for p in inside.each() if not upper_only or p.bbox().top > self.limits.centre]
        if not shapes:
            return self.fail(rule, f"no {layer} in the slice")
        lowest = min(p.bbox().bottom for p in shapes)
        if lowest != y:
            self.fail(rule, f"lower edge at y={um(lowest)}, rule {um(y)}")
        elif not (db.Region(db.Box(0, y, self.width, y + 1)) - db.Region(shapes)).is_empty():
            self.fail(rule, f"lower edge at y={um(y)} does not span the slice")

    def straps(self):
        limits = self.limits
        layer = limits.strap_layer
        mirror = db.Trans(db.Trans.M45)
        columns = spans(self.region(layer).transformed(mirror), 0, limits.height)
        for net, x in limits.straps.items():
            rule = f"{net} strap"
            found = find(columns, x)
            if found is None:
                self.fail(rule, f"no full-height {layer} on x={um(x)}")
            else:
                columns.remove(found)
                self.measure(rule, found, "x", x, limits.strap_width)
                if net not in self.labels(layer, db.Box(found[0], 0, found[1], limits.height)):
                    self.fail(rule, f"no {layer} label {net} on the strap")
        # fail columns that no net claimed
        for left, right in columns:
            self.fail("straps", f"full-height {layer} at x={um(left)} to {um(right)} is no bias strap")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check slice layouts against the slice rule table.")
    parser.add_argument("--rules", default=str(rule_table.DEFAULT), help="slice rule table (TOML)")
    parser.add_argument("gds", nargs="*", help="slice layouts, each with one top cell named as the file")
    args = parser.parse_args(argv)
    if not args.gds:
        print("check_slices: no GDS given", file=sys.stderr)
        return 1
    try:
        limits = Limits(args.rules)
    except rule_table.RuleError as error:
        print(f"check_slices: {error}", file=sys.stderr)
        return 1
    failed = 0
    for path in args.gds:
        check = SliceCheck(path, limits)
        check.run()
        for line in check.failures:
            print(line)
        count = len(check.failures)
        print(f"{check.name}: {count} failure{'s' * (count > 1)}" if count else f"{check.name}: pass")
        failed = failed or count > 0
    return int(failed)


if __name__ == "__main__":
    sys.exit(main())
