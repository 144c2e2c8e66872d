#!/usr/bin/env bash
# Packages the project needs on a fresh machine
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

missing=()
for tool in make rsync stdbuf; do
  command -v "$tool" >/dev/null 2>&1 || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -qq
  apt-get install -y -qq make rsync coreutils
fi

python3 -m pip install -q --disable-pip-version-check -r "$root/requirements.txt"

for tool in ngspice iverilog signoff; do
  command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is not on PATH; it comes with the machine image" >&2; exit 1; }
done
