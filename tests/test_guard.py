# Flavour guard tests
import re
from pathlib import Path

import pytest

from cornerwatch import guard, kit, netcheck
from cornerwatch.errors import CornerwatchError

CASES = Path(__file__).parent / "cases"
AOI22_L = "AOI22xp5_ASAP7_75t_L"
AOI22_ARCS = ["A1->Y", "A2->Y", "B2->Y", "B1->Y"]


def bound(cell, nmos_word, pmos_word=None):
    """Prepared netlist of a kit cell with its cards rebound by threshold word."""
    text = kit.prepared_text(cell)
    text = re.sub(r"\bnmos_[a-z]+", f"nmos_{nmos_word}", text)
    return re.sub(r"\bpmos_[a-z]+", f"pmos_{pmos_word or nmos_word}", text)


def test_expected_arcs_aoi22():
    print("guard: AOI22xp5 arcs from its function")
    assert netcheck.expected_arcs(AOI22_L) == AOI22_ARCS


def test_l_cell_with_slvt_fails():
    print("guard: L cell bound to slvt fails, naming cell, arcs and both card sets")
    with pytest.raises(CornerwatchError) as error:
        guard.check_cards(AOI22_L, bound(AOI22_L, "slvt"), AOI22_ARCS)
    message = str(error.value)
    assert AOI22_L in message
    assert "nmos_slvt, pmos_slvt" in message
    assert "nmos_lvt and pmos_lvt" in message
    assert "A1->Y, A2->Y, B2->Y, B1->Y" in message


def test_l_cell_with_lvt_passes():
    print("guard: L cell bound to lvt passes")
    assert guard.check_cards(AOI22_L, bound(AOI22_L, "lvt"), AOI22_ARCS) == ["nmos_lvt", "pmos_lvt"]


@pytest.mark.parametrize("nmos_word, pmos_word", [("lvt", "slvt"), ("slvt", "lvt")])
def test_l_cell_with_one_wrong_card_fails(nmos_word, pmos_word):
    print(f"guard: L cell with nmos_{nmos_word} and pmos_{pmos_word} fails")
    with pytest.raises(CornerwatchError, match="nmos_lvt and pmos_lvt"):
        guard.check_cards(AOI22_L, bound(AOI22_L, nmos_word, pmos_word))


def test_r_cell_with_lvt_fails():
    print("guard: R cell bound to lvt fails")
    with pytest.raises(CornerwatchError, match="BUFx2_ASAP7_75t_R is bound to nmos_lvt, pmos_lvt"):
        guard.check_cards("BUFx2_ASAP7_75t_R", bound("BUFx2_ASAP7_75t_R", "lvt"), ["A->Y"])


def test_sl_cell_with_slvt_passes():
    print("guard: SL cell bound to slvt passes")
    cards = guard.check_cards("BUFx2_ASAP7_75t_SL", bound("BUFx2_ASAP7_75t_SL", "slvt"), ["A->Y"])
    assert cards == ["nmos_slvt", "pmos_slvt"]


def test_sl_cell_with_lvt_fails():
    print("guard: SL cell bound to lvt fails although slvt ends in lvt")
    with pytest.raises(CornerwatchError, match="needs nmos_slvt and pmos_slvt"):
        guard.check_cards("BUFx2_ASAP7_75t_SL", bound("BUFx2_ASAP7_75t_SL", "lvt"), ["A->Y"])


def test_no_device_cards_fails():
    print("guard: a netlist with no device cards fails")
    text = (CASES / "guard_no_devices.sp").read_text()
    with pytest.raises(CornerwatchError, match=f"{AOI22_L} netlist has no device cards"):
        guard.check_cards(AOI22_L, text)


@pytest.mark.parametrize("cell", ["AOI22xp5_nokit", "AOI22xp5_ASAP7_75t_XL"])
def test_no_flavour_suffix_fails(cell):
    print(f"guard: {cell} has no flavour suffix")
    with pytest.raises(CornerwatchError, match=f"{cell} has no known flavour suffix"):
        guard.check_cards(cell, bound(AOI22_L, "lvt"))


# Netlist check over kit cells

def test_check_netlists_passes(capsys):
    print("guard: check_netlists passes BUFx2 R and AOI22xp5 L")
    assert netcheck.check_netlists(["BUFx2_ASAP7_75t_R", AOI22_L]) == 0
    out = capsys.readouterr().out
    assert "2 of 2 cells pass" in out


def test_check_netlists_wrong_binding(capsys, monkeypatch):
    print("guard: check_netlists stops an L cell bound to slvt")
    monkeypatch.setitem(kit.FLAVOUR_CARDS, "L", {"nmos": "nmos_slvt", "pmos": "pmos_slvt"})
    with pytest.raises(CornerwatchError, match=f"stopped 1 cells: {AOI22_L}"):
        netcheck.check_netlists(["BUFx2_ASAP7_75t_R", AOI22_L])
    out = capsys.readouterr().out
    failed = [line for line in out.splitlines() if AOI22_L in line and "flavour guard" in line]
    assert failed and "A1->Y" in failed[0]
    assert "1 of 2 cells pass" in out
