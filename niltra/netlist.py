import os
import tempfile
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"
CELLS = ("sr_cell", "tia_core", "cap_array", "clockgen", "pretune", "sr_tia")
# sections that an older sizing point may lack
OPTIONAL = ("tia_core", "cap_array", "clockgen", "pretune", "sr_tia")


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render(point, cell):
    return environment().get_template(f"{cell}.spice.j2").render(point=point)


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def drawn(point, cell):
    if cell == "sr_tia":
        # the block needs every cell it instantiates
        return point.sr_tia is not None and all(drawn(point, part) for part in OPTIONAL if part != "sr_tia")
    section = getattr(point, cell)
    # the pretune section always holds f_c and C_u, and the cell only once its devices are sized
    return section is not None and (cell != "pretune" or section.devices is not None)


def present(point):
    return [cell for cell in CELLS if cell not in OPTIONAL or drawn(point, cell)]


def write_cells(point, folder):
    # render every cell first, so a template error leaves nothing behind
    texts = {cell: render(point, cell) for cell in present(point)}
    written = []
    for cell, text in texts.items():
        target = Path(folder) / f"{cell}.spice"
        write_atomic(target, text)
        written.append(target)
    return written
