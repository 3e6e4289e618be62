#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/model_view}
mkdir -p "$work"

# VIEWS
python3 -m notis.views write "$work"

# COMPILE AND RUN
iverilog -g2012 -Wall -o "$work/model.vvp" -s notis_model_tb tb/notis_model_tb.sv "$work/notis_model.v"
vvp -n "$work/model.vvp" > "$work/model.log" 2>&1 || { echo "views: the model bench exited with $?" >&2; exit 1; }

# FIGURES
# The log is printed without its figure lines, which come back once, checked, with their
# differences from the datasheet.
grep -Ev '^[A-Za-z_][A-Za-z0-9_.]* *= *' "$work/model.log" || true
python3 -m notis.views report "$work/model.log"
