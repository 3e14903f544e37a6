#!/usr/bin/env bash
# the project's Python packages in a virtual environment under build/: a distribution's python3
# refuses pip (PEP 668)
set -euo pipefail
venv=${1:-build/venv}
export PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1
if ! [ -x "$venv/bin/python" ]; then
    rm -rf "$venv"
    if ! python3 -m venv "$venv"; then
        rm -rf "$venv"
        apt-get update -q && apt-get install -y -q python3-venv
        python3 -m venv "$venv"
    fi
fi
"$venv/bin/python" -m pip install --quiet numpy scipy pytest matplotlib
"$venv/bin/python" -c "import sys; assert sys.prefix != sys.base_prefix, 'not a virtual environment'"
touch "$venv/.installed"
