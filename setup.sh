#!/usr/bin/env bash
# Makes a work tree ready for the flow, installing what is missing and stopping
# with what to install where it cannot. `make` runs it through its
# prerequisites on a fresh clone.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
cd "$root"

fail() {
    echo "setup: error: $*" >&2
    exit 1
}

# Debian packages
debian_packages=(cmake g++ make patch ccache libboost-graph-dev)
missing=()
for package in "${debian_packages[@]}"; do
    if dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed"; then
        echo "setup: found $package $(dpkg-query -W -f='${Version}' "$package")"
    else
        missing+=("$package")
    fi
done
if [ "${#missing[@]}" -gt 0 ]; then
    if [ "$(id -u)" -ne 0 ]; then
        fail "missing Debian packages; install them with: sudo apt-get install ${missing[*]}"
    fi
    echo "setup: installing ${missing[*]}"
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -q
    apt-get install -y -q --no-install-recommends "${missing[@]}"
fi

# Tools that come with the machine
# They are installed under /usr/local and /opt, not from Debian, so a missing
# one stops here instead of being replaced by another build.
for tool in ngspice klayout magic netgen yosys sta signoff; do
    found=$(command -v "$tool") || fail "$tool is not on PATH; install $tool (this flow uses the machine's preinstalled build) and put it on PATH"
    echo "setup: found $tool at $(readlink -f "$found")"
done

# The kit
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set; set it to the folder that holds the ihp-sg13g2 kit"
[ -d "$PDK_ROOT/ihp-sg13g2/libs.tech" ] || fail "there is no ihp-sg13g2 kit in PDK_ROOT=$PDK_ROOT; install the IHP SG13G2 kit there"
echo "setup: found ihp-sg13g2 in $PDK_ROOT"

# .venv with the pinned wheels
# A new venv sees the base interpreter's packages, since that one carries the
# klayout module. The z3-solver wheel also gives the engine z3++.h and libz3.
if [ ! -x .venv/bin/python ]; then
    base_python=${PYTHON_EXE:-$(command -v python3 || true)}
    [ -x "$base_python" ] || fail "no Python found; set PYTHON_EXE to a Python 3 that has the klayout module"
    "$base_python" -c 'import klayout.db' 2>/dev/null ||
        fail "$base_python has no klayout module; set PYTHON_EXE to a Python 3 that has it (pip install klayout)"
    echo "setup: making .venv from $base_python ($("$base_python" --version 2>&1))"
    "$base_python" -m venv --system-site-packages .venv
else
    echo "setup: using the existing .venv ($(.venv/bin/python --version 2>&1))"
fi
.venv/bin/python -m pip install --quiet --no-input --disable-pip-version-check -r requirements.txt
.venv/bin/python -c 'import z3, pytest, klayout.db; print("setup: z3", z3.get_version_string(), "pytest", pytest.__version__)'
