# ngspice run folders
import os
import re
import subprocess
from pathlib import Path


def prepare(folder):
    """Put the kit's .spiceinit in a run folder, limited to one thread."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise FileNotFoundError(f"the kit's .spiceinit is not at {kit}; set PDK_ROOT")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice starts several threads unless told otherwise, and OMP_NUM_THREADS does not reach it.
    (folder / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")


def environment():
    return dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")


def bench(name, corner, out, root, at=(), config="signoff/nibblemux.toml", cores=2, samples=None, schematic=False):
    """Run one bench through signoff sim; return its result and the first value printed under each figure."""
    # signoff sim takes every core unless told otherwise
    command = ["signoff", "sim", config, name, "--corner", corner, "--out", str(out), "-j", str(cores)]
    if schematic:
        command.append("--schematic")
    for setting in at:
        command += ["--at", setting]
    # a bench with a mismatch row runs its samples too unless told otherwise
    if samples is not None:
        command += ["--samples", str(samples)]
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    figures = {}
    for figure, value in re.findall(r"(\w+)=([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)", result.stdout):
        figures.setdefault(figure, float(value))
    return result, figures


def version():
    """The ngspice release, such as 'ngspice 45', for the run notes of the studies."""
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    found = re.search(r"ngspice-(\d+)", result.stdout)
    if result.returncode != 0 or not found:
        raise RuntimeError(f"cannot read the ngspice version: {result.stdout}{result.stderr}")
    return f"ngspice {found.group(1)}"


FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class RunError(Exception):
    pass


def with_params(text, params):
    """A deck with the values of some of its own .param entries replaced; an entry the deck lacks is an error."""
    lines = text.split("\n")
    for name, value in params.items():
        pattern = re.compile(rf"(^\.param\b.*?\b{re.escape(name)}\s*=\s*)(\S+)", re.I)
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise RunError(f"the deck {'sets' if found else 'has no'} .param {name}{' twice' if found else ''}")
        lines[found[0]] = pattern.sub(lambda match: match.group(1) + str(value), lines[found[0]], count=1)
    return "\n".join(lines)


def corner_deck(bench, process, vdd, temp, netlists, params=None, root=None):
    """A bench deck with the models, corner and netlists in front, as signoff sim builds it."""
    text = Path(bench).read_text()
    if root is not None:
        text = text.replace("$ROOT", str(root))
    title, body = text.split("\n", 1)
    body = with_params(body, params or {})
    for path in netlists:
        if not Path(path).is_file():
            raise RunError(f"{path} is missing; run make all first")
    return "\n".join([title, f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}", f".param vdd={vdd}",
                      *(f'.include "{path}"' for path in netlists), body])


def run_deck(folder, text, timeout=None):
    """Run one deck in a folder of its own and return its log, failing on any ngspice error."""
    folder = Path(folder)
    prepare(folder)
    (folder / "deck.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env=environment(), timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice ran out of time in {folder}")
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    errors = [line for line in log.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        raise RunError(f"ngspice failed in {folder}: {(errors or ['exit ' + str(result.returncode)])[0]}")
    return log


def printed(log):
    """Every value printed under each figure name, in order."""
    found = {}
    for name, value in FIGURE.findall(log):
        found.setdefault(name, []).append(float(value))
    return found
