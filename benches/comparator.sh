#!/usr/bin/env bash
# Comparator testbench at named corners, then a fixed-seed mismatch run
# Usage: benches/comparator.sh [corner ...] [--samples N] [--mismatch-only]
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
deck=benches/comparator.sp
out="$root/build/comparator"
corners=()
samples=8
while [ $# -gt 0 ]; do
    case "$1" in
        --samples) samples="$2"; shift 2 ;;
        --mismatch-only) corners=(none); shift ;;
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

# Rewrite the deck's corner lines into the run folder and run it
run_deck() {
    local name="$1" section="$2" temp="$3" vdd="$4" mode="$5" seed="$6"
    sed -e "s|^\.lib \(.*sky130.lib.spice\) tt\$|.lib \1 $section|" \
        -e "s|^\.temp 27\$|.temp $temp|" \
        -e "s|^\.param vdd=1.8\$|.param vdd=$vdd|" \
        -e "s|^\.param mode=0\$|.param mode=$mode\n.option seed=$seed|" \
        "$root/$deck" > "$out/$name.sp"
    (cd "$root" && SPICE_USERINIT_DIR="$out" ngspice -b "$out/$name.sp" > "$out/$name.log" 2>&1) || return 1
    if grep -E "simulation\(s\) aborted|Timestep too small|^Error: (RHS|no such)" "$out/$name.log" > /dev/null; then
        echo "errors in $out/$name.log" >&2
        return 1
    fi
}

status=0
for corner in "${corners[@]}"; do
    [ "$corner" = none ] && continue

    # Map the corner name to model section, temperature and supply
    case "$corner" in
        tt_27C_1v80) section=tt; temp=27; vdd=1.8 ;;
        ss_n40C_1v62) section=ss; temp=-40; vdd=1.62 ;;
        ff_85C_1v98) section=ff; temp=85; vdd=1.98 ;;
        *) echo "unknown corner $corner" >&2; exit 2 ;;
    esac
    echo "running $deck at $corner"
    run_deck "comparator_$corner" "$section" "$temp" "$vdd" 0 1 || status=1
    grep -E "^[a-z_0-9]+ = " "$out/comparator_$corner.log" | sed "s/^/  /" || true
done

# Run the mismatch samples at the typical corner
if [ "$samples" -gt 0 ]; then
    echo "running $samples mismatch samples at tt_27C_1v80"
    pids=()
    # Run two samples at a time, then repeat the first seed to show that a seed gives the same draw
    for seed in $(seq 1 "$samples") repeat; do
        if [ "$seed" = repeat ]; then
            run_deck comparator_mm_repeat tt_mm 27 1.8 1 1 &
        else
            run_deck "comparator_mm_$seed" tt_mm 27 1.8 1 "$seed" &
        fi
        if [ $((${#pids[@]} + 1)) -ge 2 ]; then
            wait "${pids[0]}" || status=1
            wait $! || status=1
            pids=()
        else
            pids=($!)
        fi
    done
    for pid in "${pids[@]}"; do wait "$pid" || status=1; done
    for seed in $(seq 1 "$samples") repeat; do
        grep -E "^(offset_055_mv|trim_code|residual_0[0-9]+_mv|residual_100_mv) = " \
            "$out/comparator_mm_$seed.log" | sed "s/^/  sample $seed /" || true
    done

    # Summarise offset sigma and the worst residuals
    awk '
        FNR == 1 { sample = FILENAME }
        /^offset_055_mv = / { offset[sample] = $3 }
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
            if (n < 2 || repeat == "") { print "mismatch summary incomplete"; exit 1 }
            mean = sum / n
            printf "offset_mean_mv = %.3f\n", mean
            printf "offset_sigma_mv = %.3f\n", sqrt((sumsq - n * mean * mean) / (n - 1))
            printf "residual_035_worst_mv = %.3f\n", w035
            printf "residual_100_worst_mv = %.3f\n", w100
            printf "seed_repeat_diff_mv = %.4f\n", repeat - first
        }' "$out"/comparator_mm_*.log | sed "s/^/  /" || status=1
fi
exit $status
