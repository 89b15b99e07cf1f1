"""Layout generator for cells on the library template.

A layout source describes a cell as one line of columns shared by the NMOS and PMOS rows,
then its gate contacts, wires and pins in column and track coordinates. A row cell is wired in
GatPoly and Metal1 alone; Metal2 is the router's, and only a vertical jumper named with its reason
is drawn on it.
"""

import importlib.util
import sys
from pathlib import Path

from juxtreg import template as tpl
from juxtreg.checks import Checks
from juxtreg.devices import Device, Devices
from juxtreg.drawing import Drawing
from juxtreg.geometry import Column, Geometry, Grid, LayoutError, merged
from juxtreg.rules import RuleError
from juxtreg.source import Source

__all__ = ["Cell", "Column", "Device", "Geometry", "LayoutError", "load", "main", "merged"]


class Cell(Source, Grid, Checks, Devices, Drawing):
    """A cell as its layout source builds it, drawn on the template."""


def load(source):
    """The Cell object that a layout source defines as `cell`."""
    source = Path(source)
    if not source.is_file():
        raise LayoutError(f"layout source {source} does not exist")
    spec = importlib.util.spec_from_file_location(f"layout_{source.parent.name}", source)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    cell = getattr(module, "cell", None)
    if not isinstance(cell, Cell):
        raise LayoutError(f"layout source {source} defines no Cell named cell")
    return cell


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m juxtreg.draw cells/CELL/layout.py build/gds/CELL.gds", file=sys.stderr)
        return 2
    try:
        cell = load(argv[0])
        out = Path(argv[1])
        if out.stem != cell.name:
            raise LayoutError(f"{argv[0]} draws {cell.name}, which is not written into {out}, a GDS named for {out.stem}")
        path = cell.write(out)
    except (LayoutError, RuleError, tpl.TemplateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{path}: {cell.name}, {cell.width / 1000:.2f} x {cell.shape.height / 1000:.2f} um")
    return 0


if __name__ == "__main__":
    # run through the package module, so layout sources share its Cell class
    from juxtreg.draw import main as package_main
    sys.exit(package_main())
