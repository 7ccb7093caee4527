#!/usr/bin/env bash
# ------------------------------------------------------------------------
# make_plots.sh    tuning curves, injection transfer, lock transient
# ------------------------------------------------------------------------
# Reads the typical-corner runs of the loop and oscillator benches left by
# `signoff run` (or the folder given), and writes the PNG files beside it.

set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=$root/doc/plots
command -v gnuplot > /dev/null || { echo "plots: gnuplot is not installed" >&2; exit 1; }

runs=${1:-$root/build/signoff/ilcm}
loop_dir=$runs/spec/loop/tt
osc_dir=$runs/spec/osc/tt
[ -s "$loop_dir/phase.csv" ] || { echo "plots: no loop run at tt in $runs (make test runs it)" >&2; exit 1; }
[ -s "$osc_dir/osc.log" ] || { echo "plots: no oscillator run at tt in $runs (make test runs it)" >&2; exit 1; }

# band,code,freq_ghz from the tables that benches/osc.sh prints: every band
# at codes 0, 32 and 63, and every code on bands 0 and 15
tuning=$(mktemp)
awk '
    $1 == "Index" { table = $2; next }
    $1 ~ /^[0-9]+$/ && NF >= 4 {
        if (table == "fc0")     { print $1 ",0," $2; print $1 ",32," $3; print $1 ",63," $4 }
        if (table == "fend0")   print "0," $1 "," $2
        if (table == "fend15")  print "15," $1 "," $2
    }' "$osc_dir/osc.log" | sort -t, -k1,1n -k2,2n -u > "$tuning"
[ -s "$tuning" ] || { echo "plots: no tuning tables in $osc_dir/osc.log" >&2; exit 1; }

# ------------------------------------------------------------------------
# Lock transient
# ------------------------------------------------------------------------
# The step cycle is the stim cycle that logged t0, counted from zero.
step_cycle=$(awk '$1 == "cycle" { n = $2 } $1 == "t0_ps" { print n - 1; exit }' "$loop_dir/loop_events.txt")
[ -n "$step_cycle" ] || { echo "plots: no step in $loop_dir/loop_events.txt" >&2; exit 1; }
gnuplot <<PLOT
set terminal pngcairo size 640,400 font ",10"
set output "$out/lock_transient.png"
set datafile separator ","
set title "Tank phase and code per reference cycle, tt, schematic (loop bench)"
set xlabel "reference cycle after the 10 ps step"
set ylabel "tank crossing after the pulse centre (ps)"
set y2label "CODE"
set y2tics 1
set ytics nomirror
set grid
set key bottom right
plot "$loop_dir/phase.csv" every ::3 using (\$1 - $step_cycle):4 with linespoints pt 7 ps 0.6 title "tank phase", \
     "$loop_dir/phase.csv" every ::3 using (\$1 - $step_cycle):5 axes x1y2 with steps lw 2 title "code"
PLOT

# ------------------------------------------------------------------------
# Injection transfer, one curve a corner
# ------------------------------------------------------------------------
plot_args=""
fits=""
colour=0
for corner in tt ss ff; do
    colour=$((colour + 1))
    fit=$runs/spec/inject/$corner/fit.txt
    [ -s "$fit" ] || { echo "plots: no injection fit at $corner in $runs" >&2; exit 1; }
    value() { awk -v n="$1" '$1 == n { print $3 }' "$fit"; }
    c=$(value c_rad); a=$(value a_rad); t0=$(value theta0_rad)
    [ -n "$c" ] && [ -n "$a" ] && [ -n "$t0" ] || { echo "plots: incomplete fit in $fit" >&2; exit 1; }
    fits="$fits
c_$corner = $c; a_$corner = $a; t_$corner = $t0"
    plot_args="$plot_args \"$fit\" using 5:7 with points pt 7 ps 0.6 lc $colour title \"$corner\", c_$corner + a_$corner * sin(2 * (x - t_$corner)) lc $colour notitle,"
done
gnuplot <<PLOT
set terminal pngcairo size 640,400 font ",10"
set output "$out/injection_transfer.png"
set title "Phase kick against injection phase, schematic (injection bench)"
set xlabel "tank phase at the pulse centre (rad)"
set ylabel "phase kick (rad, core advanced positive)"
set grid
set key bottom right
set xrange [-pi/2:pi/2]
$fits
plot ${plot_args%,}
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
plot for [band=0:15] "$tuning" using (\$1 == band ? \$2 : 1/0):3 \
     with linespoints pt 7 ps 0.4 title sprintf("band %d", band)
PLOT
rm -f "$tuning"
echo "plots: wrote $out/lock_transient.png, $out/injection_transfer.png and $out/tuning_curves.png"
