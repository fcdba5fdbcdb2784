# OpenSTA tests of the timed chain
import dataclasses
import re

import pytest

from cornerwatch import arcs, kitlib, liberty, pathsim, sta
from cornerwatch.chain import ADDER_CHAIN, CARRY_LOAD_FF, CHAIN, INPUT_SLEW_PS, WIRE_FF
from cornerwatch.config import ROOT, corner_by_name, load_job
from cornerwatch.errors import CornerwatchError

CI = ROOT / "lib" / "ci"
CORNER = "tt_0p70v_25c"
STAGES = CHAIN.stages

# Hand interpolation against the SDF: well under the 0.42 ps between the edges of u1 and the SDF's 4 digits
HAND_PS = 0.01


def libraries():
    return sta.chain_libraries(CHAIN, CI, CORNER)


def without_sdf_cond(folder):
    """Copies of the CI libraries with every sdf_cond line taken out, as they were written before R4-1."""
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for path in libraries():
        (folder / path.name).write_text(re.sub(r"^\s*sdf_cond : .*\n", "", path.read_text(), flags=re.M))
        paths.append(folder / path.name)
    return paths


# Chain with the SPEF

@pytest.mark.parametrize("sense", ["low", "high"])
def test_opensta_times_chain_with_spef(tmp_path, sense):
    print(f"chain at {CORNER}, XOR2 B {sense}: netlist and SPEF through OpenSTA")
    timed = sta.run_sta(CHAIN, libraries(), tmp_path, sense)
    print(f"OpenSTA {timed.version}: path {timed.rise:.4f} ps rising, {timed.fall:.4f} ps falling")
    assert timed.version
    assert 20 < timed.rise < 500 and 20 < timed.fall < 500
    assert timed.sdf.is_file()

    # Check the stages add up to the path and the wire is seen
    for edge in ("rise", "fall"):
        stages = timed.stages[edge]
        assert [stage.instance for stage in stages] == [stage.name for stage in STAGES]
        for stage in stages:
            print(f"  {edge} {stage.instance} {stage.input_edge:>4} -> {stage.output_edge:<4} "
                  f"slew in {stage.input_slew:8.4f}  delay {stage.delay:8.4f}  "
                  f"slew out {stage.output_slew:8.4f}  load {stage.load:7.4f} fF")
        total = sum(stage.wire_delay + stage.delay for stage in stages)
        assert total == pytest.approx(getattr(timed, edge), abs=1e-3)
        assert stages[0].input_slew == pytest.approx(INPUT_SLEW_PS)
        assert stages[0].load > WIRE_FF
        assert stages[1].wire_delay > 0
    assert set(timed.driver) == {"rise", "fall"}


# Log check

def good_log(tmp_path):
    timed = sta.run_sta(CHAIN, libraries(), tmp_path, "low")
    return timed.log.read_text()


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("== path fall\n",
                               "== path fall\nWarning: chain.v line 12, module chain pin u9 not found.\n"),
     r"chain.log:\d+: OpenSTA says: Warning: chain.v line 12"),
    (lambda text: text.replace("== units\n", "== units\nError: 1670 chain.spef line 3, syntax error\n"),
     r"chain.log:\d+: OpenSTA says: Error: 1670 chain.spef"),
    (lambda text: text.replace("(Path is unconstrained)", "slack (MET)", 1),
     r"chain.log:\d+: line not placed in the rise path report: slack \(MET\)"),
    (lambda text: text.replace("Path Type: max", "Path Type: min", 1),
     r"chain.log:\d+: line not placed in the rise path report: Path Type: min"),
    (lambda text: text[:text.index("== path fall")],
     r"no 'path fall', 'driver', 'sdf', 'end' report section"),
    (lambda text: text[:text.index("== end")],
     r"no 'end' report section"),
], ids=["warning", "error", "unplaced", "min path", "cut at the fall path", "cut before the end"])
def test_log_check_fails(tmp_path, change, message):
    text = good_log(tmp_path)
    header = sta.library_header(libraries())
    sta.check_log(text, tmp_path / "chain.log", sta.CHAIN_SECTIONS, header)
    with pytest.raises(CornerwatchError, match=message) as caught:
        sta.check_log(change(text), tmp_path / "chain.log", sta.CHAIN_SECTIONS, header)
    print(f"log check fails: {caught.value}")


