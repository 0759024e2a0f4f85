"""tune_sar's testbench in Icarus: failed cases, and outputs unknown after reset."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aarlogtune import LogicLogError, parse_logic_log  # noqa: E402

SOURCES = ["rtl/tune_sar.sv", "rtl/tune_sar_tb.sv"]


def fail(text):
    print(f"logic: {text}", file=sys.stderr)
    sys.exit(1)


def tool(name):
    path = shutil.which(name)
    if path is None:
        fail(f"{name} is not installed")
    return path


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)

    # Built here from the sources, so that the run always sees the RTL as it stands
    image = folder / "tune_sar_tb.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", "tune_sar_tb", "-o", str(image),
                            *SOURCES], cwd=ROOT, capture_output=True, text=True)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        fail(f"iverilog failed:\n{build.stdout}{build.stderr}")

    run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "logic.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"vvp exited with {run.returncode}; see {folder / 'logic.log'}")
    try:
        result = parse_logic_log(run.stdout)
    except LogicLogError as error:
        fail(f"{error}; see {folder / 'logic.log'}")

    print(f"logic: {len(result.cases)} cases, {len(result.failed)} failed")
    for name in result.failed:
        print(f"logic: case {name} failed")
    print(f"failures = {result.failures}")
    print(f"unknown_outputs = {result.unknown_outputs}")


if __name__ == "__main__":
    main()
