#!/usr/bin/env bash
# ------------------------------------------------------------------------
# inject.sh    injection phase transfer of the core
# ------------------------------------------------------------------------
# The free-running core takes one pulse per reference period. The reference
# is slower than 16 periods of the core by 0.309 of an output period, so the
# pulses walk through the tank's phase in steps of 0.618 of a half period
# and cover it in 17 pulses. Each pulse is followed by 4 ns of free running,
# five times the amplitude's recovery. Trap at 50 steps a cycle is enough
# because a kick is the difference of two fitted phases of the same run.
#
# INJECT_BAND and INJECT_CODE, when set, fix the band and code. Otherwise the
# band whose code-32 frequency is nearest 16 fref is found by tuning runs.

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
target=$(awk -v f="$fref" 'BEGIN { printf "%.6e", 16 * f }')
measure=$root/build/measure/ilcm_measure

fail() { echo "inject: $*" >&2; exit 1; }

[ -x "$measure" ] || fail "missing $measure (run make first)"
command -v ngspice >/dev/null || fail "ngspice not found"

# ------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------
pulses=17                 # pulses after the settle, every one fitted
settle=8e-9               # first reference edge
fit_from=8e-9             # pulses fitted from here
tune_stop=10e-9           # free-running core, read from 5 ns
tune_from=5e-9
walk=0.309                # reference period is 16 + walk output periods
# At ff the divider alone reaches an operating point only by the transient
# fallback, which is cut from 10 us to 200 ns, enough for its logic.
optran="optran 1 1 1 5n 200n 0"
inj_level=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v / 2 }')
step=$(awk -v f="$target" 'BEGIN { printf "%.4e", 1 / f / 50 }')

for block in bias inj osc coil div samp dac buf; do
    grep -qi "^\.subckt ilcm_$block " "$SIGNOFF_NETLIST" || fail "ilcm_$block missing from the netlist"
done

# ------------------------------------------------------------------------
# Top level without the DAC
# ------------------------------------------------------------------------
# The DAC holds most of the deck's equations and is static at a held code,
# so its output is taken from a run of the DAC alone and fed to VFB through
# the output resistance read in the same run.
top=$run_dir/top_nodac.spice
awk '
    /^X/ { skip = (tolower($1) == "xdac") }
    /^\+/ && skip { next }
    !/^\+/ && !/^X/ { skip = 0 }
    !skip { print }
' "$root/circuits/ilcm_top.spice" > "$top"
grep -qi "^xdac" "$top" && fail "could not remove the DAC from the top level"
grep -qi "^xosc" "$top" || fail "no core in $top"

# ------------------------------------------------------------------------
# DAC output at a band and code
# ------------------------------------------------------------------------
# dac_level BAND CODE: VFB into $dac_v, output resistance into $dac_r
declare -A dac_cache
dac_level() {
    local band=$1 code=$2 key="$1/$2" name bit
    if [ -n "${dac_cache[$key]:-}" ]; then
        read -r dac_v dac_r <<< "${dac_cache[$key]}"
        return
    fi
    name=$run_dir/dac_b${band}_c${code}
    {
        echo "* inject bench, DAC output at band $band code $code"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".option method=trap klu"
        echo "Vdd     vdd   0  {vdd}"
        echo "Xbias   vdd 0 vbn vbp ilcm_bias"
        echo "Xdac    vdd 0 vbn vbp c5 c4 c3 c2 c1 c0 b3 b2 b1 b0 vfb ilcm_dac"
        for bit in 5 4 3 2 1 0; do
            echo "Vc$bit     c$bit    0  {$(( (code >> bit) & 1 ))*vdd}"
        done
        for bit in 3 2 1 0; do
            echo "Vb$bit     b$bit    0  {$(( (band >> bit) & 1 ))*vdd}"
        done
        cat <<EOF
* VFB wire and a 1 uA probe after 20 ns for the output resistance
Cwvfb   vfb   0  5f
Iprobe  vfb   0  pwl(0 0 20n 0 20.1n 1u)
.control
set num_threads=1
let level = 0
let loaded = 0
tran 0.2n 30n
meas tran level find v(vfb) at=19.9n
meas tran loaded find v(vfb) at=30n
let resistance = abs(level - loaded)/1u
echo "dac_level = \$&level"
echo "dac_resistance = \$&resistance"
rusage time
.endc
.end
EOF
    } > "$name.sp"
    ngspice -b "$name.sp" > "$name.log" 2>&1 || fail "DAC run failed, see $name.log"
    dac_v=$(awk '$1 == "dac_level" { print $3 }' "$name.log")
    dac_r=$(awk '$1 == "dac_resistance" { print $3 }' "$name.log")
    [ -n "$dac_v" ] && [ -n "$dac_r" ] || fail "no DAC level in $name.log"
    awk -v v="$dac_v" 'BEGIN { exit !(v > 0.05) }' || fail "DAC level $dac_v V in $name.log"
    dac_r=$(awk -v r="$dac_r" 'BEGIN { printf "%.1f", (r < 1 ? 1 : r) }')
    dac_cache[$key]="$dac_v $dac_r"
}

