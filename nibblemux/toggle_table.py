# Highest toggle rate of each gate chain
import argparse
import csv
import datetime
import io
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from nibblemux import report, spice, toggle_rate
from nibblemux.corners import heading, list_table

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
SCHEMATIC = ROOT / "build" / "views" / "cdl"
GATES = ("dcl_buf", "dcl_mux2", "dcl_latch")
CORNERS = {"tt": (1.2, 25), "ss": (1.08, 125)}
CURRENTS = ("1u", "2u", "3u")
# the benches' stated rate is 100 Mb/s for each uA of I0
STATED_PER_UA = 100
STEP = 25
GENERATOR = "python3 -m nibblemux.toggle_table (make toggle)"
COLUMNS = ("gate", "corner", "iref", "netlist", "highest_mbps", "eye_v", "delay_ns", "idd_pp_ua",
           "failed_mbps", "failed_eye_v", "failed_wrong_bits", "runs")


class ToggleTableError(Exception):
    pass


@dataclass(frozen=True)
class Search:
    gate: str
    corner: str
    iref: str

    @property
    def microamps(self):
        return float(self.iref.rstrip("u"))

    @property
    def stated(self):
        return round(STATED_PER_UA * self.microamps)


def schematic_netlist(cell, folder):
    """The exported schematic of a cell as an ngspice netlist: the kit's MOS models are subcircuits, so every M
    line becomes an X line."""
    source = SCHEMATIC / f"{cell}.cdl"
    if not source.is_file():
        raise ToggleTableError(f"{source} is missing; run make cdl first")
    lines = [("X" + line) if line[:1] in "Mm" else line for line in source.read_text().splitlines()]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.spice"
    path.write_text(f"* {cell}, from {source.relative_to(ROOT)} with M lines as X lines\n" + "\n".join(lines) + "\n")
    return path


def netlists(gate, schematic, work):
    """The bias cell, the driver and the gate of a chain: extracted, or from the schematic for the cells named."""
    found = {}
    for cell in dict.fromkeys(("dcl_bias", "dcl_buf", gate)):
        if cell in schematic:
            found[cell] = schematic_netlist(cell, work / "schematic")
        else:
            path = EXTRACTED / f"{cell}.spice"
            if not path.is_file():
                raise ToggleTableError(f"{path} is missing; run make all, or name {cell} with --schematic")
            found[cell] = path
    return found


def trial(search, rate, work, included):
    """One run of the gate's toggle bench at a rate in Mb/s; return its figures."""
    vdd, temp = CORNERS[search.corner]
    folder = work / search.gate / f"{search.corner}_iref{search.iref}_{rate}mbps"
    text = spice.corner_deck(ROOT / "benches" / f"toggle_rate_{search.gate}.sp", search.corner, vdd, temp,
                             included, {"iref": search.iref, "rate": f"{rate}meg"}, ROOT)
    spice.run_deck(folder, text)
    try:
        return toggle_rate.measure(folder / "toggle_rate.txt")
    except toggle_rate.ToggleError as error:
        raise ToggleTableError(f"{search.gate} at {search.corner}, {search.iref}, {rate} Mb/s: {error}")


def passes(figures):
    return figures["wrong_bits"] == 0 and figures["eye_v"] >= toggle_rate.EYE


def highest(search, run):
    """The highest rate in steps of STEP that passes, and the next step up, which fails. The search starts at the
    stated rate and widens its step until the result changes, then halves the gap. It assumes that a chain which
    passes at a rate passes at every lower one."""
    tried = {}

    def at(rate):
        if rate not in tried:
            tried[rate] = run(rate)
        return passes(tried[rate])

    start = max(STEP, round(search.stated / STEP) * STEP)
    jump = STEP
    if at(start):
        low = start
        while at(low + jump):
            low, jump = low + jump, jump * 2
        high = low + jump
    else:
        high = start
        while True:
            low = max(high - jump, STEP)
            if at(low):
                break
            if low == STEP:
                return None, STEP, tried
            high, jump = low, jump * 2
    while high - low > STEP:
        middle = low + (high - low) // (2 * STEP) * STEP
        if at(middle):
            low = middle
        else:
            high = middle
    return low, high, tried


