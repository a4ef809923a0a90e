from pathlib import Path

from ..sizing import ring_name, ring_plan
from .cells import CellLayout, draw_cell, write_cell
from .plan import cell_diffusion, plan_cell
from .ring import RingLayout, draw_ring, write_ring

__all__ = ["CellLayout", "RingLayout", "cell_diffusion", "draw_cell", "draw_ring", "plan_cell", "write_cell",
           "write_cells", "write_ring", "write_rings"]


def write_cells(sizings, out):
    for sizing, inverter in sizings:
        write_cell(Path(out) / f"{sizing.name}.gds", sizing.name, sizing.delay_devices())
        write_cell(Path(out) / f"{inverter}.gds", inverter, sizing.inverter_devices())


def write_rings(sizings, plans, out):
    for sizing, _ in sizings:
        write_ring(Path(out) / f"{ring_name(sizing.name)}.gds", sizing, ring_plan(plans, sizing.name))
