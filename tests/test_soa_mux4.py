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

# Listed misses, also open in signoff/pending (hydrant:check:soa). Every NMOS
# whose gate is the boosted node (MN, the bottom switch and the gate keep)
# passes its threshold with its channel near 1.2 V at each turn-off, or sits
# near it while on at 1.2 V, so its gate is 1.2 V plus a threshold at full body
# bias above the substrate: 1.95 to 2.15 V at the cold corners. The rule counts
# gate-bulk from that threshold down, while the surface under the gate is
# still near the channel's potential.
MISSES = {(name, "gate-bulk off"): "gate-bulk at the threshold of a boosted NMOS passing 1.2 V"
          for name in ("tt_cold", "ss_cold", "ff_cold", "sf_cold", "fs_cold")}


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
