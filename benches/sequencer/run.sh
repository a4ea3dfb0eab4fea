#!/usr/bin/env bash
set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
work=${SIGNOFF_DIR:-build/sequencer}
mkdir -p "$work" || exit 1
work=$(cd "$work" && pwd)

die() {
  echo "sequencer: $*" >&2
  exit 1
}

# Compiles one elaboration, runs it in the work folder and prints the value of
# its summary line. Any compile error, crash or missing line ends the script.
run_bench() {
  local top=$1 columns=$2 figure=$3
  local name=$top.$columns
  shift 3

  iverilog -g2012 -P "$top.COLUMNS=$columns" -s "$top" -o "$work/$name.vvp" \
      "$@" "$root/benches/sequencer/$top.sv" > "$work/$name.compile.log" 2>&1 \
    || die "compile of $name failed, see $work/$name.compile.log"

  (cd "$work" && vvp -n "$name.vvp") > "$work/$name.log" 2>&1 \
    || die "simulation $name did not end cleanly, see $work/$name.log"

  local lines value
  lines=$(grep -c "^$figure = " "$work/$name.log")
  [ "$lines" = 1 ] || die "$name printed $lines summary lines, see $work/$name.log"
  value=$(sed -n "s/^$figure = \([0-9][0-9]*\)$/\1/p" "$work/$name.log")
  [ -n "$value" ] || die "summary line of $name is not a count, see $work/$name.log"
  echo "$value"
}

rtl=$root/rtl/clema_sequencer.sv
model=$root/model/clema_column_model.sv

failures=0
unknown=0
for columns in 1 16; do
  count=$(run_bench sequencer_bench "$columns" failures "$rtl" "$model") || exit 1
  failures=$((failures + count))
  count=$(run_bench sequencer_reset "$columns" unknown_outputs "$rtl") || exit 1
  unknown=$((unknown + count))
done

echo "failures = $failures"
echo "unknown_outputs = $unknown"
