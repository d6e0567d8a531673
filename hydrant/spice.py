# ---------------------------------------------------------------------------
# spice.py : one ngspice run in a folder of its own, and its printed values
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

from hydrant import HydrantError

# a line that a deck prints with 'echo' or 'print': name = value
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
RUN_LIMIT_S = 600


class SpiceError(HydrantError):
    pass


def run_ngspice(deck_text, folder, name="deck"):
    """Runs ngspice in batch mode on one deck, with one thread, and returns its output.

    The deck is written to folder/NAME.cir and the output to folder/NAME.out.
    A missing ngspice, a non-zero exit or an error line in the output fails.
    """
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.cir"
    deck.write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck}: ngspice did not end within {RUN_LIMIT_S} s") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited with {result.returncode}; see {name}.out")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "could not find a valid modelname" in lowered \
                or "unable to find definition of model" in lowered:
            raise SpiceError(f"{deck}: {line.strip()}")
    return output


def read_values(output, names):
    """Reads each named value from lines 'name = number'; a missing or garbled one fails."""
    found = {}
    for line in output.splitlines():
        match = VALUE_LINE.match(line)
        if match and match.group(1).lower() in names:
            key, text = match.group(1).lower(), match.group(2)
            try:
                found[key] = float(text)
            except ValueError:
                raise SpiceError(f"value of {key} is not a number: '{text}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"ngspice printed no value for {', '.join(missing)}")
    return found
