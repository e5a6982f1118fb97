# ------------------------------------------------------------
# block.tcl  draw one block of the core into build/layout
# ------------------------------------------------------------
# CELL names the block (tia_ota, tia_fb or idac); its drawing is
# layout/CELL.tcl, which defines draw_CELL.
set cell $env(CELL)
set here [file dirname [file normalize [info script]]]
source [file join $here $cell.tcl]

draw_$cell
load $cell
select top cell
file mkdir build/layout
gds write build/layout/$cell.gds
quit -noprompt
