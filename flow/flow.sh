#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
run=$root/build/flow/run
design=$run/design
timing=$run/timing
libraries=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
threads=${FLOW_THREADS:-2}
: "${FLOW_HOME:?FLOW_HOME is not set}"

fail() {
  echo "flow: $*" >&2
  exit 1
}

rm -rf "$run"
mkdir -p "$design/rtl" "$timing" || fail "cannot make $run"
cp "$root/flow/config.mk" "$root/flow/catro.sdc" "$root/flow/padding.tcl" "$design/" || fail "cannot copy the configuration"
for file in "$root"/rtl/catro_*.sv; do
  [ "$(basename "$file")" = catro_cosim.sv ] || cp "$file" "$design/rtl/" || fail "cannot copy $file"
done

# stock flow through the final report
if ! timeout 40m make -C "$run" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$design/config.mk" \
    WORK_HOME="$run" NUM_CORES="$threads" finish > "$run/flow.log" 2>&1; then
  tail -n 20 "$run/flow.log" >&2
  fail "the stock flow stopped, see $run/flow.log"
fi

results=$run/results/sky130hd/catro_logic/base
logs=$run/logs/sky130hd/catro_logic/base

# every Liberty file alone on the routed design
for library in ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95; do
  if ! ODB=$results/6_final.odb SPEF=$results/6_final.spef SDC=$design/catro.sdc \
      LIBERTY=$libraries/sky130_fd_sc_hd__$library.lib \
      timeout 10m openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" \
      > "$timing/$library.log" 2>&1; then
    tail -n 20 "$timing/$library.log" >&2
    fail "timing at $library stopped, see $timing/$library.log"
  fi
done

python3 "$root/flow/figures.py" "$logs" \
  --slow "$timing/ss_n40C_1v60.log" "$timing/ss_100C_1v60.log" \
  --fast "$timing/ff_n40C_1v95.log" "$timing/ff_100C_1v95.log" || fail "no figures from $run"

# cpu time of this shell's children, for the bench's record
times > "$run/times.txt"
awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "cpu_s = %.1f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$run/times.txt"
