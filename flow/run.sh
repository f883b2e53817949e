#!/usr/bin/env bash
# Decimator through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
: "${FLOW_HOME:?FLOW_HOME is not set}"
work=$root/build/flow/decimator
base=ihp-sg13g2/decimator/base
res=$work/results/$base
log=$work/flow.log
platform=$FLOW_HOME/platforms/ihp-sg13g2
say() { echo "run.sh: $*" >&2; }
die() { say "error: $*"; exit 1; }

rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
for step in synth floorplan place cts route finish; do
  say "$step ($((SECONDS - start)) s)"
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" FLOW_VARIANT=base "$step" >>"$log" 2>&1 \
    || { tail -n 30 "$log" >&2; die "flow step $step failed, see $log"; }
done
say "flow done in $((SECONDS - start)) s"

# Routing violations: the detailed router's last report (an empty report is
# a clean route), checked against the last count in its log.
drc=$work/reports/$base/5_route_drc.rpt
rlog=$work/logs/$base/5_2_route.log
[[ -f $drc && -f $rlog ]] || die "missing $drc or $rlog"
violations=$(grep -c '^ *violation type' "$drc" || true)
logged=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p' "$rlog" | tail -n 1)
[[ $logged =~ ^[0-9]+$ ]] || die "no violation count in $rlog"
[[ $violations == "$logged" ]] || die "$drc has $violations violations, $rlog $logged"

# Slack: one corner per session on the final layout and its extraction.
odb=$res/6_final.odb
spef=$res/6_final.spef
for f in "$odb" "$spef"; do [[ -s $f ]] || die "missing $f"; done
slack() { # corner liberty -max|-min
  local tcl=$work/sta_$1.tcl
  cat >"$tcl" <<TCL
read_liberty $2
read_db $odb
read_sdc $root/flow/decimator.sdc
set_propagated_clock [all_clocks]
read_spef $spef
report_worst_slack $3 -digits 3
TCL
  openroad -no_init -exit "$tcl" >"$work/sta_$1.log" 2>&1 || die "openroad failed, see $work/sta_$1.log"
  grep -q -E '^\[(ERROR|WARNING STA-)' "$work/sta_$1.log" && die "errors or STA warnings in $work/sta_$1.log"
  sed -n -E 's/^worst slack (max|min) (-?[0-9]+\.[0-9]+)$/\2/p' "$work/sta_$1.log" | tail -n 1
}
setup=$(slack slow "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" -max)
hold=$(slack fast "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" -min)
num='^-?[0-9]+\.[0-9]+$'
[[ $setup =~ $num ]] || die "setup slack not found in $work/sta_slow.log"
[[ $hold =~ $num ]] || die "hold slack not found in $work/sta_fast.log"

rpt=$work/reports/$base/6_finish.rpt
[[ -f $rpt ]] && grep -E -m 2 'Design area|cell count' "$rpt" >&2 || true
say "done in $((SECONDS - start)) s"
echo "violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
