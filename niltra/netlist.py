import os
import tempfile
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"
CELLS = ("sr_cell", "tia_core", "cap_array")
# sections that an older sizing point may lack
OPTIONAL = ("tia_core", "cap_array")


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


def present(point):
    return [cell for cell in CELLS if cell not in OPTIONAL or getattr(point, cell) is not None]


def write_cells(point, folder):
    # render every cell first, so a template error leaves nothing behind
    texts = {cell: render(point, cell) for cell in present(point)}
    written = []
    for cell, text in texts.items():
        target = Path(folder) / f"{cell}.spice"
        write_atomic(target, text)
        written.append(target)
    return written
