#!/usr/bin/env bash
# Installs what PUFFIN-LADDER's build, tests and benches use on a fresh machine of the
# project's kind (ngspice, Yosys, Icarus and signoff come with the machine): make and the
# Python packages of requirements.txt.
set -euo pipefail
need=()
command -v make >/dev/null || need+=(make)
if [ ${#need[@]} -gt 0 ]; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need[@]}"
fi
for tool in ngspice yosys iverilog signoff; do
  command -v "$tool" >/dev/null || { echo "install: $tool is not on PATH" >&2; exit 1; }
done
python3 -m pip install -q --disable-pip-version-check -r "$(dirname "$0")/../requirements.txt"
