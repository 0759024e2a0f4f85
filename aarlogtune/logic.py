"""What tune_sar's testbench prints: its cases, failures and unknown outputs after reset."""

from __future__ import annotations

import re
from dataclasses import dataclass

_CASE = re.compile(r"^case (\S+): (pass|FAIL)\b")
_TOTAL = re.compile(r"^cases run (\d+), failed (\d+)$")
_FIGURE = re.compile(r"^(failures|unknown_outputs) = (\d+)$")


class LogicLogError(ValueError):
    """A testbench log that is cut short, garbled or inconsistent."""


@dataclass(frozen=True)
class LogicResult:
    cases: dict
    failures: int
    unknown_outputs: int

    @property
    def failed(self):
        return [name for name, outcome in self.cases.items() if outcome == "FAIL"]


def parse_logic_log(text):
    """Cases and figures from the testbench's output, checked against each other."""
    cases = {}
    totals = []
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if match := _CASE.match(line):
            if match.group(1) in cases:
                raise LogicLogError(f"case {match.group(1)} is reported twice")
            cases[match.group(1)] = match.group(2)
        elif match := _TOTAL.match(line):
            totals.append((int(match.group(1)), int(match.group(2))))
        elif match := _FIGURE.match(line):
            if match.group(1) in figures:
                raise LogicLogError(f"{match.group(1)} is printed twice")
            figures[match.group(1)] = int(match.group(2))
    if len(totals) != 1:
        raise LogicLogError("no single 'cases run' line: the testbench did not finish")
    missing = {"failures", "unknown_outputs"} - set(figures)
    if missing:
        raise LogicLogError(f"no {' or '.join(sorted(missing))} line")
    run, failed = totals[0]
    if run == 0 or run != len(cases):
        raise LogicLogError(f"{len(cases)} case lines against {run} cases run")
    failed_lines = sum(outcome == "FAIL" for outcome in cases.values())
    if failed != failed_lines or figures["failures"] != failed_lines:
        raise LogicLogError(f"{failed_lines} failed case lines against {failed} failed and "
                            f"failures = {figures['failures']}")
    return LogicResult(cases, figures["failures"], figures["unknown_outputs"])
