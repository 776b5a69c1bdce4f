#!/bin/bash
# ----------------------------------------------------------------------------
# ppf_points.sh   drawn filter points through extraction and ppf_model
# ----------------------------------------------------------------------------
# Run once outside CI, from the repository root, after make venv:
#   benches/studies/ppf_points.sh NAME PLATE LENGTH ORDER [CORNERS] [TEMPS] [BENCHES]
# for example benches/studies/ppf_points.sh g114_915 11.4 91.5 grouped.
# Each point is drawn in a copy of the tracked files under
# build/ppf_points/NAME, with the plate side of capacitor_array, the segment
# length and order of resistor_pair set there, so the working tree is never
# changed. The copy's filter is extracted and tied back as make magic bodies
# does, and signoff sim runs the benches (default ppf_model) on it.
set -euo pipefail

if [ $# -lt 4 ]; then
    echo "usage: $0 NAME PLATE LENGTH ORDER [CORNERS] [TEMPS] [BENCHES]" >&2
    exit 2
fi
name=$1 plate=$2 length=$3 order=$4
corners=${5:-fast,tt,slow} temps=${6:--40,27,85} benches=${7:-ppf_model}
root=$(pwd)
copy=$root/build/ppf_points/$name
export PDK=ihp-sg13g2

# tracked files only, with this point's sizes
rm -rf "$copy"
mkdir -p "$copy"
git ls-files -z | xargs -0 cp --parents -t "$copy"
ln -s "$root/.venv" "$copy/.venv"
cd "$copy"
.venv/bin/python - "$plate" "$length" "$order" <<'EOF'
import re
import sys
from pathlib import Path

plate, length, order = sys.argv[1:]
path = Path("tafloc/sizing.py")
text = path.read_text()
for cell, changes in (("capacitor_array", {"w": plate, "l": plate}), ("resistor_pair", {"l": length, "pattern": f'"{order}"'})):
    start = text.index(f'    "{cell}": {{')
    end = text.index("    },", start)
    entry = text[start:end]
    for key, value in changes.items():
        entry, count = re.subn(rf'("{key}":\s+)[^,]+,', rf"\g<1>{value},", entry, count=1)
        if count != 1:
            sys.exit(f"no {key} in the {cell} entry")
    text = text[:start] + entry + text[end:]
path.write_text(text)
EOF

# views, Magic's netlist and the tied-back filter
.venv/bin/python -m tafloc.netlist --out cells capacitor_array resistor_pair polyphase_filter > /dev/null
scratch=$(mktemp -d)
KLAYOUT_PATH=${PDK_ROOT:-/opt/pdk}/$PDK/libs.tech/klayout TMPDIR=$scratch \
    klayout -zz -r layout/build.py -rd cells=capacitor_array,resistor_pair,polyphase_filter,drive_chain,q_path_replica > /dev/null
rm -rf "$scratch"
signoff extract -D tied_polyphase_filter= --to build/magic signoff/thermal_sensor.toml polyphase_filter > build/extract.log
.venv/bin/python -m tafloc.netlist.tie_back --extracted build/magic --out build/bodies polyphase_filter
signoff sim signoff/thermal_sensor.toml $benches --corner "$corners" --at temp="$temps" -j "$(nproc)" --out build/sim | tee build/sim.log | grep "^row"
