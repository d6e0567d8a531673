# ---------------------------------------------------------------------------
# test_soa_mux4.py : safe operating area of the extracted mux4
# ---------------------------------------------------------------------------
# The switching sequence at every corner comes from the mux4_sequence fixture
# of conftest.py. Each corner and rule is an item of its own, so that a listed
# miss stands apart from the rules that hold.

from pathlib import Path

import pytest

import hydrant.soa as soa
from hydrant.corners import load_corners

REPO    = Path(__file__).resolve().parents[1]
CORNERS = load_corners(REPO / "signoff" / "mux4.limits.toml")
RULES   = tuple(soa.RULES)

# Listed misses, also open in signoff/pending (hydrant:check:soa), each with the
# worst figure of its corner and rule, from the run of the extracted mux4 of
# form S in runs/soa-report.txt. Every rule but drain-source fails at every
# corner. The worst device of each is channel 1's, named by its function.
#
# DN of a channel that last passed 1.2 V keeps its gate near 2.2 V until that
# channel turns on again, so another channel driving out to 0 V puts more than
# 1.95 V between DN's gate and out. When a channel first turns on, CB2 has never
# been charged, and the fall of its bottom plate takes the top plate t well
# under vdd, forward biasing the vdd junction of the top charge in that well.
# The dummy gate set, a PMOS in the t well, is counted off at its threshold
# with its well boosted, and so are the booster's gate set and its switch on g
# at the cold slow corners (design review, section 6). The dummy gate set's
# drain y is forward biased against its t well at every corner.
#            DN oxide  gate-bulk off                     top plate  drain junction
FIGURES = {
    "tt":      (2.146,    "dummy gate set 2.051 V",          0.713,     "dummy gate set 0.602 V"),
    "tt_cold": (2.137,    "dummy gate set 2.095 V",          0.667,     "dummy gate set 0.504 V"),
    "tt_hot":  (2.156,    "dummy gate set 1.982 V",          0.683,     "dummy gate set 0.537 V"),
    "ss_cold": (2.136,    "booster switch on g 2.127 V",     0.639,     "dummy gate set 0.475 V"),
    "ss_hot":  (2.152,    "dummy gate set 2.014 V",          0.674,     "dummy gate set 0.526 V"),
    "ff_cold": (2.139,    "dummy gate set 2.087 V",          0.705,     "dummy gate set 0.572 V"),
    "ff_hot":  (2.177,    "dummy gate set 1.962 V",          0.692,     "dummy gate set 0.543 V"),
    "sf_cold": (2.131,    "booster gate set 2.137 V",        0.674,     "dummy gate set 0.500 V"),
    "sf_hot":  (2.149,    "dummy gate set 2.045 V",          0.703,     "dummy gate set 0.512 V"),
    "fs_cold": (2.143,    "dummy gate set 2.083 V",          0.683,     "dummy gate set 0.567 V"),
    "fs_hot":  (2.187,    "dummy gate set 1.956 V",          0.657,     "dummy gate set 0.553 V"),
}


def listed_misses():
    misses = {}
    for corner, (oxide, gate_bulk, top_plate, drain) in FIGURES.items():
        for rule in ("gate-source", "gate-drain"):
            misses[corner, rule] = f"DN's gate held boosted while out is driven to 0 V: {oxide:.3f} V"
        misses[corner, "gate-bulk off"] = f"counted off at the threshold with a boosted gate or well: {gate_bulk}"
        misses[corner, "source junction"] = f"dummy top charge as CB2 first charges: {top_plate:.3f} V"
        misses[corner, "drain junction"] = f"drain forward biased against its well: {drain}"
    return misses


MISSES = listed_misses()


@pytest.fixture(scope="module")
def results(mux4_sequence):
    return mux4_sequence.results


def item(corner, rule):
    marks = []
    if (corner, rule) in MISSES:
        marks.append(pytest.mark.xfail(strict=True, reason=MISSES[corner, rule]))
    return pytest.param(corner, rule, marks=marks, id=f"{corner}-{rule.replace(' ', '_')}")


@pytest.mark.parametrize("corner, rule", [item(corner.name, rule) for corner in CORNERS for rule in RULES])
def test_rule_holds(results, corner, rule):
    worst = results[corner].worst(rule)
    print(f"{corner} {rule}: worst {worst.value:.3f} V at {worst.device} ({worst.model}), "
          f"{worst.time * 1e9:.2f} ns")
    failing = [finding for finding in results[corner].violations if finding.rule == rule]
    assert not failing, "; ".join(f"{finding.device} {finding.value:.3f} V" for finding in failing)
