#!/usr/bin/env bash
# Writes the bowl platform for OpenROAD-flow-scripts into the folder given (default build/platform/bowl)
set -euo pipefail
cd "$(dirname "$0")/../.."
out=${1:-build/platform/bowl}
techlef=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
layers=$FLOW_HOME/platforms/sky130hd

gds=(build/gds/bowl_*.gds)
if [ ! -e "${gds[0]}" ]; then
    echo "assemble.sh: no GDS in build/gds; run make drawing first" >&2
    exit 1
fi
for file in "$techlef" lef/bowl_site.lef lib/bowl__tt_025C_1v80.lib; do
    [ -f "$file" ] || { echo "assemble.sh: $file is missing" >&2; exit 1; }
done

rm -rf "$out"
mkdir -p "$out/lef" "$out/lib" "$out/gds"

# our platform scripts
cp flow/platform/config.mk flow/platform/*.tcl "$out/"

# views of our cells
cp lib/bowl__tt_025C_1v80.lib "$out/lib/"
cp "${gds[@]}" "$out/gds/"

# The flow reads one cell LEF (SC_LEF), so the site and the cells go into one file, site first
{
    printf 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'
    for file in lef/bowl_site.lef $(ls lef/bowl_*.lef | grep -v bowl_site.lef); do
        grep -v -e '^#' -e '^VERSION' -e '^BUSBITCHARS' -e '^DIVIDERCHAR' -e '^END LIBRARY' "$file"
    done
    printf 'END LIBRARY\n'
} > "$out/lef/bowl_merged.lef"

# the kit's technology LEF and the flow's KLayout layer files
cp "$techlef" "$out/lef/"
cp "$layers"/*.lyt "$layers"/*.lyp "$out/"

echo "platform bowl in $out"
