#!/bin/sh
# ----------------------------------------------------------------------------
# schematic_png.sh  generator of the datasheet's schematic figures
# ----------------------------------------------------------------------------
#
# Needs xvfb-run (Debian package xvfb), because xschem draws a PNG only on an
# X display. Without PDK_ROOT the kit's xschemrc stops on a dialog that no one
# can close, so the script exports it.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
figures=$root/doc/figures
home=$root/build/home
width=1600
margin=40
limit=204800
cells=${CELLS:-"pix rstref buf vco_core vco_cmp drv"}

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
xschemrc=$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc

# Tools
for tool in xvfb-run xschem; do
  command -v $tool >/dev/null || { echo "schematic_png.sh needs $tool"; exit 1; }
done
test -f "$xschemrc" || { echo "no xschemrc at $xschemrc"; exit 1; }
mkdir -p "$figures" "$home/.xschem" "$root/build/figures"

# Drawing fitted to the picture
# An error inside the Tcl would leave xschem waiting for events, so every
# outcome ends in an exit.
draw='
if {[catch {
  xschem select_all
  lassign [xschem get bbox_selected] x1 y1 x2 y2
  xschem unselect_all
  set x1 [expr {$x1 - $margin}]
  set y1 [expr {$y1 - $margin}]
  set x2 [expr {$x2 + $margin}]
  set y2 [expr {$y2 + $margin}]
  set height [expr {round($width * ($y2 - $y1) / ($x2 - $x1))}]
  xschem print png $png $width $height $x1 $y1 $x2 $y2
} err]} { puts stderr "schematic_png: $err" }
xschem exit closewindow force
'

# Figures
for cell in $cells; do
  png=$figures/$cell.png
  log=$root/build/figures/$cell.log
  rm -f "$png"
  HOME=$home xvfb-run -a xschem -q --rcfile "$xschemrc" \
    --tcl "set undo_type memory; set dark_colorscheme 0; append XSCHEM_LIBRARY_PATH :$root/cells
           set png $png; set width $width; set margin $margin" \
    --command "$draw" "$root/cells/$cell.sch" < /dev/null > "$log" 2>&1 || true
  test -s "$png" || { echo "$png: xschem wrote no picture (see $log)"; exit 1; }
  size=$(stat -c %s "$png")
  test "$size" -le $limit || { echo "$png: $size bytes, over 200 kB"; exit 1; }
  echo "doc/figures/$cell.png: $size bytes, generated from cells/$cell.sch by scripts/schematic_png.sh"
done
