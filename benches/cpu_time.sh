#!/usr/bin/env bash
# ------------------------------------------------------------------------
# cpu_time.sh    ngspice CPU time of each bench of a run
# ------------------------------------------------------------------------
# Sums the "Total analysis time" lines that every ngspice run of a bench
# prints (rusage time) under build/signoff/NAME/spec/BENCH, on one thread.

set -euo pipefail
out=${1:?usage: cpu_time.sh build/signoff/NAME}
[ -d "$out/spec" ] || { echo "cpu_time: no $out/spec" >&2; exit 1; }

printf '%-10s %10s %6s\n' bench analysis_s runs
for bench_dir in "$out"/spec/*/; do
    bench=$(basename "$bench_dir")
    find "$bench_dir" -name '*.log' -print0 | xargs -0 -r cat 2>/dev/null |
        awk -v bench="$bench" '
            /Total analysis time/ { total += $NF; runs++ }
            END {
                if (runs) printf "%-10s %10.1f %6d\n", bench, total, runs
                else      printf "%-10s %10s %6s\n", bench, "not recorded", "-"
            }'
done | tee "$out/cpu_time.txt"
awk 'NR > 0 && $2 ~ /^[0-9.]+$/ { total += $2; runs += $3 }
     END { printf "%-10s %10.1f %6d\n", "total", total, runs }' "$out/cpu_time.txt"
