* Relative tolerance of the converter benches. The default of 1e-3 moved the analog code of a
* conversion by up to 0.08 LSB against 1e-4, more than the residue rows can take (see the design
* failures).
.option reltol=1e-4
