import os
import shutil
from pathlib import Path

MODELS = "libs.tech/combined/sky130.lib.spice"
STANDARD_CELLS = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class KitError(Exception):
    pass


def root():
    """The sky130A kit under PDK_ROOT."""
    folder = os.environ.get("PDK_ROOT")
    if not folder:
        raise KitError("PDK_ROOT is not set: it names the folder that holds the sky130A kit")
    kit = Path(folder) / "sky130A"
    if not kit.is_dir():
        raise KitError(f"PDK_ROOT is {folder}, which holds no sky130A kit")
    return kit


def kit_file(name):
    path = root() / name
    if not path.is_file():
        raise KitError(f"the sky130A kit under PDK_ROOT has no {name}")
    return path


def models():
    return kit_file(MODELS)


def standard_cells():
    return kit_file(STANDARD_CELLS)


def tool(name):
    """A program on PATH."""
    path = shutil.which(name)
    if not path:
        raise KitError(f"{name} is not on PATH")
    return path
