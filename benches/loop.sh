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
tune_stop=5e-9            # free-running core, read from 2.5 ns
tune_from=2.5e-9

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
    model=$root/benches/behav/$block.spice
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

# tune BAND CODE: free-running frequency in Hz into $freq, injection off
tune() {
    local band=$1 code=$2 key="$1/$2" name
    if [ -n "${tuned[$key]:-}" ]; then
        freq=${tuned[$key]}
        return
    fi
    tune_count=$((tune_count + 1))
    name=$run_dir/tune_b${band}_c${code}
    {
        deck_head "$band" "$code" 0
        code_sources "$code"
        echo "Vref    refsrc 0  pulse(0 {vdd} 0.25n 75p 75p {$period/2-75p} $period)"
        cat <<EOF
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xtop.outp) v(xtop.outn)
tran 5p $tune_stop 0 5p
wrdata $name.txt v(xtop.outp) v(xtop.outn)
.endc
.end
EOF
    } > "$name.sp"
    ngspice -b "$name.sp" > "$name.log" 2>&1 || fail "tuning run failed, see $name.log"
    local value
    value=$("$measure" freq --wave "$name.txt" --pos "v(xtop.outp)" --neg "v(xtop.outn)" \
            --from "$tune_from" --to "$tune_stop" | awk '$1 == "freq_hz" { print $3 }') \
        || fail "no frequency from $name.txt"
    [ -n "$value" ] || fail "no frequency from $name.txt"
    tuned[$key]=$value
    freq=$value
}

# band search at code 32: BAND up lowers the frequency
band=8
step=4
for _ in 1 2 3 4; do
    tune "$band" 32
    f=$freq
    if awk -v f="$f" -v t="$target" 'BEGIN { exit !(f > t) }'; then
        band=$((band + step))
    else
        band=$((band - step))
    fi
    [ $band -lt 0 ] && band=0
    [ $band -gt 15 ] && band=15
    step=$(( step > 1 ? step / 2 : 1 ))
done
best_band=$band
best_error=1
for candidate in $((band - 1)) $band $((band + 1)); do
    [ $candidate -lt 0 ] || [ $candidate -gt 15 ] && continue
    tune "$candidate" 32
    f=$freq
    error=$(awk -v f="$f" -v t="$target" 'BEGIN { e = (f - t) / t; print (e < 0 ? -e : e) }')
    if awk -v e="$error" -v b="$best_error" 'BEGIN { exit !(e < b) }'; then
        best_error=$error
        best_band=$candidate
    fi
done
band=$best_band

# code from the band's three points, then the nearest neighbour
tune "$band" 0; f0=$freq
tune "$band" 32; f32=$freq
tune "$band" 63; f63=$freq
code=$(awk -v t="$target" -v a="$f0" -v b="$f32" -v c="$f63" 'BEGIN {
    if ((a - t) * (b - t) <= 0) x = 0 + 32 * (a - t) / (a - b);
    else x = 32 + 31 * (b - t) / (b - c);
    x = int(x + 0.5); if (x < 0) x = 0; if (x > 63) x = 63; print x }')
best_code=$code
best_error=1
for candidate in $((code - 1)) $code $((code + 1)); do
    [ $candidate -lt 0 ] || [ $candidate -gt 63 ] && continue
    tune "$band" "$candidate"
    f=$freq
    error=$(awk -v f="$f" -v t="$target" 'BEGIN { e = (f - t) / t; print (e < 0 ? -e : e) }')
    if awk -v e="$error" -v b="$best_error" 'BEGIN { exit !(e < b) }'; then
        best_error=$error
        best_code=$candidate
    fi
done
code=$best_code
tune "$band" "$code"
f_free=$freq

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
awk '$1 == "half_periods" { print "lock_state_half_periods = " $2 }' "$run_dir/loop_events.txt"
