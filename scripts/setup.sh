#!/usr/bin/env bash
# setup.sh -- install what the flow needs beyond the machine's EDA tools.
# The EDA tools themselves (magic, netgen, klayout, ngspice, iverilog, yosys,
# openroad, sta) and the IHP kit are expected on PATH / at $PDK_ROOT; this
# script checks them and installs the small Debian packages we add.
set -euo pipefail
missing=()
for t in magic netgen klayout ngspice iverilog vvp yosys openroad sta tclsh; do
  command -v "$t" >/dev/null || missing+=("$t")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "error: not on PATH: ${missing[*]} (the flow needs the EDA tools of the machine image)" >&2
  exit 1
fi
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2/libs.tech" ] || {
  echo "error: \$PDK_ROOT/ihp-sg13g2 not found (set PDK_ROOT to the kit root)" >&2; exit 1; }
[ -n "${PYTHON_EXE:-}" ] && "$PYTHON_EXE" -c 'import klayout.db' 2>/dev/null || {
  echo "error: \$PYTHON_EXE must be a Python with the klayout module (for the kit's run_drc.py/run_lvs.py)" >&2; exit 1; }
# Debian packages the project adds (see README): gnuplot for the energy plots.
pkgs=$(sed -e 's/#.*//' scripts/debian-packages.txt | xargs)
need=()
for p in $pkgs; do dpkg -s "$p" >/dev/null 2>&1 || need+=("$p"); done
if [ ${#need[@]} -gt 0 ]; then
  SUDO=; [ "$(id -u)" -ne 0 ] && SUDO=sudo
  $SUDO apt-get update -qq && $SUDO apt-get install -y -qq "${need[@]}"
fi
echo "setup ok"
