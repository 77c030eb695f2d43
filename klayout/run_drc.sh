#!/usr/bin/env bash
# Developer's DRC of one GDS with the kit's own deck; signoff runs the official one.
# It runs the default rule set (main deck and extra rules) without density, on two
# processes, and prints the violations per rule. Exit 0 when clean, 1 otherwise.
#
# Usage: klayout/run_drc.sh CELL.gds [RUN_DIR] [more run_drc.py options]
set -u
if [ $# -lt 1 ] || [ "${1:-}" = "-h" ] || [ "${1:-}" = "--help" ]; then
    sed -n '2,6p' "$0" | sed 's/^# \{0,1\}//'
    exit 2
fi
gds=$1; shift
if [ ! -f "$gds" ]; then
    echo "run_drc.sh: no such GDS: $gds" >&2
    exit 2
fi
name=$(basename "$gds" .gds)
run_dir=build/drc/$name
if [ $# -gt 0 ] && [ "${1#--}" = "$1" ]; then
    run_dir=$1; shift
fi
: "${PDK_ROOT:?PDK_ROOT is not set}"
py=${PYTHON_EXE:-python3}
deck=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
rm -rf "$run_dir"
mkdir -p "$run_dir"
gds_abs=$(cd "$(dirname "$gds")" && pwd)/$(basename "$gds")
run_abs=$(cd "$run_dir" && pwd)
echo "run_drc.sh: $py $deck --path=$gds_abs --run_dir=$run_abs --no_density --mp=2 $*"
"$py" "$deck" --path="$gds_abs" --run_dir="$run_abs" --no_density --mp=2 "$@" \
    > "$run_abs/run_drc.out" 2>&1
rc=$?
tail -n 3 "$run_abs/run_drc.out"
shopt -s nullglob
dbs=("$run_abs"/*.lyrdb)
if [ ${#dbs[@]} -eq 0 ]; then
    echo "run_drc.sh: no result database; see $run_abs/run_drc.out" >&2
    exit 1
fi
"$py" - "${dbs[@]}" <<'EOF'
import sys
import xml.etree.ElementTree as ET
total = 0
counts = {}
for path in sys.argv[1:]:
    root = ET.parse(path).getroot()
    for item in root.iter("item"):
        cat = (item.findtext("category") or "?").strip().strip("'")
        counts[cat] = counts.get(cat, 0) + 1
        total += 1
for cat in sorted(counts):
    print("  %-16s %d" % (cat, counts[cat]))
print("run_drc.sh: %d violation(s) in %s" % (total, ", ".join(sys.argv[1:])))
sys.exit(1 if total else 0)
EOF
sum_rc=$?
if [ $rc -ne 0 ] && [ $sum_rc -eq 0 ]; then
    echo "run_drc.sh: run_drc.py exited $rc; see $run_abs/run_drc.out" >&2
    exit 1
fi
exit $sum_rc
