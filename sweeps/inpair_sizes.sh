#!/usr/bin/env bash
# Draws dial_inpair at other pair-unit sizes and runs its DRC and LVS.
# Each size is a copy of the cell's script, schematic and configuration
# under build/sizes/, with the unit's w and l set in both, so the
# configuration used here never sits in signoff/.
set -uo pipefail

cd "$(dirname "${BASH_SOURCE[0]}")/.."
root=$PWD
rc="$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"

# finger width and length, um
sizes=${SIZES:-"25:0.3 25:0.35 25:0.37 25:0.4 25:0.5 20:0.3 27:0.3 30:0.3"}

printf '%-6s %-5s %-8s %-6s %-6s %s\n' w l drawn drc lvs area_um2
status=0
for size in $sizes; do
    w=${size%%:*}
    l=${size##*:}
    dir=build/sizes/w${w}_l${l}
    rm -rf "$dir"
    mkdir -p "$dir/layout" "$dir/ip" "$dir/signoff"
    cp layout/draw.tcl "$dir/layout/"
    sed -e "s/^set unit_w .*/set unit_w $w/" -e "s/^set unit_l .*/set unit_l $l/" \
        layout/dial_inpair.tcl > "$dir/layout/dial_inpair.tcl"
    # pair units and replica: eight fingers of w, junctions as the kit's rule
    total=$(python3 -c "print(f'{8 * $w:g}')")
    area=$(python3 -c "print(f'{8 * $w * 0.29:g}')")
    perimeter=$(python3 -c "print(f'{2 * 8 * $w + 0.58:g}')")
    sed -E "/sky130_fd_pr__pfet_01v8 w=200 l=0.3 /s/w=200 l=0.3 ad=58 as=58 pd=400.58 ps=400.58/w=$total l=$l ad=$area as=$area pd=$perimeter ps=$perimeter/" \
        ip/dial_inpair.spice > "$dir/ip/dial_inpair.spice"
    grep -v '^\[\[fault\]\]' signoff/dial_inpair.toml | grep -v '^patch\|^build\|^fails' > "$dir/signoff/dial_inpair.toml"
    cp signoff/dial_inpair.limits.toml "$dir/signoff/"

    (cd "$dir" && magic -dnull -noconsole -rcfile "$rc" layout/dial_inpair.tcl < /dev/null > layout.log 2>&1)
    if [ ! -s "$dir/build/gds/dial_inpair.gds" ]; then
        reason=$(grep -m 1 'layout error' "$dir/layout.log" || echo "no GDS, see $dir/layout.log")
        printf '%-6s %-5s %-8s %-6s %-6s %s\n' "$w" "$l" refused - - "$reason"
        continue
    fi
    (cd "$dir" && signoff run signoff/dial_inpair.toml --only drc,lvs --out build/run > run.log 2>&1)
    drc=$(awk '$2 == "drc" { print $1 }' "$dir/run.log")
    lvs=$(awk '$2 == "lvs" { print $1 }' "$dir/run.log")
    area=$(sed -n 's/.*dial_inpair.area_um2=\([0-9.]*\).*/\1/p' "$dir/run.log")
    printf '%-6s %-5s %-8s %-6s %-6s %s\n' "$w" "$l" yes "${drc:-none}" "${lvs:-none}" "${area:-none}"
    if [ "$drc" != PASS ] || [ "$lvs" != PASS ]; then
        status=1
    fi
done
echo "logs under build/sizes/"
exit $status
