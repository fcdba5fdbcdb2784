# Throughput bench tests
import re
import subprocess

from cornerwatch.bench import core_seconds, run_bench


def test_core_seconds_count_children():
    print("bench: a busy child process adds to the core-seconds")
    before = core_seconds()
    subprocess.run(["python3", "-c", "sum(range(3_000_000))"], check=True)
    assert core_seconds() - before > 0.01


def test_bench_prints_both_rates_and_their_ratio(capsys):
    print("bench: sixteen points through the characteriser, its fits and a bare ngspice loop")
    assert run_bench(count=16) == 0
    text = capsys.readouterr().out
    rates = [float(value) for value in re.findall(r"([\d.]+) points per core-second", text)]
    ratio = float(re.search(r"ratio\s+([\d.]+)", text).group(1))
    fit_ratio = float(re.search(r"fit ratio\s+([\d.]+)", text).group(1))
    fits = float(re.search(r"one round of fits of pin A, 4 surfaces with their kernel searches: ([\d.]+)", text).group(1))
    assert len(rates) == 3 and all(rate > 0 for rate in rates)
    assert abs(ratio - rates[0] / rates[1]) < 0.01 * ratio + 0.002
    assert abs(fit_ratio - rates[2] / rates[1]) < 0.01 * fit_ratio + 0.002
    assert fits > 0 and rates[2] < rates[0]
    assert "16 points in" in text and "0 failed" in text
