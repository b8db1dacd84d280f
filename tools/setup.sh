#!/usr/bin/env bash
# Set up the project's Python environment (.venv) and check the kit and tools.
# One clear line per missing piece, never a traceback.
set -u
cd "$(dirname "$0")/.."
fail=0
py=${PYTHON:-python3}
if ! command -v "$py" >/dev/null 2>&1; then
  echo "SETUP: python3 is missing: install Python 3.10 or newer (apt-get install python3 python3-venv)"; exit 2
fi
if ! "$py" -c 'import sys; sys.exit(0 if sys.version_info >= (3, 10) else 1)'; then
  echo "SETUP: $($py --version) is too old: Python 3.10 or newer is needed"; exit 2
fi
if [ ! -x .venv/bin/python ]; then
  "$py" -m venv .venv >/dev/null 2>&1 || { echo "SETUP: cannot create .venv: install python3-venv (apt-get install python3-venv)"; exit 2; }
fi
if ! .venv/bin/python -c 'import numpy, scipy, matplotlib, spicelib, pytest, xdist, yaml, klayout, laygo2' >/dev/null 2>&1; then
  echo "setup: installing Python packages into .venv (requirements.txt) ..."
  # three tries, against a passing network failure while fetching from the registry
  ok=0
  for try in 1 2 3; do
    if .venv/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt >>.venv/pip.log 2>&1; then ok=1; break; fi
    echo "setup: pip try $try failed, retrying" >&2; sleep 10
  done
  [ $ok -eq 1 ] || { echo "SETUP: pip could not install requirements.txt (see .venv/pip.log): check access to PyPI"; exit 2; }
fi
for tool in ngspice; do
  command -v "$tool" >/dev/null 2>&1 || { echo "SETUP: '$tool' is not on PATH: install it (Debian package '$tool' or the IIC-OSIC tools)"; fail=1; }
done
[ $fail -eq 0 ] || exit 2
.venv/bin/python -m vuoct8.pdk >/dev/null || exit 2
echo "setup: ok ($(.venv/bin/python --version), $(ngspice --version 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -1), kit \$PDK_ROOT/ihp-sg13g2)"
