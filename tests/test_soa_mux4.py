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
# worst figure of its corner and rule, from the run of the extracted mux4 in
# runs/soa-report.txt. Gate-source, gate-drain and drain-source hold at every
# corner since the release of held dummies and the rebuilt timer. The source
# junction rule fails at every corner, the drain junction rule at the six cold
# or room corners and the gate-bulk rule at four.
#
# When a channel first turns on, CB2 has never been charged, and the fall of
# its bottom plate takes the top plate t well under vdd, forward biasing the
# vdd junction of the dummy top charge in that well (channel 1's), and the
# drain y of the dummy gate set against the same well. The booster's gate set
# and gate keep are counted off at their threshold with their well or gate
# boosted at the cold slow corners, and at fs_cold channel 1's DN is counted
# off at the instant channel 0's enable releases it, its gate still boosted,
# before channel 0 has pulled out down (design review, section 6).
#            gate-bulk off                          t well junction              drain junction
FIGURES = {
    "tt":      (None,                                "dummy top charge 0.686 V",  "dummy gate set 0.361 V"),
    "tt_cold": ("booster gate set 1.983 V",          "dummy top charge 0.642 V",  "dummy gate set 0.400 V"),
    "tt_hot":  (None,                                "dummy top charge 0.654 V",  None),
    "ss_cold": ("booster gate keep 2.123 V",         "dummy top charge 0.619 V",  "dummy gate set 0.378 V"),
    "ss_hot":  (None,                                "dummy top charge 0.645 V",  None),
    "ff_cold": (None,                                "dummy top charge 0.692 V",  "dummy gate set 0.433 V"),
    "ff_hot":  (None,                                "dummy top charge 0.663 V",  None),
    "sf_cold": ("booster gate set 2.138 V",          "dummy top charge 0.658 V",  "dummy gate set 0.407 V"),
    "sf_hot":  (None,                                "dummy top charge 0.674 V",  None),
    "fs_cold": ("DN released while boosted 2.019 V", "dummy top charge 0.663 V",  "dummy gate set 0.411 V"),
    "fs_hot":  (None,                                "dummy top charge 0.632 V",  None),
}


def listed_misses():
    misses = {}
    for corner, (gate_bulk, top_plate, drain) in FIGURES.items():
        if gate_bulk:
            misses[corner, "gate-bulk off"] = f"counted off at the threshold with a boosted gate or well: {gate_bulk}"
        misses[corner, "source junction"] = f"t well's vdd junction as CB2 first charges: {top_plate}"
        if drain:
            misses[corner, "drain junction"] = f"drain forward biased against its t well: {drain}"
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
