#!/usr/bin/env bash
# The mirror-gate fault of daxlate_lsh_1 leaves a layout that fails LVS, so
# signoff extract will not write its netlist. This builds the faulted layout in
# a copy of the project, extracts it with Magic and runs the sizing runner on
# that netlist, which prints whether the cell still converts.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
work="$root/build/faults/mirror_gate"
rm -rf "$work"
mkdir -p "$work"

# faulted copy and its layout
cd "$root"
git ls-files -z | xargs -0 cp --parents -t "$work"
ln -s "$root/.venv" "$work/.venv"
cd "$work"
patch -p1 --quiet < tests/faults/mirror_gate.patch
make --no-print-directory gds > make.log 2>&1 || { tail -20 make.log; exit 1; }

# Magic extraction, ports in the schematic's order
mkdir -p extract
cd extract
GDS="$work/build/gds/daxlate_lsh_1.gds" CELL=daxlate_lsh_1 \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
  "$root/tests/faults/extract.tcl" > magic.log 2>&1
grep -q '^\.subckt daxlate_lsh_1 ' daxlate_lsh_1.spice || { echo "error: Magic wrote no daxlate_lsh_1, see $PWD/magic.log" >&2; exit 1; }
ports=$(sed -n 's/^\.subckt daxlate_lsh_1 //p' daxlate_lsh_1.spice | tr ' ' '\n' | sort | tr '\n' ' ')
if [ "$ports" != "A VDD VDDL VSS X " ]; then
  echo "error: the extracted ports are $ports" >&2
  exit 1
fi
# Magic marks the capacitance of an undriven node with a comment that ngspice
# cannot read, and the fault leaves such nodes. Magic also names Q1 and Q2 by
# position, and the runner's decks probe them by name, so they are found by
# their devices: Q1 is the gate of the devices that drive X, and Q2 the gate
# of the PMOS whose drain is Q1.
python3 - daxlate_lsh_1.spice mirror_gate.spice <<'PYTHON'
import re, sys
text = open(sys.argv[1]).read()
text = re.sub(r"^\.subckt daxlate_lsh_1 .*$", ".subckt daxlate_lsh_1 A X VDD VDDL VSS", text, flags=re.M)
text = re.sub(r" \*\*FLOATING$", "", text, flags=re.M)
devices = [line.split()[1:6] for line in text.splitlines() if line.startswith("X")]
q1 = {g for d, g, s, b, model in devices if "X" in (d, s)}
q2 = {g for d, g, s, b, model in devices if model == "sg13_lv_pmos" and q1 & {d, s} and g not in q1}
if len(q1) != 1 or len(q2) != 1:
    sys.exit(f"error: Q1 {sorted(q1)} and Q2 {sorted(q2)} are not one net each")
for net, name in ((q1.pop(), "q1"), (q2.pop(), "q2")):
    text = re.sub(r"(?<=\s)" + re.escape(net) + r"(?=\s)", name, text)
open(sys.argv[2], "w").write(text)
PYTHON

# The runner exits 1 when the cell does not convert, which is what the fault should do.
cd "$root"
set +e
python3 cells/daxlate_lsh_1/sizing/run.py --netlist "$work/extract/mirror_gate.spice" "$@"
echo "runner exit $?"