def test_log_check_fails_on_units(tmp_path):
    text = good_log(tmp_path).replace(" time 1ps", " time 1ns")
    with pytest.raises(CornerwatchError, match="time unit 1ns is not the library's") as caught:
        sta.check_log(text, tmp_path / "chain.log", sta.CHAIN_SECTIONS, sta.library_header(libraries()))
    print(f"log check fails: {caught.value}")


# Missing and garbled files

def test_missing_spef_fails(tmp_path):
    with pytest.raises(CornerwatchError, match="missing.spef: SPEF not found") as caught:
        sta.run_sta(CHAIN, libraries(), tmp_path, "low", spef=tmp_path / "missing.spef")
    print(f"missing SPEF fails: {caught.value}")


@pytest.mark.parametrize("old, new, message", [
    ("10 n1:9 u2:A1 0.1", "10 n1:9 u9:A 0.1", r"chain.spef:\d+: node u9:A of net n1 is neither a \*CONN pin"),
    ("10 u2:A1 0.5", "10 n2:1 0.5", r"chain.spef:\d+: node n2:1 of net n1 is neither a \*CONN pin"),
    ("*RES\n", "*RES\n1 n1:1\n", r"chain.spef:\d+: line not understood in \*RES: 1 n1:1"),
    ("*R_UNIT 1 KOHM\n", "", r"chain.spef:\d+: header has no \*R_UNIT"),
    ("*END\n", "", r"chain.spef: net n1 has no \*END"),
], ids=["res node", "cap node", "short res", "no r unit", "no end"])
def test_garbled_spef_fails(tmp_path, old, new, message):
    path = sta.write_spef(CHAIN, tmp_path / "chain.spef", sta.library_header(libraries()))
    sta.check_spef(path)
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(CornerwatchError, match=message) as caught:
        sta.run_sta(CHAIN, libraries(), tmp_path / "run", "low", spef=path)
    print(f"garbled SPEF fails: {caught.value}")


def test_spef_units_follow_library(tmp_path):
    header = dataclasses.replace(sta.library_header(libraries()), time_unit="1ns",
                                 capacitive_load_unit=(1.0, "pf"), pulling_resistance_unit="1ohm")
    summary = sta.check_spef(sta.write_spef(CHAIN, tmp_path / "chain.spef", header), header)
    print(f"SPEF units of a ns, pF and ohm library: {summary['units']}")
    assert summary["units"]["T_UNIT"] == "1 NS" and summary["units"]["C_UNIT"] == "1 PF"
    net = summary["nets"]["n1"]
    assert sum(net["caps"].values()) == pytest.approx(WIRE_FF / 1e3)
    assert sum(value for _, _, value in net["res"]) == pytest.approx(1000.0)


def test_missing_sdf_fails(tmp_path):
    with pytest.raises(CornerwatchError, match="missing.sdf: SDF not found") as caught:
        sta.read_back(CHAIN, libraries(), tmp_path, "low", tmp_path / "missing.sdf")
    print(f"missing SDF fails: {caught.value}")
    with pytest.raises(CornerwatchError, match="missing.sdf: SDF not found"):
        sta.sdf_iopath(tmp_path / "missing.sdf", "u1", "A", "Y")


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CornerwatchError, match="sta \\(OpenSTA\\) not found on PATH") as caught:
        sta.run_sta(CHAIN, libraries(), tmp_path, "low")
    print(f"missing OpenSTA fails: {caught.value}")


def test_missing_library_fails():
    with pytest.raises(CornerwatchError, match="cornerwatch_R_nokit.lib: library not found") as caught:
        sta.chain_libraries(CHAIN, CI, "nokit")
    print(f"missing library fails: {caught.value}")


