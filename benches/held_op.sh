# ------------------------------------------------------------------------
# held_op.sh    held operating point of the top-level decks
# ------------------------------------------------------------------------
# Sourced by loop.sh, inject.sh and profile.sh, which define root, run_dir
# and fail.

# At ff the whole deck has no direct operating point, and the transient
# fallback ends long before the DAC and the knob nodes settle (0.3 Mohm
# and 1 pF), which left the loop bench's tuning runs up to 2.8% high and
# the injection bench's 0.8%. Every node of the top level is therefore
# held by .ic during the deck's operating point, at the values of part
# decks cut from the deck's own text:
#   dac   bias and DAC, where the top level holds the DAC
#   core  bias, injection, core, coil and buffer, VFB held
#   div   bias, divider and samplers, tank and CKS0 held
# The parts meet only at gates and MIMs, so together they are the whole
# deck's operating point. At ff the divider's logic has none even alone
# and keeps the state where its 200 ns transient fallback ends, which
# differs from run to run. The divider part therefore runs once for each
# CKS0 level and every deck reuses it. The holds go when the transient
# starts.
dac_nodes='^v\(xtop\.(xdac\.|vfb\))'
div_nodes='^v\((xtop\.(xdiv\.|xsamp|d16i\)|d16q\)|cks\)|bbd\))|bbi\)|bbq\)|d64\))'
top_nodes='^v\((xtop\.|lanep\)|lanen\)|ck4\))'

# part_values RAW OWN SKIP: node and voltage for the nodes a part holds
part_values() {
    awk -v own="$2" -v skip="$3" '
        /^Variables:/ { mode = 1; next }
        /^Values:/ { mode = 2; next }
        mode == 1 { name[$1] = $2; kind[$1] = $3; next }
        mode == 2 {
            if (NF == 2) { i = $1; v = $2 } else { i++; v = $1 }
            n = name[i]
            if (kind[i] == "voltage" && n !~ /#/ && n ~ own && (skip == "" || n !~ skip))
                print n, v
        }' "$1"
}

# cut_top TOP keep|drop "INSTANCES" "HOLDS": TOP with only, or without, the
# listed X instances, and the HOLDS (separated by ;) before its .ends
cut_top() {
    awk -v mode="$2" -v list=" $3 " -v holds="$4" '
        /^X/ {
            listed = index(list, " " tolower($1) " ") > 0
            skip = mode == "keep" ? !listed : listed
        }
        /^\+/ && skip { next }
        !/^\+/ && !/^X/ { skip = 0 }
        tolower($1) == ".ends" {
            n = split(holds, line, ";")
            for (i = 1; i <= n; i++) if (line[i] != "") print line[i]
        }
        !skip { print }
    ' "$1"
}

# hold_op DECK TOP: the .ic file that DECK includes, from parts of TOP
hold_op() {
    local deck=$1 top=$2 dir=${1%.sp}_op part blocks holds own skip node value saved
    mkdir -p "$dir"
    : > "$dir/values.txt"
    for part in dac core div; do
        holds=""
        skip=""
        case $part in
            dac)
                grep -qi '^xdac ' "$top" || continue
                blocks="xbias xdac"
                own=$dac_nodes
                ;;
            core)
                blocks="xbias xinj xcoil xosc xbuf"
                value=$(awk '$1 == "v(xtop.vfb)" { print $2 }' "$dir/values.txt")
                [ -n "$value" ] && holds="Vholdvfb vfb vss $value"
                own=$top_nodes
                skip="$dac_nodes|$div_nodes"
                ;;
            div)
                value=$(awk '$1 == "v(xtop.cks0)" { printf "%.3f", $2 }' "$dir/values.txt")
                [ -n "$value" ] || fail "no CKS0 level for $deck"
                saved=$run_dir/div_op_$value.txt
                if [ -f "$saved" ]; then
                    cat "$saved" >> "$dir/values.txt"
                    continue
                fi
                blocks="xbias xdiv xsampi xsampq xsampd"
                for node in outp outn cks0; do
                    value=$(awk -v n="v(xtop.$node)" '$1 == n { print $2 }' "$dir/values.txt")
                    [ -n "$value" ] || fail "no $node level for $deck"
                    holds="$holds;Vhold$node $node vss $value"
                done
                own=$div_nodes
                ;;
        esac

        cut_top "$top" keep "$blocks" "$holds" > "$dir/top_$part.spice"

        # Floating nodes of the left-out blocks get 1 Tohm to ground.
        awk -v top="$top" -v part="$dir/top_$part.spice" -v ic="${deck%.sp}.ic" '
            $1 == ".include" && $2 == ic { next }
            $1 == ".include" && $2 == top { print ".include " part; print ".option rshunt=1e12"; next }
            tolower($1) == ".control" { exit }
            { print }
        ' "$deck" > "$dir/$part.sp"
        cat >> "$dir/$part.sp" <<EOF
.control
set num_threads=1
optran 1 1 1 5n 200n 0
op
set filetype=ascii
write $dir/$part.raw
.endc
.end
EOF
        ( cd "$dir" && ngspice -b "$part.sp" > "$part.log" 2>&1 ) \
            || fail "operating point of the $part part failed, see $dir/$part.log"
        [ -s "$dir/$part.raw" ] || fail "no operating point in $dir/$part.log"
        part_values "$dir/$part.raw" "$own" "$skip" > "$dir/$part.txt"
        [ "$part" = div ] && cp "$dir/$part.txt" "$saved"
        cat "$dir/$part.txt" >> "$dir/values.txt"
    done
    awk '{ print ".ic " $1 "=" $2 }' "$dir/values.txt" > "${deck%.sp}.ic"
}

# check_held LOG: fail when the held operating point fell back to a transient
check_held() {
    if grep -q "Transient op started" "$1"; then
        fail "the held operating point fell back to a transient, see $1"
    fi
}
