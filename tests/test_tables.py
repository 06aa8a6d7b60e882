import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import tables  # noqa: E402


@pytest.mark.parametrize("points", [[("typ", 1.29), ("slow_hot", 1.13)], [("slow_hot", 1.13), ("typ", 1.29)]])
def test_worst_of_a_lower_limit_in_both_orders(points):
    result = tables.summary(points, {"min": 1.2})
    assert result["worst"] == ("slow_hot", 1.13)
    assert result["typ"] == 1.29


@pytest.mark.parametrize("points", [[("typ", 0.09), ("slow_cold", 0.33)], [("slow_cold", 0.33), ("typ", 0.09)]])
def test_worst_of_an_upper_limit_in_both_orders(points):
    result = tables.summary(points, {"max": 1.5})
    assert result["worst"] == ("slow_cold", 0.33)
    assert (result["least"], result["greatest"]) == (0.09, 0.33)


def test_reported_row_has_no_worst():
    assert tables.summary([("typ", 1.0), ("fast_hot", 2.0)], {})["worst"] is None


def test_cell_text():
    result = tables.summary([("typ", 1.29), ("slow_hot", 1.13), ("fast_cold", 1.44)], {"min": 1.2})
    assert tables.cell(result) == "1.29, **1.13** (slow_hot), 1.13 to 1.44"


def write_values(folder, text):
    os.makedirs(folder / "spec", exist_ok=True)
    (folder / "spec" / "values.csv").write_text(text)


def test_values_known_answer(tmp_path):
    write_values(tmp_path, "row,where,value,unit,netlist\ngain,typ,14.2,dB,schematic\ngain,fast_hot,11.6,dB,schematic\n")
    assert tables.read_values(str(tmp_path)) == {"gain": [("typ", 14.2), ("fast_hot", 11.6)]}


def test_values_missing_or_garbled_fail(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_values(str(tmp_path))
    write_values(tmp_path, "row,where,value\ngain,typ,fourteen\n")
    with pytest.raises(tables.TableError):
        tables.read_values(str(tmp_path))
    write_values(tmp_path, "a,b\n1,2\n")
    with pytest.raises(tables.TableError):
        tables.read_values(str(tmp_path))


def test_model_logs_missing_fail(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_model(str(tmp_path))
    os.makedirs(tmp_path / "spec" / "model" / "typ")
    with pytest.raises(tables.TableError):
        tables.read_model(str(tmp_path))


def test_block_markers():
    begin, end = tables.begin_marker("own rows"), tables.end_marker("own rows")
    text = f"head\n{begin}\nold\n{end}\ntail\n"
    assert tables.replace_block(text, "own rows", "new") == f"head\n{begin}\nnew\n{end}\ntail\n"
    with pytest.raises(tables.TableError):
        tables.replace_block("no markers\n", "own rows", "new")
    with pytest.raises(tables.TableError):
        tables.replace_block(f"{end}\n{begin}\n", "own rows", "new")
