#!/bin/sh
set -e

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$HOME/.xschem"

# the SVG page has a fixed width, so the wider core sheet takes a higher density
for pair in dbg_core:500 dbg_amp:300 dbg_bias:400 dbg_startup:300 dbg_ready:650; do
    cell=${pair%:*}
    density=${pair#*:}

    PDK=ihp-sg13g2 xschem --rcfile xschem/xschemrc -x -q \
        --tcl 'set dark_colorscheme 0; set undo_type memory' \
        --svg --plotfile "$work/$cell.svg" "xschem/$cell.sch"

    # ImageMagick's own SVG reader stops with "nested too deeply" on the
    # class styles of a large sheet, so each element gets its style inline
    python3 - "$work/$cell.svg" <<'EOF'
import re
import sys

path = sys.argv[1]
text = open(path).read()
styles = {}
for name, body in re.findall(r"\.(l\d+)\{([^}]*)\}", text):
    pairs = [item.split(":", 1) for item in body.split(";") if ":" in item]
    styles[name] = " ".join(f'{key.strip()}="{value.strip()}"' for key, value in pairs)
text = re.sub(r'class="(l\d+)"', lambda match: styles[match.group(1)], text)
open(path, "w").write(text)
EOF

    # the SVG names no installed font, so the font is given here
    convert -density "$density" -font DejaVu-Sans "$work/$cell.svg" \
        -trim +repage -bordercolor white -border 24 \
        -depth 8 -colors 32 "doc/${cell}_schematic.png"
done
