# KLayout PCell library "slipflop"

import pya

from . import catalog, library
from .geometry import Builder


class CellPCell(pya.PCellDeclarationHelper):
    """A slipflop cell as a PCell; parameters and checks are the generator's own."""

    library_cell = None

    def __init__(self):
        super().__init__()
        for key, default in catalog.cell(self.library_cell).params.items():
            self.param(key, self.TypeInt, key, default=default)

    def display_text_impl(self):
        return self.library_cell

    def produce_impl(self):
        params = {key: getattr(self, key) for key in catalog.cell(self.library_cell).params}
        library.draw(Builder(self.layout, self.cell), self.library_cell, params)


class SlipflopLibrary(pya.Library):

    def __init__(self):
        self.description = "slipflop CML cells for SG13G2"
        for name in catalog.names():
            declaration = type(name, (CellPCell,), {"library_cell": name})
            self.layout().register_pcell(name, declaration())
        self.register("slipflop")


def register():
    return SlipflopLibrary()
