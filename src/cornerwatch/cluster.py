# Dask sessions
import shutil
import tempfile
import threading
from concurrent.futures import CancelledError
from pathlib import Path

from distributed import Client, KilledWorker, get_worker
from distributed.comm.core import CommClosedError

from . import kit
from .cache import file_digest, input_digests, ngspice_version
from .config import ROOT
from .errors import CornerwatchError
from .ngspice import deck_text, run_session, spiceinit_text

INPUTS = ("deck", "netlist", "model", "spiceinit", "ngspice", "osdi", "measure")

# Connection attempts and the timeout of each, the only limit here in seconds
CONNECT_ATTEMPTS = 3
CONNECT_SECONDS = 5

# Reruns of a session whose worker is lost, which the scheduler's allowed-failures must equal
RETRIES = 2

clients = {}
preparing = threading.Lock()


def connect(address):
    """Client of the scheduler at address, kept for the rest of the process."""
    if address in clients:
        return clients[address]

    # Try the scheduler a fixed number of times
    errors = []
    for _ in range(CONNECT_ATTEMPTS):
        try:
            client = Client(address, timeout=CONNECT_SECONDS, set_as_default=False)
            break
        except (OSError, ValueError) as error:
            errors.append(error)
    else:
        raise CornerwatchError(f"no Dask scheduler answers at {address} after {CONNECT_ATTEMPTS} connection "
                               f"attempts of {CONNECT_SECONDS} s each ({errors[-1]})")

    # Refuse a scheduler that reruns a lost worker's task another number of times
    allowed = client.run_on_scheduler(lambda dask_scheduler: dask_scheduler.allowed_failures)
    if allowed != RETRIES:
        client.close()
        raise CornerwatchError(f"the Dask scheduler at {address} reruns a lost worker's task {allowed} times, "
                               f"not {RETRIES} (start it with DASK_DISTRIBUTED__SCHEDULER__ALLOWED_FAILURES={RETRIES})")
    clients[address] = client
    return client


def disconnect():
    for client in clients.values():
        client.close()
    clients.clear()


def key_folder(folder):
    """The folder that keys a deck, relative to the project where it lies inside it."""
    folder = Path(folder)
    return folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder


def session_digests(session, netlist, folder):
    return input_digests(deck_text(session, netlist, folder), netlist, kit.model_file(session.process),
                         spiceinit_text(), kit.OSDI)


def run_on_worker(session, folder, thresholds):
    """Run a session with the worker's own kit and files in a fresh folder of its local directory.

    Returns the seven input digests of what ran, the results and the worker's address, or no
    digests and the error where the worker could not run it.
    """
    worker = get_worker()
    try:
        # Hash the files afresh, because a worker can outlive a change of its kit or ngspice
        file_digest.cache_clear()
        ngspice_version.cache_clear()

        # Prepare one netlist at a time, because a worker's threads share its build folder
        with preparing:
            netlist = kit.prepare(session.cell)
        digests = session_digests(session, netlist, ROOT / folder)
        run = Path(tempfile.mkdtemp(prefix="session-", dir=worker.local_directory))
        try:
            results = run_session(session, netlist, run, thresholds)
        finally:
            shutil.rmtree(run, ignore_errors=True)
    except Exception as error:
        return None, f"{type(error).__name__}: {error}", worker.address
    return digests, results, worker.address


def failed(session, reason):
    return [{"failed": reason} for _ in session.windows]


def session_name(session):
    return f"{session.cell} {session.process} {session.pin} {session.state_name} {session.temp:g} C"


def answer(client, future, session, folder, thresholds):
    """The worker's answer to a session, or none and the reason."""
    lost = []
    while True:
        try:
            return future.result(), None
        except KilledWorker:
            return None, f"cluster: lost its worker on {RETRIES + 1} tries"
        except (CommClosedError, CancelledError) as error:
            lost.append(error)
        except Exception as error:
            return None, f"cluster: the task failed ({error!r})"

        # Resubmit a session that the client lost, as the scheduler does for a lost worker
        if len(lost) > RETRIES:
            return None, f"cluster: lost on {len(lost)} tries ({lost[-1]!r})"
        future = client.submit(run_on_worker, session, folder, thresholds, pure=False)


def outcome(client, future, session, folder, thresholds, expected):
    """(results, verified) of one session; only verified results may be cached.

    A session that a worker could not run, or ran on inputs other than the client's, goes again to
    the workers not yet refused, at most RETRIES times.
    """
    refused = []
    while True:
        reply, reason = answer(client, future, session, folder, thresholds)
        if reply is None:
            break
        digests, results, worker = reply

        # Check all seven inputs
        if digests is None:
            reason = f"cluster: worker {worker} could not run it ({results})"
        elif len(results) != len(session.windows):
            reason = f"cluster: worker {worker} returned {len(results)} points of {len(session.windows)}"
        else:
            differing = [name for name in INPUTS if digests.get(name) != expected[name]]
            if not differing:
                return results, True
            reason = f"cluster: worker {worker} refused, inputs that differ from the client's: {', '.join(differing)}"
        print(f"[cluster] {session_name(session)}: {reason}", flush=True)

        # Send it to a worker not refused yet
        refused.append(worker)
        others = [address for address in client.scheduler_info()["workers"] if address not in refused]
        if not others or len(refused) > RETRIES:
            break
        future = client.submit(run_on_worker, session, folder, thresholds, pure=False, workers=others,
                               allow_other_workers=False)
    print(f"[cluster] {session_name(session)}: failed, {reason}", flush=True)
    return failed(session, reason), False


def run_sessions(address, sessions, netlists, thresholds, folder):
    """(results, verified) of each session in order, run on the cluster at address.

    Each session is checked against the digests of the deck written for folder, and a worker
    computes its own from its kit, its project and its ngspice.
    """
    client = connect(address)
    expected = [session_digests(session, netlists[session.cell], folder) for session in sessions]

    # Send every session, then take the answers in order
    relative = key_folder(folder)
    futures = [client.submit(run_on_worker, session, relative, thresholds, pure=False) for session in sessions]
    for position, session in enumerate(sessions):
        future, futures[position] = futures[position], None
        yield outcome(client, future, session, relative, thresholds, expected[position])
