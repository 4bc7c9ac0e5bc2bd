#!/usr/bin/env bash
# Run a stage or driver testbench at named corners
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
deck="$1"
shift
corners=("$@")
if [ ${#corners[@]} -eq 0 ]; then
    corners=(tt_27C_1v80 ss_n40C_1v62 ff_85C_1v98)
fi
out="$root/build/stage"
mkdir -p "$out"

# Write the start-up file that the signoff runs also use
cat > "$out/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set norefvalue
set numdgt=8
setcs sourcepath = ( \$sourcepath $root )
INIT

status=0
for corner in "${corners[@]}"; do
    # Map the corner name to model section, temperature and supply
    case "$corner" in
        tt_27C_1v80) section=tt; temp=27; vdd=1.8 ;;
        ss_n40C_1v62) section=ss; temp=-40; vdd=1.62 ;;
        ff_85C_1v98) section=ff; temp=85; vdd=1.98 ;;
        *) echo "unknown corner $corner" >&2; exit 2 ;;
    esac

    # Rewrite the deck's corner lines and run it
    name="$(basename "$deck" .sp)_$corner"
    sed -e "s|^\.lib \(.*sky130.lib.spice\) tt\$|.lib \1 $section|" \
        -e "s|^\.temp 27\$|.temp $temp|" \
        -e "s|^\.param vdd=1.8\$|.param vdd=$vdd|" "$root/$deck" > "$out/$name.sp"
    echo "running $deck at $corner"
    (cd "$root" && SPICE_USERINIT_DIR="$out" ngspice -b "$out/$name.sp" > "$out/$name.log" 2>&1) || status=1
    if grep -E "^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|failed!" "$out/$name.log" > /dev/null; then
        echo "errors in $out/$name.log" >&2
        status=1
    fi
    grep -E "^(stage_ron|driver|open_loop): |^(s[0-9]|G[0-9])|^(switch|state) |^[qh][0-9] " "$out/$name.log" | sed "s/^/  /" || true
done
exit $status
