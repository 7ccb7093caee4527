#!/usr/bin/env bash
# ------------------------------------------------------------------------
# osc.sh    oscillator core over bands and DAC codes
# ------------------------------------------------------------------------
# The DAC is static at every point but holds 1,950 equations against the
# core's 100, and its operating point often needs the transient fallback.
# Its output is therefore read from one slow transient of the DAC alone,
# and the core runs with VFB held at those values. The core's own 1 kohm
# and 1 pF filter sets the impedance that the knob switches see, and two
# transients of core and DAC together check the swap (dac_check_pct).
#
# The tank carries the loads of the top level: the lane buffer whole and
# the divider's input stage, its own devices copied from ilcm_div.
#
# Every measure is preset to a value it cannot return and checked after it
# runs, because a failed .meas keeps its old value. A failed measure counts
# in sim_failures, and any count fails the bench.

set -euo pipefail

: "${SIGNOFF_HEADER:?needs SIGNOFF_HEADER}"
: "${SIGNOFF_NETLIST:?needs SIGNOFF_NETLIST}"
: "${SIGNOFF_DIR:?needs SIGNOFF_DIR}"

run_dir=$SIGNOFF_DIR
fail() { echo "osc: $*" >&2; exit 1; }
command -v ngspice >/dev/null || fail "ngspice not found"

# ------------------------------------------------------------------------
# Device stress
# ------------------------------------------------------------------------
# Every MOS and well diode of ilcm_osc, nested cells included, is read from
# the netlist. Per transient the largest gate-to-terminal voltage and the
# most forward bulk junction of each device go into oxnow and jfnow.
stress_lines=$run_dir/stress.lines
stress_save=$run_dir/stress.save
stress_names=$run_dir/stress.names
awk -v cell=ilcm_osc -v instance=xosc \
    -v nets="vdd 0 vbn outp outn ct vpw inj vfb band3 band2 band1 band0" \
    -v savefile="$stress_save" -v namefile="$stress_names" '
function node(name, map, prefix,    key) {
    key = prefix SUBSEP tolower(name)
    if (key in map) return map[key]
    if (tolower(name) == "0" || tolower(name) == "gnd") return "0"
    return "v(" prefix tolower(name) ")"
}

function larger(target, first, second) {
    printf "let first = %s\n", first
    printf "let second = %s\n", second
    printf "let %s = (first + second + abs(first - second))/2\n", target
}

function walk(cell, prefix, map,    i, n, f, k, model, pins, name, p, childmap, d, g, s, b, idx) {
    if (!(cell in start)) { print "osc: no subcircuit " cell > "/dev/stderr"; bad = 1; return }
    for (i = start[cell]; i < stop[cell]; i++) {
        n = split(lines[i], f, " ")
        if (f[1] !~ /^[xX]/) continue
        for (k = n; k >= 2; k--) if (f[k] !~ /=/) break
        model = tolower(f[k])
        pins = k - 2
        name = prefix tolower(f[1])
        if (model ~ /^sky130_fd_pr__(special_)?[np]fet/) {
            d = node(f[2], map, prefix); g = node(f[3], map, prefix)
            s = node(f[4], map, prefix); b = node(f[5], map, prefix)
            idx = devices++
            names[idx] = name
            larger("oxgate", "vecmax(abs(" g " - " s "))", "vecmax(abs(" g " - " d "))")
            larger("oxnow[" idx "]", "oxgate", "vecmax(abs(" g " - " b "))")
            if (model ~ /pfet/)
                larger("jfnow[" idx "]", "vecmax(" d " - " b ")", "vecmax(" s " - " b ")")
            else
                larger("jfnow[" idx "]", "vecmax(" b " - " d ")", "vecmax(" b " - " s ")")
            saved[d]; saved[g]; saved[s]; saved[b]
        } else if (model ~ /^sky130_fd_pr__.*diode/) {
            d = node(f[2], map, prefix); s = node(f[3], map, prefix)
            idx = devices++
            names[idx] = name
            printf "let jfnow[%d] = vecmax(%s - %s)\n", idx, d, s
            saved[d]; saved[s]
        } else if (model ~ /^sky130_fd_pr__(res|cap)/) {
            continue
        } else if (model in start) {
            split(ports[model], p, " ")
            delete childmap
            for (k = 1; k <= pins; k++) childmap[name "." SUBSEP p[k]] = node(f[k + 1], map, prefix)
            walk(model, name ".", childmap)
        } else {
            print "osc: unknown device " f[1] " (" model ") in " cell > "/dev/stderr"
            bad = 1
        }
    }
}