# SDF round trip

@pytest.mark.parametrize("sense", ["low", "high"])
def test_sdf_round_trip(tmp_path, sense):
    timed, read, differences = sta.round_trip(CHAIN, libraries(), tmp_path, sense)
    print(f"XOR2 B {sense}: SPEF session {timed.rise:.4f} / {timed.fall:.4f} ps, SDF session {read.rise:.4f} / "
          f"{read.fall:.4f} ps")
    assert all(abs(value) <= sta.ROUND_TRIP_PS for value in differences.values())
    assert read.annotation["total"][2] == 0

    # Each sense of XOR2 A has its own conditional entry
    positive = sta.sdf_iopath(timed.sdf, "u3", "A", "Y", cond=arcs.sdf_condition("!B"))
    negative = sta.sdf_iopath(timed.sdf, "u3", "A", "Y", cond="B")
    print(f"u3 A to Y: {positive} ps with B low, {negative} ps with B high")
    assert positive != negative

    # Confirm the comparison catches a miss
    with pytest.raises(CornerwatchError, match="misses by more than 0.1 ps: rise"):
        sta.compare_round_trip(timed, dataclasses.replace(read, rise=timed.rise + 0.15))


def test_round_trip_without_sdf_cond_misses(tmp_path):
    print("R4-1: without sdf_cond, the SDF session with XOR2 B high misses the SPEF session")
    with pytest.raises(CornerwatchError, match="misses by more than 0.1 ps") as caught:
        sta.round_trip(CHAIN, without_sdf_cond(tmp_path / "lib"), tmp_path, "high")
    print(f"round trip fails: {caught.value}")


# SDF entries

def test_sdf_iopath_reads_conditions(tmp_path):
    path = tmp_path / "made_up.sdf"
    path.write_text('(DELAYFILE (SDFVERSION "3.0") (DESIGN "chain") (TIMESCALE 1ns)\n'
                    ' (CELL (CELLTYPE "X") (INSTANCE u3) (DELAY (ABSOLUTE\n'
                    '  (IOPATH A Y (0.010::0.011) (0.008::0.009))\n'
                    '  (IOPATH A Y (0.017::0.018) (0.013::0.014))\n'
                    '  (COND ~B (IOPATH A Y (0.020::0.021) (0.015::0.016)))\n'
                    '  (IOPATH B Y (0.005))))))\n')
    assert sta.sdf_iopath(path, "u3", "A", "Y", cond="~B") == pytest.approx((21.0, 16.0))
    assert sta.sdf_iopath(path, "u3", "A", "Y", cond="~B", field="min") == pytest.approx((20.0, 15.0))
    assert sta.sdf_iopath(path, "u3", "B", "Y") == pytest.approx((5.0, 5.0))
    with pytest.raises(CornerwatchError, match="2 entries for u3 IOPATH A Y, one expected") as caught:
        sta.sdf_iopath(path, "u3", "A", "Y")
    print(f"two unconditioned entries of one arc fail: {caught.value}")
    with pytest.raises(CornerwatchError, match="0 entries for u4 IOPATH A Y"):
        sta.sdf_iopath(path, "u4", "A", "Y")


