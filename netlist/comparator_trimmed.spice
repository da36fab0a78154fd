* Comparator with its offset trim on the preamplifier outputs
.subckt comparator_trimmed inp inn strobe t5 t4 t3 t2 t1 t0 half dec vbn vdd vss
Xcomparator inp inn strobe outp outn dec vbn vdd vss comparator
Xtrim outp outn t5 t4 t3 t2 t1 t0 half vdd vss trim_bank
.ends comparator_trimmed