# joined continuation lines, no comments
{
    sub(/[;$].*/, "")
    if ($0 ~ /^\*/ || $0 ~ /^[ \t]*$/) next
    if ($0 ~ /^\+/) { lines[count - 1] = lines[count - 1] " " substr($0, 2); next }
    lines[count++] = $0
}

END {
    for (i = 0; i < count; i++) {
        n = split(lines[i], f, " ")
        if (tolower(f[1]) == ".subckt") {
            current = tolower(f[2])
            start[current] = i + 1
            ports[current] = ""
            for (k = 3; k <= n; k++) if (f[k] !~ /=/) ports[current] = ports[current] " " tolower(f[k])
        }
        if (tolower(f[1]) == ".ends") stop[current] = i
    }

    split(ports[cell], p, " ")
    split(nets, q, " ")
    for (k = 1; k in p; k++) top[instance "." SUBSEP p[k]] = (q[k] == "0" ? "0" : "v(" q[k] ")")
    walk(cell, instance ".", top)

    line = "save v(outp) v(outn) v(xosc.gp) v(ct) i(vdd)"
    for (x in saved) if (x != "0" && index(line, " " x) == 0) line = line " " x
    print line > savefile
    for (k = 0; k < devices; k++) print k, names[k] > namefile
    if (devices == 0) bad = 1
    exit bad
}' "$SIGNOFF_NETLIST" > "$stress_lines" || fail "no device list for the stress figures"
devices=$(wc -l < "$stress_names")

# ------------------------------------------------------------------------
# Divider input stage
# ------------------------------------------------------------------------
# Coupling, clock bias, swap switches and the CML /2 of ilcm_div, with the
# swap held in its POL-low state. The TSPC counter and the CKS replica are
# left out, because the whole divider has no direct operating point at ff
# and its transient fallback leaves the knob nodes (NK, 0.3 Mohm) off their
# bias. On the whole top level that read 0.8% high at ff.
divin=$run_dir/divin.spice
awk -v want="XRB1 XRB2 XCB XCA XCN XRA XRN XS1 XS2 XS3 XS4 CWP CWN XLM XLS CWSP CWSN" '
{ sub(/[;$].*/, "") }
/^\+/ { if (keep) lines[count - 1] = lines[count - 1] " " substr($0, 2); next }
tolower($1) == ".subckt" { inside = (tolower($2) == "ilcm_div"); keep = 0; next }
tolower($1) == ".ends" { inside = 0; keep = 0; next }
inside {
    keep = 0
    split(want, names, " ")
    for (k in names) if (toupper($1) == names[k]) keep = 1
    if (!keep) next
    if ($1 ~ /^[xX][sS][1-4]$/) {
        if (tolower($3) == "pola") $3 = "VSS"
        else if (tolower($3) == "polb") $3 = "VDD"
        else { print "osc: swap switch " $1 " has gate " $3 > "/dev/stderr"; bad = 1 }
    }
    found[toupper($1)] = 1
    lines[count++] = $0
}
END {
    split(want, names, " ")
    for (k in names) if (!(names[k] in found)) { print "osc: no " names[k] " in ilcm_div" > "/dev/stderr"; bad = 1 }
    if (bad) exit 1
    print ".subckt osc_divin VDD VSS VBN INP INN"
    for (i = 0; i < count; i++) print lines[i]
    print ".ends osc_divin"
}' "$SIGNOFF_NETLIST" > "$divin" || fail "could not copy the divider input stage"

# ------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------
# every code on bands 0 and 15, codes 0, 32 and 63 on the others
points=()
for code in $(seq 0 63); do points+=("0 $code"); done
for code in $(seq 0 63); do points+=("15 $code"); done
for band in $(seq 1 14); do
    for code in 0 32 63; do points+=("$band $code"); done
done

# DAC stimulus: 20 ns a code, 60 ns after a band change, 60 ps edges
step_ns=20
band_step_ns=60
pwl=""
sample_lines=""
time_ns=0
previous_band=-1
last_value=""
for point in "${points[@]}"; do
    read -r band code <<< "$point"
    select_value="$(( 64 * band + code )).5"
    window=$step_ns
    [ "$band" -ne "$previous_band" ] && window=$band_step_ns
    if [ -z "$last_value" ]; then
        pwl="+ 0 $select_value"
    else
        pwl="$pwl
