# KLayout PCell library "slipflop"

import pya

from . import library
from .geometry import Builder


class CellPCell(pya.PCellDeclarationHelper):
    """A slipflop cell as a PCell; parameters and checks are the generator's own."""

    cell_name = None

    def __init__(self):
        super().__init__()
        for key, default in library.CELLS[self.cell_name][1].items():
            self.param(key, self.TypeInt, key, default=default)

    def display_text_impl(self):
        return self.cell_name

    def produce_impl(self):
        draw, defaults = library.CELLS[self.cell_name]
        params = {key: getattr(self, key) for key in defaults}
        library.check_params(self.cell_name, params)
        draw(Builder(self.layout, self.cell), params)


class SlipflopLibrary(pya.Library):

    def __init__(self):
        self.description = "slipflop CML cells for SG13G2"
        for name in library.CELLS:
            declaration = type(name, (CellPCell,), {"cell_name": name})
            self.layout().register_pcell(name, declaration())
        self.register("slipflop")


def register():
    return SlipflopLibrary()
