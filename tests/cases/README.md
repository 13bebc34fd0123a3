# Measurement test cases

| File | Made by |
|---|---|
| wrdata_short.txt | `ngspice -b wrdata_short.sp` in this folder, unchanged |
| wrdata_garbled.txt | wrdata_short.txt with one digit of its second sample replaced by a letter |
