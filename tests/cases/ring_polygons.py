# Writes tests/cases/ring_polygons.json, the polygons of load-free rings as the generator draws them, by layer.
# Usage: build/venv/bin/python tests/cases/ring_polygons.py
import hashlib
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from coldstart.layout import draw_ring  # noqa: E402
from coldstart.sizing import Branch, CellSizing  # noqa: E402

OUT = Path(__file__).with_suffix(".json")
RINGS = [(CellSizing("delay_cell_x", Branch(0.42, 1, 4.0), Branch(0.42, 3, 0.35)), 5),
         (CellSizing("delay_cell_x", Branch(0.42, 1, 4.0), Branch(0.42, 3, 0.35)), 7),
         (CellSizing("delay_cell_wide", Branch(1.0, 1, 4.0), Branch(1.0, 2, 0.35)), 5)]


def key(sizing, stages):
    return f"{sizing.name}-{stages}"


def polygon_digest(cell):
    """{layer/datatype: sha256 of its polygons}, each polygon as its sorted points in nm, and the labels."""
    layers = {}
    for polygon in cell.polygons:
        points = sorted((round(x * 1000), round(y * 1000)) for x, y in polygon.points)
        layers.setdefault(f"{polygon.layer}/{polygon.datatype}", []).append(points)
    found = {layer: hashlib.sha256(json.dumps(sorted(polygons)).encode()).hexdigest()
             for layer, polygons in sorted(layers.items())}
    labels = sorted((label.text, label.layer, label.texttype, round(label.origin[0] * 1000), round(label.origin[1] * 1000))
                    for label in cell.labels)
    found["labels"] = hashlib.sha256(json.dumps(labels).encode()).hexdigest()
    return found


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    rings = {}
    for sizing, stages in RINGS:
        ring = draw_ring(sizing, stages)
        rings[key(sizing, stages)] = {"outline": list(ring.outline), "polygons": polygon_digest(ring.cell)}
    text = {"generated_by": f"tests/cases/ring_polygons.py at commit {commit}", "rings": rings}
    OUT.write_text(json.dumps(text, indent=2) + "\n")
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
