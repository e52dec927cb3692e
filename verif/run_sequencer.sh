#!/bin/sh
set -eu

root=$(pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$work"
cd "$work"

# No compiler cache, so every run builds from the sources.
export OBJCACHE=

# SELF-CHECKING BENCH
if ! verilator --binary --timing --no-sched-zero-delay --timescale 1ns/1ps -j 2 \
    --top-module sequencer_bench --Mdir sequencer_bench \
    "$root/rtl/ps_seq.sv" "$root/verif/sequencer_bench.sv" > sequencer_bench.build.log 2>&1; then
  tail -n 20 sequencer_bench.build.log
  echo "sequencer bench: Verilator build failed, see $work/sequencer_bench.build.log"
  exit 1
fi
if ! ./sequencer_bench/Vsequencer_bench +verilator+seed+1 > sequencer_bench.log 2>&1; then
  tail -n 20 sequencer_bench.log
  echo "sequencer bench: simulation failed, see $work/sequencer_bench.log"
  exit 1
fi

# RESET TEST
if ! iverilog -g2012 -o reset_test.vvp "$root/verif/reset_test.sv" "$root/rtl/ps_seq.sv" > reset_test.build.log 2>&1; then
  cat reset_test.build.log
  echo "reset test: Icarus build failed"
  exit 1
fi
if ! vvp -n reset_test.vvp > reset_test.log 2>&1; then
  cat reset_test.log
  echo "reset test: simulation failed"
  exit 1
fi

# FIGURES
grep -E '^(FAIL|MISS|cases run)' sequencer_bench.log || true
grep -E '^(unknown after|outputs unknown|the macro)' reset_test.log || true

status=0
for figure in failures:sequencer_bench.log unknown_outputs:reset_test.log; do
  name=${figure%%:*}
  log=${figure#*:}
  lines=$(grep -c -E "^$name = [0-9]+\$" "$log" || true)
  if [ "$lines" -ne 1 ]; then
    echo "$name: no single count in $work/$log"
    status=1
  else
    grep -E "^$name = [0-9]+\$" "$log"
  fi
done
exit $status