def test_sdf_iopath_against_hand_interpolation(tmp_path):
    timed = sta.run_sta(CHAIN, libraries(), tmp_path, "low")
    rise, fall = sta.sdf_iopath(timed.sdf, "u1", "A", "Y")
    library = libraries()[0]
    header = kitlib.read_header(library)
    cell = kitlib.read_cell(library, STAGES[0].cell)
    arc = next(arc for arc in cell.timing if arc.related_pin == "A" and arc.output == "Y")

    # u1 drives the SPEF ladder, so the load at which OpenSTA reads its table is the effective
    # capacitance of the ladder's pi model (report_dcalc's Ceff), not the 5 fF wire plus the pin cap
    # of u2.A1 that the path report's Cap column gives; the SDF holds the delay at the former
    hand = {}
    for edge, sdf_delay in (("rise", rise), ("fall", fall)):
        driver = timed.driver[edge]
        table = arc.tables[f"cell_{edge}"]
        assert table.variables == (kitlib.SLEW_VARIABLE, kitlib.LOAD_VARIABLE)
        hand[edge] = kitlib.bilinear(table, driver.input_slew / header.time_scale_ps,
                                     driver.load / header.load_scale_ff) * header.time_scale_ps
        total = kitlib.bilinear(table, driver.input_slew / header.time_scale_ps,
                                timed.stages[edge][0].load / header.load_scale_ff) * header.time_scale_ps
        print(f"u1 A to Y {edge}: SDF {sdf_delay:.4f} ps, hand {hand[edge]:.4f} ps at {driver.input_slew:.4f} ps "
              f"and Ceff {driver.load:.4f} fF ({total:.4f} ps at the total {timed.stages[edge][0].load:.4f} fF)")
        assert driver.load == pytest.approx(driver.pi_model["Ceff"])
        assert driver.input_slew == pytest.approx(INPUT_SLEW_PS)
        assert abs(sdf_delay - hand[edge]) < HAND_PS

    # Confirm a swapped edge or a doubled delay would miss
    assert abs(rise - hand["fall"]) > HAND_PS and abs(fall - hand["rise"]) > HAND_PS
    assert abs(2 * rise - hand["rise"]) > HAND_PS and abs(2 * fall - hand["fall"]) > HAND_PS


# OpenSTA sessions that stop

def test_time_out_fails(tmp_path):
    script = tmp_path / "slow.tcl"
    script.write_text("after 5000\n")
    with pytest.raises(CornerwatchError, match="slow.log: OpenSTA did not finish in 0.5 s") as caught:
        sta.run_session(script, tmp_path, "slow", timeout=0.5)
    print(f"time-out fails: {caught.value}")


def test_non_zero_exit_fails(tmp_path):
    script = tmp_path / "stop.tcl"
    script.write_text("read_liberty missing.lib\n")
    message = r"stop.log: OpenSTA stopped \(exit 1\): Error: .*missing.lib"
    with pytest.raises(CornerwatchError, match=message) as caught:
        sta.run_session(script, tmp_path, "stop")
    print(f"non-zero exit fails: {caught.value}")


# Slew study

def hand_bilinear(table, slew, load):
    """Bilinear interpolation of a slew by load table between its four neighbouring entries, by hand."""
    i = max(k for k in range(len(table.index_1) - 1) if table.index_1[k] <= slew)
    j = max(k for k in range(len(table.index_2) - 1) if table.index_2[k] <= load)
    x0, x1 = table.index_1[i], table.index_1[i + 1]
    y0, y1 = table.index_2[j], table.index_2[j + 1]
    v = table.values
    t, u = (slew - x0) / (x1 - x0), (load - y0) / (y1 - y0)
    return ((1 - t) * (1 - u) * v[i][j] + (1 - t) * u * v[i][j + 1]
            + t * (1 - u) * v[i + 1][j] + t * u * v[i + 1][j + 1])


def low_study_own_path(study, edge):
    """OpenSTA's own path delay of the study's first session."""
    own = study.enabled.log.parent.parent / "own" / "slews.log"
    return sta.chain_timing(CHAIN, sta.check_log(own.read_text(), own, sta.slew_sections(len(STAGES))), own,
                            study.sense, sta.library_header(libraries())).__getattribute__(edge)


@pytest.fixture(scope="module")
def low_study(tmp_path_factory):
    return sta.slew_study(CHAIN, libraries(), tmp_path_factory.mktemp("slews"), "low")


