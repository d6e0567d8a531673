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
# worst figure of its corner and rule. The figures are those of the schematic
# mux4 of form S in the run of runs/soa-report-schematic.txt. The layout of
# form S is drawn, but the sequence was not run on its extracted netlist, whose
# cost a run is several times that of the plain phase (runs/ci-budget.md,
# section 6), so these items are not confirmed after extraction.
#
# DN of a channel that last passed 1.2 V keeps its gate near 2.3 V until that
# channel turns on again, so another channel driving out to 0 V puts more than
# 1.95 V between DN's gate and out. When a channel first turns on, CB2 has never
# been charged, and the fall of its bottom plate takes the top plate t well
# under vdd, forward biasing the vdd junctions of the top charge and the gate
# set in that well. Smaller drain-junction items come from the join of the
# never-used channel 3, whose gate floats up with out, and from the timer's
# long inverters, whose outputs the 0.2 ns edges kick past the rails. The
# gate-bulk items are devices counted off at their threshold crossing with a
# boosted gate or well (MN, DN, the booster's gate set as phi falls, and the
# dummy booster's gate keep once out falls), as in design review section 6.
GATE_BULK = {
    "tt":      "booster gate set 1.970 V",
    "tt_cold": "booster gate set 2.084 V, DN 1.955 V, MN 1.954 V",
    "ss_cold": "booster gate set 2.166 V, dummy gate keep 2.146 V, DN 2.008 V, MN 2.005 V",
    "ss_hot":  "booster gate set 1.958 V",
    "ff_cold": "booster gate set 1.994 V",
    "sf_cold": "booster gate set 2.235 V",
    "sf_hot":  "booster gate set 2.015 V",
    "fs_cold": "dummy gate keep 2.132 V, DN 2.018 V, MN 2.015 V",
}

#            DN oxide  top plate  join   timer
FIGURES = {
    "tt":      (2.052, 0.684, 0.413, 0.354),
    "tt_cold": (1.997, 0.584, None,  0.338),
    "tt_hot":  (2.171, 0.740, 0.467, 0.365),
    "ss_cold": (1.978, 0.438, None,  0.331),
    "ss_hot":  (2.086, 0.729, 0.492, 0.362),
    "ff_cold": (2.008, 0.593, None,  0.344),
    "ff_hot":  (2.175, 0.753, 0.437, 0.363),
    "sf_cold": (1.982, 0.382, None,  0.337),
    "sf_hot":  (2.066, 0.759, 0.453, 0.369),
    "fs_cold": (2.027, 0.574, None,  0.344),
    "fs_hot":  (2.163, 0.707, 0.349, 0.397),
}


def listed_misses():
    misses = {(corner, "gate-bulk off"): f"counted off at the threshold with a boosted gate or well: {text}"
              for corner, text in GATE_BULK.items()}
    for corner, (oxide, top_plate, join, timer) in FIGURES.items():
        for rule in ("gate-source", "gate-drain"):
            misses[corner, rule] = f"DN's gate held boosted while out is driven to 0 V: {oxide:.3f} V"
        misses[corner, "source junction"] = f"dummy gate set as CB2 first charges: {top_plate:.3f} V"
        others = (f", join of the unused channel {join:.3f} V" if join else "") + f", timer {timer:.3f} V"
        misses[corner, "drain junction"] = f"dummy top charge as CB2 first charges: {top_plate:.3f} V{others}"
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