# ------------------------------------------------------------------------
# Deck head
# ------------------------------------------------------------------------
# deck_head BAND CODE INJEN: top level, loads, held levels and the kick
deck_head() {
    local band=$1 code=$2 injen=$3 bit
    dac_level "$band" "$code"
    cat <<EOF
* potter-ilcm injection bench, corner ${SIGNOFF_CORNER:-?}
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $top
.option method=trap
.option klu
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

* DAC output at band $band, code $code
Vdac    vdac  0  $dac_v
Rdac    vdac  xtop.vfb  $dac_r

* held logic levels
Vinjen  injen 0  {$injen*vdd}
Vpol    pol   0  0
Vslip   slip  0  0
Vbyp    byp   0  0
EOF
    for bit in 3 2 1 0; do
        echo "Vb$bit     b$bit    0  {$(( (band >> bit) & 1 ))*vdd}"
    done
    for bit in 5 4 3 2 1 0; do
        echo "Vc$bit     c$bit    0  {$(( (code >> bit) & 1 ))*vdd}"
    done
    cat <<EOF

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

# ------------------------------------------------------------------------
# Free-running frequency
# ------------------------------------------------------------------------
declare -A tuned
tune_count=0

# tune BAND CODE: free-running frequency in Hz into $freq
tune() {
    local band=$1 code=$2 key="$1/$2" name value
    if [ -n "${tuned[$key]:-}" ]; then
        freq=${tuned[$key]}
        return
    fi
    tune_count=$((tune_count + 1))
    name=$run_dir/tune_b${band}_c${code}
    {
        deck_head "$band" "$code" 0
        cat <<EOF
Vref    refsrc 0  0
.include $name.ic
.control
set num_threads=1
$optran
set wr_singlescale
set wr_vecnames
save v(xtop.outp) v(xtop.outn)
tran $step $tune_stop 0 $step
rusage time
wrdata $name.txt v(xtop.outp) v(xtop.outn)
.endc
.end
EOF
    } > "$name.sp"
    hold_op "$name.sp" "$top"
    ngspice -b "$name.sp" > "$name.log" 2>&1 || fail "tuning run failed, see $name.log"
    check_held "$name.log"
    value=$("$measure" freq --wave "$name.txt" --pos "v(xtop.outp)" --neg "v(xtop.outn)" \
            --from "$tune_from" --to "$tune_stop" | awk '$1 == "freq_hz" { print $3 }') \
        || fail "no frequency from $name.txt"
    [ -n "$value" ] || fail "no frequency from $name.txt"
    tuned[$key]=$value
    freq=$value
}

error_of() { awk -v f="$1" -v t="$target" 'BEGIN { printf "%.6e", (f - t) / t }'; }

if [ -n "${INJECT_BAND:-}" ] || [ -n "${INJECT_CODE:-}" ]; then
    band=${INJECT_BAND:?INJECT_CODE needs INJECT_BAND}
    code=${INJECT_CODE:?INJECT_BAND needs INJECT_CODE}
    [[ "$band" =~ ^[0-9]+$ ]] && [ "$band" -le 15 ] || fail "INJECT_BAND $band is not 0 to 15"
    [[ "$code" =~ ^[0-9]+$ ]] && [ "$code" -le 63 ] || fail "INJECT_CODE $code is not 0 to 63"
    tune "$band" "$code"
else
    # BAND up lowers the frequency by about 1.1% a band
    code=32
    band=8
    for _ in 1 2 3; do
        tune "$band" 32
        next=$(awk -v e="$(error_of "$freq")" -v b="$band" 'BEGIN {
            n = b + int(e / 0.011 + (e < 0 ? -0.5 : 0.5)); if (n < 0) n = 0; if (n > 15) n = 15; print n }')
        [ "$next" -eq "$band" ] && break
        band=$next
    done
    tune "$band" 32

    # the neighbour on the far side of 16 fref, where the error is large
    neighbour=$(awk -v e="$(error_of "$freq")" -v b="$band" 'BEGIN {
        n = b + (e > 0 ? 1 : -1)
        if (e < 0 && e > -0.004 || e > 0 && e < 0.004 || n < 0 || n > 15) n = b; print n }')
    if [ "$neighbour" -ne "$band" ]; then
        f_band=$freq
        tune "$neighbour" 32
        if awk -v a="$(error_of "$freq")" -v b="$(error_of "$f_band")" \
               'BEGIN { exit !((a < 0 ? -a : a) < (b < 0 ? -b : b)) }'; then
            band=$neighbour
        fi
        tune "$band" 32
    fi
fi
f_free=$freq

# ------------------------------------------------------------------------
# Injection run
# ------------------------------------------------------------------------
period=$(awk -v f="$f_free" -v w="$walk" 'BEGIN { printf "%.6e", (16 + w) / f }')
stop=$(awk -v s="$settle" -v p="$period" -v n="$pulses" 'BEGIN { printf "%.4e", s + (n - 0.25) * p }')
wave=$run_dir/inject.txt
switch="@m.xtop.xosc.xmi.msky130_fd_pr__nfet_01v8_lvt[gds]"
inj=xtop.xinj

# oxide: gate against each other terminal, as "gate node" pairs
oxide_pairs="xtop.inj xtop.outp|xtop.inj xtop.outn|xtop.inj xtop.vpw
xtop.cks0 xtop.ct|xtop.cks0 xtop.vpw
vdda xtop.ct|vdda xtop.vpw
$inj.early $inj.early_n|$inj.early 0|$inj.early vdda
$inj.late_n $inj.late|$inj.late_n 0|$inj.late_n vdda
$inj.early_n xtop.inj|$inj.early_n 0|$inj.early_n $inj.inj_k|$inj.early_n vdda
$inj.late xtop.inj|$inj.late 0|$inj.late $inj.inj_k|$inj.late vdda"
# junctions: "p-side n-side" pairs, forward when positive
junction_pairs="xtop.vpw xtop.outp|xtop.vpw xtop.outn|xtop.vpw xtop.ct|xtop.vpw vdda
0 $inj.early_n|0 xtop.inj|0 $inj.late
$inj.early_n vdda|xtop.inj vdda|$inj.inj_k vdda|$inj.late vdda"

node() { [ "$1" = 0 ] && echo 0 || echo "v($1)"; }

{
    deck_head "$band" "$code" 1
    echo "Vref    refsrc 0  pulse(0 {vdd} $settle 75p 75p {$period/2-75p} $period)"
    echo ".include $run_dir/inject.ic"
    echo ".control"
    echo "set num_threads=1"
    echo "$optran"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    save="v(xtop.outp) v(xtop.outn) v(xtop.inj) v(xtop.cks0) v(xtop.ct) v(xtop.vpw) v(ref) v(vdda)"
    save="$save v($inj.early) v($inj.early_n) v($inj.late) v($inj.late_n) v($inj.inj_k)"
    save="$save v(xtop.xdiv.repa) v(xtop.xdiv.repb)"
    echo "save $save $switch"
    echo "tran $step $stop 0 $step"
    echo "rusage time"
    echo "wrdata $wave v(xtop.outp) v(xtop.outn) v(xtop.inj)"
    cat <<EOF

* ------------------------------------------------------------------------
* Levels before the pulses
* ------------------------------------------------------------------------
let half = $inj_level
let before = $settle - 2n
let ctmean = 0
let ampmax = 0
let ctmax = 0
let ctmin = 0
let vdiff = v(xtop.outp) - v(xtop.outn)
meas tran ctmean avg v(xtop.ct) from=\$&before to=$settle
meas tran ampmax max vdiff from=\$&before to=$settle
meas tran ctmax max v(xtop.ct) from=$settle to=$stop
meas tran ctmin min v(xtop.ct) from=$settle to=$stop
let ripple = 1000*(ctmax - ctmin)
let lowp = 0
let lown = 0
let highp = 0
let highn = 0
meas tran lowp min v(xtop.outp) from=$settle to=$stop
meas tran lown min v(xtop.outn) from=$settle to=$stop
meas tran highp max v(xtop.outp) from=$settle to=$stop
meas tran highn max v(xtop.outn) from=$settle to=$stop
if ctmean le 0 | ampmax le 0 | ctmax le 0 | ctmin le 0 | lowp le 0 | lown le 0 | highp le 0 | highn le 0
  echo "failed levels"
end
let drainlow = (lowp + lown - abs(lowp - lown))/2

* CKS replica coupling over the last reference period. The loop bench
* holds CKS0 at VDD times this duty before its first edge. The swing of the
* replica's input is printed for its oxide stress, which no row covers.
let lastfrom = $stop - $period
let repmax = 0
let repmin = 0
let cksduty = -1
let ckshigh = v(xtop.cks0) gt half
meas tran repmax max v(xtop.xdiv.repa) from=\$&lastfrom to=$stop
meas tran repmin min v(xtop.xdiv.repa) from=\$&lastfrom to=$stop
meas tran cksduty avg ckshigh from=\$&lastfrom to=$stop
if repmax le 0 | repmin le 0 | cksduty le 0
  echo "failed replica coupling"
end
let repswing = repmax - repmin
let drainhigh = (highp + highn + abs(highp - highn))/2

* ------------------------------------------------------------------------
* Pulses
* ------------------------------------------------------------------------
* Width and delay are means over the pulses. The window runs from the first
* rise of the switch's conductance through half its peak to the last fall,
* since a trough on either drain makes a lobe of its own.
let gds = $switch
let widths = 0
let delays = 0
let count = 0
let k = 1
while k le $pulses
  let up = 0
  let down = 0
  let refup = 0
  let gpeak = 0
  let gup = 0
  let gdown = 0
  meas tran refup when v(ref)=\$&half rise=\$&k
  meas tran up when v(xtop.inj)=\$&half rise=1 td=\$&refup
  meas tran down when v(xtop.inj)=\$&half fall=1 td=\$&up
  let from = up - 100p
  let to = down + 100p
  meas tran gpeak max gds from=\$&from to=\$&to
  let glevel = gpeak/2
  meas tran gup when gds=\$&glevel rise=1 td=\$&from
  let gwindow = gds*(time ge from)*(time le to)
  meas tran gdown when gwindow=\$&glevel fall=last
  if refup le 0 | up le refup | down le up | gup le 0 | gdown le gup
    echo "failed pulse \$&k"
  end
  let centre = (up + down)/2
  let window = (gdown - gup)*1e12
  echo "window \$&centre \$&window"
  let widths = widths + (down - up)
  let delays = delays + (centre - refup)
  let count = count + 1
  let k = k + 1
end
let width = 1e12*widths/count
let delay = 1e12*delays/count

* ------------------------------------------------------------------------
* Stress
* ------------------------------------------------------------------------
let oxide = 0
let junction = -10
EOF
    IFS='|' read -ra pairs <<< "$(echo "$oxide_pairs" | tr '\n' '|')"
    for pair in "${pairs[@]}"; do
        read -r gate other <<< "$pair"
        echo "let stress = abs($(node "$gate") - $(node "$other"))"
        echo "let peak = -1"
        echo "meas tran peak max stress from=$settle to=$stop"
        echo "if peak lt 0"
        echo "  echo failed oxide $gate $other"
        echo "end"
        echo "echo \"oxide $gate $other \$&peak\""
        echo "if peak gt oxide"
        echo "  let oxide = peak"
        echo "end"
    done
    IFS='|' read -ra pairs <<< "$(echo "$junction_pairs" | tr '\n' '|')"
    for pair in "${pairs[@]}"; do
        read -r anode cathode <<< "$pair"
        echo "let stress = $(node "$anode") - $(node "$cathode")"
        echo "let peak = -10"
        echo "meas tran peak max stress from=$settle to=$stop"
        echo "if peak le -10"
        echo "  echo failed junction $anode $cathode"
        echo "end"
        echo "echo \"junction $anode $cathode \$&peak\""
        echo "if peak gt junction"
        echo "  let junction = peak"
        echo "end"
    done
    cat <<EOF

echo "figure amp_v = \$&ampmax"
echo "figure ct_v = \$&ctmean"
echo "figure rep_swing_v = \$&repswing"
echo "figure cks0_duty = \$&cksduty"
echo "figure ct_ripple_mv = \$&ripple"
echo "figure drain_min_v = \$&drainlow"
echo "figure drain_max_v = \$&drainhigh"
echo "figure pulse_width_ps = \$&width"
echo "figure pulse_delay_ps = \$&delay"
echo "figure max_oxide_v = \$&oxide"
echo "figure max_junction_fwd_v = \$&junction"
.endc
.end
EOF
} > "$run_dir/inject.sp"

hold_op "$run_dir/inject.sp" "$top"
( cd "$run_dir" && ngspice -b inject.sp > inject.log 2>&1 ) || fail "injection run failed, see $run_dir/inject.log"
check_held "$run_dir/inject.log"
grep -q "^failed" "$run_dir/inject.log" && fail "a measure failed, see $run_dir/inject.log"
grep -q "^figure max_junction_fwd_v" "$run_dir/inject.log" || fail "no figures in $run_dir/inject.log"

"$measure" inject --wave "$wave" --pos "v(xtop.outp)" --neg "v(xtop.outn)" \
    --inj "v(xtop.inj)" --inj-level "$inj_level" --from "$fit_from" \
    > "$run_dir/fit.txt" || fail "fit failed on $wave"

# ------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------
fit() { awk -v n="$1" '$1 == n { print $3 }' "$run_dir/fit.txt"; }
for name in beta c_rad a_rad c_over_a theta_lock_ps steepest_ps \
            lock_range_low_pct lock_range_high_pct dip_pct fit_rms_rad pulses free_freq_hz; do
    [ -n "$(fit $name)" ] || fail "no $name in $run_dir/fit.txt"
done

# window of the pulse whose phase lies nearest the lock point
theta_lock=$(awk '$1 == "theta_lock_ps" { print $3 }' "$run_dir/fit.txt")
window=$(awk -v f="$(fit free_freq_hz)" -v lock="$theta_lock" '
    FNR == NR && $1 == "window" { centre[++n] = $2 * 1e9; width[n] = $3; next }
    FNR != NR && $1 == "pulse" {
        theta = $5 / (2 * 3.14159265358979) / f * 1e12
        d = theta - lock; half = 0.5e12 / f
        while (d > half / 2) d -= half; while (d < -half / 2) d += half
        if (d < 0) d = -d
        if (best == "" || d < best) { best = d; at = $3 }
    }
    END {
        for (i = 1; i <= n; i++) {
            e = centre[i] - at; if (e < 0) e = -e
            if (e < 0.02 && found == "") found = width[i]
        }
        if (found == "") exit 1
        print found
    }' "$run_dir/inject.log" "$run_dir/fit.txt") || fail "no window at the lock point"

sed -n 's/^figure //p' "$run_dir/inject.log"
for name in beta c_rad a_rad c_over_a theta_lock_ps steepest_ps \
            lock_range_low_pct lock_range_high_pct dip_pct fit_rms_rad pulses; do
    echo "$name = $(fit $name)"
done
awk -v r="$(fit c_over_a)" 'BEGIN { printf "c_over_a_abs = %.4f\n", (r < 0 ? -r : r) }'
awk -v l="$(fit lock_range_low_pct)" -v h="$(fit lock_range_high_pct)" \
    'BEGIN { printf "lock_range_pct = %.4f\n", (l < h ? l : h) }'
echo "window_ps = $window"
echo "inj_level_v = $inj_level"
echo "band = $band"
echo "code = $code"
awk -v f="$f_free" -v t="$target" 'BEGIN { printf "free_error_pct = %.4f\n", 100 * (f - t) / t }'
echo "tuning_runs = $tune_count"
echo "vfb_v = $dac_v"
