#!/bin/sh
set -u

bench=${1:-}
case "$bench" in
    sequencer_tb)
        sources="tests/sequencer_tb.sv model/apugate_channel.sv rtl/sequencer.sv"
        figure=failures
        ;;
    sequencer_reset)
        sources="tests/sequencer_reset_tb.sv rtl/sequencer.sv"
        figure=unknown_outputs
        ;;
    *)
        echo "usage: sh tests/run_sequencer_bench.sh sequencer_tb|sequencer_reset" >&2
        exit 2
        ;;
esac

work=${SIGNOFF_DIR:-}
if [ -z "$work" ]; then
    work=$(mktemp -d) || exit 1
    trap 'rm -rf "$work"' EXIT
fi
mkdir -p "$work" && work=$(cd "$work" && pwd) || exit 1
cd "$(dirname "$0")/.." || exit 1

# BUILD
if ! iverilog -g2012 -Wall -o "$work/$bench.vvp" $sources > "$work/$bench.build.log" 2>&1; then
    cat "$work/$bench.build.log" >&2
    echo "$bench: iverilog failed" >&2
    exit 1
fi

# RUN
# The bench's own lines go to its log and its failures to stderr, so only the figure reaches stdout.
if ! vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1; then
    cat "$work/$bench.log" >&2
    echo "$bench: vvp failed" >&2
    exit 1
fi
grep '^FAIL' "$work/$bench.log" >&2

# FIGURE
lines=$(grep -cE "^$figure( |=|$)" "$work/$bench.log")
line=$(grep -E "^$figure = [0-9]+$" "$work/$bench.log")
if [ "$lines" -ne 1 ] || [ -z "$line" ]; then
    echo "$bench: expected one line '$figure = N' in $work/$bench.log, found $lines such lines" >&2
    exit 1
fi
echo "$line"
