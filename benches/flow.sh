#!/usr/bin/env bash
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/work/flow
figures=$root/build/flow/figures.txt
mkdir -p "$work"

# FLOW AND REPORT
# make reuses the layout only while the stamp of its inputs is unchanged, and always reads it again.
make -s -f "$root/mk/flow.mk" flow > "$work/bench.log" 2>&1 || {
  tail -n 40 "$work/bench.log" >&2
  echo "the flow or its report failed, see $work/bench.log" >&2
  exit 1
}

# FIGURES
required=(route_violations setup_slack_ns hold_slack_ns)
for corner in slow fast; do
  required+=("setup_slack_${corner}_ns" "hold_slack_${corner}_ns")
done

for name in "${required[@]}"; do
  count=$(awk -v name="$name" '$1 == name && $2 == "=" && $3 ~ /^-?[0-9]+(\.[0-9]+)?$/ && NF == 3' "$figures" | wc -l)
  if [[ $count -ne 1 ]]; then
    echo "$name is missing or unreadable in $figures" >&2
    exit 1
  fi
done

# BRIDGE DELAYS
# The committed include must be the one this layout gives, so the decks run on the routed delays.
bridges=$root/build/flow/flats_dwa_bridges.spice
rm -f "$bridges"
python3 "$root/tools/bridge_delays.py" "$figures" "$bridges" || {
  echo "the routed delays could not be read from $figures" >&2
  exit 1
}
if ! cmp -s "$bridges" "$root/spice/flats_dwa_bridges.spice"; then
  diff "$root/spice/flats_dwa_bridges.spice" "$bridges" | head -n 20 >&2
  echo "spice/flats_dwa_bridges.spice differs from the routed design's delays in $bridges;" \
       "run 'make flow-bridges' and commit the include" >&2
  exit 1
fi

cat "$figures"
