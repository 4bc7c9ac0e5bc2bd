#!/usr/bin/env bash
# Comparator testbench at named corners, then a fixed-seed mismatch run
# Usage: benches/comparator.sh [corner ...] [--samples N] [--mismatch-only] [--held corner] [--held-only]
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
deck=benches/comparator.sp
out="$root/build/comparator"
corners=()
samples=8
held=""
rerun=1
while [ $# -gt 0 ]; do
    case "$1" in
        --samples) samples="$2"; shift 2 ;;
        --mismatch-only) corners=(none); shift ;;
        --held) held="$2"; shift 2 ;;
        --held-only) corners=(none); rerun=0; shift ;;
        *) corners+=("$1"); shift ;;
    esac
done
if [ ${#corners[@]} -eq 0 ]; then
    corners=(tt_27C_1v80 ss_n40C_1v62 ff_85C_1v98)
fi
mkdir -p "$out"

# Write the start-up file that the signoff runs also use
cat > "$out/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set norefvalue
set numdgt=8
INIT

# Rewrite a deck's corner lines into the run folder and run it
run_deck() {
    local name="$1" section="$2" temp="$3" vdd="$4" mode="$5" seed="$6" deck="${7:-$deck}" code="${8:-0}"
    sed -e "s|^\.lib \(.*sky130.lib.spice\) tt\$|.lib \1 $section|" \
        -e "s|^\.temp 27\$|.temp $temp|" \
        -e "s|^\.param vdd=1.8\$|.param vdd=$vdd|" \
        -e "s|^\.param mode=0\$|.param mode=$mode\n.option seed=$seed|" \
        -e "s|^\.param held=0\$|.param held=$code|" \
        "$root/$deck" > "$out/$name.sp"
    (cd "$root" && SPICE_USERINIT_DIR="$out" ngspice -b "$out/$name.sp" > "$out/$name.log" 2>&1) || return 1
    if grep -E "simulation\(s\) aborted|Timestep too small|^Error: (RHS|no such)" "$out/$name.log" > /dev/null; then
        echo "errors in $out/$name.log" >&2
        return 1
    fi
}

# Keep at most two ngspice processes running, starting the next as soon as either ends
status=0
launch() {
    while [ "$(jobs -rp | wc -l)" -ge 2 ]; do wait -n || status=1; done
    "$@" &
}
finish() {
    local rc
    while true; do
        wait -n && rc=0 || rc=$?
        [ $rc -eq 127 ] && break
        [ $rc -ne 0 ] && status=1
    done
}

# Map a corner name to model section, temperature and supply
corner_setting() {
    case "$1" in
        tt_27C_1v80) section=tt; temp=27; vdd=1.8 ;;
        ss_n40C_1v62) section=ss; temp=-40; vdd=1.62 ;;
        ff_85C_1v98) section=ff; temp=85; vdd=1.98 ;;
        tt_27C_1v62) section=tt; temp=27; vdd=1.62 ;;
        tt_27C_1v98) section=tt; temp=27; vdd=1.98 ;;
        *) echo "unknown corner $1" >&2; exit 2 ;;
    esac
}
[ -n "$held" ] && corner_setting "$held"

for corner in "${corners[@]}"; do
    [ "$corner" = none ] && continue
    corner_setting "$corner"
    echo "running $deck at $corner"
    launch run_deck "comparator_$corner" "$section" "$temp" "$vdd" 0 1
done

# Run the mismatch samples at the typical corner, then repeat the first seed
# to show that a seed gives the same draw
if [ "$samples" -gt 0 ] && [ $rerun -eq 1 ]; then
    echo "running $samples mismatch samples at tt_27C_1v80"
    for seed in $(seq 1 "$samples"); do
        launch run_deck "comparator_mm_$seed" tt_mm 27 1.8 1 "$seed"
    done
    launch run_deck comparator_mm_repeat tt_mm 27 1.8 1 1
fi
finish

# Hold each sample's trim code at another corner, with the same mismatch draw
if [ -n "$held" ] && [ "$samples" -gt 0 ]; then
    corner_setting "$held"
    echo "holding the trim codes of $samples samples at $held"
    for seed in $(seq 1 "$samples"); do
        code=$(sed -n "s/^trim_code = //p" "$out/comparator_mm_$seed.log")
        launch run_deck "comparator_held_${held}_$seed" "${section}_mm" "$temp" "$vdd" 2 "$seed" "$deck" "$code"
    done
    finish
fi

# Print each corner's figures
for corner in "${corners[@]}"; do
    [ "$corner" = none ] && continue
    echo "$corner"
    grep -E "^[a-z_0-9]+ = |^  cm |^case " "$out/comparator_$corner.log" \
        | sed "s/^/  /" || true
    grep -q "^failures = 0$" "$out/comparator_$corner.log" || status=1
done

if [ "$samples" -gt 0 ]; then
    for seed in $(seq 1 "$samples") repeat; do
        grep -E "^(offset_0[0-9]+_mv|offset_100_mv|lsb_055_mv|trim_code|residual_0[0-9]+_mv|residual_100_mv|failures) = " \
            "$out/comparator_mm_$seed.log" | sed "s/^/  sample $seed /" || true
    done

    # Summarise offset sigma and the worst residuals
    logs=()
    for seed in $(seq 1 "$samples") repeat; do logs+=("$out/comparator_mm_$seed.log"); done
    awk '
        FNR == 1 { sample = FILENAME }
        /^offset_055_mv = / { offset[sample] = $3 }
        /^failures = / { if ($3 != 0) bad++ }
        /^residual_035_mv = / { r035[sample] = $3 }
        /^residual_100_mv = / { r100[sample] = $3 }
        END {
            repeat = ""
            for (s in offset) {
                if (s ~ /repeat/) { repeat = offset[s]; continue }
                if (s ~ /_mm_1\.log$/) first = offset[s]
                n++; sum += offset[s]; sumsq += offset[s] * offset[s]
                a = r035[s] < 0 ? -r035[s] : r035[s]; if (a > w035) w035 = a
                a = r100[s] < 0 ? -r100[s] : r100[s]; if (a > w100) w100 = a
            }
            if (n < 2 || repeat == "" || bad) { print "mismatch summary incomplete"; exit 1 }
            mean = sum / n
            printf "offset_mean_mv = %.3f\n", mean
            printf "offset_sigma_mv = %.3f\n", sqrt((sumsq - n * mean * mean) / (n - 1))
            printf "residual_035_worst_mv = %.3f\n", w035
            printf "residual_100_worst_mv = %.3f\n", w100
            printf "seed_repeat_diff_mv = %.4f\n", repeat - first
        }' "${logs[@]}" | sed "s/^/  /" || status=1
fi

if [ -n "$held" ] && [ "$samples" -gt 0 ]; then
    echo "$held with the code held"
    for seed in $(seq 1 "$samples"); do
        grep -E "^(held_code|held_0[0-9]+_mv|held_100_mv) = " "$out/comparator_held_${held}_$seed.log" \
            | sed "s/^/  sample $seed /" || true
        grep -q "^failures = 0$" "$out/comparator_held_${held}_$seed.log" || status=1
    done
fi
exit $status
