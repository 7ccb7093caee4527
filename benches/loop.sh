#!/usr/bin/env bash
# ------------------------------------------------------------------------
# loop.sh    closed loop on transistors at one corner
# ------------------------------------------------------------------------
# LOOP_BEHAV lists blocks to replace by their bring-up models in
# benches/behav (bring-up only, never a sign-off figure). LOOP_REST=1 runs
# the same cycles with no step and prints how far the phase and the slow
# nodes still move, in place of the lock decision (make rest, outside CI).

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
settle_cycles=4           # aligned start and lock-state choice
run_cycles=28             # from the phase step on the fifth edge
window_cycles=16          # judged over the last 16
step_ps=10                # towards the sampler's decision point
rest=${LOOP_REST:-0}
[ "$rest" = 1 ] && step_ps=0
# slow nodes, printed by the runs with no step
rest_nodes="v(xtop.vpw) v(xtop.ct) v(xtop.vfb) v(xtop.vbn) v(xtop.vbp) v(xtop.xosc.tail)
v(xtop.xosc.gp) v(xtop.xosc.vgb) v(xtop.xdiv.clkbias) v(xtop.xdac.rep)"
extra=""
[ "$rest" = 1 ] && extra=$(echo $rest_nodes)
start_ps=3000             # free-running start-up before the first edge
ref_edge_ps=43            # stim edge to REF pad at VDD/2: half the 75 ps ramp, 50 ohm into the pad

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
# deck_head BAND INJEN: the top level with its loads and held levels
deck_head() {
    local band=$1 injen=$2
    cat <<EOF
* potter-ilcm loop bench, corner ${SIGNOFF_CORNER:-?}
.include $SIGNOFF_HEADER
.include $blocks
.include $root/circuits/ilcm_top.spice
.option method=trap
.option klu
.option interp=0
* The DAC reaches its operating point directly only within 500 iterations.
.option itl1=500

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

# ------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------
source "$root/benches/held_op.sh"

# held code levels, for the tuning runs
code_sources() {
    local code=$1 bit
    for bit in 5 4 3 2 1 0; do
        echo "Vc$bit    c$bit    0  {$(( (code >> bit) & 1 ))*vdd}"
    done
}

# ------------------------------------------------------------------------
# Tuning near the target, injection off
# ------------------------------------------------------------------------
# Band runs choose a band only and use 50 steps a cycle, which reads up
# to 0.13% low. Code runs use the loop's own 200 steps a cycle.
tune_count=0
declare -A tuned

# tune BAND CODE STEPS: free-running frequency in Hz into $freq
tune() {
    local band=$1 code=$2 steps=$3
    local key="$band/$code/$steps" name stop from step
    if [ -n "${tuned[$key]:-}" ]; then
        freq=${tuned[$key]}
        return
    fi
    tune_count=$((tune_count + 1))
    name=$run_dir/tune_b${band}_c${code}_s${steps}
    step=$(awk -v p="$period" -v n="$steps" 'BEGIN { printf "%.4e", p / 16 / n }')
    stop=5e-9
    from=3e-9
    [ "$steps" -lt 200 ] && { stop=4e-9; from=2.5e-9; }
    {
        deck_head "$band" 0
        code_sources "$code"
        echo "Vref    refsrc 0  0"
        cat <<EOF
.include $name.ic
.control
set num_threads=1
optran 1 1 1 5n 200n 0
set wr_singlescale
set wr_vecnames
save v(xtop.outp) v(xtop.outn)
tran $step $stop 0 $step
rusage time
wrdata $name.txt v(xtop.outp) v(xtop.outn)
.endc
.end
EOF
    } > "$name.sp"
    hold_op "$name.sp" "$root/circuits/ilcm_top.spice"
    ngspice -b "$name.sp" > "$name.log" 2>&1 || fail "tuning run failed, see $name.log"
    check_held "$name.log"
    local value
    value=$("$measure" freq --wave "$name.txt" --pos "v(xtop.outp)" --neg "v(xtop.outn)" \
            --from "$from" --to "$stop" | awk '$1 == "freq_hz" { print $3 }') \
        || fail "no frequency from $name.txt"
    [ -n "$value" ] || fail "no frequency from $name.txt"
    tuned[$key]=$value
    freq=$value
    echo "loop: tuning band $band code $code at $steps steps a cycle: $value Hz" >&2
}

error_of() { awk -v f="$1" -v t="$target" 'BEGIN { printf "%.6e", (f - t) / t }'; }

# band from code 32, about 1.1% a band, up in BAND lowers the frequency.
# The band runs' trapezoidal error, (2 pi / 50)^2 / 12, is taken out first.
band=8
for _ in 1 2 3; do
    tune "$band" 32 50
    freq=$(awk -v f="$freq" 'BEGIN { w = 2 * 3.14159265 / 50; printf "%.6e", f / (1 - w * w / 12) }')
    next=$(awk -v e="$(error_of "$freq")" -v b="$band" 'BEGIN {
        n = b + int(e / 0.011 + (e < 0 ? -0.5 : 0.5)); if (n < 0) n = 0; if (n > 15) n = 15; print n }')
    [ "$next" -eq "$band" ] && break
    band=$next
done

# code from the band's own slope, about 0.033% a code, up in CODE lowers it
tune "$band" 32 200
f32=$freq
code=$(awk -v e="$(error_of "$f32")" 'BEGIN {
    c = 32 + int(e / 0.00033 + (e < 0 ? -0.5 : 0.5)); if (c < 0) c = 0; if (c > 63) c = 63; print c }')
if [ "$code" -ne 32 ]; then
    tune "$band" "$code" 200
    next=$(awk -v f="$freq" -v g="$f32" -v t="$target" -v c="$code" 'BEGIN {
        slope = (f - g) / (c - 32); if (slope == 0) { print c; exit }
        n = c + int((t - f) / slope + ((t - f) / slope < 0 ? -0.5 : 0.5))
        if (n < 0) n = 0; if (n > 63) n = 63; print n }')
    [ "$next" -ne "$code" ] && tune "$band" "$next" 200
fi
best_code=32
best_error=1
for key in "${!tuned[@]}"; do
    IFS=/ read -r key_band key_code key_steps <<< "$key"
    [ "$key_band" -eq "$band" ] && [ "$key_steps" -eq 200 ] || continue
    error=$(error_of "${tuned[$key]}" | awk '{ print ($1 < 0 ? -$1 : $1) }')
    if awk -v e="$error" -v b="$best_error" 'BEGIN { exit !(e < b) }'; then
        best_error=$error
        best_code=$key_code
    fi
done
code=$best_code
f_free=${tuned[$band/$code/200]}

# ------------------------------------------------------------------------
# Injection transfer at the chosen band and code
# ------------------------------------------------------------------------
inject_dir=$run_dir/inject
mkdir -p "$inject_dir"
SIGNOFF_DIR=$inject_dir INJECT_BAND=$band INJECT_CODE=$code \
    bash "$root/benches/inject.sh" > "$inject_dir/figures.txt" 2> "$inject_dir/stderr.txt" \
    || fail "injection transfer failed, see $inject_dir"
inject_figure() {
    local value
    value=$(awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$inject_dir/figures.txt")
    [ -n "$value" ] || fail "injection transfer printed no $1"
    echo "$value"
}
theta_lock_ps=$(inject_figure theta_lock_ps)
steepest_ps=$(inject_figure steepest_ps)
pulse_delay_ps=$(inject_figure pulse_delay_ps)
inj_level=$(inject_figure inj_level_v)
beta=$(inject_figure beta)
c_over_a=$(inject_figure c_over_a)
cks0_duty=$(inject_figure cks0_duty)

# ------------------------------------------------------------------------
# Loop run
# ------------------------------------------------------------------------
# The first edge comes ALIGN_PS before a rising tank crossing, so that the
# pulse centre lands theta_lock before that crossing.
period_ps=$(awk -v p="$period" 'BEGIN { printf "%.4f", p * 1e12 }')
align_ps=$(awk -v a="$theta_lock_ps" -v d="$pulse_delay_ps" -v r="$ref_edge_ps" \
    'BEGIN { printf "%.3f", a + d + r }')
cat > "$run_dir/loop_params.svh" <<EOF
\`define PERIOD_PS      $period_ps
\`define CODE_INIT      $code
\`define SETTLE_CYCLES  $settle_cycles
\`define STEP_PS        $step_ps
\`define START_PS       $start_ps
\`define ALIGN_PS       $align_ps
\`define TSTEP_PS       $(awk -v p="$period_ps" 'BEGIN { printf "%.6f", p / 3200 }')
EOF
iverilog -g2012 -I "$run_dir" -o "$run_dir/loop_stim" \
    "$root/rtl/ilcm_track.sv" "$root/benches/loop_stim.sv" \
    > "$run_dir/iverilog.log" 2>&1 || fail "iverilog failed, see $run_dir/iverilog.log"

cycles=$((settle_cycles + run_cycles))
step_time=$(awk -v p="$period" 'BEGIN { printf "%.4e", p / 16 / 200 }')
stop_time=$(awk -v p="$period" -v s="$start_ps" -v n="$cycles" \
    'BEGIN { printf "%.4e", s * 1e-12 + (n + 2.2) * p }')
{
    deck_head "$band" 1
    cat <<EOF

* bench logic: reference, lock-state choice, tracking filter
.model logic_in   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model tank_in    adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model logic_out  dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.model ref_out    dac_bridge(out_low=0 out_high={vdd} t_rise=75p t_fall=75p)
* ngspice lowercases the deck's strings, so the library is named from the
* run folder, where ngspice runs.
.model stim       d_cosim simulation="ivlng" sim_args=["loop_stim"] delay=1e-12

* The CKS replica's coupling holds 29 ns, while the operating point leaves
* it charged as if CKS0 never switched. Left alone it would move CKS by
* about 35 ps over the first 100 ns, which the chip spends in band search.
* CKS0 is therefore held at its running mean (the duty from the injection
* bench) until the first edge is due, so that its first fall leaves the
* coupling at its running level. Holding the replica's input itself would
* draw on the clock bias, which moves the tank by 0.3%.
Bcksmean    cksmean 0  v = $cks0_duty*$vdd
Scksmean    cksmean xtop.cks0  release 0  precharge
Vrelease    release 0  pwl(0 1 ${start_ps}p 1 $((start_ps + 50))p 0)
.model precharge sw(vt=0.5 vh=0.2 ron=1 roff=1e15)

* bench probe of the tank, draws no current
Btank   tankd 0  v=v(xtop.outp)-v(xtop.outn)
Atank   [tankd] [tank_d] tank_in

Ain     [xtop.cks xtop.d16i bbi ck4] [cks_d d16i_d bbi_d ck4_d] logic_in
Astim   [tank_d cks_d d16i_d bbi_d ck4_d] [ref_d hold_d c5_d c4_d c3_d c2_d c1_d c0_d] stim
Aref    [ref_d] [refsrc] ref_out
Acode   [c5_d c4_d c3_d c2_d c1_d c0_d] [c5_l c4_l c3_l c2_l c1_l c0_l] logic_out
Ahold   [hold_d] [hold] logic_out

* The bridges have no digital value at the operating point, so the code
* pins hold the preset until 2 ns, when the bench logic already drives it.
EOF
    for bit in 5 4 3 2 1 0; do
        echo "Bc$bit    c$bit    0  v = time < 2n ? $(( (code >> bit) & 1 ))*$vdd : v(c${bit}_l)"
    done
    cat <<EOF

.include $run_dir/loop.ic
.control
set num_threads=1
optran 1 1 1 5n 200n 0
set wr_singlescale
set wr_vecnames
save v(lanep) v(lanen) v(ref) i(vdd) v(xtop.outp) v(xtop.outn) v(xtop.inj)
+ v(xtop.cks) v(xtop.d16i) v(bbi) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) $extra
tran $step_time $stop_time 0 $step_time
rusage time
wrdata $run_dir/loop.txt v(lanep) v(lanen) v(ref) i(vdd) v(xtop.outp) v(xtop.outn)
+ v(xtop.inj) v(xtop.cks) v(xtop.d16i) v(bbi) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) $extra
.endc
.end
EOF
} > "$run_dir/loop.sp"

hold_op "$run_dir/loop.sp" "$root/circuits/ilcm_top.spice"

# progress, one line a reference cycle
cd "$run_dir"
ngspice -b loop.sp > loop.log 2>&1 &
spice=$!
cd "$root"
shown=0
while kill -0 "$spice" 2> /dev/null; do
    sleep 10
    if grep -q -e 'Unable to open input file' -e 'mismatched XSPICE/co-simulator' "$run_dir/loop.log"; then
        kill "$spice" 2> /dev/null || true
        wait "$spice" 2> /dev/null || true
        fail "the bench logic did not load, see $run_dir/loop.log"
    fi
    [ -f "$run_dir/loop_events.txt" ] || continue
    now=$(awk '$1 == "cycle" { n = $2 } END { print n + 0 }' "$run_dir/loop_events.txt")
    [ "$now" -gt "$cycles" ] && now=$cycles
    if [ "$now" -gt "$shown" ]; then
        echo "loop: reference cycle $now of $cycles" >&2
        shown=$now
    fi
done
wait "$spice" || fail "loop run failed, see $run_dir/loop.log"
check_held "$run_dir/loop.log"
[ -s "$run_dir/loop_events.txt" ] || fail "bench logic wrote no events"
grep -q '^error' "$run_dir/loop_events.txt" && fail "$(grep '^error' "$run_dir/loop_events.txt")"
grep -q '^t0_ps' "$run_dir/loop_events.txt" || fail "the run ended before the phase step"

# ------------------------------------------------------------------------
# Checks and figures
# ------------------------------------------------------------------------
t0=$(awk '$1 == "t0_ps" { printf "%.6e", $2 * 1e-12 }' "$run_dir/loop_events.txt")
t_end=$(awk -v t="$t0" -v p="$period" -v n="$run_cycles" 'BEGIN { printf "%.6e", t + n * p }')
# BBI's changes are a figure (bbi_changes), not a condition, because the
# detector's offset is judged on its own.
for probe in "v(xtop.d16i) $((run_cycles - 2))" "v(xtop.cks) $((run_cycles - 2))"; do
    read -r column count <<< "$probe"
    "$measure" edges --wave "$run_dir/loop.txt" --col "$column" --level "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" \
        --from "$t0" --to "$t_end" --min "$count" > /dev/null \
        || fail "$column has fewer than $count edges after the step"
done

# ------------------------------------------------------------------------
# Run with no step
# ------------------------------------------------------------------------
if [ "$rest" = 1 ]; then
    "$measure" rest --wave "$run_dir/loop.txt" --pos "v(lanep)" --neg "v(lanen)" \
        --ref "v(ref)" --ref-level "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" \
        --fref "$fref" --cycles "$cycles" --window "$window_cycles" \
        --tank-pos "v(xtop.outp)" --tank-neg "v(xtop.outn)" --inj "v(xtop.inj)" --inj-level "$inj_level" \
        --nodes "$(echo $rest_nodes | tr ' ' ',')" \
        --supply "i(vdd)" --vdd "$vdd" --phase-csv "$run_dir/phase.csv" > "$run_dir/figures.txt" \
        || fail "measurement failed on $run_dir/loop.txt"
    grep -v ' = ' "$run_dir/figures.txt" >&2 || true
    awk '$2 == "="' "$run_dir/figures.txt"
    echo "band = $band"
    echo "code_start = $code"
    exit 0
fi

step_applied_ps=$(awk '$1 == "step_ps" { print $2 }' "$run_dir/loop_events.txt")
[ -n "$step_applied_ps" ] || fail "the bench logic wrote no step"

"$measure" loop --wave "$run_dir/loop.txt" --pos "v(lanep)" --neg "v(lanen)" \
    --ref "v(ref)" --ref-level "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" \
    --fref "$fref" --cycles "$cycles" --window "$window_cycles" \
    --step-cycle "$settle_cycles" --step "${step_applied_ps}e-12" --beta "$beta" \
    --tank-pos "v(xtop.outp)" --tank-neg "v(xtop.outn)" --inj "v(xtop.inj)" --inj-level "$inj_level" \
    --steepest "${steepest_ps}e-12" \
    --code "v(c5),v(c4),v(c3),v(c2),v(c1),v(c0)" --code-level "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" \
    --supply "i(vdd)" --vdd "$vdd" --phase-csv "$run_dir/phase.csv" > "$run_dir/figures.txt" \
    || fail "measurement failed on $run_dir/loop.txt"

grep -v ' = ' "$run_dir/figures.txt" >&2 || true
awk '$2 == "=" && $1 != "power_mw"' "$run_dir/figures.txt"
awk '$1 == "power_mw" { print "power_analog_mw = " $3 }' "$run_dir/figures.txt"

echo "band = $band"
echo "code_start = $code"
awk -v f="$f_free" -v t="$target" 'BEGIN { printf "free_error_pct = %.4f\n", 100 * (f - t) / t }'
echo "tuning_runs = $tune_count"
# toff: the tank phase where the sampler changes its decision, against the
# lock point. The decision logged on edge n comes from the CKS edge of the
# cycle before, which the cycle table numbers n - 2. Changes are read from
# the step cycle on, because the tank phase jumps across the step itself.
awk -F, -v lock="$theta_lock_ps" -v first="$settle_cycles" '
    FNR == NR { if ($1 ~ /^cycle /) { split($1, word, " "); decision[word[2] - 2] = word[9] } next }
    FNR > 1 { tank[$1] = $4 }
    END {
        for (k = first; (k + 1) in tank; k++)
            if ((k in decision) && ((k + 1) in decision) && decision[k] != decision[k + 1]) {
                sum += (tank[k] + tank[k + 1]) / 2 - lock
                count++
            }
        print "bbi_changes = " count + 0
        if (count > 0) printf "toff_ps = %.3f\n", sum / count
    }' "$run_dir/loop_events.txt" "$run_dir/phase.csv"
echo "inj_beta = $beta"
echo "inj_c_over_a = $c_over_a"
awk '$1 == "half_periods" { print "lock_state_half_periods = " $2 }' "$run_dir/loop_events.txt"
awk '$1 == "cycle" && $4 == "votes" { votes = $5 } END { print "track_votes_end = " votes + 0 }' "$run_dir/loop_events.txt"
