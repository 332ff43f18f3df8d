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


def bench(name, corner, out, root, at=(), config="signoff/nibblemux.toml", cores=2):
    """Run one bench through signoff sim; return its result and the first value printed under each figure."""
    # signoff sim takes every core unless told otherwise
    command = ["signoff", "sim", config, name, "--corner", corner, "--out", str(out), "-j", str(cores)]
    for setting in at:
        command += ["--at", setting]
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
