"""Search for the tuning code whose f0 lies nearest a target."""

from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class CodeSearch:
    code: int
    f0: float
    runs: dict[int, float]


def nearest_code(f0_at, target=42e3, bits=6):
    """Binary search over the code, then the nearer of the two codes about target.

    f0_at(code) returns f0 in Hz and must rise with code. The search calls it once
    a bit, and the codes just below and just above target are among those calls,
    except code 0, which takes one more call when every trial lies above target.
    """
    runs = {}
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        runs[trial] = float(f0_at(trial))
        if runs[trial] < target:
            code = trial
    if code == 0 and 0 not in runs:
        runs[0] = float(f0_at(0))
    candidates = [candidate for candidate in (code, code + 1) if candidate in runs]
    best = min(candidates, key=lambda candidate: abs(runs[candidate] - target))
    return CodeSearch(code=best, f0=runs[best], runs=runs)
