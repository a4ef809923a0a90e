from pathlib import Path

from .cells import CellLayout, draw_cell, write_cell
from .devices import FingerRow, finger_row, place

__all__ = ["CellLayout", "FingerRow", "draw_cell", "finger_row", "place", "write_cell", "write_cells"]


def write_cells(sizings, out):
    for sizing, inverter in sizings:
        write_cell(Path(out) / f"{sizing.name}.gds", sizing.name, sizing.delay_devices())
        write_cell(Path(out) / f"{inverter}.gds", inverter, sizing.inverter_devices())
