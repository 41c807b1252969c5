"""ngspice runs in a signoff run folder, and the values that they print."""

import fcntl
import os
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# one lock file a core, shared by every bench of a sign-off run
SLOTS = ROOT / "build" / "core_slots"
SLOT_POLL_S = 0.2


class BenchError(RuntimeError):
    """A transistor run that failed or gave no usable result."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this under signoff")
    return value


@contextmanager
def core_slot(folder=SLOTS, count=None):
    """Holds one of the machine's cores for one ngspice process until the block ends.

    signoff keeps several benches going and each runs its decks side by
    side; with some 25 processes on eight cores each ran at half the speed
    that sharing alone would give (design notes, Simulation time), so a deck
    waits here until a core is free. The order in which decks run does not
    change what any of them computes.
    """
    folder.mkdir(parents=True, exist_ok=True)
    count = count or os.cpu_count() or 1
    while True:
        for index in range(count):
            handle = open(folder / f"core{index}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(SLOT_POLL_S)


def ngspice(deck):
    """Run one deck in its own folder, on a free core; the log's text, or BenchError on any error."""
    log = deck.with_suffix(".log")
    with open(log, "w") as output, core_slot():
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "\nError" in text or "FATAL" in text:
        raise BenchError(f"{deck.name} failed (exit {result.returncode}); see {log}")
    return text


def side_by_side(function, arguments):
    """function over each argument, one thread each; results in the order given."""
    arguments = list(arguments)
    with ThreadPoolExecutor(max_workers=len(arguments)) as pool:
        return list(pool.map(function, arguments))


def probe(text, name):
    """A value that a deck printed as 'name = value'."""
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            try:
                return float(parts[1].split()[0])
            except (ValueError, IndexError):
                raise BenchError(f"{name} is not a number: {line.strip()!r}") from None
    raise BenchError(f"the run printed no {name}")


def signoff_deck(folder, name, source, header, netlist, replacements=()):
    """A bench deck of the project with signoff's models and cells in front of its body."""
    title, _, body = source.read_text().replace("$ROOT", str(ROOT)).partition("\n")
    for old, new in replacements:
        if body.count(old) != 1:
            raise BenchError(f"{source.name} must hold {old.strip()!r} once")
        body = body.replace(old, new)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return deck
