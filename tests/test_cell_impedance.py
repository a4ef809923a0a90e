import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from coldstart import ColdstartError, cell, kit, netlist, spice
from conftest import JOBS, read_cases
from ngspice_sweep import printed

CASES = read_cases(Path(__file__).resolve().parent / "cases" / "cell_impedance_cases.csv")
IDS = [sizing.name for _, sizing in CASES]
SUPPLY = 0.1
NODES = ("a", "b", "out")

NODE_TOLERANCE = 0.3e-3  # V
IMPEDANCE_TOLERANCE = 0.05
CAPACITANCE_TOLERANCE = 0.25

# A test current at 10 mHz sees the resistance alone, and its small imaginary part gives the capacitance.
LOW_FREQUENCY = 0.01  # Hz
SWEEP = (LOW_FREQUENCY, 1e7, 20)  # Hz from, to, points a decade


# NGSPICE SIDE

def impedance_deck(sizing, corner, level, inverter_level):
    """The cell held at its threshold with a test current into out, alone (free) and driving a copy (loaded),
    and INV2 alone at its own threshold."""
    inverter = f"{sizing.name}_inverter"
    lines = [f"* output impedance of {sizing.name} at {corner}", *kit.deck_header(corner)]
    lines += netlist.delay_cell(sizing).splitlines()
    lines += netlist.plain_inverter(sizing, inverter).splitlines()
    lines += [f"vin in 0 dc {level!r}",
              f"vinverter inverter_in 0 dc {inverter_level!r}",
              f"vdd vdd 0 {SUPPLY!r}",
              f"xfree in free vdd 0 {sizing.name}",
              "ifree 0 free dc 0 ac 1",
              f"xdriver in loaded vdd 0 {sizing.name}",
              f"xload loaded next vdd 0 {sizing.name}",
              "iloaded 0 loaded dc 0 ac 1",
              f"xinverter inverter_in inverter vdd 0 {inverter}",
              "iinverter 0 inverter dc 0 ac 1",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=10",
              "op"]
    for node, vector in zip(NODES, ("v(xfree.a)", "v(xfree.b)", "v(free)")):
        lines += [f"let node_{node} = {vector}", f'echo "node_{node} = $&node_{node}"']
    start, stop, points = SWEEP
    lines += [f"ac dec {points} {start!r} {stop!r}",
              "wrdata impedance.txt v(free) v(loaded) v(inverter)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_impedances(path):
    """Frequency and the complex impedance of each probe from a wrdata file of complex vectors."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except FileNotFoundError:
        raise ColdstartError(f"{path}: impedance sweep was not written") from None
    except ValueError as error:
        raise ColdstartError(f"{path}: impedance sweep is garbled: {error}") from None
    expected = ["frequency"] + [vector for vector in ("v(free)", "v(loaded)", "v(inverter)") for _ in range(2)]
    if header != expected or data.shape[1] != len(expected) or not np.all(np.isfinite(data)):
        raise ColdstartError(f"{path}: columns {header} or values are not those of the impedance sweep")
    frequency = data[:, 0]
    probes = {name: data[:, 1 + 2 * place] + 1j * data[:, 2 + 2 * place]
              for place, name in enumerate(("free", "loaded", "inverter"))}
    return frequency, probes


def low_frequency(frequency, impedance):
    """Resistance and capacitance from the first point: R = Re Z, C = -Im Z / (w R^2)."""
    if not math.isclose(frequency[0], LOW_FREQUENCY, rel_tol=1e-6):
        raise ColdstartError(f"the impedance sweep starts at {frequency[0]:g} Hz instead of {LOW_FREQUENCY:g} Hz")
    resistance = impedance[0].real
    return resistance, -impedance[0].imag / (2 * math.pi * frequency[0] * resistance ** 2)


def corner_frequency(frequency, impedance):
    """Frequency where |Z| has fallen by sqrt 2 from its low-frequency value, log-interpolated."""
    magnitude = np.abs(impedance)
    target = magnitude[0] / math.sqrt(2)
    below = np.flatnonzero(magnitude < target)
    if below.size == 0 or below[0] == 0:
        raise ColdstartError(f"|Z| does not fall by sqrt 2 within the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    high = below[0]
    low = high - 1
    share = math.log(magnitude[low] / target) / math.log(magnitude[low] / magnitude[high])
    return math.exp(math.log(frequency[low]) + share * math.log(frequency[high] / frequency[low]))


@pytest.fixture(scope="module")
def measured(corner_tables, tmp_path_factory):
    """Model stage and ngspice figures of every case, one ngspice run each, JOBS at a time."""
    def measure(case):
        corner, sizing = case
        tables = corner_tables[corner]
        stage = cell.stage(cell.CellModel(sizing.delay_devices(), tables, SUPPLY))
        inverter = cell.inverter_impedance(sizing, tables, SUPPLY)
        folder = tmp_path_factory.mktemp(f"impedance_{sizing.name}")
        text = spice.run(impedance_deck(sizing, corner, stage.threshold, inverter.threshold), folder, "impedance")
        frequency, probes = read_impedances(folder / "impedance.txt")
        free, free_capacitance = low_frequency(frequency, probes["free"])
        loaded, loaded_capacitance = low_frequency(frequency, probes["loaded"])
        return sizing.name, {
            "stage": stage,
            "inverter": inverter,
            "nodes": {node: printed(text, f"node_{node}") for node in NODES},
            "free": free,
            "free_capacitance": free_capacitance,
            "loaded": loaded,
            "loaded_capacitance": loaded_capacitance,
            "pole": corner_frequency(frequency, probes["loaded"]),
            "inverter_impedance": low_frequency(frequency, probes["inverter"])[0],
        }

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return dict(pool.map(measure, CASES))


# AGAINST NGSPICE

@pytest.mark.parametrize("corner, sizing", CASES, ids=IDS)
def test_inner_nodes_against_an_operating_point(measured, corner, sizing):
    found = measured[sizing.name]
    model = dict(zip(NODES, found["stage"].point))
    for node in NODES:
        print(f"{sizing.name} at {corner}, vin {found['stage'].threshold * 1e3:.3f} mV: {node} model "
              f"{model[node] * 1e3:.3f} mV, ngspice {found['nodes'][node] * 1e3:.3f} mV")
    for node in NODES:
        assert abs(model[node] - found["nodes"][node]) < NODE_TOLERANCE, node



@pytest.mark.parametrize("corner, sizing", CASES, ids=IDS)
def test_output_impedance_against_ngspice(measured, corner, sizing):
    found = measured[sizing.name]
    stage, inverter = found["stage"], found["inverter"]
    equation = stage.equation
    print(f"{sizing.name} at {corner}: nodal {stage.impedance / 1e9:.4f} Gohm, "
          f"equation 3 {equation.plain / 1e9:.4f} Gohm, ngspice {found['free'] / 1e9:.4f} Gohm "
          f"({stage.impedance / found['free'] - 1:+.2%}, {equation.plain / found['free'] - 1:+.2%}); "
          f"INV2 alone {inverter.nodal / 1e9:.4f} Gohm, ngspice {found['inverter_impedance'] / 1e9:.4f} Gohm")
    assert stage.impedance == pytest.approx(found["free"], rel=IMPEDANCE_TOLERANCE)
    assert inverter.nodal == pytest.approx(found["inverter_impedance"], rel=IMPEDANCE_TOLERANCE)
    assert found["loaded"] == pytest.approx(found["free"], rel=1e-3)


@pytest.mark.parametrize("corner, sizing", CASES, ids=IDS)
def test_equation3_against_ngspice(measured, corner, sizing):
    """Equation 3 leaves out the body effect of M3 and M4, so it stays under the nodal result and ngspice."""
    found = measured[sizing.name]
    plain = found["stage"].equation.plain
    assert plain < found["free"]
    assert plain == pytest.approx(found["free"], rel=IMPEDANCE_TOLERANCE)


@pytest.mark.parametrize("corner, sizing", CASES, ids=IDS)
def test_node_capacitance_against_ngspice(measured, corner, sizing):
    """The cell's own part against the free cell, the whole node and the pole against the loaded cell."""
    found = measured[sizing.name]
    stage = found["stage"]
    capacitance = stage.capacitance
    print(f"{sizing.name} at {corner}: own {capacitance.own * 1e15:.3f} fF "
          f"against {found['free_capacitance'] * 1e15:.3f} fF, cgg {sum(capacitance.load.values()) * 1e15:.3f} fF "
          f"and Miller {sum(capacitance.miller.values()) * 1e15:.3f} fF, "
          f"total {capacitance.total * 1e15:.3f} fF against {found['loaded_capacitance'] * 1e15:.3f} fF, "
          f"pole {stage.pole:.2f} Hz against {found['pole']:.2f} Hz")
    assert capacitance.own == pytest.approx(found["free_capacitance"], rel=CAPACITANCE_TOLERANCE)
    assert capacitance.total == pytest.approx(found["loaded_capacitance"], rel=CAPACITANCE_TOLERANCE)
    assert stage.pole == pytest.approx(found["pole"], rel=CAPACITANCE_TOLERANCE)


# MEASUREMENT HELPERS

def single_pole(resistance=7e10, pole=86.0):
    start, stop, points = SWEEP
    frequency = np.logspace(math.log10(start), math.log10(stop), int(round(math.log10(stop / start))) * points + 1)
    return frequency, resistance / (1 + 1j * frequency / pole)


def test_corner_frequency_of_a_single_pole():
    frequency, impedance = single_pole()
    assert corner_frequency(frequency, impedance) == pytest.approx(86.0, rel=0.005)


@pytest.mark.parametrize("past", [0, 1])
def test_corner_frequency_at_the_sweep_end(past):
    """A sweep that ends on the last point above the corner fails, one more point and it is found."""
    frequency, impedance = single_pole()
    end = int(np.flatnonzero(frequency > 86.0)[0]) + past
    if past:
        assert corner_frequency(frequency[:end], impedance[:end]) == pytest.approx(86.0, rel=0.005)
    else:
        with pytest.raises(ColdstartError, match="does not fall by sqrt 2"):
            corner_frequency(frequency[:end], impedance[:end])


def test_low_frequency_resistance_and_capacitance():
    resistance, capacitance = 7e10, 25e-15
    frequency = np.array([LOW_FREQUENCY, 1.0])
    impedance = resistance / (1 + 2j * math.pi * frequency * resistance * capacitance)
    found = low_frequency(frequency, impedance)
    assert found[0] == pytest.approx(resistance, rel=1e-6)
    assert found[1] == pytest.approx(capacitance, rel=1e-4)
    with pytest.raises(ColdstartError, match="starts at 1 Hz"):
        low_frequency(frequency[1:], impedance[1:])


@pytest.mark.parametrize("text, message", [
    (None, "was not written"),
    ("frequency v(free) v(free)\n0.01 1 2\n", "are not those of the impedance sweep"),
    ("frequency v(free) v(free) v(loaded) v(loaded) v(inverter) v(inverter)\n0.01 1 2 3 4 5 nan\n",
     "are not those of the impedance sweep"),
    ("frequency v(free) v(free) v(loaded) v(loaded) v(inverter) v(inverter)\n0.01 1 2 3 x 5 6\n", "garbled"),
])
def test_bad_impedance_file_fails(tmp_path, text, message):
    path = tmp_path / "impedance.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ColdstartError, match=message):
        read_impedances(path)


# EQUATION 3 AGAINST THE NODAL RESULT

@pytest.mark.parametrize("corner, sizing", CASES, ids=IDS)
def test_equation3_with_body_effect_and_junctions_is_the_nodal_result(corner_tables, corner, sizing):
    stage = cell.stage(cell.CellModel(sizing.delay_devices(), corner_tables[corner], SUPPLY))
    equation = stage.equation
    print(f"{sizing.name} at {corner}: nodal {stage.impedance / 1e9:.4f} Gohm, equation 3 {equation.plain / 1e9:.4f} "
          f"({equation.plain / stage.impedance - 1:+.2%}), with g_mbs {equation.value(body=True) / 1e9:.4f}, "
          f"with junctions {equation.value(junctions=True) / 1e9:.4f}, with both {equation.complete / 1e9:.4f}")
    assert equation.complete == pytest.approx(stage.impedance, rel=1e-9)
    assert equation.plain < equation.value(body=True)


def test_equation3_by_hand():
    """Unequal parts, so that a swap of R_o1 and R_o3 or of M3 and M4 shows."""
    parts = cell.Equation3(r_o3=1.0, g_m3=2.0, g_mbs3=0.5, r_o4=3.0, g_m4=1.0, g_mbs4=1.0,
                           R_o1=2.0, R_o3=5.0, g_j_a=0.5, g_j_b=0.2, g_j_out=0.1)
    # upper 1 + 3 * 2 = 7, lower 3 + 4 * 5 = 23
    assert parts.plain == pytest.approx(7 * 23 / 30)
    # a: 2 || 2 = 1, upper 1 + 3.5 * 1 = 4.5; b: 5 || 5 = 2.5, lower 3 + 7 * 2.5 = 20.5; out 10
    assert parts.complete == pytest.approx(1 / (1 / 4.5 + 1 / 20.5 + 0.1))


def test_inverter_impedance_by_hand(corner_tables):
    sizing = CASES[0][1]
    inverter = cell.inverter_impedance(sizing, corner_tables["tt"], SUPPLY)
    assert inverter.plain == pytest.approx(inverter.r_o3 * inverter.r_o4 / (inverter.r_o3 + inverter.r_o4))
    assert inverter.nodal == pytest.approx(inverter.plain, rel=0.01)


# WIRING

@pytest.fixture(scope="module")
def tt_model(corner_tables):
    return cell.CellModel(CASES[0][1].delay_devices(), corner_tables["tt"], SUPPLY)


def test_wiring_adds_to_the_node(tt_model):
    bare, wired = cell.stage(tt_model), cell.stage(tt_model, wiring=2e-15)
    assert wired.capacitance.total - bare.capacitance.total == pytest.approx(2e-15, rel=1e-9)
    assert wired.pole == pytest.approx(1 / (2 * math.pi * wired.impedance * wired.capacitance.total))
    assert wired.pole < bare.pole


@pytest.mark.parametrize("wiring", [-1e-18, math.nan, math.inf, "2 fF"])
def test_bad_wiring_fails(tt_model, wiring):
    level, _ = tt_model.threshold()
    point = tt_model.solve(level)
    with pytest.raises(ColdstartError, match="wiring capacitance"):
        tt_model.node_capacitance(level, point, wiring)


# FAILURE PATHS

def test_supply_outside_the_table_grid_fails(corner_tables):
    model = cell.CellModel(CASES[0][1].delay_devices(), corner_tables["tt"], 0.2)
    with pytest.raises(ColdstartError, match="outside the table range -0.15 to 0.15 V"):
        cell.stage(model)


@pytest.mark.parametrize("offset", [0.01, -0.01], ids=["above", "below"])
def test_cell_without_a_crossing_is_refused(tt_model, monkeypatch, offset):
    """The model's own curve always crosses, being continuous and held to the rails, so a curve that runs beside
    vout = vin is substituted."""
    def transfer(points=201):
        vin = np.linspace(0.0, SUPPLY, points)
        return vin, np.column_stack([vin, vin, vin + offset])

    monkeypatch.setattr(tt_model, "transfer", transfer)
    with pytest.raises(ColdstartError, match="has 0 crossings of vout = vin within the rails"):
        cell.stage(tt_model)


@pytest.mark.parametrize("method", ["output_impedance", "equation3", "node_capacitance", "gains"])
@pytest.mark.parametrize("garble, message", [
    ("nan", "not finite"),
    ("vin_nan", "not finite"),
    ("short", "one voltage for each of a, b, out"),
    ("text", "not a list of voltages"),
    ("out_up", "is not a DC solution: node out"),
    ("a_down", "is not a DC solution: node a"),
])
def test_point_that_is_not_solved_fails(tt_model, method, garble, message):
    level, _ = tt_model.threshold()
    point = tt_model.solve(level)
    vin, values = level, list(point)
    if garble == "nan":
        values[1] = math.nan
    elif garble == "vin_nan":
        vin = math.nan
    elif garble == "short":
        values = values[:2]
    elif garble == "text":
        values = ["0.08", "0.02", "fifty"]
    elif garble == "out_up":
        values[2] += 1.2 * cell.SOLVED_STEP
    else:
        values[0] -= 1.2 * cell.SOLVED_STEP
    with pytest.raises(ColdstartError, match=message):
        getattr(tt_model, method)(vin, values)


@pytest.mark.parametrize("node", [0, 2])
@pytest.mark.parametrize("sign", [1, -1])
def test_point_just_inside_the_solved_limit_is_taken(tt_model, node, sign):
    level, _ = tt_model.threshold()
    point = tt_model.solve(level)
    point[node] += sign * 0.8 * cell.SOLVED_STEP
    assert tt_model.output_impedance(level, point) > 0


def test_equation3_needs_the_delay_cell(corner_tables):
    model = cell.CellModel(CASES[0][1].inverter_devices(), corner_tables["tt"], SUPPLY)
    level, _ = model.threshold()
    with pytest.raises(ColdstartError, match="cell has no device M1"):
        model.equation3(level, model.solve(level))
