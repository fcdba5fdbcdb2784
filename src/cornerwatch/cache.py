# Result cache
import functools
import hashlib
import json
import os
import subprocess
from pathlib import Path

from .errors import CornerwatchError

MEASURE_SOURCE = Path(__file__).with_name("measure.py")


@functools.lru_cache(maxsize=1)
def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise CornerwatchError("ngspice not found on PATH") from None
    return result.stdout


@functools.lru_cache(maxsize=32)
def file_digest(path):
    path = Path(path)
    if not path.is_file():
        raise CornerwatchError(f"{path}: file not found")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def deck_key(deck, netlist, model, spiceinit, osdi, measure_source=MEASURE_SOURCE):
    """SHA-256 over every input that can change a measured number."""
    digest = hashlib.sha256()
    for label, text in (("deck", deck), ("spiceinit", spiceinit), ("ngspice", ngspice_version())):
        digest.update(f"{label}\0{text}\0".encode())

    # Hash the loaded files by content, since a rebuilt OSDI library keeps its path
    for label, path in (("netlist", netlist), ("model", model), ("osdi", osdi), ("measure", measure_source)):
        digest.update(f"{label}\0{file_digest(path)}\0".encode())
    return digest.hexdigest()


def input_digests(deck, netlist, model, spiceinit, osdi, measure_source=MEASURE_SOURCE):
    """SHA-256 of each of the seven inputs that deck_key hashes, by name."""
    digests = {label: hashlib.sha256(text.encode()).hexdigest()
               for label, text in (("deck", deck), ("spiceinit", spiceinit), ("ngspice", ngspice_version()))}
    for label, path in (("netlist", netlist), ("model", model), ("osdi", osdi), ("measure", measure_source)):
        digests[label] = file_digest(path)
    return digests


class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)

    def path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key):
        path = self.path(key)
        if not path.is_file():
            return None
        try:
            entry = json.loads(path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise CornerwatchError(f"{path}: garbled cache entry ({error}); delete it to rerun") from None
        if not isinstance(entry, dict) or entry.get("key") != key or not isinstance(entry.get("results"), list):
            raise CornerwatchError(f"{path}: garbled cache entry (no key or results); delete it to rerun")
        for result in entry["results"]:
            check_result(result, path)
        return entry["results"]

    def put(self, key, results):
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(json.dumps({"key": key, "results": results}, sort_keys=True))
        temporary.replace(path)


def check_result(result, path):
    """A result is either {"failed": reason} or numbers by output, quantity or charge."""
    if not isinstance(result, dict):
        raise CornerwatchError(f"{path}: garbled cache entry (result is not a table)")
    if "failed" in result:
        if not isinstance(result["failed"], str):
            raise CornerwatchError(f"{path}: garbled cache entry (failure without a reason)")
        return
    for name, values in result.items():
        numbers = values.values() if isinstance(values, dict) else [values]
        for number in numbers:
            if not isinstance(number, (int, float)) or isinstance(number, bool):
                raise CornerwatchError(f"{path}: garbled cache entry ({name} holds {number!r})")


def run_digests(netlist, model, spiceinit, osdi, decks, measure_source=MEASURE_SOURCE):
    """The seven cache-key inputs of a cell's run; the deck digest covers the deck templates and the
    decks that the writer renders from them at fixed points."""
    digest = hashlib.sha256()
    for deck in decks:
        digest.update(f"{deck}\0".encode())
    digests = {"deck": digest.hexdigest(),
               "spiceinit": hashlib.sha256(spiceinit.encode()).hexdigest(),
               "ngspice": hashlib.sha256(ngspice_version().encode()).hexdigest()}
    for label, path in (("netlist", netlist), ("model", model), ("osdi", osdi), ("measure", measure_source)):
        digests[label] = file_digest(path)
    return digests


def project_commit(root):
    """HEAD of the project's checkout, marked when tracked files differ from it."""
    def git(*arguments):
        result = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True, check=False)
        return result.stdout.strip() if result.returncode == 0 else None
    head = git("rev-parse", "HEAD")
    if head is None:
        return "unknown (not a git checkout)"
    return head + ("-dirty" if git("status", "--porcelain", "--untracked-files=no") else "")
