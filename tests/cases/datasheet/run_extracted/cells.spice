* The cells of bench residue
* residue_amp, extracted by Magic
.subckt residue_amp inp inn
.ends
