# Wiring capacitance of the drawn bank

## Cause

The extracted tank_tune carries 59.3 fF on tank_p and 58.7 fF on tank_n that the schematic's 1 fF estimates did not hold, mostly the MIM plates' edges to their bottom-plate nets and the long met3 tracks. With every other net at AC ground that is 30.9 fF across the tank, which lowers the top of the coverage where it has 0.7% of margin.

## Fix

C5 is cut from 4.4 µm square (42.1 fF) to 2.18 µm square (11.1 fF), so the tank's fixed capacitance is unchanged to first order. The estimated wire loads Cw1 to Cw28 left the schematic, because the extraction now gives them.
