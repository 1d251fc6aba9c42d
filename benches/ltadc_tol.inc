* Relative tolerance of the converter benches, which judge the held residues to 0.02 LSB.
.option reltol=1e-4
