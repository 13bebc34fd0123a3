# Measurement test cases

| File | Made by |
|---|---|
| wrdata_short.txt | `ngspice -b wrdata_short.sp` in this folder, unchanged |
| wrdata_garbled.txt | wrdata_short.txt with one digit of its second sample replaced by a letter |
| noise_lo_off.txt | composed for the tests in the layout of ngspice's `wrdata` of a noise plot (two frequency columns, instance totals and their parts), with values chosen so that the parts add up to the total |
| noise_blocks.spice, noise_schematic.spice | composed for the tests: a two-level schematic in the form of circuits/ |
| noise_extracted.spice | composed for the tests in the form of Magic's extraction after layout/merge_fingers.py, for the same cell as noise_schematic.spice |