def test_slew_study_against_hand_interpolation(low_study):
    """With XOR2 B low the `when !B` arc of u3 is enabled and the `when B` arc disabled; OpenSTA still
    gives u3/Y the disabled arc's slew, read at the other input edge's slew."""
    study = low_study
    header = sta.library_header(libraries())
    u3 = STAGES[2]
    library = next(path for path in libraries() if kitlib.flavour_of(u3.cell) in path.name.split("_"))
    cell = kitlib.read_cell(library, u3.cell)
    arcs = {arc.when: arc for arc in cell.timing if arc.related_pin == u3.input and arc.output == u3.output}
    assert set(arcs) == {"B", "!B"}
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        own = study.own[edge][2]
        crossed = study.own[other][2]
        key = f"{own.output_edge}_transition"
        enabled = hand_bilinear(arcs["!B"].tables[key], own.input_slew / header.time_scale_ps,
                                own.load / header.load_scale_ff) * header.time_scale_ps
        disabled = hand_bilinear(arcs["B"].tables[key], crossed.input_slew / header.time_scale_ps,
                                 own.load / header.load_scale_ff) * header.time_scale_ps
        print(f"u3 {own.input_edge} -> {own.output_edge} (path input {edge}): enabled arc {own.enabled:.4f} ps, hand "
              f"{enabled:.4f} ps at {own.input_slew:.4f} ps and {own.load:.4f} fF; OpenSTA's own {own.propagated:.4f} "
              f"ps, the `when B` arc by hand {disabled:.4f} ps at {crossed.input_slew:.4f} ps")
        assert abs(own.enabled - enabled) < HAND_PS
        assert abs(own.propagated - disabled) < HAND_PS
        assert own.propagated > own.enabled + 1.0

        # The other arc's table, or the other edge's, misses
        wrong = hand_bilinear(arcs["B"].tables[key], own.input_slew / header.time_scale_ps,
                              own.load / header.load_scale_ff) * header.time_scale_ps
        swapped = hand_bilinear(arcs["!B"].tables["rise_transition" if own.output_edge == "fall" else "fall_transition"],
                                own.input_slew / header.time_scale_ps, own.load / header.load_scale_ff)
        assert abs(own.enabled - wrong) > HAND_PS
        assert abs(own.enabled - swapped * header.time_scale_ps) > HAND_PS

        # The assigned session carries the enabled slew on u3/Y
        assert (f"{u3.name}/{u3.output}", own.output_edge, pytest.approx(own.enabled)) in study.assigned
        assert study.enabled.stages[edge][2].output_slew == pytest.approx(own.enabled, abs=1e-3)
    assert study.enabled.rise < low_study_own_path(study, "rise")
    print(f"path with the enabled slews: {study.enabled.rise:.4f} ps rising, {study.enabled.fall:.4f} ps falling "
          f"in {study.sessions} sessions")


def test_slew_study_leaves_the_high_sense_alone(tmp_path):
    """With XOR2 B high the enabled `when B` arc gives the larger slew, so no slew is assigned at
    0.70 V and the path is OpenSTA's own."""
    study = sta.slew_study(CHAIN, libraries(), tmp_path, "high")
    timed = sta.run_sta(CHAIN, libraries(), tmp_path / "own", "high")
    print(f"XOR2 B high: {study.assigned} assigned, path {study.enabled.rise:.4f} / {study.enabled.fall:.4f} ps "
          f"against {timed.rise:.4f} / {timed.fall:.4f} ps")
    assert study.assigned == [] and study.sessions == 1
    assert (study.enabled.rise, study.enabled.fall) == (pytest.approx(timed.rise), pytest.approx(timed.fall))


def dcalc_arc(input_edge, output_edge, slew=None):
    table = {"input_slew": 20.0, "load": 0.5, "delay": 10.0, "output_slew": slew or 5.0}
    if slew is not None:
        table = [{"input_slew": 20.0, "load": 0.5, "delay": 10.0},
                 {"input_slew": 20.0, "load": 0.5, "output_slew": slew, "driver_slew": slew}]
    return {"from": "A", "to": "Y", "input_edge": input_edge, "output_edge": output_edge,
            "tables": table if isinstance(table, list) else [table], "pi_model": {}}


