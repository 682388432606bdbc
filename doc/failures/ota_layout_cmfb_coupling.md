# Drawn OTA's output common mode 20 mV low

## Cause

The first extraction of the drawn OTA put its output common mode at 0.480 V against 0.498 V on the schematic at typical (`ota_open_loop`). The straps and spines of the CMFB summing nets (`bottom` and `cmfb`) coupled up to 12 fF to the reference plates, more to one reference than to the other. That charge divides the reference step unequally, so the CMFB settles the outputs off 0.5 V.

## Fix

`layout/ota.py` runs vss straps and spines on both sides of the two summing nets. The remaining coupling is about 1 fF.

## Run

`signoff run signoff/ota.toml`, extracted: the layout now moves the output common mode by -2.3, -2.4 and -0.7 mV against the schematic at typical, slow_cold and fast_hot.
