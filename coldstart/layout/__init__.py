from pathlib import Path

from .cells import CellLayout, draw_cell, write_cell
from .plan import cell_diffusion, plan_cell

__all__ = ["CellLayout", "cell_diffusion", "draw_cell", "plan_cell", "write_cell", "write_cells"]


def write_cells(sizings, out):
    for sizing, inverter in sizings:
        write_cell(Path(out) / f"{sizing.name}.gds", sizing.name, sizing.delay_devices())
        write_cell(Path(out) / f"{inverter}.gds", inverter, sizing.inverter_devices())