+ ${time_ns}n $last_value ${time_ns}.06n $select_value"
    fi
    time_ns=$(( time_ns + window ))
    sample_lines="$sample_lines$band $code $(( time_ns - 1 ))n
"
    last_value=$select_value
    previous_band=$band
done
stop_ns=$time_ns

# ------------------------------------------------------------------------
# Circuits
# ------------------------------------------------------------------------
bias() {
    cat <<EOF
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $divin
.option method=trap noinit

* supply and unit bias
Vdd      vdd   0     {vdd}
Ibn      vdd   vbn   50u
Xbn      vbn   vbn   0     0     sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ibp      vbp   0     50u
Xbp      vbp   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
EOF
}

core() {
    cat <<'EOF'

* core and coil
Xosc     vdd 0 vbn outp outn ct vpw inj vfb band3 band2 band1 band0  ilcm_osc
Xcoil    outp outn ct                                            ilcm_coil

* Divider input, lane buffer and their wire, as in ilcm_top. They run
* from their own supply so that i(vdd) stays the core's current.
Vddload  vddload 0   {vdd}
Xdivin   vddload 0 vbn outp outn                                 osc_divin
Xbuf     vddload 0 vbn outp outn 0 0 lanep lanen                 ilcm_buf
Clanep   lanep 0     100f
Clanen   lanen 0     100f
Cwirep   outp  0     4f
Cwiren   outn  0     4f

* injection driver holding INJ low
Vinj     inj   0     0

* Kick: 7 mA for 40 ps across the tank, about 1 V differential. A kick
* keeps every AC-coupled node at its operating-point charge, where an .ic
* on the drains would offset the knob nodes for 50 ns. It is the AC probe
* of the start margin as well.
Ikick    outn  outp  dc 0 ac 1 pulse(0 7m 10p 10p 10p 30p 1)
EOF
}

dac() {
    cat <<'EOF'

* DAC, with every band and code bit taken from sel = 64*band + code + 0.5
Xdac     vdd 0 vbn vbp code5 code4 code3 code2 code1 code0
+        band3 band2 band1 band0 vfb                             ilcm_dac
.func bit(x, k) {floor(x / pow(2, k)) - 2 * floor(x / pow(2, k + 1))}
Bband3   band3 0     v = {vdd} * bit(v(sel), 9)
Bband2   band2 0     v = {vdd} * bit(v(sel), 8)
Bband1   band1 0     v = {vdd} * bit(v(sel), 7)
Bband0   band0 0     v = {vdd} * bit(v(sel), 6)
Bcode5   code5 0     v = {vdd} * bit(v(sel), 5)
Bcode4   code4 0     v = {vdd} * bit(v(sel), 4)
Bcode3   code3 0     v = {vdd} * bit(v(sel), 3)
Bcode2   code2 0     v = {vdd} * bit(v(sel), 2)
Bcode1   code1 0     v = {vdd} * bit(v(sel), 1)
Bcode0   code0 0     v = {vdd} * bit(v(sel), 0)
EOF
}

{
    echo "osc core, VFB held"
    bias
    core
    echo "Vhold    vfb   0     0"
    echo "Vband3   band3 0     0"
    echo "Vband2   band2 0     0"
    echo "Vband1   band1 0     0"
    echo "Vband0   band0 0     0"
    echo ".end"
} > "$run_dir/core.cir"

{
    echo "osc core and DAC"
    bias
    core
    dac
    echo "Vsel     sel   0     32.5"
    echo ".end"
} > "$run_dir/check.cir"

# ------------------------------------------------------------------------
# DAC alone, and the control script
# ------------------------------------------------------------------------
{
    echo "osc DAC output over the points"
    bias
    dac
    echo "Cwvfb    vfb   0     5f"
    echo "Vsel     sel   0     pwl("
    echo "$pwl"
    echo "+ )"
    cat <<'EOF'

.control
set noaskquit
setplot const
let failures = 0
set allcodes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 )

