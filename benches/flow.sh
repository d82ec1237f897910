#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:=/opt/pdk}"
work=$root/build/flow
results=$work/results/ihp-sg13g2/seq/base
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

sh "$root/flow/run.sh" >&2

for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || { echo "missing $results/$file" >&2; exit 1; }
done

# sign-off corners, one a session
for corner in slow fast; do
  case $corner in
    slow) liberty=$kit/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$kit/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  RESULTS=$results SDC=$root/flow/constraint.sdc CORNER=$corner LIBERTY=$liberty \
    openroad -exit -no_init "$root/flow/report.tcl" > "$work/report_$corner.log" 2>&1 || {
    tail -n 20 "$work/report_$corner.log" >&2
    exit 1
  }
  if [ -s "$results/check_setup_$corner.rpt" ]; then
    cat "$results/check_setup_$corner.rpt" >&2
    echo "check_setup is not clean at $corner" >&2
    exit 1
  fi
done

# one number from one report line, or a failure
value() {
  found=$(sed -n "s/^result $2 \([-0-9.][0-9.e+-]*\)\$/\1/p" "$work/report_$1.log")
  if [ "$(printf '%s\n' "$found" | grep -c .)" -ne 1 ]; then
    echo "no single '$2' in $work/report_$1.log" >&2
    exit 1
  fi
  echo "$found"
}

# routing violations, from the router's last count and its report
routed=$(sed -n 's/^\[INFO DRT-0199\] *Number of violations = \([0-9][0-9]*\)\.$/\1/p' \
  "$work/logs/ihp-sg13g2/seq/base/5_2_route.log" | tail -n 1)
report=$work/reports/ihp-sg13g2/seq/base/5_route_drc.rpt
if [ -z "$routed" ] || [ ! -f "$report" ]; then
  echo "no routing violation count" >&2
  exit 1
fi
listed=$(grep -c '^violation type' "$report" || true)
drc=$((routed > listed ? routed : listed))

antenna=$(value slow antenna_violations)
electrical=0
for corner in slow fast; do
  for check in max_slew max_capacitance max_fanout; do
    count=$(value $corner ${check}_violations)
    electrical=$((electrical + count))
  done
done

setup_slow=$(value slow setup_slack_ns)
setup_fast=$(value fast setup_slack_ns)
hold_slow=$(value slow hold_slack_ns)
hold_fast=$(value fast hold_slack_ns)
worst() { awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'; }

die=$(sed -n 's/^result die_um //p' "$work/report_slow.log")
core=$(sed -n 's/^result core_um //p' "$work/report_slow.log")
cells=$(value slow cells)
fillers=$(value slow fillers)
[ -n "$die" ] && [ -n "$core" ] || { echo "no die or core size" >&2; exit 1; }

echo "note: $drc routing, $antenna antenna and $electrical slew, capacitance or fanout violations"
echo "note: setup slack $setup_slow ns at slow and $setup_fast ns at fast, hold slack $hold_slow ns at slow and $hold_fast ns at fast"
echo "$die $core $cells $fillers" | awk '{
  printf "note: die %s x %s um (%.0f um2), core %s x %s um (%.0f um2), %d cells and %d fillers\n",
    $1, $2, $1 * $2, $3, $4, $3 * $4, $5, $6 }'
echo "violations = $((drc + antenna + electrical))"
echo "setup_slack_ns = $(worst "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(worst "$hold_slow" "$hold_fast")"
