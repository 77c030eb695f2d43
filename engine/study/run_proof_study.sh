#!/usr/bin/env bash
# Proof study of finding 1: the engine on the transistor list of the kit's
# sg13g2_dfrbp_1, which stands in for the size of daxlate_lsdfrbp_1.
set -euo pipefail
cd "$(dirname "$0")/../.."

kit=$PDK_ROOT/ihp-sg13g2
out=build/study
rlimit=${RLIMIT:-400000000}
mkdir -p $out

# The frame as committed, or a variant with TRACKS tracks a channel and PMOS
# fingers up to PMOS_MAX, whose NMOS limit follows as in the layout model.
frame=klayout/frame.json
if [ -n "${TRACKS:-}" ]; then
  frame=$out/frame.json
  python3 -c "import json, sys; f = json.load(open('klayout/frame.json')); f['tracks_per_channel'] = int(sys.argv[1]); f['pmos_finger_max'] = int(sys.argv[2]); json.dump(f, open(sys.argv[3], 'w'))" \
    "$TRACKS" "$PMOS_MAX" $frame
fi
read -r nmos_max pmos_max < <(python3 -c "import json, sys; f = json.load(open(sys.argv[1])); p = f['pmos_finger_max']; print(2820 - p - 570 - 390 * (f['tracks_per_channel'] - 1), p)" $frame)
echo "frame $frame nmos_finger_max $nmos_max pmos_finger_max $pmos_max"

# fingers no wider than the frame's bands
python3 engine/study/refinger.py $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
  sg13g2_dfrbp_1 $nmos_max $pmos_max $out/sg13g2_dfrbp_1.spice

KLAYOUT_PATH=$kit/libs.tech/klayout klayout -zz -rd spice=$out/sg13g2_dfrbp_1.spice \
  -rd out=$out/footprints.json -r klayout/footprints.py

start=$(date +%s.%N)
status=0
build/engine/daxlate-place --spice $out/sg13g2_dfrbp_1.spice --floor engine/study/sg13g2_dfrbp_1.floor \
  --rules $kit/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json \
  --footprints $out/footprints.json --frame $frame \
  --seed 1 --rlimit $rlimit --sites-above ${SITES_ABOVE:-40} \
  --out $out/sg13g2_dfrbp_1.json --report $out/sg13g2_dfrbp_1.report || status=$?
end=$(date +%s.%N)

cat $out/sg13g2_dfrbp_1.report
echo "wall_seconds $(awk -v a="$start" -v b="$end" 'BEGIN { printf "%.1f", b - a }')"
echo "engine_exit $status"
