#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

# COMPILE
iverilog -g2012 -Wall -o "$work/bench.vvp" tb/notis_ctrl_model.sv tb/notis_ctrl_tb.sv rtl/notis_ctrl.sv
iverilog -g2012 -Wall -o "$work/reset.vvp" tb/notis_ctrl_reset_tb.sv rtl/notis_ctrl.sv

# RUN
status=0
for test in bench reset; do
  vvp -n "$work/$test.vvp" > "$work/$test.log" 2>&1 || { echo "logic: $test exited with $?" >&2; status=1; }
done

# FIGURES
# Each log must hold each of its own figures exactly once and nothing else that reads as
# a figure. The logs are printed without their figure lines, and the reset test's failures
# (an output deasserted while VALID is not 1) join the bench's in one failures figure.
figure_pattern='^[A-Za-z_][A-Za-z0-9_.]* *= *[-+.0-9]'

# The value of the one 'NAME = N' line of a log
value() {
  awk -v name="$2" '$0 ~ "^" name " = [0-9]+$" { found++; value = $3 }
    END { if (found == 1) print value; exit found != 1 }' "$1" \
    || { echo "logic: $1 lacks a single '$2 = N' line" >&2; return 1; }
}

# No figure in a log but the named ones
only() {
  awk -v pattern="$figure_pattern" -v names="$2" '
    $0 ~ pattern && $0 !~ "^(" names ") = [0-9]+$" { other++ }
    END { exit other > 0 }' "$1" || { echo "logic: $1 holds a figure other than $2" >&2; return 1; }
}

for test in bench reset; do
  grep -Ev "$figure_pattern" "$work/$test.log" || true
done
bench_failures=$(value "$work/bench.log" failures) &&
  only "$work/bench.log" failures &&
  reset_failures=$(value "$work/reset.log" failures) &&
  reset_unknowns=$(value "$work/reset.log" reset_unknowns) &&
  only "$work/reset.log" "failures|reset_unknowns" || exit 1
echo "failures = $((bench_failures + reset_failures))"
echo "reset_unknowns = $reset_unknowns"
exit "$status"
