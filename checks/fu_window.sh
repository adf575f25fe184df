#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# fu_window.sh : integrator unity-gain frequency within 150 to 300 kHz
# ------------------------------------------------------------------------------
# Runs the integ bench on the extracted integrator at the five corners. The
# window is that of the goals on spec.integ_fu_low and spec.integ_fu_high;
# signoff takes no fault on a goal, so the halved-cap1 fault runs this.
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/fu_window
mkdir -p "$out" || exit 1
cd "$root" || exit 1
signoff sim signoff/integrator.toml integ >"$out/integ.txt" 2>&1 \
    || { echo "FAIL window: signoff sim of integ failed (see $out/integ.txt)"; exit 1; }
bash "$root/checks/figure_window.sh" "$out/integ.txt" fu_khz 5 150 300
