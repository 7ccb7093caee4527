#!/usr/bin/env bash
# ------------------------------------------------------------------------
# loop.sh    closed loop on transistors at one corner
# ------------------------------------------------------------------------
# Picks the band and code nearest 16 fref from the corner's own tuning, then
# runs the whole ilcm_top deck with the tracking filter in d_cosim and prints
# lock, spur, deterministic jitter and analog power from the last 16
# reference cycles. LOOP_BEHAV lists blocks to replace by their bring-up
# models in benches/behav (bring-up only; its figures are never sign-off).

set -euo pipefail

root=$(pwd)
: "${SIGNOFF_HEADER:?needs SIGNOFF_HEADER}"
: "${SIGNOFF_NETLIST:?needs SIGNOFF_NETLIST}"
: "${SIGNOFF_DIR:?needs SIGNOFF_DIR}"
: "${SIGNOFF_VDD:?needs SIGNOFF_VDD}"
: "${SIGNOFF_FREF_MHZ:?needs SIGNOFF_FREF_MHZ}"

run_dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
fref=$(awk -v f="$SIGNOFF_FREF_MHZ" 'BEGIN { printf "%.6e", f * 1e6 }')
period=$(awk -v f="$fref" 'BEGIN { printf "%.6e", 1 / f }')
target=$(awk -v f="$fref" 'BEGIN { printf "%.6e", 16 * f }')
measure=$root/build/measure/ilcm_measure

# ------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------
settle_cycles=12          # start-up, injection lock, lock-state choice
run_cycles=32             # after the phase error is applied
window_cycles=16          # read over the last 16
phase_error_ps=30
tune_stop=12e-9           # free-running core, read from 6 ns
tune_from=6e-9

fail() { echo "loop: $*" >&2; exit 1; }

[ -x "$measure" ] || fail "missing $measure (run make first)"
command -v ngspice >/dev/null || fail "ngspice not found"
command -v iverilog >/dev/null || fail "iverilog not found"

# ------------------------------------------------------------------------
# Block netlist
# ------------------------------------------------------------------------
blocks=$run_dir/blocks.spice
cp "$SIGNOFF_NETLIST" "$blocks"
for block in ${LOOP_BEHAV:-}; do
    model=${LOOP_BEHAV_DIR:-$root/benches/behav}/$block.spice
    [ -f "$model" ] || fail "no bring-up model $model"
    awk -v name="ilcm_$block" '
        tolower($1) == ".subckt" && tolower($2) == name { skip = 1 }
        !skip { print }
        skip && tolower($1) == ".ends" { skip = 0 }
    ' "$blocks" > "$blocks.tmp"
    cat "$model" >> "$blocks.tmp"
    mv "$blocks.tmp" "$blocks"
    echo "note: ilcm_$block is the bring-up model" >&2
done
for block in bias inj osc coil div samp dac buf; do
    grep -qi "^\.subckt ilcm_$block " "$blocks" || fail "ilcm_$block missing from the netlist"
done

# ------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------
# deck_head BAND CODE INJEN: the top level with its loads and held levels
deck_head() {
    local band=$1 code=$2 injen=$3
    cat <<EOF
* potter-ilcm loop bench, corner ${SIGNOFF_CORNER:-?}
.include $SIGNOFF_HEADER
.include $blocks
.include $root/circuits/ilcm_top.spice
.option method=trap
.option klu
.option reltol=5e-4 chgtol=1e-16
.option interp=0

Vdd     vdda  0  {vdd}
Xtop    vdda 0 ref injen b3 b2 b1 b0 c5 c4 c3 c2 c1 c0 pol slip byp
+       lanep lanen bbi bbq ck4 d64 ilcm_top

* lane and logic loads
Clanep  lanep 0  100f
Clanen  lanen 0  100f
Cbbi    bbi   0  5f
Cbbq    bbq   0  5f
Cck4    ck4   0  10f
Cd64    d64   0  5f

* held logic levels
Vinjen  injen 0  {$injen*vdd}
Vb3     b3    0  {$(( (band >> 3) & 1 ))*vdd}
Vb2     b2    0  {$(( (band >> 2) & 1 ))*vdd}
Vb1     b1    0  {$(( (band >> 1) & 1 ))*vdd}
Vb0     b0    0  {$(( band & 1 ))*vdd}
Vpol    pol   0  0
Vslip   slip  0  0
Vbyp    byp   0  0

* reference pad
Rref    refsrc ref 50
Cpad    ref   0  100f

* start-up kick: 10 fC across the tank after the operating point
Ikick   xtop.outp xtop.outn pwl(0 0 100p 0 110p 1m 120p 0)
EOF
}

# held code levels, for the tuning runs
code_sources() {
    local code=$1 bit
    for bit in 5 4 3 2 1 0; do
        echo "Vc$bit    c$bit    0  {$(( (code >> bit) & 1 ))*vdd}"
    done
}

