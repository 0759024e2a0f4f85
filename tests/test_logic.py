"""tune_sar's own testbench in Icarus, one result per case."""

import re
import subprocess

import pytest

from conftest import require_tool

CASES = (
    ["review_25_45", "review_25_45_release_after_edge", "review_25_45_release_before_edge"]
    + [f"boundary_{edge}_{side}" for edge in (32, 16, 48, 8, 1, 63) for side in ("below", "above")]
    + [f"half_{point}_{side}" for point in ("31_5", "15_5", "47_5", "7_5", "0_5", "62_5")
       for side in ("below", "above")]
    + ["end_below_range", "end_0", "end_63_3", "end_64", "end_above_range"]
    + [f"sweep_{code}" for code in range(64)]
    + ["offset_40_5_plus", "offset_40_5_minus", "offset_25_7_plus", "offset_25_7_minus",
       "offset_dead_band_plus", "offset_dead_band_minus"]
    + ["votes_3_settle_low", "votes_4_tie", "votes_5_keep", "votes_minus_edges_and_one_plus",
       "votes_plus_edges_only", "votes_minus_edges_only", "votes_all", "votes_none"]
    + ["reset_during_plus", "reset_during_minus_short", "reset_during_minus_long",
       "reset_after_done"]
)

# Cases that fail today, each with its reason. They stay in the testbench.
KNOWN_MISSES = {}

LINE = re.compile(r"^case (\S+): (pass|FAIL)\b(.*)$")


@pytest.fixture(scope="module")
def bench(built_rtl):
    vvp = require_tool("vvp")
    result = subprocess.run([vvp, "-n", str(built_rtl / "tune_sar_tb.vvp")],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    outcomes = {}
    errors = {}
    pending = []
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        if match:
            outcomes[match.group(1)] = match.group(2)
            errors[match.group(1)] = pending + [line]
            pending = []
        elif line.strip().startswith("error"):
            pending.append(line.strip())
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE))
    return outcomes, errors, figures


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(reason=KNOWN_MISSES[name], strict=True))
    if name in KNOWN_MISSES else name
    for name in CASES
])
def test_case(bench, name):
    outcomes, errors, _ = bench
    assert name in outcomes, f"the testbench did not run case {name}"
    assert outcomes[name] == "pass", "\n".join(errors[name])


def test_every_case_is_listed(bench):
    outcomes, _, _ = bench
    assert sorted(outcomes) == sorted(CASES)


def test_figures(bench):
    _, _, figures = bench
    assert int(figures["failures"]) == len(KNOWN_MISSES)
    assert int(figures["unknown_outputs"]) == 0
