# Kit netlist tests
from pathlib import Path

import pytest

from cornerwatch import kit
from cornerwatch.errors import CornerwatchError

CASES = Path(__file__).parent / "cases"
R_CARDS = kit.FLAVOUR_CARDS["R"]
L_CARDS = kit.FLAVOUR_CARDS["L"]
NMOS_LINE = "M1 N_M1_d N_M1_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.125 $Y=0.027"
PMOS_LINE = "M4 N_M4_d N_M4_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.125 $Y=0.162"


def resistor(value):
    return f"r7 22 20 {value} $w=8.1e-08 $l=2.5e-09 $layer=P_src_drn"


# Device lines

def test_edit_nmos_line():
    print("kit: nmos line gets N, loses W, binds the L card")
    edited = kit.edit_line(NMOS_LINE, L_CARDS)
    assert edited == "NM1 N_M1_d N_M1_g VSS VSS nmos_lvt L=2e-08 nfin=3 $X=0.125 $Y=0.027"


def test_edit_pmos_line():
    print("kit: pmos line binds the pmos card")
    edited = kit.edit_line(PMOS_LINE, L_CARDS)
    assert edited == "NM4 N_M4_d N_M4_g VDD VDD pmos_lvt L=2e-08 nfin=3 $X=0.125 $Y=0.162"


def test_edit_keeps_polarity_per_card():
    print("kit: nmos and pmos cards are not crossed")
    assert kit.edit_line(NMOS_LINE, R_CARDS).split()[5] == R_CARDS["nmos"]
    assert kit.edit_line(PMOS_LINE, R_CARDS).split()[5] == R_CARDS["pmos"]


def test_edit_unknown_card_fails():
    print("kit: a card that is neither nmos nor pmos fails")
    line = NMOS_LINE.replace("nmos_rvt", "nokit_rvt")
    with pytest.raises(CornerwatchError, match="NM1.*nokit_rvt"):
        kit.edit_line(line, R_CARDS)


def test_edit_leaves_other_lines():
    print("kit: comments, capacitors and calls pass unchanged")
    for line in ("* M0 a comment", "c1 1 vss 0.00474992f $X=0.072", "x_PM_A vss A PM_A", ""):
        assert kit.edit_line(line, R_CARDS) == line


# Resistor lines

@pytest.mark.parametrize("value, expected", [
    ("0.046", "0.05"),
    ("0.0499", "0.05"),
    ("1e-05", "0.05"),
    ("0.05", "0.05"),
    ("0.0501", "0.0501"),
    ("6.16517", "6.16517"),
])
def test_resistor_floor(value, expected):
    print(f"kit: resistor {value} ohm -> {expected} ohm")
    assert kit.edit_line(resistor(value), R_CARDS) == resistor(expected)


@pytest.mark.parametrize("line", ["r7 22 20", "r7 22 20 nokit $w=8.1e-08"])
def test_resistor_not_understood(line):
    print(f"kit: resistor line {line!r} fails")
    with pytest.raises(CornerwatchError, match="resistor line not understood") as error:
        kit.edit_line(line, R_CARDS)
    assert line in str(error.value)


# Subcircuit reading

def test_continuation_lines_joined():
    print("kit: continued device, resistor and call lines are joined")
    subcircuits = kit.read_subcircuits(CASES / "kit_continued.sp")
    assert sorted(subcircuits) == ["PM_TINYx1_ASAP7_75t_R%A", "TINYx1_ASAP7_75t_R"]
    cell = subcircuits["TINYx1_ASAP7_75t_R"]
    assert cell[0] == ".SUBCKT TINYx1_ASAP7_75t_R VSS VDD A Y"
    assert cell[-1] == ".ENDS"
    assert "M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.125 $Y=0.027" in cell
    assert "M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.125 $Y=0.162" in cell
    assert "x_PM_TINYx1_ASAP7_75t_R%A vss A N_M0_g PM_TINYx1_ASAP7_75t_R%A" in cell
    assert not any(line.startswith("+") for lines in subcircuits.values() for line in lines)


