* bgr_core: PTAT generator and voltage duplicator, drawn as one cell
.include bgr_ptat_generator.spice
.include bgr_duplicator.spice

.subckt bgr_core VDD VSS PB V1 TRIM2 TRIM1 TRIM0 VREF1
XGEN VDD VSS PB ST V1 V2 TRIM2 TRIM1 TRIM0 bgr_ptat_generator
XDUP VDD VSS PB ST V1 V2 VREF1 bgr_duplicator
.ends bgr_core