def row(search, netlist, low, high, tried):
    failed = tried[high]
    found = {"gate": search.gate, "corner": search.corner, "iref": search.iref, "netlist": netlist,
             "highest_mbps": str(low) if low else "none", "eye_v": "", "delay_ns": "", "idd_pp_ua": "",
             "failed_mbps": str(high), "failed_eye_v": f"{failed['eye_v']:.4f}",
             "failed_wrong_bits": str(failed["wrong_bits"]), "runs": str(len(tried))}
    if low:
        passed = tried[low]
        found.update(eye_v=f"{passed['eye_v']:.4f}", delay_ns=f"{passed['delay_ns']:.3f}",
                     idd_pp_ua=f"{passed['idd_pp_ua']:.3f}")
    return found


def simulate(gates, schematic, work, cores, log=print):
    """Search every gate, corner and I0 over a pool of one-thread workers; return the rows and the run count."""
    searches = [Search(gate, corner, iref) for gate in gates for corner in CORNERS for iref in CURRENTS]
    included = {gate: list(netlists(gate, schematic, work).values()) for gate in gates}
    lock, count, start = threading.Lock(), [0], time.monotonic()
    log(f"toggle: {len(searches)} searches of {', '.join(gates)} on {cores} cores")

    def one(search):
        def run(rate):
            figures = trial(search, rate, work, included[search.gate])
            with lock:
                count[0] += 1
                verdict = "passes" if passes(figures) else "fails"
                log(f"toggle: {search.gate} {search.corner} {search.iref}: {rate} Mb/s {verdict}, eye "
                    f"{figures['eye_v']:.3f} V, {figures['wrong_bits']} wrong bits "
                    f"({count[0]} runs, {time.monotonic() - start:.0f} s)")
            return figures

        low, high, tried = highest(search, run)
        netlist = "schematic" if search.gate in schematic else "extracted"
        log(f"toggle: {search.gate} {search.corner} {search.iref}: highest {low or 'none'} Mb/s")
        return row(search, netlist, low, high, tried)

    with ThreadPoolExecutor(cores) as pool:
        rows = list(pool.map(one, searches))
    return rows, count[0]


# Committed results

def read_results(path):
    """Rows and run notes of the committed results; no file gives none."""
    if not Path(path).is_file():
        return [], {}
    try:
        comments, numbered = report.read_table(path, COLUMNS)
    except report.ReportError as error:
        raise ToggleTableError(str(error))
    notes = {}
    for comment in comments:
        gate, _, note = comment.partition(": ")
        if gate in GATES:
            notes[gate] = note
    return [fields for _, fields in numbered], notes


def write_results(path, rows, notes):
    text = io.StringIO()
    text.write(f"# Generated by {GENERATOR}; do not edit.\n")
    for gate in GATES:
        if gate in notes:
            text.write(f"# {gate}: {notes[gate]}\n")
    writer = csv.DictWriter(text, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    order = lambda found: (GATES.index(found["gate"]), found["iref"], list(CORNERS).index(found["corner"]))
    writer.writerows(sorted(rows, key=order))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text.getvalue())


def merge(old_rows, old_notes, rows, note, gates):
    """The rows and notes of the gates just searched in place of their older ones."""
    kept = [found for found in old_rows if found["gate"] not in gates]
    notes = {gate: text for gate, text in old_notes.items() if gate not in gates}
    notes.update({gate: note for gate in gates})
    return kept + rows, notes


def cell(rows, gate, iref, corner):
    found = [entry for entry in rows if (entry["gate"], entry["iref"], entry["corner"]) == (gate, iref, corner)]
    if not found:
        return "not run", ""
    entry = found[0]
    if entry["highest_mbps"] == "none":
        return f"under {STEP}", ""
    mark = " (schematic)" if entry["netlist"] == "schematic" else ""
    return f"{entry['highest_mbps']}{mark}", f"{float(entry['eye_v']):.3f}"


