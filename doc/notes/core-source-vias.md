# Source vias past the end of their Metal1 bar

The first GDS of celtam_core failed the kit's DRC with 14 V1.c1 errors (Metal1 endcap enclosure of Via1), one at each quad part, quad dummy and sink unit.

## Cause

Each device's source pin was a Via1 centred on its outermost source strip. The Metal1 source bar under the device ended 0.08 um past that strip's centre, while the via's half width is 0.095 um, so the via stuck 0.015 um out of the bar's end.

## Fix

layout/core.py now runs every source bar 0.18 um past the outer strips, which gives the via 0.085 um of Metal1 at the end. The kit's DRC then found no error, and LVS matched.