# ------------------------------------------------------------------------
# Tuning near the target
# ------------------------------------------------------------------------
tune_count=0
declare -A tuned

# tune BAND CODE [INJEN REF_PERIOD STOP FROM]: core frequency in Hz into
# $freq, by default free-running with the injection off
tune() {
    local band=$1 code=$2 injen=${3:-0} ref_period=${4:-$period}
    local stop=${5:-$tune_stop} from=${6:-$tune_from}
    local key="$1/$2/$injen" name
    if [ -n "${tuned[$key]:-}" ]; then
        freq=${tuned[$key]}
        return
    fi
    tune_count=$((tune_count + 1))
    name=$run_dir/tune_b${band}_c${code}_i${injen}
    {
        deck_head "$band" "$code" "$injen"
        code_sources "$code"
        echo "Vref    refsrc 0  pulse(0 {vdd} 0.25n 75p 75p {$ref_period/2-75p} $ref_period)"
        cat <<EOF
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xtop.outp) v(xtop.outn)
tran 5p $stop 0 5p
rusage time
wrdata $name.txt v(xtop.outp) v(xtop.outn)
.endc
.end
EOF
    } > "$name.sp"
    ngspice -b "$name.sp" > "$name.log" 2>&1 || fail "tuning run failed, see $name.log"
    local value
    value=$("$measure" freq --wave "$name.txt" --pos "v(xtop.outp)" --neg "v(xtop.outn)" \
            --from "$from" --to "$stop" | awk '$1 == "freq_hz" { print $3 }') \
        || fail "no frequency from $name.txt"
    [ -n "$value" ] || fail "no frequency from $name.txt"
    tuned[$key]=$value
    freq=$value
}

# band from code 32, then the code from the band's own slope. BAND up lowers
# the frequency by about 1.1% a band, CODE up by about 0.033% a code.
error_of() { awk -v f="$1" -v t="$target" 'BEGIN { printf "%.6e", (f - t) / t }'; }
band=8
for _ in 1 2 3; do
    tune "$band" 32
    next=$(awk -v e="$(error_of "$freq")" -v b="$band" 'BEGIN {
        n = b + int(e / 0.011 + (e < 0 ? -0.5 : 0.5)); if (n < 0) n = 0; if (n > 15) n = 15; print n }')
    [ "$next" -eq "$band" ] && break
    band=$next
done
tune "$band" 32
f32=$freq
code=$(awk -v e="$(error_of "$f32")" 'BEGIN {
    c = 32 + int(e / 0.00033 + (e < 0 ? -0.5 : 0.5)); if (c < 0) c = 0; if (c > 63) c = 63; print c }')
for _ in 1 2; do
    [ "$code" -eq 32 ] && break
    tune "$band" "$code"
    next=$(awk -v f="$freq" -v g="$f32" -v t="$target" -v c="$code" 'BEGIN {
        slope = (f - g) / (c - 32); if (slope == 0) { print c; exit }
        n = c + int((t - f) / slope + ((t - f) / slope < 0 ? -0.5 : 0.5))
        if (n < 0) n = 0; if (n > 63) n = 63; print n }')
    [ "$next" -eq "$code" ] && break
    code=$next
done
best_code=32
best_error=$(error_of "$f32" | awk '{ print ($1 < 0 ? -$1 : $1) }')
for key in "${!tuned[@]}"; do
    IFS=/ read -r key_band key_code key_injen <<< "$key"
    [ "$key_band" -eq "$band" ] && [ "$key_injen" -eq 0 ] || continue
    error=$(error_of "${tuned[$key]}" | awk '{ print ($1 < 0 ? -$1 : $1) }')
    if awk -v e="$error" -v b="$best_error" 'BEGIN { exit !(e < b) }'; then
        best_error=$error
        best_code=$key_code
    fi
done
code=$best_code
tune "$band" "$code"
f_free=$freq

# Pull of the injection. The pulse's kick has a part that does not depend on
# the tank phase (the amplitude dip and its recovery), which moves the core
# even when locked. With the reference 1.93% off, the injection phase steps
# by 0.31 of a half period each cycle, so the phase-dependent part averages
# out over 12 cycles and the rest is that pull. The code is then moved so
# that the pulled frequency, not the free one, sits at 16 fref.
pull_period=$(awk -v p="$period" 'BEGIN { printf "%.6e", p / 1.0193 }')
pull_stop=$(awk -v p="$pull_period" 'BEGIN { printf "%.4e", 2e-9 + 13 * p }')
pull_from=$(awk -v p="$pull_period" 'BEGIN { printf "%.4e", 2e-9 + p }')
tune "$band" "$code" 1 "$pull_period" "$pull_stop" "$pull_from"
f_pulled=$freq
code_slope=$(awk -v a="${tuned[$band/32/0]}" -v b="${tuned[$band/0/0]:-}" -v c="${tuned[$band/63/0]:-}" -v k="$code" -v f="$f_free" 'BEGIN {
    slope = -0.00036 * f
    if (k != 32) slope = (f - a) / (k - 32)
    print slope }')
