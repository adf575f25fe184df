#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# static_window.sh : static noise case within 1 dB of .noise at tt
# ------------------------------------------------------------------------------
# Runs the static noise case on the extracted integrator at tt. The window is
# that of the goals on spec.noise_static_low and spec.noise_static_high;
# signoff takes no fault on a goal, so the doubled-source fault runs this.
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/static_window
mkdir -p "$out" || exit 1
cd "$root" || exit 1
signoff sim signoff/integrator.toml noise_static --corner tt >"$out/noise_static.txt" 2>&1 \
    || { echo "FAIL window: signoff sim of noise_static failed (see $out/noise_static.txt)"; exit 1; }
bash "$root/checks/figure_window.sh" "$out/noise_static.txt" static_ratio_db 1 -1 1
