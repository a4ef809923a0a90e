# Usage: build/venv/bin/python studies/wiring_estimate.py, after make wiring
import math
import sys
import time
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from coldstart import ring, trim, wiring  # noqa: E402
from coldstart.layout import draw_cell, rules  # noqa: E402

SIZING = ROOT / "build" / "sizing"
TABLES = ROOT / "build" / "tables"
JOBS = 2
TIMED_STRIDE = 10       # every tenth candidate of the sizing run is timed
RING_NETS = ("in", "out", "a", "b")


# OTHER PREDICTORS

def layer_measures(sizing):
    layout = draw_cell(sizing.name, sizing.delay_devices())
    width, height = layout.size
    found = {"semi-perimeter": width + height, "square root of area": math.sqrt(width * height),
             "width": width, "height": height, "area": width * height}
    for name, layer in (("diffusion", rules.DIFF), ("poly", rules.POLY), ("li", rules.LOCAL),
                        ("met1", rules.METAL1)):
        shapes = gdstk.boolean([shape for shape in layout.cell.polygons if (shape.layer, shape.datatype) == layer],
                               [], "or")
        found[f"{name} area"] = sum(shape.area() for shape in shapes)
        found[f"{name} perimeter"] = sum(shape.perimeter() for shape in shapes)
    return found


def predictor_errors(samples, measures, predictor):
    """Leave-one-out estimate over extracted total, less one, of a fit through zero, as {(cell, net): error}."""
    errors = {}
    for cell, sample in samples.items():
        others = [name for name in samples if name != cell]
        squares = sum(measures[name][predictor] ** 2 for name in others)
        for net in RING_NETS:
            slope = sum(measures[name][predictor] * samples[name].wiring.total(net) for name in others) / squares
            errors[cell, net] = slope * measures[cell][predictor] / sample.wiring.total(net) - 1
    return errors


# RING FREQUENCY

def frequency_task(task):
    sizing, point, stages, couplings = task
    tables = trim._point_tables(TABLES, point)
    return ring.frequency(sizing, tables, trim.SUPPLY, stages, ring.Wiring(couplings), buffered=True)


def nested(found):
    couplings = {}
    for (net, other), value in found.couplings.items():
        couplings.setdefault(net, {})[other] = value
    return couplings


def main():
    sizings = {sizing.name: sizing for sizing, _ in trim.read_sizing(SIZING)}
    plans = trim.read_rings(SIZING)
    samples = wiring.read_samples(SIZING / ring.WIRING_FILE)
    held_out = wiring.leave_one_out(samples)
    everything = wiring.fit(samples)

    print("## Predictors, leave one out over the in, out, a and b totals\n")
    print("| predictor | rms error | largest error | largest error of in |")
    print("| --- | --- | --- | --- |")
    measures = {cell: layer_measures(sizings[cell]) for cell in samples}
    for predictor in measures[next(iter(samples))]:
        errors = predictor_errors(samples, measures, predictor)
        rms = math.sqrt(sum(error ** 2 for error in errors.values()) / len(errors))
        largest = max(abs(error) for error in errors.values())
        on_input = max(abs(error) for (_, net), error in errors.items() if net == "in")
        print(f"| {predictor} | {rms:.0%} | {largest:.0%} | {on_input:.0%} |")

    print("\n## Stage output, leave one out\n")
    print("| member | extracted in + out (fF) | estimate (fF) | estimate / extracted |")
    print("| --- | --- | --- | --- |")
    for cell, sample in samples.items():
        extracted = sample.wiring.total("in") + sample.wiring.total("out")
        estimated = held_out[cell].total("in") + held_out[cell].total("out")
        print(f"| {cell} | {extracted * 1e15:.2f} | {estimated * 1e15:.2f} | {estimated / extracted:.3f} |")

    print("\n## Ring frequency\n")
    cases = []
    for point, (cell, _) in trim.read_trim(SIZING).items():
        for view, found in (("extracted", samples[cell].wiring), ("left out", held_out[cell]),
                            ("all three", everything.wiring(samples[cell].size)), ("none", ring.Wiring())):
            cases.append((point, cell, view, (sizings[cell], point, plans[cell].stages, nested(found))))
    start = time.perf_counter()
    hz = trim.run_all(frequency_task, [case[3] for case in cases], JOBS)
    print(f"{len(cases)} ring runs in {time.perf_counter() - start:.0f} s, {JOBS} processes\n")
    by_case = {(point, view): value for (point, _, view, _), value in zip(cases, hz)}
    print("| point | member | stages | extracted wiring (Hz) | estimate, cell left out | estimate, fit on all three "
          "| no wiring |")
    print("| --- | --- | --- | --- | --- | --- | --- |")
    for point, (cell, _) in trim.read_trim(SIZING).items():
        extracted = by_case[point, "extracted"]
        print(f"| {point} | {cell} | {plans[cell].stages} | {extracted:.1f} | "
              f"{by_case[point, 'left out'] / extracted:.3f} | {by_case[point, 'all three'] / extracted:.3f} | "
              f"{by_case[point, 'none'] / extracted:.3f} |")

    print("\n## Time of one estimate\n")
    coefficients = wiring.coefficients(SIZING / ring.WIRING_FILE)
    every = trim.candidates(trim.load_mismatch(TABLES).sigma)
    candidates = every[::TIMED_STRIDE]
    seconds, sizes = [], []
    for index, candidate in enumerate(candidates):
        sizing = candidate.sizing(f"delay_cell_c{index}")
        start = time.perf_counter()
        wiring.estimate(sizing, coefficients)
        seconds.append(time.perf_counter() - start)
        sizes.append(wiring.semi_perimeter(*wiring.drawn_size(sizing)))
    start = time.perf_counter()
    for index, candidate in enumerate(candidates):
        wiring.estimate(candidate.sizing(f"delay_cell_c{index}"), coefficients)
    again = time.perf_counter() - start
    seconds.sort()
    print(f"{len(candidates)} candidates (every {TIMED_STRIDE}th of the sizing run's {len(every)}): "
          f"{sum(seconds):.1f} s in all, median {seconds[len(seconds) // 2] * 1e3:.1f} ms, "
          f"longest {seconds[-1] * 1e3:.0f} ms; {again:.2f} s for all of them again from the cache. "
          f"Semi-perimeters {min(sizes):.1f} to {max(sizes):.1f} um, median {sorted(sizes)[len(sizes) // 2]:.0f} um.")
    low, high = min(sample.size for sample in samples.values()), max(sample.size for sample in samples.values())
    print(f"Against the fitted span of {low:.1f} to {high:.1f} um: {sum(size < low for size in sizes)} under it, "
          f"{sum(low <= size <= high for size in sizes)} inside and {sum(size > high for size in sizes)} over it.")


if __name__ == "__main__":
    main()
