#!/usr/bin/env bash
# Wake sequencer flow
set -euo pipefail

cd "$(dirname "${BASH_SOURCE[0]}")/.."
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
log=$work/flow.log

orfs=(make -f "$flow_home/Makefile" DESIGN_CONFIG=flow/config.mk
      WORK_HOME="$work" NUM_CORES=2)

orfs_var() {
    "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: *//p"
}

fail() {
    echo "flow: $1, see ${2:-$log}" >&2
    exit 1
}

# Start from an empty work folder
rm -rf "$work"/{logs,objects,reports,results}
: > "$log"

# Run synthesis to GDS, then the minimal DRC deck
echo "flow: synthesis, place and route (log in $log)" >&2
"${orfs[@]}" finish >> "$log" 2>&1 || fail "the ORFS run stopped"
echo "flow: KLayout DRC" >&2
"${orfs[@]}" drc >> "$log" 2>&1 || fail "KLayout DRC stopped"

results=$(orfs_var RESULTS_DIR)
reports=$(orfs_var REPORTS_DIR)
logs=$(orfs_var LOG_DIR)

# Time each corner in its own session
for corner in slow fast; do
    echo "flow: timing at the $corner corner" >&2
    liberty=$(orfs_var "${corner^^}_LIB_FILES")
    [[ -n $liberty ]] || fail "no Liberty for the $corner corner"
    rm -f "$work/timing_$corner.txt"
    FLOW_CORNER=$corner FLOW_LIBERTY=$liberty FLOW_RESULTS=$results \
    FLOW_SDC=flow/constraint.sdc FLOW_FIGURES="$work/timing_$corner.txt" \
        openroad -no_init -threads 2 -exit flow/timing.tcl \
        > "$work/timing_$corner.log" 2>&1 \
        || fail "timing at the $corner corner stopped" "$work/timing_$corner.log"
done

# Combine the figures
python3 - "$work" "$logs/5_2_route.json" "$reports/6_drc.lyrdb" <<'EOF'
import json
import re
import sys
import xml.etree.ElementTree as tree

work, route_metrics, drc_database = sys.argv[1:]


def stop(message):
    sys.exit(f"flow: {message}")


corners = {}
for corner in ("slow", "fast"):
    try:
        with open(f"{work}/timing_{corner}.txt") as figures:
            corners[corner] = {
                name: float(value)
                for name, value in (line.split() for line in figures)
            }
    except (OSError, ValueError) as error:
        stop(f"no timing figures at the {corner} corner ({error})")
    if set(corners[corner]) != {"setup", "hold", "electrical", "antenna"}:
        stop(f"incomplete timing figures at the {corner} corner")

try:
    with open(route_metrics) as metrics:
        route_drc = int(json.load(metrics)["detailedroute__route__drc_errors"])
except (OSError, ValueError, KeyError) as error:
    stop(f"no DRC count from the detailed router ({error})")

# Skip the density and coverage rules, which are met by the fill of the
# whole chip and not by a block this small.
try:
    database = tree.parse(drc_database).getroot()
except (OSError, tree.ParseError) as error:
    stop(f"no KLayout DRC report ({error})")
chip_rules = {
    category.findtext("name")
    for category in database.iter("category")
    if re.search(r"density|coverage", category.findtext("description") or "", re.I)
}
layout_drc = sum(
    1
    for item in database.iter("item")
    if item.findtext("category", "").strip("'") not in chip_rules
)

electrical = sum(int(figures["electrical"]) for figures in corners.values())
antenna = int(corners["slow"]["antenna"])

for corner, figures in corners.items():
    print(
        f"flow: {corner} corner, setup slack {figures['setup']:.3f} ns, "
        f"hold slack {figures['hold']:.3f} ns, "
        f"{int(figures['electrical'])} slew, capacitance or fanout violations",
        file=sys.stderr,
    )
print(
    f"flow: {route_drc} router DRC, {layout_drc} KLayout DRC, "
    f"{antenna} antenna violations",
    file=sys.stderr,
)

print(f"setup_slack_ns = {min(f['setup'] for f in corners.values()):.3f}")
print(f"hold_slack_ns = {min(f['hold'] for f in corners.values()):.3f}")
print(f"violations = {route_drc + layout_drc + antenna + electrical}")
EOF
