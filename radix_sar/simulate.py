"""ngspice runs in a signoff run folder, and the values that they print."""

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class BenchError(RuntimeError):
    """A transistor run that failed or gave no usable result."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this under signoff")
    return value


def ngspice(deck):
    """Run one deck in its own folder; the log's text, or BenchError on any error."""
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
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