* ------------------------------------------------------------------------
* DAC output
* ------------------------------------------------------------------------
* vector(N) holds 0 to N-1, so every table starts at -1, which no point
* can leave.
let vfb0 = vector(64)*0 - 1
let vfb15 = vector(64)*0 - 1
let vfbc0 = vector(16)*0 - 1
let vfbc32 = vector(16)*0 - 1
let vfbc63 = vector(16)*0 - 1
save v(vfb) v(vdd)
EOF
    echo "tran 1n ${stop_ns}n"
    cat <<'EOF'
let supply = v(vdd)[0]
set vsup = "$&supply"
set dacplot = "$curplot"
EOF
    # one sample at the end of each window
    while read -r band code at; do
        [ -n "$band" ] || continue
        echo "setplot \$dacplot"
        echo "let vfbpoint = -1"
        echo "meas tran vfbpoint find v(vfb) at=$at"
        echo "set vfbv = \"\$&vfbpoint\""
        echo "setplot const"
        [ "$band" -eq 0 ] && echo "let vfb0[$code] = \$vfbv"
        [ "$band" -eq 15 ] && echo "let vfb15[$code] = \$vfbv"
        case $code in
            0)  echo "let vfbc0[$band] = \$vfbv" ;;
            32) echo "let vfbc32[$band] = \$vfbv" ;;
            63) echo "let vfbc63[$band] = \$vfbv" ;;
        esac
    done <<< "$sample_lines"
    cat <<'EOF'
let failures = failures + (vecmin(vfb0) lt 0) + (vecmin(vfb15) lt 0)
let failures = failures + (vecmin(vfbc0) lt 0) + (vecmin(vfbc32) lt 0) + (vecmin(vfbc63) lt 0)

* ------------------------------------------------------------------------
* Check transients with the DAC in place
* ------------------------------------------------------------------------
* bands 0 and 15 at code 32
source check.cir
save v(outp) v(outn)
setplot const
let fdac = vector(2)*0
let checkrow = 0
foreach sel 32.5 992.5
  alter vsel dc = $sel
  tran 5p 12n 4n
  let vdiff = v(outp)-v(outn)
  let tfirst = -1
  let tlast = -1
  meas tran tfirst when vdiff=0 rise=1
  meas tran tlast when vdiff=0 rise=26
  let fghz = 0
  if tfirst gt 0
    if tlast gt tfirst
      let fghz = 25/(tlast-tfirst)/1e9
    end
  end
  set fv = "$&fghz"
  set checkplot = "$curplot"
  setplot const
  let fdac[checkrow] = $fv
  let failures = failures + ($fv le 1)
  let checkrow = checkrow + 1
  destroy $checkplot
end

* ------------------------------------------------------------------------
* Start margin, frequency, amplitude and stress over bands and codes
* ------------------------------------------------------------------------
* The start margin is small signal at the operating point, before
* oscillation. The AC current across the tank gives the net differential
* admittance Ynet. Where its susceptance crosses zero, the pair gives
* Gneg = gm*k/2 (gm of one pair device at the operating point, k =
* Re v(gp)/v(outn) from the AC run), and Gloss = Re(Ynet) + Gneg holds
* the coil, the bank and knob switches, the bias resistors and the pair's
* own gds. The margin is Gneg/Gloss, taken at codes 0, 32 and 63.
*
* Each point then runs a fresh transient, kept from 4 ns on. The frequency
* counts 25 periods, the amplitude is half the differential peak to peak,
* and CT is its mean.
source core.cir
EOF
    cat "$stress_save"
    cat <<EOF
setplot const
let oxdev = vector($devices)*0
let jfdev = vector($devices)*0 - 10
EOF
    cat <<'EOF'
let margin = vector(48)*0
let marginf = vector(48)*0
let row = 0
let fend0 = vector(64)*0
let fend15 = vector(64)*0
let fc0 = vector(16)*0
let fc32 = vector(16)*0
let fc63 = vector(16)*0
let pband = vector(170)*0 - 1
let pcode = vector(170)*0 - 1
let pfreq = vector(170)*0
let pamp = vector(170)*0
let pct = vector(170)*0
let point = 0

let vhold = vfbc32[7]
alter vhold dc = $&vhold
op
let ctdc = v(ct)
let idd = -i(vdd)*1e3 - 0.1
set ctv = "$&ctdc"
set iddv = "$&idd"
setplot const

foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bv = $band
  let vb3 = floor(bv/8)*$vsup
  let vb2 = (floor(bv/4) - 2*floor(bv/8))*$vsup
  let vb1 = (floor(bv/2) - 2*floor(bv/4))*$vsup
  let vb0 = (bv - 2*floor(bv/2))*$vsup
  alter vband3 dc = $&vb3
  alter vband2 dc = $&vb2
  alter vband1 dc = $&vb1
  alter vband0 dc = $&vb0

  set codes = ( 0 32 63 )
  if $band = 0
    set codes = ( $allcodes )
  end
  if $band = 15
    set codes = ( $allcodes )
  end

  foreach code $codes
    if $band = 0
      let vhold = vfb0[$code]
    else
      if $band = 15
        let vhold = vfb15[$code]
      else
        if $code = 0
          let vhold = vfbc0[$band]
        end
        if $code = 32
          let vhold = vfbc32[$band]
        end
        if $code = 63
          let vhold = vfbc63[$band]
        end
      end
    end
    alter vhold dc = $&vhold

    set centre = 0
    if $code = 0
      set centre = 1
    end
    if $code = 32
      set centre = 1
    end
    if $code = 63
      set centre = 1
    end

    * start margin
    if $centre = 1
      op
      let gmpair = @m.xosc.xmp.msky130_fd_pr__nfet_01v8_lvt[gm]
      set gmv = "$&gmpair"
      set opplot = "$curplot"
      ac lin 201 3e9 5e9
      let ynet = 1/(v(outp)-v(outn))
      let bnet = imag(ynet)
      let gnet = real(ynet)
      let kre = real(v(xosc.gp)/v(outn))
      let fzero = -1
      let gzero = -1e9
      let kzero = -1e9
      meas ac fzero when bnet=0
      meas ac gzero find gnet at=fzero
      meas ac kzero find kre at=fzero
      let mval = 0
      let mfreq = 0
      if fzero gt 0
        if gzero gt -1e9
          if kzero gt -1e9
            let gneg = $gmv*kzero/2
            let mval = gneg/(gzero + gneg)
            let mfreq = fzero
          end
        end
      end
      set mv = "$&mval"
      set fv = "$&mfreq"
      set acplot = "$curplot"
      setplot const
      let margin[row] = $mv
      let marginf[row] = $fv
      let failures = failures + ($fv le 1)
      let row = row + 1
      destroy $opplot $acplot
    end

    * frequency, amplitude, CT and stress
    tran 5p 12n 4n
    let vdiff = v(outp)-v(outn)
    let tfirst = -1
    let tlast = -1
    meas tran tfirst when vdiff=0 rise=1
    meas tran tlast when vdiff=0 rise=26
    let fghz = 0
    if tfirst gt 0
      if tlast gt tfirst
        let fghz = 25/(tlast-tfirst)/1e9
      end
    end
    let vamp = (vecmax(vdiff) - vecmin(vdiff))/2
    let ctmean = mean(v(ct))
EOF
    cat <<EOF
    let oxnow = vector($devices)*0
    let jfnow = vector($devices)*0 - 10
EOF
    sed 's/^/    /' "$stress_lines"
    cat <<'EOF'
    set fv = "$&fghz"
    set av = "$&vamp"
    set cv = "$&ctmean"
    set stressplot = "$curplot"
    setplot const
    let oxdev = (oxdev + {$stressplot}.oxnow + abs(oxdev - {$stressplot}.oxnow))/2
    let jfdev = (jfdev + {$stressplot}.jfnow + abs(jfdev - {$stressplot}.jfnow))/2
    let failures = failures + ($fv le 1)
    let pband[point] = $band
    let pcode[point] = $code
    let pfreq[point] = $fv
    let pamp[point] = $av
    let pct[point] = $cv
    let point = point + 1
    if $band = 0
      let fend0[$code] = $fv
    end
    if $band = 15
      let fend15[$code] = $fv
    end
    if $code = 0
      let fc0[$band] = $fv
    end
    if $code = 32
      let fc32[$band] = $fv
    end
    if $code = 63
      let fc63[$band] = $fv
    end
    destroy $stressplot
  end
end

* ------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------
setplot const

* every point and every table entry must have been written
let failures = failures + (point ne 170) + (row ne 48) + (vecmin(pband) lt 0)
let failures = failures + (vecmin(fend0) le 1) + (vecmin(fend15) le 1)
let failures = failures + (vecmin(fc0) le 1) + (vecmin(fc32) le 1) + (vecmin(fc63) le 1)