def test_enabled_arc_takes_the_path_edges_in_both_orders():
    u3 = STAGES[2]
    timing = sta.StageTiming(instance="u3", cell=u3.cell, input_edge="fall", output_edge="fall", input_slew=20.0,
                             wire_delay=0.0, delay=10.0, output_slew=15.0, load=0.5)
    enabled, disabled = dcalc_arc("fall", "fall", 8.0), dcalc_arc("rise", "fall", 15.0)
    for arcs in ([enabled, disabled], [disabled, enabled]):
        print(f"slews: the arc from A fall to Y fall of {[arc['input_edge'] for arc in arcs]} is the enabled one")
        assert sta.enabled_arc({"arcs": arcs}, u3, timing, "log") == (0.5, 8.0)


@pytest.mark.parametrize("arcs, message", [
    ([dcalc_arc("rise", "fall", 15.0)], "0 arcs of u3 from A fall to Y fall"),
    ([dcalc_arc("fall", "fall", 8.0), dcalc_arc("fall", "fall", 9.0)], "2 arcs of u3 from A fall to Y fall"),
    ([dcalc_arc("fall", "fall")], "0 slew tables with a driver waveform slew"),
], ids=["no arc", "two arcs", "no driver slew"])
def test_enabled_arc_that_is_not_one_fails(arcs, message):
    u3 = STAGES[2]
    timing = sta.StageTiming(instance="u3", cell=u3.cell, input_edge="fall", output_edge="fall", input_slew=20.0,
                             wire_delay=0.0, delay=10.0, output_slew=15.0, load=0.5)
    with pytest.raises(CornerwatchError, match=message) as caught:
        sta.enabled_arc({"arcs": arcs}, u3, timing, "log")
    print(f"slews: {caught.value}")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("== dcalc u3/A u3/Y", "== dcalc u3/A"),
     r"delay calculation section names 1 pins"),
    (lambda text: text.replace("Driver waveform slew", "Driver slew", 1),
     r"line not placed in the delay calculation report: Driver slew"),
    (lambda text: text[:text.index("== dcalc u3/A u3/Y")] + text[text.index("== dcalc u4/A u4/Y"):],
     r"section 'end' where 'dcalc' is due"),
    (lambda text: text[:text.index("== dcalc u2/A1 u2/Y") + len("== dcalc u2/A1 u2/Y\n")]
     + text[text.index("== dcalc u3/A u3/Y"):],
     r"the delay calculation of u2/A1 to u2/Y has no arc"),
], ids=["one pin", "unplaced", "a stage missing", "no arc"])
def test_slew_log_check_fails(low_study, change, message):
    log = next((low_study.enabled.log.parent.parent / "own").glob("slews.log"))
    text = log.read_text()
    header = sta.library_header(libraries())
    sections = sta.slew_sections(len(STAGES))
    sta.check_log(text, log, sections, header)
    with pytest.raises(CornerwatchError, match=message) as caught:
        sta.check_log(change(text), log, sections, header)
    print(f"slew log check fails: {caught.value}")


@pytest.mark.parametrize("setting", ["set sta_cond_default_arcs_enabled 0", "set sta_cond_default_arcs_enabled 1",
                                     "set_logic_zero [get_ports u3_B]"])
def test_no_variable_keeps_the_disabled_arc_slew_out(low_study, tmp_path, setting):
    """OpenSTA 3.1.0 gives u3/Y the disabled arc's slew with either value of the one variable on
    conditional arcs, and with set_logic_zero on XOR2 B as well as set_case_analysis."""
    own = low_study.own["rise"][2]
    folder = low_study.enabled.log.parent.parent / "own"
    script = tmp_path / "setting.tcl"
    script.write_text(f"cd {folder}\nsource setup.tcl\nsource {sta.SCRIPTS / 'chain_common.tcl'}\n"
                      "read_chain $libraries $netlist $top\nread_spef $spef\n"
                      "constrain_chain $case_values $input_port $input_transition $output_port $output_load\n"
                      f"{setting}\nreport_checks -unconstrained -rise_from [get_ports in] -to [get_ports out] "
                      "-fields {slew} -digits 4\n")
    _, text = sta.run_session(script, tmp_path, "setting")
    (line,) = [line for line in text.splitlines() if line.rstrip().endswith(f"u3/Y ({STAGES[2].cell})")]
    slew = float(line.split()[0])
    print(f"{setting}: u3/Y {slew:.4f} ps, the disabled arc's {own.propagated:.4f}, the enabled {own.enabled:.4f}")
    assert slew == pytest.approx(own.propagated, abs=1e-3)


