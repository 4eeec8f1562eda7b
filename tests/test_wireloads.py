import pytest

from lanedriver import wireloads
from lanedriver.wireloads import Row


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


ROWS = {"eye_height": Row("eye_height", minimum=40, unit="mV"), "energy": Row("energy", maximum=1.8, unit="pJ/bit"),
        "offset_raw": Row("offset_raw", unit="mV", stretch=True)}


def test_move_and_margin(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                           "eye_height,tt wirescale=1.0,65,mV,schematic\neye_height,tt wirescale=2.0,60,mV,schematic\n"
                           "energy,tt,0.88,pJ/bit,schematic\nenergy,tt wirescale=2.0,0.9,pJ/bit,schematic\n")
    lines = wireloads.table(wireloads.read_values(path), ROWS)
    eye = next(line for line in lines if line.startswith("eye_height"))
    energy = next(line for line in lines if line.startswith("energy"))
    assert "-5" in eye.split()[4] and eye.split()[5] == "+20"
    assert energy.split()[4] == "+0.02" and energy.split()[5] == "+0.9"


def test_margin_sign_follows_the_limit():
    assert Row("a", minimum=40).margin(35) == -5
    assert Row("b", maximum=5).margin(7) == -2
    assert Row("c").margin(3) is None


def test_missing_load_fails(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\neye_height,ss,53,mV,schematic\n")
    with pytest.raises(ValueError, match="eye_height at ss"):
        wireloads.table(wireloads.read_values(path), ROWS)


def test_garbled_input_fails(tmp_path):
    with pytest.raises(ValueError):
        wireloads.read_values(write(tmp_path, "row,where,value\neye_height,tt,abc\n"))
    with pytest.raises(ValueError):
        wireloads.read_values(write(tmp_path, "row,where,value\neye_height,tt wire=2,3\n"))
    with pytest.raises(ValueError):
        wireloads.read_values(write(tmp_path, "a,b\n1,2\n"))
    with pytest.raises(ValueError):
        wireloads.read_values(tmp_path / "absent.csv")


def test_unknown_row_fails(tmp_path):
    path = write(tmp_path, "row,where,value\nmystery,tt,1\nmystery,tt wirescale=2.0,1\n")
    with pytest.raises(ValueError, match="mystery"):
        wireloads.table(wireloads.read_values(path), ROWS)


def test_rows_of_the_project_read():
    rows = wireloads.read_rows()
    assert rows["eye_height"].minimum == 40 and rows["offset_residual"].maximum == 5


def test_wire2_row_stands_for_its_base_row(tmp_path):
    path = write(tmp_path, "row,where,value\neye_height,ss,53\neye_height_wire2,ss wirescale=2.0,50\n")
    values = wireloads.read_values(path)
    assert values[("eye_height", "ss", 2.0)] == 50
    line = next(line for line in wireloads.table(values, ROWS) if line.startswith("eye_height"))
    assert line.split()[4] == "-3"
