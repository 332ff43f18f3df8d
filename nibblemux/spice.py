# ngspice run folders
import os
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
