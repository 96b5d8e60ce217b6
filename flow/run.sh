#!/usr/bin/env bash
# Trim logic through the OpenROAD flow

set -euo pipefail

fail() {
    echo "flow: error: $*" >&2
    exit 1
}

# Tools and kit
[[ -f rtl/trim_sar.sv && -f flow/config.mk ]] || fail "run this script from the project's root"
[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME names no OpenROAD flow"
[[ -n "${PDK_ROOT:-}" && -d "$PDK_ROOT/ihp-sg13g2" ]] || fail "PDK_ROOT holds no ihp-sg13g2"
for tool in make yosys openroad klayout python3; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

root=$PWD
work=$root/build/flow
config=$root/flow/config.mk
deck=$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc
logs=$work/logs/ihp-sg13g2/trim_sar/base
reports=$work/reports/ihp-sg13g2/trim_sar/base
results=$work/results/ihp-sg13g2/trim_sar/base

# Fresh work folder
rm -rf "$work"
mkdir -p "$work/home"

# Give the tools a home of their own, so that nothing in the caller's home
# changes a run and nothing is written there.
export HOME=$work/home

# Keep TMPDIR short, since ABC inside Yosys hangs on a long one where TERM is unset.
export TMPDIR=/tmp

# Keep the flags of a calling make away from the flow's own make
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

# Flow stages
cd "$work"
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage, log in build/flow/$stage.log"
    if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" "$stage" > "$stage.log" 2>&1; then
        tail -n 20 "$stage.log" >&2
        fail "stage $stage failed"
    fi
done

# Rule check
# Run the flow's deck without its global density rules, which judge the
# fill of a whole die, not of a block inside one.
echo "flow: drc, log in build/flow/drc.log"
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" \
    -rd densityRules=false -rd threads=2 -r "$deck" > drc.log 2>&1 || fail "the rule check failed"

# Figures
python3 - "$logs" "$reports/6_drc.lyrdb" <<'EOF'
import json
import math
import sys
import xml.etree.ElementTree as tree

logs, drc_report = sys.argv[1:]
missing = []


def metric(stage, key):
    try:
        with open(f"{logs}/{stage}.json") as file:
            value = float(json.load(file)[key])
    except (OSError, KeyError, TypeError, ValueError) as error:
        missing.append(f"{key} in {stage}.json ({error!r})")
        return None
    if not math.isfinite(value):
        missing.append(f"{key} in {stage}.json is {value}")
        return None
    return value


def drc_markers():
    try:
        items = tree.parse(drc_report).getroot().find("items")
    except (OSError, tree.ParseError) as error:
        missing.append(f"rule check report ({error!r})")
        return None
    if items is None:
        missing.append("rule check report has no items section")
        return None
    return len(items.findall("item"))


setup = metric("6_report", "finish__timing__setup__ws")
hold = metric("6_report", "finish__timing__hold__ws")
counts = [
    metric("5_2_route", "detailedroute__route__drc_errors"),
    metric("5_2_route", "detailedroute__antenna__violating__nets"),
    drc_markers(),
]

if setup is not None:
    print(f"setup_slack_ns = {setup:.4f}")
if hold is not None:
    print(f"hold_slack_ns = {hold:.4f}")
if None not in counts:
    routed, antenna, rules = (int(count) for count in counts)
    print(f"flow: {routed} detailed-route, {antenna} antenna and {rules} rule check violations")
    print(f"violations = {routed + antenna + rules}")

for item in missing:
    print(f"flow: error: cannot read {item}", file=sys.stderr)
sys.exit(1 if missing else 0)
EOF

echo "flow: done in $SECONDS s"
