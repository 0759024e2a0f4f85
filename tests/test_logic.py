"""tune_sar's own testbench in Icarus, one result per case."""

import os
import re
import shutil
import subprocess
import sys

import pytest

from aarlogtune import LogicLogError, parse_logic_log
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
    + ["trim_zero_offset"]
    + [f"trim_{kind}_{sign}" for kind in ("outside_dead_band", "inside_dead_band", "sigma_3_5", "fine",
                                          "near_32", "end", "beyond_end", "far_beyond_end")
       for sign in ("plus", "minus")]
    + [f"trim_fine_{size}_{sign}" for size in (45, 75) for sign in ("plus", "minus")]
    + ["lag_80ns", "lag_80ns_offset_plus", "lag_80ns_offset_minus"]
    + ["votes_3_settle_low", "votes_4_tie", "votes_5_keep", "votes_minus_edges_and_one_plus",
       "votes_plus_edges_only", "votes_minus_edges_only", "votes_all", "votes_none"]
    + ["reset_during_plus", "reset_during_minus_short", "reset_during_minus_long",
       "reset_after_done"]
    + ["restart_reference"] + [f"reset_at_clock_{clock}" for clock in range(186)]
)

# Cases that fail today, each with its reason. They stay in the testbench.
KNOWN_MISSES = {}

@pytest.fixture(scope="module")
def bench(built_rtl):
    vvp = require_tool("vvp")
    result = subprocess.run([vvp, "-n", str(built_rtl / "tune_sar_tb.vvp")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    errors = {}
    pending = []
    for line in result.stdout.splitlines():
        match = re.match(r"^case (\S+): ", line)
        if match:
            errors[match.group(1)] = pending + [line]
            pending = []
        elif line.strip().startswith("error"):
            pending.append(line.strip())
    return parse_logic_log(result.stdout), errors


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(reason=KNOWN_MISSES[name], strict=True))
    if name in KNOWN_MISSES else name
    for name in CASES
])
def test_case(bench, name):
    result, errors = bench
    assert name in result.cases, f"the testbench did not run case {name}"
    assert result.cases[name] == "pass", "\n".join(errors[name])


def test_every_case_is_listed(bench):
    result, _ = bench
    assert sorted(result.cases) == sorted(CASES)


def test_figures(bench):
    result, _ = bench
    assert result.failures == len(KNOWN_MISSES)
    assert result.unknown_outputs == 0


# The log reader of the logic bench

GOOD_LOG = """case review_25_45: pass, code 25 expected 25, trim 0 units
  error at 1.000 us: code 24, expected 25
case trim_fine_plus: FAIL, code 24 expected 25, trim -8 units
case reset_at_clock_0: pass, code 31 expected 31, trim -47 units
cases run 3, failed 1
failures = 1
unknown_outputs = 2
"""


def test_log_reader_known_answer():
    result = parse_logic_log(GOOD_LOG)
    assert result.failures == 1
    assert result.unknown_outputs == 2
    assert result.failed == ["trim_fine_plus"]
    assert len(result.cases) == 3


@pytest.mark.parametrize("broken", [
    "",
    GOOD_LOG.replace("cases run 3, failed 1\n", ""),
    GOOD_LOG.replace("unknown_outputs = 2\n", ""),
    GOOD_LOG.replace("failures = 1\n", "failures = 0\n"),
    GOOD_LOG.replace("cases run 3", "cases run 4"),
    GOOD_LOG.replace("FAIL", "pass"),
    GOOD_LOG + "failures = 1\n",
    GOOD_LOG.replace("case reset_at_clock_0", "case review_25_45"),
    GOOD_LOG.replace("unknown_outputs = 2", "unknown_outputs = two"),
])
def test_log_reader_refuses_a_garbled_log(broken):
    with pytest.raises(LogicLogError):
        parse_logic_log(broken)


def test_logic_bench_prints_each_figure_once(root, tmp_path):
    require_tool("iverilog")
    require_tool("vvp")
    result = subprocess.run([sys.executable, "benches/logic.py"], cwd=root, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stdout + result.stderr
    figures = re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE)
    assert [name for name, _ in figures] == ["failures", "unknown_outputs"]
    assert int(figures[0][1]) == len(KNOWN_MISSES)


def test_logic_bench_fails_when_the_testbench_does_not_build(root, tmp_path):
    require_tool("iverilog")
    copy = tmp_path / "project"
    shutil.copytree(root / "rtl", copy / "rtl")
    shutil.copytree(root / "aarlogtune", copy / "aarlogtune")
    shutil.copytree(root / "benches", copy / "benches")
    (copy / "rtl" / "tune_sar_tb.sv").write_text("module tune_sar_tb;\n  this is not verilog\nendmodule\n")
    result = subprocess.run([sys.executable, "benches/logic.py"], cwd=copy, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "run")})
    assert result.returncode != 0
    assert "failures =" not in result.stdout
