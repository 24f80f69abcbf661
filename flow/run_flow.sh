#!/usr/bin/env bash
# Band search through the stock ORFS flow on sky130hd, then timing and route checks of the result
set -euo pipefail

cd "$(dirname "$0")/.."
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
# yosys-abc hangs with a long TMPDIR
export TMPDIR=/tmp

build=build/flow
results=$build/results/sky130hd/nesvo_band_search/base
reports=$build/reports/sky130hd/nesvo_band_search/base
start_time=$SECONDS

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

# Flow
rm -rf "$build"
mkdir -p "$build/sta" "$build/checks"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" >"$build/flow.log" 2>&1; then
  tail -n 40 "$build/flow.log" >&2
  fail "the flow failed, its log is $build/flow.log"
fi
for file in 6_final.odb 6_final.gds 6_final.v 6_final.sdc 6_final.spef; do
  test -s "$results/$file" || fail "the flow left no $results/$file"
done
for file in 5_route_drc.rpt drt_antennas.log; do
  test -e "$reports/$file" || fail "the flow left no $reports/$file"
done
flow_time=$((SECONDS - start_time))

# Timing at each corner
for corner in slow fast; do
  NESVO_STA_CORNER=$corner NESVO_RESULTS=$results NESVO_STA_REPORT=$build/sta/$corner.rpt \
    sta -no_splash -exit flow/sta.tcl >"$build/sta/$corner.log" 2>&1 \
    || fail "OpenSTA failed at the $corner corner, see $build/sta/$corner.log"
done

# DRC and antennas of the final layout
NESVO_RESULTS=$results NESVO_CHECKS=$build/checks \
  openroad -threads 2 -no_splash -exit flow/route_check.tcl >"$build/checks/route_check.log" 2>&1 \
  || fail "route_check.tcl failed, see $build/checks/route_check.log"

if [ -n "${SIGNOFF_DIR:-}" ]; then
  cp "$build/sta/slow.rpt" "$build/sta/fast.rpt" "$build/checks/route_check.log" "$SIGNOFF_DIR/"
fi

echo "flow time $flow_time s to the final layout, $((SECONDS - start_time)) s with the checks"
python3 flow/flow_report.py --slow "$build/sta/slow.rpt" --fast "$build/sta/fast.rpt" \
  --route "$build/checks/route_check.log"
