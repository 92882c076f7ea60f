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
  required+=("sel_delay_${corner}_ns")
  for edge in rise fall; do
    required+=("sel_delay_${edge}_${corner}_ns" "clk_sel_delay_${edge}_${corner}_ns" "d_delay_${edge}_${corner}_ns"
               "sel_transition_${edge}_${corner}_ns" "d_transition_${edge}_${corner}_ns")
  done
done

for name in "${required[@]}"; do
  count=$(awk -v name="$name" '$1 == name && $2 == "=" && $3 ~ /^-?[0-9]+(\.[0-9]+)?$/ && NF == 3' "$figures" | wc -l)
  if [[ $count -ne 1 ]]; then
    echo "$name is missing or unreadable in $figures" >&2
    exit 1
  fi
done

cat "$figures"
