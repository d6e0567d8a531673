#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh : times the budget probes on the extracted mux4
# ---------------------------------------------------------------------------
# Usage, from the project's root after `signoff extract signoff/mux4.toml mux4`:
#     runs/budget-probes/run.sh CORNER_PROCESS TEMP
set -euo pipefail
process=${1:-tt}; temp=${2:-27}
lib=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
netlist=$PWD/build/extracted/mux4.spice
for deck in pedestal thd isolation; do
    folder=build/budget-probes/$deck
    mkdir -p "$folder"
    sed -e "s#{lib}#$lib#" -e "s#{corner}#$process#" -e "s#{temp}#$temp#" -e "s#{netlist}#$netlist#" \
        "runs/budget-probes/$deck.cir" > "$folder/deck.cir"
    ( cd "$folder" && /usr/bin/time -o time.txt -f "$deck: %e s wall, %U s user" ngspice -b deck.cir > deck.out 2>&1 )
    cat "$folder/time.txt"
done
