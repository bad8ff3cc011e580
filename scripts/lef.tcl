# ----------------------------------------------------------------------------
# lef.tcl  LEF abstract of one drawn cell, from its GDS
# ----------------------------------------------------------------------------

# Run by Magic with CELL, GDS and LEF in the environment.
set cell $env(CELL)

gds readonly true
gds read $env(GDS)
load $cell
select top cell

lef write $env(LEF) -toplayer
quit -noprompt
