#!/usr/bin/env bash
# ------------------------------------------------------------------------
# make_params.sh    writes the made-up model parameter files
# ------------------------------------------------------------------------
# Usage: bash make_params.sh   (run from this folder)
set -euo pipefail

# ------------------------------------------------------------------------
# write NAME SCALE STEP A C THETA0 PD_PS DIP_PCT TAU_NS FMAX_HZ NOISE
# ------------------------------------------------------------------------
# SCALE moves every band, STEP is the code step at code 32 as a fraction,
# and NOISE (1 or 0) adds the noise lines.
write() {
    local name=$1 scale=$2 step=$3 a=$4 c=$5 theta0=$6 pd=$7 dip=$8 tau=$9 fmax=${10} noise=${11}
    awk -v name="$name" -v scale="$scale" -v step="$step" -v a="$a" -v c="$c" \
        -v theta0="$theta0" -v pd="$pd" -v dip="$dip" -v tau="$tau" -v fmax="$fmax" \
        -v noise="$noise" '
    BEGIN {
        pi = atan2(0, -1)
        print "# Made-up test input, not a bench result. Written by make_params.sh."
        print ""
        printf "corner            %s\n", name
        printf "fref_hz           250e6\n"
        printf "dac_tau_ns        %s\n", tau

        # as on the circuit: band centres from 4.34 down to 3.70 GHz at
        # code 32, and a graded code step that lowers the frequency
        ratio = exp(log(4.34 / 3.70) / 15)
        for (band = 0; band < 16; band++) {
            centre = 4.34e9 * scale / ratio ^ band
            for (code = 0; code <= 64; code += 4) {
                if (code == 64) code = 63
                x = code - 32
                printf "tune %2d %2d %.6e\n", band, code, centre * (1 - step * (x + 0.15 * x ^ 3 / (3 * 32 ^ 2)))
            }
        }

        beta = 2 * a * cos(atan2(c / a, sqrt(1 - (c / a) ^ 2)))
        printf "inj_code          41\n"
        printf "inj_c_rad         %.6f\n", c
        printf "inj_a_rad         %.6f\n", a
        printf "inj_theta0_rad    %.6f\n", theta0
        printf "inj_beta          %.6f\n", beta
        printf "inj_range_low_pct  %.6f\n", 100 * (a + c) / (2 * pi * 16)
        printf "inj_range_high_pct %.6f\n", 100 * (a - c) / (2 * pi * 16)
        printf "inj_dip_pct       %s\n", dip
        printf "pd_offset_ps      %s\n", pd
        printf "trim_step_ps      2.0\n"
        printf "div_fmax_hz       %s\n", fmax

        if (noise) {
            print ""
            print "noise_osc_dbchz     1e6 -110.0"
            print "noise_osc_dbchz     4e6 -122.0"
            print "noise_osc_corner_hz 200e3"
            print "noise_inj_fs        150"
            print "noise_dac_vrthz     30e-9"
            print "kvfb_hz_per_v       9e7"
            print "noise_buf_fs        60"
        }
    }' > "$name.params"
}

# ------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------
#     name     scale step     A         c          theta0 pd   dip  tau fmax   noise
write typical  1.00  0.00036  0.100000  0.002000   0.05   3.4  5.5  5.6 6.8e9  1
write slow     0.97  0.00033  0.062897  0.018869  -0.10   24   1.6  7.0 5.6e9  1
write fast     1.03  0.00045  0.131036 -0.039311   0.12   -5   11.1 4.5 7.6e9  1
write quiet    1.00  0.00036  0.100000  0.002000   0.05   3.4  5.5  5.6 6.8e9  0

# ------------------------------------------------------------------------
# Faulty files, each from the typical one
# ------------------------------------------------------------------------
sed 's/^pd_offset_ps .*/pd_offset_ps      3.4ps/' typical.params > garbled.params
sed '/^dac_tau_ns/d' typical.params > incomplete.params
sed 's/^trim_step_ps .*/&\ntrim_step_ps      2.5/' typical.params > duplicate.params
sed 's/^inj_dip_pct .*/&\ninj_gain          2.0/' typical.params > unknown.params
sed 's/^tune  7 24 .*/tune  7 24 3.990000e+09/' typical.params > nonmonotonic.params
