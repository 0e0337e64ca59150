#!/bin/sh
# ------------------------------------------------------------------
# headline.sh   one bench at typical, with its figures and open rows
# ------------------------------------------------------------------
# Usage: headline.sh CONFIG BENCH OUT FIGURE...
#
# signoff sim exits 1 on a missed row as well as on a failed run. A run
# counts as done when the bench printed its figures and every row it feeds
# is either met or missed with a figure; a missed row must then stand in
# signoff/pending, whose reason is printed beside it.
config=$1
bench=$2
out=$3
shift 3

rm -rf "$out"
mkdir -p "$out"
signoff sim "$config" "$bench" --corner tt --samples 0 --out "$out/run" < /dev/null > "$out/sim.log" 2>&1
status=$?

# Figures
done_run=yes
log=$(find "$out/run" -path "*/$bench/tt/run.log" 2>/dev/null | head -n 1)
echo "$bench at tt:"
for figure in "$@"; do
    value=$(grep -s -E "^$figure[[:space:]]*=" "$log" | tail -n 1 | sed 's/^[^=]*=[[:space:]]*//;s/[[:space:]].*//')
    if [ -z "$value" ]; then
        echo "  $figure: not printed (see $out/sim.log)"
        done_run=no
    else
        echo "  $figure = $value"
    fi
done

# Rows
grep -q "^$bench tt: [a-z_0-9]*=" "$out/sim.log" || done_run=no
grep "^row " "$out/sim.log" | while read -r line; do
    echo "  $line"
done
if grep "^row " "$out/sim.log" | grep -v -q -E ", (met|missed) on the [a-z ]*: -?[0-9]"; then
    done_run=no
fi
missed=0
unlisted=0
for row in $(sed -n 's/^row \([a-z_0-9]*\), missed .*/\1/p' "$out/sim.log"); do
    missed=1
    reason=$(grep -E "^[a-z_]+:spec:$row[[:space:]]" signoff/pending | sed 's/^[^[:space:]]*[[:space:]]*//')
    if [ -n "$reason" ]; then
        echo "    $row is open in signoff/pending: $reason" | cut -c1-400
    else
        echo "    $row is missed and not in signoff/pending"
        unlisted=1
    fi
done

if [ "$done_run" = no ]; then
    echo "  the $bench run failed: see $out/sim.log"
    exit 1
fi
if [ "$status" != 0 ] && [ "$missed" = 0 ]; then
    echo "  the $bench run failed: see $out/sim.log"
    exit 1
fi
if [ "$unlisted" = 1 ]; then
    exit 1
fi
exit 0
