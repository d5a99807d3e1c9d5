#!/usr/bin/env bash
# Create the klayout-pex venv at build/venv-pex (Python 3.12) if it does not exist yet.
# Usage: mk/pex_venv.sh            (from anywhere; paths are relative to the repo root)
# Prints the path of the kpex executable on success.
set -euo pipefail
ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
VENV="${PEX_VENV:-$ROOT/build/venv-pex}"
PY312="${PY312:-/root/.pyenv/versions/3.12.1/bin/python}"
if [ ! -x "$VENV/bin/kpex" ]; then
    if [ ! -x "$PY312" ]; then
        echo "pex_venv.sh: Python 3.12 not found at $PY312 (set PY312=...)" >&2
        exit 2
    fi
    mkdir -p "$(dirname "$VENV")"
    [ -x "$VENV/bin/python" ] || "$PY312" -m venv "$VENV"
    "$VENV/bin/python" -m pip install --quiet --upgrade pip
    "$VENV/bin/python" -m pip install --quiet -r "$ROOT/mk/pex_requirements.txt"
fi
"$VENV/bin/kpex" --help >/dev/null 2>&1 || { echo "pex_venv.sh: $VENV/bin/kpex does not run" >&2; exit 3; }
echo "$VENV/bin/kpex"
