#!/usr/bin/env bash
# ------------------------------------------------------------------------
# cpu_time.sh    ngspice CPU time of each bench of a run
# ------------------------------------------------------------------------
# Sums the "Total analysis time" lines that every ngspice run of a bench
# prints (rusage time) under build/signoff/NAME/spec/BENCH, on one thread,
# with each bench's share of the whole.

set -euo pipefail
out=${1:?usage: cpu_time.sh build/signoff/NAME}
[ -d "$out/spec" ] || { echo "cpu_time: no $out/spec" >&2; exit 1; }

for bench_dir in "$out"/spec/*/; do
    bench=$(basename "$bench_dir")
    find "$bench_dir" -name '*.log' -print0 | xargs -0 -r cat 2>/dev/null |
        awk -v bench="$bench" '
            /Total analysis time/ { total += $NF; runs++ }
            END {
                if (runs) printf "%s %.1f %d\n", bench, total, runs
                else      printf "%s - -\n", bench
            }'
done > "$out/cpu_time.raw"

awk '$2 != "-" { total += $2 }
     { bench[NR] = $1; seconds[NR] = $2; runs[NR] = $3; count = NR }
     END {
         printf "%-10s %10s %8s %6s\n", "bench", "analysis_s", "share_%", "runs"
         for (i = 1; i <= count; i++) {
             if (seconds[i] == "-")
                 printf "%-10s %10s %8s %6s\n", bench[i], "not recorded", "-", "-"
             else
                 printf "%-10s %10.1f %8.1f %6d\n", bench[i], seconds[i],
                        (total > 0 ? 100 * seconds[i] / total : 0), runs[i]
             all += (runs[i] == "-" ? 0 : runs[i])
         }
         printf "%-10s %10.1f %8.1f %6d\n", "total", total, 100, all
         printf "cpu: %.1f CPU minutes of ngspice analysis in all\n", total / 60
     }' "$out/cpu_time.raw" | tee "$out/cpu_time.txt"