# Adder chain

FULL_ADDER = "FAx1_ASAP7_75t_L"

# The two senses of FAx1 A to SN as the written library gives them
SN_WHEN = {"differ": ("positive_unate", "(B * !CI) + (!B * CI)"), "agree": ("negative_unate", "(B * CI) + (!B * !CI)")}


def test_adder_netlist_loads_the_carry_output(tmp_path):
    text = sta.write_netlist(ADDER_CHAIN, tmp_path / "chain.v").read_text()
    print(text)
    assert "module chain (in, out, u2_A2, u2_B1, u2_B2, u3_B, u4_B, u4_C, u5_B, u5_CI, u5_CON);" in text
    assert "  output u5_CON;" in text and "  input u5_CI;" in text
    assert "  FAx1_ASAP7_75t_L u5 (.A(n5), .B(u5_B), .CI(u5_CI), .SN(n6), .CON(u5_CON));" in text
    assert "  BUFx2_ASAP7_75t_SL u6 (.A(n6), .Y(out));" in text
    assert "  wire n6;" in text and "n7" not in text


@pytest.mark.parametrize("sense, values", [
    ("low_differ", {"u3_B": 0, "u5_B": 0, "u5_CI": 1}),
    ("low_agree", {"u3_B": 0, "u5_B": 0, "u5_CI": 0}),
    ("high_differ", {"u3_B": 1, "u5_B": 0, "u5_CI": 1}),
    ("high_agree", {"u3_B": 1, "u5_B": 0, "u5_CI": 0}),
])
def test_adder_case_values_of_each_sense(tmp_path, sense, values):
    header = sta.library_header(libraries())
    sta.write_setup(ADDER_CHAIN, tmp_path, libraries(), header, sense, tmp_path / "chain.sdf")
    setup = (tmp_path / sta.SETUP).read_text()
    held = dict(re.findall(r"^  (u\d_\w+) (\d)$", setup.split("set case_values {")[1].split("}")[0], re.M))
    print(f"adder, {sense}: OpenSTA holds {held}")
    assert {port: int(value) for port, value in held.items()} == {
        "u2_A2": 1, "u2_B1": 0, "u2_B2": 0, "u4_B": 0, "u4_C": 1, **values}
    assert f"set side_loads {{\n  u5_CON {CARRY_LOAD_FF / header.load_scale_ff:g}\n}}" in setup
    assert f"# Timed case of the adder chain, sense {sense}" in setup

    print("chain: the five-stage chain's setup names no side load")
    sta.write_setup(CHAIN, tmp_path, libraries(), header, "low", tmp_path / "chain.sdf")
    assert "side_loads" not in (tmp_path / sta.SETUP).read_text()


def test_library_without_the_adder_fails():
    with pytest.raises(CornerwatchError, match="cornerwatch_L_tt_0p70v_25c.lib: the library holds no "
                                               "FAx1_ASAP7_75t_L") as caught:
        sta.chain_libraries(ADDER_CHAIN, CI, CORNER)
    print(f"library without FAx1 L fails: {caught.value}")


