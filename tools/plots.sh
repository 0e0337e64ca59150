#!/bin/sh
# ------------------------------------------------------------------
# plots.sh   runs the datasheet's benches and draws its plots
# ------------------------------------------------------------------
# Usage: plots.sh CONFIG OUT
#
# The system bench runs at tt and the p1db bench at the four corners, each
# in its own folder and in parallel. A run that fails stops the plots.
config=$1
out=$2
stamp=$(date -u +%Y-%m-%d)
corners="tt ss_hot ss_cold ff_hot"

rm -rf "$out"
mkdir -p "$out"

# Runs
( tools/headline.sh "$config" system "$out/system" loss_db wake_us; echo $? > "$out/system.status" ) > "$out/system.log" 2>&1 &
for corner in $corners; do
    signoff sim "$config" p1db --corner "$corner" --samples 0 --out "$out/p1db_$corner" < /dev/null > "$out/p1db_$corner.log" 2>&1 &
done
wait
status=0
[ "$(cat "$out/system.status" 2>/dev/null)" = 0 ] || { echo "system run failed: see $out/system.log"; status=1; }
for corner in $corners; do
    grep -q "^p1db $corner: .*p1db_dbm=" "$out/p1db_$corner.log" || { echo "p1db run at $corner failed: see $out/p1db_$corner.log"; status=1; }
done
[ "$status" = 0 ] || exit 1

# Plots
raw=$(find "$out/system/run" -path "*/system/tt/system.raw" | head -n 1)
python3 tools/plot_sequence.py "$raw" doc/gastack_sequence.png \
    "system bench at tt (signoff sim, $stamp): schematic bias blocks and controller in Icarus, extracted core" || exit 1
logs=""
for corner in $corners; do
    logs="$logs $corner=$(find "$out/p1db_$corner" -path "*/p1db/$corner/run.log" | head -n 1)"
done
# shellcheck disable=SC2086
python3 tools/plot_compression.py doc/gastack_compression.png \
    "p1db bench at each corner (signoff sim, $stamp): extracted core, schematic drivers" $logs || exit 1
klayout -zz -r layout/gastack_core_png.py > "$out/layout_png.log" 2>&1 || { echo "layout plot failed: see $out/layout_png.log"; exit 1; }