def page(rows, notes):
    lines = heading("Toggle rate", "=") + [f".. Generated by {GENERATOR}; do not edit.", ""]
    lines += [
        "The table gives the highest PRBS7 rate, in steps of 25 Mb/s, at which a chain of four gates of one kind keeps "
        "every bit right and at least 0.30 V of differential eye at mid-bit on each gate output, with dcl_bias and its "
        "rated load and VLOW = 0. The chain is driven by a dcl_buf and loaded by a fifth gate of its kind. dcl_mux2 "
        "carries the data on A with S held high, and dcl_latch is transparent with CLK held high. The eye is the one "
        "at the highest rate. The benches `toggle_rate_dcl_buf`, `toggle_rate_dcl_mux2` and `toggle_rate_dcl_latch` "
        "set the rate with the parameter rate, and the specification judges them at the stated rate (100 Mb/s at "
        "1 uA and 200 Mb/s at 2 uA).", "",
        "Each search starts at 100 Mb/s per uA of I0, widens its step until the result changes and then halves the "
        "gap, so it assumes that a chain which passes at a rate passes at every lower one. `doc/toggle/results.csv` "
        "gives the eye, the delay of the four gates and the peak-to-peak supply current of the chain at the highest "
        "rate, and the eye and wrong bits at the next step up. A rate marked (schematic) was found on the exported "
        "schematic of that gate, without parasitics.", "",
        "You can run one chain at another rate or I0 with, for example, `signoff sim signoff/nibblemux.toml "
        "toggle_rate_dcl_mux2 --corner ss --at iref=3u --at rate=250meg`, and `make toggle` searches again "
        "(`TOGGLE_GATES` names the gates and `CORES` the workers).", ""]
    header = ["Gate", "I0", "tt (Mb/s)", "Eye at tt (V)", "ss (Mb/s)", "Eye at ss (V)"]
    body = []
    for gate in GATES:
        for iref in CURRENTS:
            tt, ss = cell(rows, gate, iref, "tt"), cell(rows, gate, iref, "ss")
            body.append([gate, f"{iref[:-1]} uA", tt[0], tt[1] or "", ss[0], ss[1] or ""])
    lines += list_table("Highest PRBS7 rate of a chain of four gates", header, body)
    lines += heading("Runs", "-")
    grouped = {}
    for gate in GATES:
        if gate in notes:
            grouped.setdefault(notes[gate], []).append(gate)
    for note, gates in grouped.items():
        lines += [f"{', '.join(gates)}: {note}", ""]
    missing = [gate for gate in GATES if gate not in notes]
    if missing:
        lines += [f"{', '.join(missing)}: not run yet.", ""]
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="highest PRBS7 rate of a chain of four gates of each kind")
    parser.add_argument("--gates", nargs="+", default=list(GATES), choices=GATES)
    parser.add_argument("--schematic", nargs="*", default=[], choices=GATES,
                        help="cells simulated from their exported schematic instead of their extracted netlist")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--work", default=str(ROOT / "build" / "toggle"))
    parser.add_argument("--doc", default=str(ROOT / "doc" / "toggle"))
    parser.add_argument("--page", action="store_true", help="write the table again from the committed results only")
    args = parser.parse_args(argv)
    if args.cores < 1:
        parser.error("--cores must be at least 1")
    start = time.monotonic()
    doc = Path(args.doc)
    if args.page:
        try:
            rows, notes = read_results(doc / "results.csv")
            if not rows:
                raise ToggleTableError(f"{doc / 'results.csv'} is missing; run make toggle")
            (doc / "table.rst").write_text(page(rows, notes))
        except ToggleTableError as error:
            print(f"toggle: {error}", file=sys.stderr)
            return 1
        print(f"toggle: table written again in {doc / 'table.rst'}")
        return 0
    try:
        old_rows, old_notes = read_results(doc / "results.csv")
        rows, count = simulate(args.gates, set(args.schematic), Path(args.work) / "runs", args.cores)
        seconds = time.monotonic() - start
        command = " ".join(["python3 -m nibblemux.toggle_table"] + (argv if argv is not None else sys.argv[1:]))
        note = (f"made by `{command}` with {spice.version()}: {count} runs in {seconds:.0f} s, "
                f"on {datetime.date.today().isoformat()}.")
        rows, notes = merge(old_rows, old_notes, rows, note, args.gates)
        write_results(doc / "results.csv", rows, notes)
        (doc / "table.rst").write_text(page(*read_results(doc / "results.csv")))
    except (ToggleTableError, spice.RunError, FileNotFoundError, RuntimeError) as error:
        print(f"toggle: {error}", file=sys.stderr)
        return 1
    print(f"toggle: {count} runs in {seconds:.0f} s; table in {doc / 'table.rst'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
