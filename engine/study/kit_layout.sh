#!/usr/bin/env bash
# Study layouts of kit cells' transistor lists. For each kit cell NAME it
# copies the subcircuit into build/study/kit as study_NAME with fingers split to
# the band limits, places and routes it with the floorplan engine/study/NAME.floor
# and draws build/study/kit/gds/study_NAME.gds with its LEF abstract.
# signoff/study_kit.toml checks the result, and nothing here is a library cell.
set -euo pipefail
cd "$(dirname "$0")/../.."

usage() {
  echo "usage: engine/study/kit_layout.sh [--rlimit N] [--sites-above N | --sites N] [--guided N]" >&2
  echo "                                  [--tracks N --pmos-max NM] NAME..." >&2
  exit 2
}

# z3 resource limit per check, a count as in the Makefile
rlimit=20000000
sites_above=40
sites=
guided=4
tracks=
pmos_max_frame=
cells=()
while [ $# -gt 0 ]; do
  case $1 in
    --rlimit|--sites-above|--sites|--guided|--tracks|--pmos-max)
      [ $# -ge 2 ] || { echo "kit_layout.sh: $1 needs a value" >&2; usage; }
      [[ $2 =~ ^[0-9]+$ ]] || { echo "kit_layout.sh: $1 '$2' is not a whole number" >&2; exit 2; }
      case $1 in
        --rlimit) rlimit=$2 ;;
        --sites-above) sites_above=$2 ;;
        --sites) sites=$2 ;;
        --guided) guided=$2 ;;
        --tracks) tracks=$2 ;;
        --pmos-max) pmos_max_frame=$2 ;;
      esac
      shift 2 ;;
    -*) echo "kit_layout.sh: unknown option $1" >&2; usage ;;
    *) cells+=("$1"); shift ;;
  esac
done
[ ${#cells[@]} -gt 0 ] || usage
if { [ -n "$tracks" ] && [ -z "$pmos_max_frame" ]; } || { [ -z "$tracks" ] && [ -n "$pmos_max_frame" ]; }; then
  echo "kit_layout.sh: --tracks and --pmos-max go together" >&2
  exit 2
fi

kit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2
netlist=$kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
deck=$kit/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
engine=build/engine/daxlate-place
frame=klayout/frame.json
out=build/study/kit
for file in "$netlist" "$deck" "$engine"; do
  [ -e "$file" ] || { echo "kit_layout.sh: $file is missing (the engine comes from 'make engine')" >&2; exit 1; }
done
for cell in "${cells[@]}"; do
  [ -f engine/study/$cell.floor ] || { echo "kit_layout.sh: no floorplan engine/study/$cell.floor for $cell" >&2; exit 1; }
done
klayout_run() { klayout/klayout.sh "$@"; }
mkdir -p $out/footprints $out/place $out/gds $out/lef

# A study frame with another number of tracks a channel, whose NMOS limit the
# engine derives from the PMOS one. Rails, wells and pins stay the library's.
if [ -n "$tracks" ]; then
  frame=$out/frame.json
  python3 -c "import json, sys; f = json.load(open('klayout/frame.json')); f['tracks_per_channel'] = int(sys.argv[1]); f['pmos_finger_max'] = int(sys.argv[2]); json.dump(f, open(sys.argv[3], 'w'))" \
    "$tracks" "$pmos_max_frame" $frame
fi
echo "frame $frame"
width_option=(--sites-above $sites_above)
[ -z "$sites" ] || width_option=(--sites $sites)

# band limits from the engine, on the column grid of the test sizes
klayout_run -rd spice=tests/cases/engine/sizes.spice -rd out=$out/grid.json -r klayout/footprints.py
limits=$($engine --limits yes --rules $deck --footprints $out/grid.json --frame $frame)
nmos_max=$(awk '/^nmos_finger_max/ { print $2 }' <<<"$limits")
pmos_max=$(awk '/^pmos_finger_max/ { print $2 }' <<<"$limits")
[ -n "$nmos_max" ] && [ -n "$pmos_max" ] || { echo "kit_layout.sh: no finger limits in the engine's answer: $limits" >&2; exit 1; }
echo "nmos_finger_max $nmos_max pmos_finger_max $pmos_max"

status=0
for cell in "${cells[@]}"; do
  study=study_$cell

  # netlist, footprints, placement, GDS and LEF
  python3 engine/study/refinger.py $netlist $cell $nmos_max $pmos_max $out/$study.spice $study
  klayout_run -rd spice=$out/$study.spice -rd out=$out/footprints/$study.json -r klayout/footprints.py
  rm -f $out/place/$study.json $out/place/$study.report $out/gds/$study.gds $out/lef/$study.lef
  engine_status=0
  $engine --spice $out/$study.spice --floor engine/study/$cell.floor --rules $deck \
    --footprints $out/footprints/$study.json --frame $frame \
    --seed 1 --rlimit $rlimit --guided $guided "${width_option[@]}" \
    --out $out/place/$study.json --report $out/place/$study.report >/dev/null || engine_status=$?
  echo "== $study"
  cat $out/place/$study.report
  if [ $engine_status -ne 0 ]; then
    echo "kit_layout.sh: $study: the engine exited with $engine_status, so no GDS" >&2
    status=1
    continue
  fi
  klayout_run -rd place=$out/place/$study.json -rd out=$out/gds/$study.gds -rd frame=$frame -r klayout/build_cell.py
  klayout_run -rd gds=$out/gds/$study.gds -rd out=$out/lef/$study.lef -r klayout/write_lef.py
done
exit $status
