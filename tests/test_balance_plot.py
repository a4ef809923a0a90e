import importlib.util
import json

import pytest
from PIL import Image

from conftest import ROOT, SIZING

loader = importlib.util.spec_from_file_location("balance_plot", ROOT / "doc" / "balance_plot.py")
plot = importlib.util.module_from_spec(loader)
loader.loader.exec_module(plot)


def test_the_plot_of_the_sizing_run_says_it_is_generated(tmp_path):
    data = SIZING / "balance.json"
    if not data.is_file():
        pytest.fail(f"{data} is missing: run make sizing first")
    out = tmp_path / "balance.png"
    assert plot.main(["--data", str(data), "--out", str(out)]) == 0
    with Image.open(out) as image:
        assert image.info["Description"] == plot.NOTE
        assert image.size[0] > 400


def test_a_missing_or_garbled_data_file_stops_the_plot(tmp_path):
    with pytest.raises(SystemExit, match="is missing"):
        plot.main(["--data", str(tmp_path / "absent.json"), "--out", str(tmp_path / "out.png")])
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps({"points": [], "curves": []}))
    with pytest.raises(SystemExit, match="garbled"):
        plot.main(["--data", str(garbled), "--out", str(tmp_path / "out.png")])
    garbled.write_text(json.dumps({"points": [], "curves": [], "low_curves": [], "members": [], "requirement": 1.2}))
    with pytest.raises(SystemExit, match="no points"):
        plot.main(["--data", str(garbled), "--out", str(tmp_path / "out.png")])
    assert not (tmp_path / "out.png").exists()
