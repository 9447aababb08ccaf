#!/usr/bin/env bash
# ripple_lfsr through the stock OpenROAD flow on sky130hd (logic/config.mk), then its routed
# netlist timed with its extracted parasitics at each corner of CORNERS, one OpenROAD run a
# corner, with a 5% derate (logic/sta.tcl). From the project's root; writes build/flow/.
# Prints route_violations = N (detailed router), setup_slack_ns = X and hold_slack_ns = X (the
# worst over the corners). Any failed step, missing report or unparsed number prints failing
# figures and exits 1. Cores: FLOW_CORES, else nproc.
set -uo pipefail
cd "$(dirname "$0")/.."
root=$PWD

fail() {   # fail MESSAGE: failing figures for what is not yet known, then exit 1
  echo "flow: $1" >&2
  echo "route_violations = ${violations:-1}"
  echo "setup_slack_ns = -1"
  echo "hold_slack_ns = -1"
  exit 1
}

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export TMPDIR=/tmp                      # Yosys's abc stalls under a long TMPDIR
unset MAKEFLAGS MFLAGS MAKELEVEL        # nothing of a calling make reaches the flow's
for tool in make yosys openroad; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no flow at FLOW_HOME=$FLOW_HOME"

cores=${FLOW_CORES:-$(nproc)}
work=$root/build/flow
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/logic/config.mk"
      WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES="$cores")
sub=sky130hd/ripple_lfsr/base
results=$work/results/$sub
logs=$work/logs/$sub
reports=$work/reports/$sub

# Every run starts afresh.
rm -rf "$work/results/$sub" "$work/logs/$sub" "$work/reports/$sub" "$work/objects/$sub"
mkdir -p "$work"
t0=$(date +%s)
"${orfs[@]}" finish >"$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; fail "the flow failed (build/flow/flow.log)"; }
echo "flow: $(( $(date +%s) - t0 )) s on $cores cores"
for f in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
  [ -s "$results/$f" ] || fail "no $f"
done

# Detailed routing: the router's last count, and its report (empty when clean) agreeing with it.
[ -f "$logs/5_2_route.log" ] || fail "no detailed routing log"
[ -f "$reports/5_route_drc.rpt" ] || fail "no detailed routing report"
n=$(grep -o 'Number of violations = [0-9]*' "$logs/5_2_route.log" | tail -1 | grep -o '[0-9]*$')
[ -n "$n" ] || fail "no violation count in 5_2_route.log"
listed=$(grep -c 'violation type' "$reports/5_route_drc.rpt")
[ "$listed" -eq "$n" ] || fail "router counts $n violations, its report lists $listed"
violations=$n

# Size, from the flow's final report.
echo "flow: die $("${orfs[@]}" -s print-DIE_AREA | sed -n 's/^DIE_AREA: //p') um"
sed -n '/^Cell type report/,/^  Total/p' "$logs/6_report.log" | sed 's/^/flow: /'
grep '^Design area' "$logs/6_report.log" | sed 's/^/flow: /'

# Timing at each corner, one OpenROAD run a corner.
corners=$("${orfs[@]}" -s print-CORNERS | sed -n 's/^CORNERS: //p')
[ -n "$corners" ] || fail "no CORNERS in logic/config.mk"
setup=""; hold=""
for c in $corners; do
  key=$(echo "$c" | tr a-z A-Z)_LIB_FILES
  lib=$("${orfs[@]}" -s "print-$key" | sed -n "s/^$key: //p")
  [ -f "$lib" ] || fail "no Liberty for corner $c ($key)"
  log=$work/sta_$c.log
  STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef STA_SDC=$root/logic/ripple_lfsr.sdc \
  STA_LIB=$lib STA_CORNER=$c openroad -no_init -no_splash -exit logic/sta.tcl >"$log" 2>&1 \
    || { tail -20 "$log" >&2; fail "timing failed at corner $c (build/flow/sta_$c.log)"; }
  line=$(grep "^corner $c " "$log")
  [ -n "$line" ] || fail "no result line in build/flow/sta_$c.log"
  read -r _ _ _ s _ h _ u _ k <<<"$line"
  num='^-?[0-9]+(\.[0-9]+)?$'
  [[ $s =~ $num && $h =~ $num ]] || fail "unparsed slack at corner $c: $line"
  [ "$u" = 0 ] || fail "$u drivers without parasitics at corner $c"
  [ "$k" = 0 ] || fail "check_setup reports $k lines at corner $c"
  grep -q 'Error' "$log" && fail "errors in build/flow/sta_$c.log"
  echo "flow: corner $c ($(basename "$lib")): setup slack $s ns, hold slack $h ns"
  setup=$(printf '%s\n' $setup "$s" | sort -g | head -1)
  hold=$(printf '%s\n' $hold "$h" | sort -g | head -1)
done
echo "flow: routed netlist build/flow/results/$sub/6_final.v, parasitics 6_final.spef beside it"
echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
