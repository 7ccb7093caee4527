#!/usr/bin/env bash
# ------------------------------------------------------------------------
# make_plots.sh    tuning curves and lock transient, gnuplot
# ------------------------------------------------------------------------
# Reads the typical-corner runs left by `make` (loop) and by the oscillator
# bench, and writes the committed PNG files beside this script.

set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=$root/doc/plots
command -v gnuplot > /dev/null || { echo "plots: gnuplot is not installed" >&2; exit 1; }

loop_dir=$root/build/signoff/ilcm.sim.loop/spec/loop/tt
osc_dir=$root/build/signoff/ilcm.sim.osc/spec/osc/tt
[ -s "$loop_dir/phase.csv" ] || { echo "plots: run 'make loop' first" >&2; exit 1; }
[ -s "$osc_dir/tuning.csv" ] || { echo "plots: run 'signoff sim signoff/ilcm.toml osc --corner tt' first" >&2; exit 1; }

# ------------------------------------------------------------------------
# Lock transient
# ------------------------------------------------------------------------
gnuplot <<PLOT
set terminal pngcairo size 640,400 font ",10"
set output "$out/lock_transient.png"
set datafile separator ","
set title "Phase error per reference cycle, tt, schematic (loop bench)"
set xlabel "reference cycle after the 30 ps phase error"
set ylabel "phase error against rest (ps)"
set grid
stats "$loop_dir/phase.csv" every ::17 using 2 nooutput
rest = STATS_mean
plot "$loop_dir/phase.csv" every ::1 using 1:(\$2 - rest) with linespoints pt 7 ps 0.6 notitle
PLOT

# ------------------------------------------------------------------------
# Tuning curves
# ------------------------------------------------------------------------
gnuplot <<PLOT
set terminal pngcairo size 640,480 font ",10"
set output "$out/tuning_curves.png"
set datafile separator ","
set title "Frequency against DAC code for every band, tt, schematic (osc bench)"
set xlabel "CODE"
set ylabel "frequency (GHz)"
set grid
set key outside right font ",8"
plot for [band=0:15] "$osc_dir/tuning.csv" using (\$1 == band ? \$2 : 1/0):3 \
     every ::1 with linespoints pt 7 ps 0.4 title sprintf("band %d", band)
PLOT
echo "plots: wrote $out/lock_transient.png and $out/tuning_curves.png"