def test_continued_lines_edited():
    print("kit: joined lines edit as one line")
    subcircuits = kit.read_subcircuits(CASES / "kit_continued.sp")
    parasitic = [kit.edit_line(line, R_CARDS) for line in subcircuits["PM_TINYx1_ASAP7_75t_R%A"]]
    values = {line.split()[0]: line.split()[3] for line in parasitic if line.startswith("r")}
    assert values == {"r1": "0.05", "r2": "0.05", "r3": "0.05", "r4": "0.0501"}
    assert parasitic[2].endswith("$Y=0.198 $X2=0.027 $Y2=0.1665")
    cell = [kit.edit_line(line, L_CARDS) for line in subcircuits["TINYx1_ASAP7_75t_R"]]
    assert "NM1 Y N_M1_g VDD VDD pmos_lvt L=2e-08 nfin=3 $X=0.125 $Y=0.162" in cell


# Prepared kit cell

def test_prepared_bufx2():
    print("kit: BUFx2_ASAP7_75t_R prepared netlist")
    text = kit.prepared_text("BUFx2_ASAP7_75t_R")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    devices = [fields for fields in lines if fields[0][0] in "MmNn"]
    assert len(devices) == 6
    assert all(fields[0].startswith("NM") for fields in devices)
    assert not any(field.upper().startswith("W=") for fields in devices for field in fields)
    assert sorted({fields[5] for fields in devices}) == ["nmos_rvt", "pmos_rvt"]
    resistors = [float(fields[3]) for fields in lines if fields[0][0] in "rR"]
    assert resistors and min(resistors) == pytest.approx(0.05)
    assert all(value >= 0.05 for value in resistors)


def test_prepared_bufx2_subcircuits():
    print("kit: BUFx2_ASAP7_75t_R carries the PM_ subcircuits it calls")
    text = kit.prepared_text("BUFx2_ASAP7_75t_R")
    defined = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]
    called = {line.split()[-1] for line in text.splitlines() if line[:1] in ("x", "X")}
    assert called == {"PM_BUFx2_ASAP7_75t_R%Y", "PM_BUFx2_ASAP7_75t_R%A", "PM_BUFx2_ASAP7_75t_R%4"}
    assert called <= set(defined)
    assert defined[-1] == "BUFx2_ASAP7_75t_R"


@pytest.mark.parametrize("cell", ["AOI22xp5_nokit_L", "AOI22xp5nokit_ASAP7_75t_L"])
def test_unknown_cell(cell):
    print(f"kit: unknown cell {cell} fails")
    with pytest.raises(CornerwatchError, match=f"unknown cell {cell}"):
        kit.prepared_text(cell)


def test_missing_netlist(tmp_path, monkeypatch):
    print("kit: a missing kit netlist fails naming the file")
    monkeypatch.setattr(kit, "NETLIST_DIR", tmp_path / "nokit")
    with pytest.raises(CornerwatchError) as error:
        kit.prepared_text("BUFx2_ASAP7_75t_R")
    assert str(tmp_path / "nokit" / "asap7sc7p5t_28_R.sp") in str(error.value)


# Areas and models

@pytest.mark.parametrize("cell, area", [
    ("BUFx2_ASAP7_75t_R", 0.0729),
    ("AOI22xp5_ASAP7_75t_L", 0.08748),
])
def test_lef_area(cell, area):
    print(f"kit: {cell} area {area} um2")
    assert kit.lef_area(cell) == pytest.approx(area, abs=1e-9)


def test_lef_area_unknown_cell():
    print("kit: LEF area of an unknown cell fails")
    with pytest.raises(CornerwatchError, match="BUFx2nokit_ASAP7_75t_R"):
        kit.lef_area("BUFx2nokit_ASAP7_75t_R")


def test_model_file():
    print("kit: model files of tt, ss and ff exist")
    for process in ("tt", "ss", "ff"):
        assert kit.model_file(process).is_file()


def test_model_file_unknown_process():
    print("kit: model file of an unknown process fails")
    with pytest.raises(CornerwatchError, match="unknown process nokit"):
        kit.model_file("nokit")
