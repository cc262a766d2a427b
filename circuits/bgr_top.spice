* bgr_top: resistor-less nanoamp bandgap reference
.include bgr_current_source.spice
.include bgr_veb_branch.spice
.include bgr_core.spice
.include bgr_buffer.spice

.subckt bgr_top VDD VSS TRIM2 TRIM1 TRIM0 VTEST VREF1 VREF2 VREF2R
XCS VDD VSS PB NB SU bgr_current_source
XVEB VDD VSS PB V1 bgr_veb_branch
XCORE VDD VSS PB SU V1 TRIM2 TRIM1 TRIM0 VREF1 bgr_core
XBUF VDD VSS NB VTEST VREF1 VREF2 VREF2R bgr_buffer

* VREF1 filter
* 2 pF (31.6 um x 31.6 um) holds VREF1 against its own pair's source at 1 kHz. VREF1 charges from
* one tail, so 5 pF took the start-up at ss_2v8_0c past 5 ms.
XCF VREF1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
.ends bgr_top
