#!/usr/bin/env bash
# KLayout in batch mode with the kit's technology and a temporary folder of
# its own. The kit's PCell library writes each preprocessed PCell module under
# a fixed name in the temporary folder and removes it after the import, so two
# runs that share the folder, such as parallel tests or signoff's fault copies,
# can remove each other's file and fail.
set -euo pipefail
kit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/klayout
[ -d "$kit" ] || { echo "klayout.sh: no KLayout technology at $kit" >&2; exit 1; }
folder=$(mktemp -d)
trap 'rm -rf "$folder"' EXIT
TMPDIR=$folder KLAYOUT_PATH=${KLAYOUT_PATH:-$kit} klayout -zz "$@"
