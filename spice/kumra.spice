* kumra: trimmed 100 nA reference with four cascoded sink outputs

.subckt kumra VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUT0 OUT1 OUT2 OUT3
xbias VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IIN VG kumra_bias
xmirror VDD VSS VG IIN OUT0 OUT1 OUT2 OUT3 kumra_mirror

* wiring of the drawn macro between its two cells, from signoff extract of kumra
* against the extractions of kumra_bias and kumra_mirror (2026-12-23): VG 11 fF and
* IIN 9 fF, rounded up; the outputs leave at the mirror's own pins and add nothing
cwvg VG VSS 15f
cwiin IIN VSS 10f
.ends
