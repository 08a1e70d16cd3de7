#!/bin/bash
# sampler stress probes

set -euo pipefail

# find the kit and the tools
if [ -z "${PDK_ROOT:-}" ]; then
    echo "run.sh: PDK_ROOT is not set; it names the folder that holds the sky130A kit" >&2
    exit 1
fi
LIBRARY="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
if [ ! -f "$LIBRARY" ]; then
    echo "run.sh: no model library at $LIBRARY" >&2
    exit 1
fi
command -v ngspice > /dev/null || { echo "run.sh: ngspice is not on PATH" >&2; exit 1; }

# work under build/probes
HERE="$(cd "$(dirname "$0")" && pwd)"
ROOT="$(cd "$HERE/../.." && pwd)"
WORK="$ROOT/build/probes"
mkdir -p "$WORK"

# run one deck at one corner: deck, corner, temperature, supply, array
probe() {
    local deck=$1 corner=$2 temperature=$3 supply=$4 array=$5
    local folder="$WORK/$deck-$corner"

    echo "running $deck at $corner, $temperature C, $supply V, $array"
    rm -rf "$folder"
    mkdir -p "$folder"

    # keep the kit's ngspice behaviour and one thread
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$folder/.spiceinit"

    # fill in the kit path and the corner
    sed -e "s|@PDK_ROOT@|$PDK_ROOT|" -e "s|@CORNER@|$corner|" -e "s|@TEMP@|$temperature|" \
        -e "s|@VDD@|$supply|g" -e "s|@CTOP@|$array|" "$HERE/$deck.sp" > "$folder/$deck.sp"

    # run and stop on any simulator error
    (cd "$folder" && ngspice -b "$deck.sp" > "$deck.log" 2>&1) || true
    if grep -q '^Error' "$folder/$deck.log" || [ ! -s "$folder/$deck.txt" ]; then
        echo "run.sh: $deck at $corner failed, see $folder/$deck.log" >&2
        exit 1
    fi

    sed 's/^/    /' "$folder/$deck.txt"
}

# track at ss, hot, 1.08 V, cap high, then stress at ff cold 1.32 V and tt 1.2 V
probe case1_gate_stress ss 85 1.08 8.29p
probe case1_gate_stress ff -40 1.32 5.36p
probe case1_gate_stress tt 27 1.2 6.7p

# turn off from three inputs at tt
probe case3_turn_off tt 27 1.2 6.7p

# release the boosted line at ff cold 1.32 V and at tt 1.2 V
probe case4_pulldown_vds ff -40 1.32 5.36p
probe case4_pulldown_vds tt 27 1.2 6.7p

echo "done; logs in $WORK"
