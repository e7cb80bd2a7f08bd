# Test cases

These inputs are written by the project for its own tests. The table below
names the generator of each file.

| File | Generator |
|---|---|
| noise_divider.raw | `ngspice -b noise_divider.sp` in this folder (ngspice 45), with the date line as written on that run |
| ppd_hold.sp | a deck written by hand, which tests/test_ppd_hold.py runs with `ngspice -b` from the repository root so that its `.include` of the photodiode model resolves |
| wrdata_ramp.txt | an ngspice wrdata table of a 1 V/us ramp into 1 kohm and 1 pF; its deck was not kept, and a rerun of that circuit with default settings gives other time points, so the file is kept as a fixed input |
