"""Batch ngspice runs and the figures they print."""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class SimulationError(RuntimeError):
    pass


def run(deck_text, folder, name="deck"):
    """Write the deck into its own folder, run ngspice on one thread, return the log text."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=folder, capture_output=True, text=True,
        env={**os.environ, "OMP_NUM_THREADS": "1"},
    )
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log}")
    return text


def figures(log_text, names):
    """The named figures printed as 'name = value'; a missing, failed or garbled one raises."""
    for line in log_text.splitlines():
        if re.search(r"\b(error|fatal)\b", line, re.IGNORECASE) and "warning" not in line.lower():
            raise SimulationError(f"the log reports an error: {line.strip()}")
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        key = match.group(1).lower()
        if key not in names:
            continue
        if key in found:
            raise SimulationError(f"{key} is printed twice")
        token = match.group(2)
        try:
            value = float(token)
        except ValueError:
            raise SimulationError(f"{key} = {token} is not a number (a measure that failed?)") from None
        if not math.isfinite(value):
            raise SimulationError(f"{key} = {token} is not finite")
        found[key] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no value printed for {', '.join(missing)}")
    return found


def run_all(jobs, workers=None, keep=()):
    """Run (callable, args, kwargs) jobs, one ngspice process each, on the given number of workers.
    An exception of a kind in keep is returned in place of that job's result; any other is raised."""
    workers = workers or os.cpu_count() or 1
    with ThreadPoolExecutor(workers) as pool:
        futures = [pool.submit(function, *args, **kwargs) for function, args, kwargs in jobs]
        results = []
        for future in futures:
            try:
                results.append(future.result())
            except keep as error:
                results.append(error)
        return results
