#!/usr/bin/env bash
set -u
root=$1
build=$2
failures=0

# Runs one testbench into its log; a crash fails the bench
simulate() {
  local log=$1
  shift
  "$@" > "$log" 2>&1 || { echo "$* exited with an error, see $log" >&2; exit 1; }
}

# Reads the one "NAME = N" line that a testbench must print into $value; none fails the bench
read_figure() {
  local name=$1 log=$2
  value=$(awk -v name="$name" '$1 == name && $2 == "=" { print $3 }' "$log")
  if [[ ! $value =~ ^[0-9]+$ ]]; then
    echo "no $name in $log" >&2
    exit 1
  fi
}

cd "$root" || exit 1
mkdir -p "$build/icarus" "$build/verilator"
for bench in tb_flats_dwa tb_flats_dwa_recovery; do
  simulate "$build/icarus/$bench.log" vvp -n "$build/icarus/$bench.vvp"
  read_figure failures "$build/icarus/$bench.log"
  failures=$((failures + value))
  simulate "$build/verilator/$bench.log" "$build/verilator/$bench/bench"
  read_figure failures "$build/verilator/$bench.log"
  failures=$((failures + value))
done

simulate "$build/verilator/tb_flats_dwa_model.log" "$build/verilator/tb_flats_dwa_model/bench" \
  +params="$root/tests/cases/model_params_tt.txt"
read_figure failures "$build/verilator/tb_flats_dwa_model.log"
model_failures=$value

simulate "$build/icarus/tb_flats_dwa_reset.log" vvp -n "$build/icarus/tb_flats_dwa_reset.vvp"
read_figure unknown_outputs "$build/icarus/tb_flats_dwa_reset.log"
unknown_outputs=$value

echo "failures = $((failures + model_failures))"
echo "model_bench_failures = $model_failures"
echo "selfcheck_failures = $failures"
echo "unknown_outputs = $unknown_outputs"
