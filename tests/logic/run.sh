#!/bin/sh

root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build/logic"
mkdir -p "$build" || exit 2

rtl=$(ls "$root"/rtl/catro_*.sv | grep -v catro_cosim.sv)
model="$root/tests/logic/catro_ring_model.sv $root/model/catro_model.sv"
knots="$root/tests/cases/knots_curved.txt"
failures=0
unknown=0

# a testbench that cannot be built or run, or prints no result, stops the run
for bench in encoder join testmode converter model reset; do
  image="$build/tb_$bench.vvp"
  log="$build/tb_$bench.log"

  iverilog -g2012 -Wno-timescale -s "tb_$bench" -o "$image" $rtl $model "$root/tests/logic/tb_$bench.sv" || exit 1
  if ! vvp -n "$image" "+knots=$knots" > "$log" 2>&1; then
    cat "$log" >&2
    exit 1
  fi
  grep -v "^tb_$bench \|\$finish called" "$log"

  count=$(sed -n "s/^tb_$bench \(failures\|unknown\) \([0-9][0-9]*\)$/\2/p" "$log")
  if [ -z "$count" ]; then
    echo "tb_$bench printed no result" >&2
    exit 1
  fi
  if [ "$bench" = reset ]; then
    unknown=$count
  else
    failures=$((failures + count))
  fi
done

echo "failures = $failures"
echo "reset_unknown_outputs = $unknown"

# cpu time of this shell's children, for the bench's record
times > "$build/times.txt"
awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "cpu_s = %.1f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$build/times.txt"
