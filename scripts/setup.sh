#!/bin/sh
# installs what the benches and tests need on a fresh machine of this kind
set -e

need=""
command -v ngspice >/dev/null 2>&1 || need="$need ngspice"
command -v make >/dev/null 2>&1 || need="$need make"
command -v magic >/dev/null 2>&1 || need="$need magic"
if [ -n "$need" ]; then
    apt-get update
    apt-get install -y $need
fi

for module in pytest numpy scipy matplotlib; do
    python3 -c "import $module" 2>/dev/null || python3 -m pip install --quiet $module
done

if ! command -v signoff >/dev/null 2>&1; then
    echo "setup: the signoff command is not installed on this machine" >&2
    exit 1
fi
