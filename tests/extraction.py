# ---------------------------------------------------------------------------
# extraction.py : a cell from signoff extract, copied for one test
# ---------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]


def extracted_copy(cell, folder):
    """Runs `signoff extract` on a cell and copies its netlist into folder.

    The copy keeps a test's runs on one netlist, because another test's
    extraction rewrites the shared one in build/extracted.
    """
    result = subprocess.run(["signoff", "extract", "signoff/mux4.toml", cell], cwd=REPO,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    extracted = REPO / "build" / "extracted" / f"{cell}.spice"
    assert extracted.is_file(), f"signoff extract wrote no {extracted}"
    return Path(shutil.copyfile(extracted, Path(folder) / extracted.name))