code=$(awk -v c="$code" -v f="$f_pulled" -v t="$target" -v s="$code_slope" 'BEGIN {
    n = c + int((t - f) / s + ((t - f) / s < 0 ? -0.5 : 0.5)); if (n < 0) n = 0; if (n > 63) n = 63; print n }')

# ------------------------------------------------------------------------
# Loop run
# ------------------------------------------------------------------------
period_ps=$(awk -v p="$period" 'BEGIN { printf "%.4f", p * 1e12 }')
cat > "$run_dir/loop_params.svh" <<EOF
\`define PERIOD_PS      $period_ps
\`define CODE_INIT      $code
\`define SETTLE_CYCLES  $settle_cycles
\`define PHASE_ERROR_PS $phase_error_ps
EOF
iverilog -g2012 -I "$run_dir" -o "$run_dir/loop_stim" \
    "$root/rtl/ilcm_track.sv" "$root/benches/loop_stim.sv" \
    > "$run_dir/iverilog.log" 2>&1 || fail "iverilog failed, see $run_dir/iverilog.log"

step_time=$(awk -v p="$period" 'BEGIN { printf "%.4e", p / 16 / 200 }')
stop_time=$(awk -v p="$period" -v n=$((settle_cycles + run_cycles)) 'BEGIN { printf "%.4e", (n + 1.5) * p }')
{
    deck_head "$band" "$code" 1
    cat <<EOF

* bench logic: reference, lock-state choice, tracking filter
.model logic_in   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model logic_out  dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.model ref_out    dac_bridge(out_low=0 out_high={vdd} t_rise=75p t_fall=75p)
.model stim       d_cosim simulation="ivlng" sim_args=["$run_dir/loop_stim"] delay=1e-12
Ain     [xtop.cks xtop.d16i bbi ck4] [cks_d d16i_d bbi_d ck4_d] logic_in
Astim   [cks_d d16i_d bbi_d ck4_d] [ref_d hold_d c5_d c4_d c3_d c2_d c1_d c0_d] stim
Aref    [ref_d] [refsrc] ref_out
Acode   [c5_d c4_d c3_d c2_d c1_d c0_d] [c5 c4 c3 c2 c1 c0] logic_out
Ahold   [hold_d] [hold] logic_out

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lanep) v(lanen) v(ref) i(vdd) v(xtop.outp) v(xtop.outn) v(xtop.ct) v(xtop.inj)
+ v(xtop.cks) v(xtop.d16i) v(xtop.vfb) v(bbi) v(hold) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran $step_time $stop_time 0 $step_time
rusage time
wrdata $run_dir/loop.txt v(lanep) v(lanen) v(ref) i(vdd) v(xtop.outp) v(xtop.outn)
+ v(xtop.ct) v(xtop.inj) v(xtop.cks) v(xtop.d16i) v(xtop.vfb) v(bbi) v(hold)
+ v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
EOF
} > "$run_dir/loop.sp"
( cd "$run_dir" && ngspice -b loop.sp > loop.log 2>&1 ) || fail "loop run failed, see $run_dir/loop.log"
[ -s "$run_dir/loop_events.txt" ] || fail "bench logic wrote no events"

t0=$(awk '$1 == "t0_ps" { printf "%.6e", $2 * 1e-12 }' "$run_dir/loop_events.txt")
[ -n "$t0" ] || fail "no t0 in loop_events.txt"

"$measure" loop --wave "$run_dir/loop.txt" --pos "v(lanep)" --neg "v(lanen)" \
    --fref "$fref" --t0 "$t0" --cycles "$run_cycles" --window "$window_cycles" \
    --initial-error "${phase_error_ps}e-12" --supply "i(vdd)" --vdd "$vdd" \
    --phase-csv "$run_dir/phase.csv" > "$run_dir/figures.txt" \
    || fail "measurement failed on $run_dir/loop.txt"

# ------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------
awk '$1 == "locked" || $1 == "spur_dbc" || $1 == "dj_ps" ||
     $1 == "freq_error_ppm" || $1 == "phase_spread_ps" || $1 == "rest_phase_ps" ||
     $1 == "spur_low_dbc" || $1 == "spur_high_dbc"' "$run_dir/figures.txt"
awk '$1 == "power_mw" { print "power_analog_mw = " $3 }' "$run_dir/figures.txt"
echo "band = $band"
echo "code_start = $code"
awk -v f="$f_free" -v t="$target" 'BEGIN { printf "free_error_pct = %.4f\n", 100 * (f - t) / t }'
echo "tuning_runs = $tune_count"
awk -v f="$f_pulled" -v g="$f_free" 'BEGIN { printf "pull_pct = %.4f\n", 100 * (f - g) / g }'

awk '$1 == "half_periods" { print "lock_state_half_periods = " $2 }' "$run_dir/loop_events.txt"
