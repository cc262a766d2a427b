* bgr_top: resistor-less nanoamp bandgap reference
.include bgr_rail.spice
.include bgr_current_source.spice
.include bgr_veb_branch.spice
.include bgr_pins.spice
.include bgr_core.spice
.include bgr_buffer.spice

.subckt bgr_top VDD VSS TRIM2 TRIM1 TRIM0 VTEST VREF1 VREF2 VREF2R

* everything but the followers' drains and the rail runs from VQ
XRAIL VDD VSS VQ PB NB VGR H bgr_rail
XCS VQ VSS PB NB VGR H bgr_current_source
XVEB VQ VSS PB V1 bgr_veb_branch
XPINS VQ VSS TRIM2 TRIM1 TRIM0 T2 T1 T0 bgr_pins
XCORE VQ VSS PB V1 T2 T1 T0 VREF1 bgr_core
XBUF VDD VSS VQ NB VTEST VREF1 VREF2 VREF2R bgr_buffer
.ends bgr_top
