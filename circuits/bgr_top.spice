* bgr_top: resistor-less nanoamp bandgap reference
.include bgr_current_source.spice
.include bgr_veb_branch.spice
.include bgr_core.spice
.include bgr_buffer.spice

.subckt bgr_top VDD VSS TRIM2 TRIM1 TRIM0 VTEST VREF1 VREF2 VREF2R
XCS VDD VSS PB NB SU bgr_current_source
XVEB VDD VSS PB V1 bgr_veb_branch
XCORE VDD VSS PB V1 TRIM2 TRIM1 TRIM0 VREF1 bgr_core
XBUF VDD VSS NB VTEST VREF1 VREF2 VREF2R bgr_buffer
.ends bgr_top