@pytest.fixture(scope="module")
def adder_libraries(tmp_path_factory):
    """The CI libraries at the CI corner with a fourth that holds FAx1 L alone, written from its committed
    baseline by the liberty stage."""
    folder = tmp_path_factory.mktemp("adder")
    job = load_job(ROOT / "config" / "full.toml")
    (written,), _ = liberty.write_libraries([FULL_ADDER], [corner_by_name(CORNER)], job["set"], build=folder,
                                            workers=2, budget=job["budget"])
    alone = folder / f"cornerwatch_FAx1_{CORNER}.lib"
    alone.write_text(written.read_text().replace(f"library ({written.stem})", f"library ({alone.stem})", 1))
    print(f"adder: {FULL_ADDER} written at {CORNER} into {alone}")
    return [*libraries(), alone]


def test_fax1_sense_arcs_keep_their_sdf_conditions(adder_libraries, tmp_path):
    """FAx1 A to SN has one arc a sense, each with a joined when and sdf_cond. The SDF that OpenSTA writes
    must hold each under its own COND, and read_sdf must give each sense its own delay. OpenSTA 3.1.0
    matches no arc to (B & ~CI) | (~B & CI), with a blank after each &, so the sdf_cond is written
    without blanks beside & (DR-57)."""
    cell = kitlib.read_cell(adder_libraries[-1], FULL_ADDER)
    found = {(arc.timing_sense, arc.when) for arc in cell.timing if (arc.related_pin, arc.output) == ("A", "SN")}
    assert found == set(SN_WHEN.values())
    text = adder_libraries[-1].read_text()
    assert 'sdf_cond : "(B&~CI) | (~B&CI)";' in text and 'sdf_cond : "(B&CI) | (~B&~CI)";' in text

    # Write the SDF with B and CI differing, and take both entries from it
    timed = sta.run_sta(ADDER_CHAIN, adder_libraries, tmp_path / "spef", "low_differ")
    entries = {relation: sta.sdf_iopath(timed.sdf, "u5", "A", "SN", cond=arcs.sdf_condition(when))
               for relation, (_, when) in SN_WHEN.items()}
    print(f"u5 A to SN in the SDF: {entries['differ']} ps where B and CI differ, {entries['agree']} ps where "
          f"they agree")
    assert min(abs(entries["differ"][k] - entries["agree"][k]) for k in (0, 1)) > 10.0

    # Read that one SDF in each sense; the enabled arc's entry must time u5
    for relation, (sense, _) in SN_WHEN.items():
        print(f"{relation}: reading the SDF back with B low and CI {'high' if relation == 'differ' else 'low'}")
        read = sta.read_back(ADDER_CHAIN, adder_libraries, tmp_path / relation, f"low_{relation}", timed.sdf)
        for edge in ("rise", "fall"):
            u5 = read.stages[edge][4]
            index = 0 if u5.output_edge == "rise" else 1
            print(f"{relation}, path input {edge}: u5 A {u5.input_edge} to SN {u5.output_edge} {u5.delay:.4f} ps, "
                  f"the SDF entry {entries[relation][index]:.4f} ps")
            assert (u5.input_edge == u5.output_edge) == (sense == "positive_unate")
            assert u5.delay == pytest.approx(entries[relation][index], abs=1e-3)


def test_adder_chain_times_each_sense_with_spef(adder_libraries, tmp_path):
    delays = {}
    for sense in ADDER_CHAIN.senses:
        timed = sta.run_sta(ADDER_CHAIN, adder_libraries, tmp_path / sense.name, sense.name)
        stages = timed.stages["rise"]
        print(f"adder chain, {sense.text}: path {timed.rise:.4f} / {timed.fall:.4f} ps, u5 A {stages[4].input_edge} "
              f"to SN {stages[4].output_edge} in {stages[4].delay:.4f} ps")
        assert [stage.instance for stage in stages] == [stage.name for stage in ADDER_CHAIN.stages]
        assert (stages[4].input_edge == stages[4].output_edge) == sense.name.endswith("differ")
        assert stages[5].output_edge == ("rise" if pathsim.levels(ADDER_CHAIN, sense)["out"] == (0, 1) else "fall")
        delays[sense.name] = stages[4].delay

    print("adder chain: u5 takes the arc of its sense")
    assert abs(delays["low_differ"] - delays["low_agree"]) > 10.0
