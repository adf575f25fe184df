#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# view_window.sh : Verilog-A model within its bounds at three corners
# ------------------------------------------------------------------------------
# Runs the view bench at tt, ss_rchigh and ff_rclow. The bounds are those of
# the goals on spec.view_gain, spec.view_gbw and spec.view_phase; signoff
# takes no fault on a goal, so the halved-gbw fault runs this.
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/view_window
mkdir -p "$out" || exit 1
cd "$root" || exit 1
signoff sim signoff/integrator.toml view --corner tt,ss_rchigh,ff_rclow -j 2 --out "$out/sim" \
    >"$out/view.txt" 2>&1
status=$?

# The bench exits 1 beyond a bound, and its log says which.
beyond=0
for log in "$out"/sim/spec/view/*/command.log; do
    [ -f "$log" ] || continue
    corner=$(basename "$(dirname "$log")")
    if grep -q "^FAIL view: " "$log"; then
        sed -n "s/^FAIL view: /FAIL view $corner: /p" "$log"
        beyond=1
    fi
done
[ $beyond -eq 0 ] || exit 1
[ $status -eq 0 ] || { echo "FAIL window: signoff sim of view failed (see $out/view.txt)"; exit 1; }

failed=0
bash "$root/checks/figure_window.sh" "$out/view.txt" view_gain_diff_db 3 - 1 || failed=1
bash "$root/checks/figure_window.sh" "$out/view.txt" view_gbw_error_pct 3 - 5 || failed=1
bash "$root/checks/figure_window.sh" "$out/view.txt" view_phase_diff_deg 3 - 3 || failed=1
exit $failed
