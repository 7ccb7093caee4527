#!/usr/bin/env bash
# ------------------------------------------------------------------------
# profile.sh    loop deck cost a time point by block
# ------------------------------------------------------------------------
# Reruns the first 2 ns of a loop run's own deck, whole and with one block
# group left out, and prints the CPU a time point, Newton iterations and
# equations of each. A left-out block's outputs are held at their
# operating point or left on 1 Tohm, which no figure of the loop reads.

set -euo pipefail

loop_dir=${1:-build/signoff/ilcm.sim.loop/spec/loop/tt}
out=${2:-build/profile}
root=$(pwd)

fail() { echo "profile: $*" >&2; exit 1; }
source "$root/benches/held_op.sh"

[ -f "$loop_dir/loop.sp" ] || fail "no $loop_dir/loop.sp (run make loop first)"
[ -x "$loop_dir/loop_stim" ] || fail "no $loop_dir/loop_stim"
init=$(dirname "$(dirname "$(dirname "$loop_dir")")")/spice/.spiceinit
[ -f "$init" ] || fail "no $init"
mkdir -p "$out"
cp "$init" "$out/.spiceinit"
cp "$loop_dir/loop_stim" "$out/"

level() {
    awk -v n="v(xtop.$1)" -F'[ =]' '$1 == ".ic" && $2 == n { print $3 }' "$loop_dir/loop.ic"
}

# ------------------------------------------------------------------------
# Variants of the top level
# ------------------------------------------------------------------------
# variant NAME "INSTANCES" "HOLDS": ilcm_top without INSTANCES, with HOLDS
variant() {
    local name=$1 drop=$2 holds=$3
    cut_top "$root/circuits/ilcm_top.spice" drop "$drop" "$holds" > "$out/top_$name.spice"
    awk -v part="$out/top_$name.spice" '
        $1 == ".include" && $2 ~ /circuits\/ilcm_top\.spice$/ { print ".include " part; print ".option rshunt=1e12"; next }
        $1 == "tran" { print "tran " $2 " 2e-9 0 " $5; next }
        $1 == "rusage" { print "rusage all"; next }
        $1 == "wrdata" { skip = 1; next }
        /^\+/ && skip { next }
        { skip = 0; print }
    ' "$loop_dir/loop.sp" > "$out/$name.sp"
}

variant whole ""                                  ""
variant dac   "xdac"                              "Vholdvfb VFB VSS $(level vfb)"
variant div   "xdiv xsampi xsampq xsampd"         ""
variant inj   "xinj"                              "Vholdinj INJ VSS 0;Vholdcks0 CKS0 VSS 0;Vholdck4 CK4 VSS 0"
variant buf   "xbuf"                              ""

# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------
# One after another, because runs sharing the machine slow each other's
# device evaluation by up to half.
for name in whole dac div inj buf; do
    ( cd "$out" && ngspice -b "$name.sp" > "$name.log" 2>&1 ) || fail "$name run failed, see $out/$name.log"
done

printf '%-8s %10s %8s %10s %10s %8s\n' left_out ms_a_point iter_pt equations analysis_s points
for name in whole dac div inj buf; do
    awk -v name="$name" '
        /^Transient analysis time/ { t = $NF }
        /^Transient iterations =/ { it = $NF }
        /^Circuit Equations/ { eq = $NF }
        /^Accepted timepoints/ { pt = $NF }
        END {
            if (!pt) { print "profile: no transient in " name ".log" > "/dev/stderr"; exit 1 }
            printf "%-8s %10.2f %8.2f %10d %10.1f %8d\n", name, 1e3 * t / pt, it / pt, eq, t, pt
        }' "$out/$name.log"
done | tee "$out/profile.txt"
