"""Decks of a command bench: the corner's header and cells, then the bench's own deck."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|\bmeas\w*\b.*\bfailed\b|"
                     r"timestep too small|no such (vector|file)", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


def compose(body, includes, sources=(), root=ROOT, values=None):
    """Title line of the body, the includes, the project's sources, then the rest of the body.

    The sources and the body are copied in with $ROOT and each key of values resolved.
    """
    lines = Path(body).read_text().splitlines()
    if not lines or not lines[0].strip():
        raise BenchError(f"{body}: no title line")
    head = [lines[0]] + [f".include {Path(path).resolve()}" for path in includes]
    for source in sources:
        head += Path(source).read_text().splitlines()
    text = "\n".join(head + lines[1:]) + "\n"
    for key, value in {"$ROOT": str(root), **(values or {})}.items():
        text = text.replace(key, value)
    return text


def run(deck_text, folder, name):
    """Runs ngspice on the deck in folder and returns its log; any error fails."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{deck}: ngspice exit {result.returncode}, see {log}")
    failures = [line for line in text.splitlines() if FAILURE.search(line)]
    if failures:
        raise BenchError(f"{deck}: {failures[0].strip()}")
    return text


def figure(log, name):
    """The one value that a deck echoed as 'name = number'."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{name}: found {len(values)} values")
    try:
        value = float(values[0])
    except ValueError:
        raise BenchError(f"{name}: {values[0]} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name}: {values[0]} is not finite")
    return value


def report(bench, measure):
    """Prints each figure that measure returns as 'name = value'; any failure exits 1."""
    try:
        figures = measure()
    except (BenchError, ValueError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