let lowend = vecmin(fend15)
let lowmid = vecmin(fc63)
let flow = (lowend + lowmid - abs(lowend - lowmid))/2
let highend = vecmax(fend0)
let highmid = vecmax(fc0)
let fhigh = (highend + highmid + abs(highend - highmid))/2

let upper = fc32[0,14]
let lower = fc32[1,15]
let steps = 100*(upper - lower)/lower
let bankstep = vecmax(steps)

let reachtop = fc0[1,15]
let reachbottom = fc63[0,14]
let overlap = 100*(reachtop - reachbottom)/(upper - lower)
let bandoverlap = vecmin(overlap)

let spanup = 100*(fc0 - fc32)/fc32
let spandown = 100*(fc32 - fc63)/fc32
let spanupmin = vecmin(spanup)
let spandownmin = vecmin(spandown)
let finespan = (spanupmin + spandownmin - abs(spanupmin - spandownmin))/2

let step0 = 100*abs(fend0[0,62] - fend0[1,63])/fend0[1,63]
let step15 = 100*abs(fend15[0,62] - fend15[1,63])/fend15[1,63]
let step0max = vecmax(step0)
let step15max = vecmax(step15)
let codestep = (step0max + step15max + abs(step0max - step15max))/2

let startmargin = vecmin(margin)

let check0 = 100*abs(fdac[0] - fc32[0])/fc32[0]
let check15 = 100*abs(fdac[1] - fc32[15])/fc32[15]
let dacchk = (check0 + check15 + abs(check0 - check15))/2

let ampmin = vecmin(pamp)
let ampmax = vecmax(pamp)
let ctmin = vecmin(pct)
let ctmax = vecmax(pct)
let oxmax = vecmax(oxdev)
let jfmax = vecmax(jfdev)

echo "figure f_low_ghz = $&flow"
echo "figure f_high_ghz = $&fhigh"
echo "figure bank_step_pct = $&bankstep"
echo "figure band_overlap_pct = $&bandoverlap"
echo "figure fine_span_pct = $&finespan"
echo "figure code_step_pct = $&codestep"
echo "figure start_margin = $&startmargin"
echo "figure ct_v = $ctv"
echo "figure ct_min_v = $&ctmin"
echo "figure ct_max_v = $&ctmax"
echo "figure core_idd_ma = $iddv"
echo "figure amp_min_v = $&ampmin"
echo "figure amp_max_v = $&ampmax"
echo "figure max_oxide_v = $&oxmax"
echo "figure max_junction_fwd_v = $&jfmax"
echo "figure dac_check_pct = $&dacchk"
echo "figure sim_failures = $&failures"

print fc0 fc32 fc63
print vfbc0 vfbc32 vfbc63
print fend0 vfb0
print fend15 vfb15
print margin marginf
print pband pcode pfreq pamp pct
print oxdev jfdev
EOF
    while read -r index name; do
        echo "let stressox = oxdev[$index]"
        echo "let stressjf = jfdev[$index]"
        echo "echo \"stress $name oxide \$&stressox junction \$&stressjf\""
    done < "$stress_names"
    cat <<'EOF'
rusage time
.endc

.end
EOF
} > "$run_dir/dac.cir"

# ------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------
log=$run_dir/osc.log
( cd "$run_dir" && ngspice -b dac.cir ) > "$log" 2>&1 || fail "ngspice failed, see $log"

# A control line that fails leaves its vector as it was, so any error fails the bench.
if grep -Eiq 'error|no such vector|not available' "$log"; then
    fail "ngspice reported an error, see $log"
fi

figures=$(sed -n 's/^figure //p' "$log")
for name in f_low_ghz f_high_ghz bank_step_pct band_overlap_pct fine_span_pct \
            code_step_pct start_margin ct_v ct_min_v ct_max_v amp_min_v amp_max_v \
            max_oxide_v max_junction_fwd_v dac_check_pct sim_failures; do
    echo "$figures" | grep -Eq "^$name = -?[0-9]" || fail "no $name in $log"
done
echo "$figures"
sed -n 's/^stress //p' "$log" | sort -k3 -g -r | head -3 | sed 's/^/osc: largest oxide /' >&2
sed -n 's/^stress //p' "$log" | sort -k5 -g -r | head -3 | sed 's/^/osc: most forward junction /' >&2
echo "$figures" | grep -Eq '^sim_failures = 0(\.0*)?$' || fail "a measure failed or a point did not oscillate, see $log"
