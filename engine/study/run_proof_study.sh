#!/usr/bin/env bash
# Proof study of finding 1: the engine on the transistor list of the kit's
# sg13g2_dfrbp_1, which stands in for the size of daxlate_lsdfrbp_1.
set -euo pipefail
cd "$(dirname "$0")/../.."

kit=$PDK_ROOT/ihp-sg13g2
out=build/study${TRACKS:+/tracks_$TRACKS}
deck=$kit/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
rlimit=${RLIMIT:-400000000}
engine=${ENGINE:-build/engine/daxlate-place}
mkdir -p $out

# The frame as committed, or a variant with TRACKS tracks a channel and PMOS
# fingers up to PMOS_MAX, whose NMOS limit the engine derives.
frame=klayout/frame.json
if [ -n "${TRACKS:-}" ]; then
  frame=$out/frame.json
  python3 -c "import json, sys; f = json.load(open('klayout/frame.json')); f['tracks_per_channel'] = int(sys.argv[1]); f['pmos_finger_max'] = int(sys.argv[2]); json.dump(f, open(sys.argv[3], 'w'))" \
    "$TRACKS" "$PMOS_MAX" $frame
fi
# band limits from the engine, on the column grid of the test sizes
klayout/klayout.sh -rd spice=tests/cases/engine/sizes.spice \
  -rd out=$out/grid.json -r klayout/footprints.py
limits=$($engine --limits yes --rules $deck --footprints $out/grid.json --frame $frame)
nmos_max=$(awk '/^nmos_finger_max/ { print $2 }' <<<"$limits")
pmos_max=$(awk '/^pmos_finger_max/ { print $2 }' <<<"$limits")
echo "frame $frame nmos_finger_max $nmos_max pmos_finger_max $pmos_max"

# fingers no wider than the frame's bands
python3 engine/study/refinger.py $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
  sg13g2_dfrbp_1 $nmos_max $pmos_max $out/sg13g2_dfrbp_1.spice

klayout/klayout.sh -rd spice=$out/sg13g2_dfrbp_1.spice \
  -rd out=$out/footprints.json -r klayout/footprints.py

start=$(date +%s.%N)
status=0
$engine --spice $out/sg13g2_dfrbp_1.spice --floor engine/study/sg13g2_dfrbp_1.floor \
  --rules $deck \
  --footprints $out/footprints.json --frame $frame \
  --seed 1 --rlimit $rlimit --sites-above ${SITES_ABOVE:-40} --guided ${GUIDED:-0} \
  --out $out/sg13g2_dfrbp_1.json --report $out/sg13g2_dfrbp_1.report || status=$?
end=$(date +%s.%N)

cat $out/sg13g2_dfrbp_1.report
echo "wall_seconds $(awk -v a="$start" -v b="$end" 'BEGIN { printf "%.1f", b - a }')"
echo "engine_exit $status"
