#!/usr/bin/env bash
# Installs what the project uses on a fresh machine: Debian and PyPI packages, then checks the EDA tools.
set -euo pipefail

need_apt=()
for tool in make:make patch:patch; do
    command -v "${tool%%:*}" >/dev/null 2>&1 || need_apt+=("${tool##*:}")
done
if ((${#need_apt[@]})); then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need_apt[@]}"
fi

python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# These come with the machine image and are not on PyPI or Debian in the versions used here.
missing=0
for tool in ngspice iverilog verilator openvaf sta signoff; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: $tool is not on PATH" >&2
        missing=1
    fi
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "setup: PDK_ROOT does not hold ihp-sg13g2" >&2; missing=1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "setup: FLOW_HOME does not hold the OpenROAD flow" >&2; missing=1; }
[ -f /usr/local/lib/ngspice/ivlng.vpi ] || { echo "setup: ngspice has no ivlng.vpi for d_cosim" >&2; missing=1; }
exit $missing
