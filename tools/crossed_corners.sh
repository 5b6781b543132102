#!/bin/sh
# One block bench at every crossing of tools/crossed_table.py, each run in its own folder under ROOT.
# A deck that never uses {rspread} (no resistor of its own) is run at the crossing with cspread alone,
# because signoff refuses a setting that the deck does not use; the table says so.
set -u
bench=$1
root=$2
config=signoff/julswingslice.toml

run() {
    crossing=$1
    shift
    signoff sim "$config" "$bench" "$@" --out "$root/$crossing/$bench" > "$root/$crossing.$bench.txt" 2>&1
}

run slow_cold --corner ss --at temp=0
run fast_hot_low --corner ff --at temp=110 --at vdd=0.665
for crossing in fast_passives_high:ff:1.2 slow_passives_low:ss:0.8; do
    name=${crossing%%:*}
    corner=${crossing#*:}
    corner=${corner%%:*}
    spread=${crossing##*:}
    run "$name" --corner "$corner" --at rspread="$spread" --at cspread="$spread"
    if grep -q 'never uses {rspread}' "$root/$name.$bench.txt"; then
        run "$name" --corner "$corner" --at cspread="$spread"
        echo "crossed_corners: rspread not applied, the deck of $bench never uses it" >> "$root/$name.$bench.txt"
    fi
done
exit 0
