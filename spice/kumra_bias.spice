* kumra_bias: bandgap core, OTA, start-up, leakage replicas and trim bank

.subckt kumra_bias VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IOUT VG
xcore VDD VSS VX VG VA VB VE kumra_core
xota VDD VSS VA VB VX VG kumra_ota
xstart VDD VSS VX VG VB VE kumra_startup
xleak VDD VSS VX IOUT SEG0 SEG1 SEG2 SEG3 SEG4 kumra_leak
xtrim VDD VSS VG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IOUT SEG0 SEG1 SEG2 SEG3 SEG4 kumra_trim

* wiring of the drawn top between the leaves, from signoff extract of kumra_bias against
* its leaves' own extractions (2026-12-23); IOUT and the SEG nodes join by abutment
cwvx VX VSS 30f
cwvg VG VSS 20f
cwva VA VSS 5f
cwvb VB VSS 10f
cwve VE VSS 10f
.ends
