# ---------------------------------------------------------------------------
# conftest.py : switching sequence of the extracted mux4, shared by tests
# ---------------------------------------------------------------------------
# Eleven ngspice runs, one per corner, one thread each, on the mux4 from
# `signoff extract`. The safe-operating-area items and the booster's Vgs are
# both read from these runs, so that no test repeats the transient.

from pathlib import Path
from typing import NamedTuple

import pytest

import hydrant.soa as soa
from hydrant.corners import load_corners
from hydrant.lut import Table
from hydrant.sizing import load_sizing
from tests.extraction import extracted_copy

REPO    = Path(__file__).resolve().parents[1]
CORNERS = load_corners(REPO / "signoff" / "mux4.limits.toml")


class SequenceRuns(NamedTuple):
    netlist: Path
    folder: Path
    results: dict

    def raw(self, corner):
        return self.folder / corner / soa.RAW


@pytest.fixture(scope="session")
def mux4_sequence(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sequence")
    netlist = extracted_copy("mux4", folder)

    runs = []

    def counted(corner, netlist, run_folder, lut):
        runs.append(corner.name)
        return soa.run_soa(corner, netlist, run_folder, lut)

    found, errors = soa.run_corners(CORNERS, netlist, folder / "runs", lut=REPO / "build" / "lut",
                                    bench=counted, log=lambda line: None)
    assert not errors, errors
    assert sorted(runs) == sorted(corner.name for corner in CORNERS)
    return SequenceRuns(netlist, folder / "runs", found)


# ---------------------------------------------------------------------------
# the sizing and the tt table, for the model tests
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sizing():
    return load_sizing(REPO / "design" / "mux4.sizing.toml")


@pytest.fixture(scope="module")
def tt():
    # built by make before the tests; a missing table fails here
    return Table(REPO / "build" / "lut" / "tt.npz")
