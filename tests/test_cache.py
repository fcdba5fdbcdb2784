# Result cache tests
import shutil
from pathlib import Path

import pytest

from cornerwatch import cache
from cornerwatch.cache import Cache, deck_key
from cornerwatch.errors import CornerwatchError

CASES = Path(__file__).parent / "cases"
KEY = "ab" * 32
RESULT = {"Y": {"rise_delay": 22.2, "fall_delay": 23.6, "rise_slew": 11.0, "fall_slew": 10.0}}


def place(folder, case):
    """Put a case file where the cache looks for KEY."""
    store = Cache(folder)
    store.path(KEY).parent.mkdir(parents=True)
    shutil.copy(CASES / case, store.path(KEY))
    return store


@pytest.fixture
def inputs(tmp_path):
    """Deck inputs as small files, with the file digests cleared before and after."""
    cache.file_digest.cache_clear()
    files = {}
    for name, content in (("netlist", b"* netlist\n"), ("model", b"* model\n"),
                          ("osdi", bytes(range(64))), ("measure", b"# measure\n")):
        files[name] = tmp_path / f"{name}.bin"
        files[name].write_bytes(content)
    yield {"deck": "* deck\n.end\n", "spiceinit": "osdi fake.osdi\n", **files}
    cache.file_digest.cache_clear()


def key_of(inputs):
    return deck_key(inputs["deck"], inputs["netlist"], inputs["model"], inputs["spiceinit"],
                    inputs["osdi"], measure_source=inputs["measure"])


# Entries

def test_round_trip(tmp_path):
    print("cache: put then get gives the results back")
    store = Cache(tmp_path)
    results = [RESULT, {"Y": {"rise_delay": 1, "fall_delay": 2.5, "rise_slew": 3, "fall_slew": 4}}]
    store.put(KEY, results)
    assert store.path(KEY) == tmp_path / "ab" / f"{KEY}.json"
    assert store.get(KEY) == results


def test_missing_entry(tmp_path):
    print("cache: a missing entry is None")
    assert Cache(tmp_path).get(KEY) is None


def test_failed_round_trip(tmp_path):
    print("cache: a failed result keeps its reason")
    store = Cache(tmp_path)
    store.put(KEY, [{"failed": "Y does not settle"}, RESULT])
    assert store.get(KEY) == [{"failed": "Y does not settle"}, RESULT]


def test_charge_round_trip(tmp_path):
    print("cache: charges by edge round-trip")
    store = Cache(tmp_path)
    store.put(KEY, [{**RESULT, "charge": {"rise": 1.2e-16, "fall": 1.1e-16}}])
    assert store.get(KEY)[0]["charge"] == {"rise": 1.2e-16, "fall": 1.1e-16}


@pytest.mark.parametrize("case, reason", [
    ("cache_garbled.json", "garbled cache entry"),
    ("cache_other_key.json", "no key or results"),
    ("cache_string_number.json", "Y holds '22.2'"),
    ("cache_failed_no_reason.json", "failure without a reason"),
])
def test_bad_entry(tmp_path, case, reason):
    print(f"cache: {case} fails naming the entry")
    store = place(tmp_path, case)
    with pytest.raises(CornerwatchError) as error:
        store.get(KEY)
    assert str(store.path(KEY)) in str(error.value)
    assert reason in str(error.value)


def test_boolean_is_not_a_number(tmp_path):
    print("cache: true where a number belongs fails")
    store = Cache(tmp_path)
    store.put(KEY, [{"Y": {"rise_delay": True}}])
    with pytest.raises(CornerwatchError, match="Y holds True"):
        store.get(KEY)


# Keys

def test_key_stable(inputs):
    print("cache: the key is the same when nothing changes")
    first = key_of(inputs)
    cache.file_digest.cache_clear()
    assert key_of(inputs) == first
    assert len(first) == 64


@pytest.mark.parametrize("name", ["deck", "spiceinit"])
def test_key_follows_text(inputs, name):
    print(f"cache: the key changes with the {name} text")
    before = key_of(inputs)
    inputs[name] += "*\n"
    assert key_of(inputs) != before


@pytest.mark.parametrize("name", ["netlist", "model", "osdi", "measure"])
def test_key_follows_file(inputs, name):
    print(f"cache: the key changes with one byte of the {name} file at the same path")
    before = key_of(inputs)
    content = bytearray(inputs[name].read_bytes())
    content[3] ^= 1
    inputs[name].write_bytes(bytes(content))
    cache.file_digest.cache_clear()
    assert key_of(inputs) != before


def test_key_missing_file(inputs, tmp_path):
    print("cache: a missing input file fails naming it")
    inputs["osdi"] = tmp_path / "nokit.osdi"
    with pytest.raises(CornerwatchError, match="nokit.osdi: file not found"):
        key_of(inputs)
