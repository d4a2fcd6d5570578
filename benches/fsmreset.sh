#!/usr/bin/env bash
# fsmreset: reset test of calfsm in Icarus (tb/fsmreset_tb.sv). Run from the project root as
# `bash benches/fsmreset.sh` (signoff's command bench does so). Builds into $SIGNOFF_DIR when
# signoff gives one, else into a temporary folder removed at exit. Prints "unknown_outputs = N":
# the outputs of calfsm (T4..T0, CAL_DONE) that were X or Z at any check after reset, with CAL 0
# and 1.
# A test that cannot run fails: missing iverilog or vvp, a failed build or simulation, or a run
# that did not reach its end exits non-zero and prints no figure.
set -euo pipefail

cd "$(dirname "$0")/.."
if [ -n "${SIGNOFF_DIR:-}" ]; then
    out="$SIGNOFF_DIR"
    mkdir -p "$out"
else
    out=$(mktemp -d)
    trap 'rm -rf "$out"' EXIT
fi

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null 2>&1 || { echo "fsmreset: $tool not found" >&2; exit 2; }
done

iverilog -g2012 -o "$out/fsmreset.vvp" -s fsmreset_tb rtl/calfsm.sv tb/fsmreset_tb.sv \
    || { echo "fsmreset: iverilog failed" >&2; exit 1; }
vvp -n "$out/fsmreset.vvp" > "$out/fsmreset.log" 2>&1 \
    || { cat "$out/fsmreset.log" >&2; echo "fsmreset: vvp failed" >&2; exit 1; }

grep -qx 'fsmreset_tb: finished' "$out/fsmreset.log" \
    || { cat "$out/fsmreset.log" >&2; echo "fsmreset: the run did not finish" >&2; exit 1; }
figure=$(grep -Ex 'unknown_outputs = [0-9]+' "$out/fsmreset.log") \
    || { echo "fsmreset: no unknown_outputs line" >&2; exit 1; }
echo "$figure"
