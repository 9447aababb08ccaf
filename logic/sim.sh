#!/usr/bin/env bash
# Icarus benches of ripple_lfsr, from the project's root.
#   logic/sim.sh bench   self-checking bench at W = 32, 16 and 8: prints failures = N
#   logic/sim.sh reset   reset test at W = 32: prints unknown_outputs = N
# Work files go to $SIGNOFF_DIR, else build/logic/. A missing tool, a compile error, a crash or
# a log without its figure prints a failing figure and exits 1.
set -uo pipefail
cd "$(dirname "$0")/.."

what=${1:-}
case "$what" in
  bench) figure=failures;        widths="32 16 8"; top=ripple_lfsr_tb ;;
  reset) figure=unknown_outputs; widths="32";      top=ripple_lfsr_reset_tb ;;
  *) echo "usage: logic/sim.sh bench|reset" >&2; exit 2 ;;
esac

dir=${SIGNOFF_DIR:-build/logic}
mkdir -p "$dir"

die() {   # die MESSAGE: a failing figure, then exit 1
  echo "$what: $1" >&2
  echo "$figure = 1"
  exit 1
}

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || die "missing tool: $tool"
done
echo "$(iverilog -V 2>&1 | head -1)"

total=0
for w in $widths; do
  exe="$dir/${top}_w$w.vvp"
  log="$dir/${top}_w$w.log"
  rm -f "$exe" "$log"
  iverilog -g2012 -Wall -P "$top.W=$w" -s "$top" -o "$exe" \
    logic/ripple_lfsr.sv "logic/$top.sv" >"$log" 2>&1 \
    || { cat "$log" >&2; die "compile failed at W = $w"; }
  vvp -n "$exe" >>"$log" 2>&1 || { tail -20 "$log" >&2; die "vvp failed at W = $w"; }
  n=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$log")
  [ "$(printf '%s\n' "$n" | grep -c .)" -eq 1 ] || { tail -20 "$log" >&2; die "no single figure in $log"; }
  grep -v -e "^$figure = " -e '\$finish called' "$log" | sed "s/^/W$w: /"
  echo "W$w: $figure $n"
  total=$((total + n))
done
echo "$figure = $total"
