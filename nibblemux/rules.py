# Slice rule table
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "rules" / "slice.toml"


class RuleError(Exception):
    pass


class Rules:
    def __init__(self, table):
        self.table = table
        try:
            self.site_width = float(table["site"]["width"])
            self.height = float(table["site"]["height"])
            self.site_name = table["site"]["name"]
            self.layers = {name: tuple(pair) for name, pair in table["layers"].items()}
            self.rails = table["rails"]
            self.taps = table["taps"]
            self.metal3 = table["metal3"]
            self.bias = table["bias"]
            self.pins = table["pins"]
            self.wells = table["wells"]
            self.straps = table["straps"]
            self.grid = float(table["grid"]["manufacturing"])
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise RuleError(f"rule table lacks or garbles {error}") from error
        for name, pair in self.layers.items():
            if len(pair) != 2 or not all(isinstance(n, int) for n in pair):
                raise RuleError(f"layer {name} is not [number, datatype]")
        for name in ("VDD", "VSS"):
            if name not in self.rails:
                raise RuleError(f"rail {name} missing")
        for name in ("VLOW", "VBN", "VBP"):
            entry = self.bias.get(name)
            if not isinstance(entry, dict) or not isinstance(entry.get("track"), int):
                raise RuleError(f"bias rail {name} missing or not on a whole track")
        try:
            self.shields
        except ValueError as error:
            raise RuleError(f"shield tracks garbled: {error}") from error

    def track_y(self, track):
        return track * float(self.metal3["pitch"])

    @property
    def shields(self):
        """{track: supply net} of the Metal3 shields."""
        shields = {}
        for track, net in self.metal3.get("shields", {}).items():
            if not track.isdigit() or net not in self.rails:
                raise ValueError(f"shield {track} = {net}")
            shields[int(track)] = net
        return shields

    def bias_y(self, name):
        return self.track_y(int(self.bias[name]["track"]))

    @property
    def nwell_y(self):
        return float(self.wells["centre"]) + float(self.wells["nwell_edge"])

    @property
    def psd_y(self):
        return float(self.wells["centre"]) + float(self.wells["psd_edge"])


def load(path=DEFAULT):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"rule table {path} not found")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RuleError(f"rule table {path} unreadable: {error}") from error
    return Rules(table)
