#!/usr/bin/env bash
# Scaling measurement of issue 18: the engine on chains of inverters and on the
# transistor list of the kit's sg13g2_dfrbp_1, one run at a time, with a fixed
# rlimit per check. ENGINE names the binary, so the same runs measure another
# engine build, and OUT the folder. GUIDED, where set, is the engine's count of
# guided band orders, which engines before it do not take.
set -euo pipefail
cd "$(dirname "$0")/../.."

kit=$PDK_ROOT/ihp-sg13g2
deck=$kit/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
frame=klayout/frame.json
out=${OUT:-build/study/scaling}
engine=${ENGINE:-build/engine/daxlate-place}
rlimit=${RLIMIT:-200000000}
sites_above=${SITES_ABOVE:-40}
chains=${CHAINS:-8 12 16 24}
guided=()
[ -z "${GUIDED:-}" ] || guided=(--guided "$GUIDED")
mkdir -p $out

[ -x "$engine" ] || { echo "run_scaling.sh: ENGINE $engine is not an executable file" >&2; exit 1; }

footprints() {
  klayout/klayout.sh -rd spice=$1 -rd out=$2 -r klayout/footprints.py
}

# band limits from the engine, on the column grid of the test sizes
footprints tests/cases/engine/sizes.spice $out/grid.json
limits=$("$engine" --limits yes --rules $deck --footprints $out/grid.json --frame $frame)
nmos_max=$(awk '/^nmos_finger_max/ { print $2 }' <<<"$limits")
pmos_max=$(awk '/^pmos_finger_max/ { print $2 }' <<<"$limits")
[ -n "$nmos_max" ] && [ -n "$pmos_max" ] || { echo "run_scaling.sh: no finger limits from $engine --limits yes" >&2; exit 1; }
echo "nmos_finger_max $nmos_max pmos_finger_max $pmos_max"

# netlists and floorplans
cases=()
for count in $chains; do
  python3 engine/study/chains.py $count $nmos_max $pmos_max $out
  cases+=(chain_$count)
done
python3 engine/study/refinger.py $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
  sg13g2_dfrbp_1 $nmos_max $pmos_max $out/sg13g2_dfrbp_1.spice
cp engine/study/sg13g2_dfrbp_1.floor $out/
cases+=(sg13g2_dfrbp_1)

for name in "${cases[@]}"; do
  footprints $out/$name.spice $out/$name.footprints.json
done

# One engine at a time. An engine that exits 1 (unknown, no width) has given a
# result, so its status goes into the run file and the next case starts. Any
# other status stops the table below with the case's name.
for name in "${cases[@]}"; do
  echo "run $name"
  rm -f $out/$name.report $out/$name.run $out/$name.json
  start=$(date +%s.%N)
  status=0
  "$engine" --spice $out/$name.spice --floor $out/$name.floor --rules $deck \
    --footprints $out/$name.footprints.json --frame $frame \
    --seed 1 --rlimit $rlimit --sites-above $sites_above "${guided[@]}" \
    --out $out/$name.json --report $out/$name.report >$out/$name.log 2>&1 || status=$?
  end=$(date +%s.%N)
  {
    echo "engine $engine"
    echo "exit_status $status"
    echo "wall_seconds $(awk -v a="$start" -v b="$end" 'BEGIN { printf "%.1f", b - a }')"
  } >$out/$name.run
  cat $out/$name.run
  if [ $status -gt 1 ]; then
    echo "run_scaling.sh: $engine exited $status on $name (see $out/$name.log)" >&2
  fi
done

python3 engine/study/scaling_table.py $out "${cases[@]}" >$out/table.md
cat $out/table.md
