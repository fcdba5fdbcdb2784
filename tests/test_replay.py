# Replay tests
import pytest

from cornerwatch import kitlib
from cornerwatch.config import load_job
from cornerwatch.errors import CornerwatchError
from cornerwatch.measure import Thresholds
from cornerwatch.replay import failed_points, replay_cell
from cornerwatch.spice import Simulator
from cornerwatch.store import Source

JOB = load_job("config/full.toml")
SOURCE = Source("baseline", "baselines/full/tt/R/NAND2xp5_ASAP7_75t_R.npz", "run", "0" * 40)


def test_failed_points_by_pin_once_each():
    metadata = {"failures": [{"pin": "B", "at": [0.5, -40, 5.0, 1.0]}, {"pin": "A", "at": [0.6, 0, 20.0, 2.0]},
                             {"pin": "B", "at": [0.5, -40, 5.0, 1.0]}]}
    points = failed_points("NAND2xp5_ASAP7_75t_R", metadata, SOURCE)
    print(f"replay: failures give {points}")
    assert points == {"B": [(0.5, -40.0, 5.0, 1.0)], "A": [(0.6, 0.0, 20.0, 2.0)]}
    assert failed_points("NAND2xp5_ASAP7_75t_R", {}, SOURCE) == {}


@pytest.mark.parametrize("failure", [{"pin": "B"}, {"pin": "B", "at": [0.5, -40, 5.0]},
                                     {"pin": "B", "at": [0.5, "cold", 5.0, 1.0]}, {"at": [0.5, -40, 5.0, 1.0]}, "B"])
def test_garbled_failure_fails(failure):
    print(f"replay: garbled failure {failure!r} fails with the cell's name")
    with pytest.raises(CornerwatchError, match="NAND2xp5_ASAP7_75t_R failure 0 is garbled"):
        failed_points("NAND2xp5_ASAP7_75t_R", {"failures": [failure]}, SOURCE)


def test_missing_baseline_fails(tmp_path):
    simulator = Simulator(Thresholds(), workers=1, cache=tmp_path / "cache", runs=tmp_path / "runs")
    print("replay: a cell with no surfaces nor baseline fails with its name")
    with pytest.raises(CornerwatchError, match="NAND2xp5_ASAP7_75t_R has no surfaces on process tt"):
        replay_cell("NAND2xp5_ASAP7_75t_R", "tt", "full", simulator, tmp_path / "build", tmp_path / "none",
                    JOB["budget"])


def test_nand2_failed_point_runs_again(tmp_path):
    print("replay: NAND2xp5 R B's failed point on TT starts from a warmer point and meets its surfaces")
    header = kitlib.read_header(kitlib.find_cell("NAND2xp5_ASAP7_75t_R"))
    simulator = Simulator(Thresholds.from_header(header), workers=1, cache=tmp_path / "cache", runs=tmp_path / "runs")
    rows = replay_cell("NAND2xp5_ASAP7_75t_R", "tt", "full", simulator, tmp_path / "build", None, JOB["budget"])
    print(f"replay: {rows}")
    assert [row[:5] for row in rows] == [["NAND2xp5_ASAP7_75t_R", "B", "1", "1", "0"]]
    assert float(rows[0][5]) < 0.6
