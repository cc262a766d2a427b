* bgr_rail: quiet rail VQ for the current source, VEB branch, core and trim pins
.subckt bgr_rail VDD VSS VQ PB NB VGR H

* pass and its gate diode
* 32 to 1 drawn, about 20 to 1 in effect, because the diode runs at a larger VSG than the pass
* l=4 halves the pass's output conductance against l=2, which is the rail's main ripple path below 1 kHz
XPASS VQ PG VDD W sky130_fd_pr__pfet_g5v0d10v5 w=128 l=4 ad=64 as=64 pd=129 ps=129
XPD PG PG VDD W sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=5 ps=5

* well at the higher of VDD and VQ
* XW1 is gated by PG, not VQ, because 0.3 V of headroom leaves a cross-coupled pair off in regulation
* and the well then floats; PG rises to VDD whenever VQ is above its target, which turns XW1 off on a fall
XW1 W PG VDD W sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=2 ps=2
XW2 W VDD VQ W sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=2 ps=2
* the capacitor keeps the well on VDD for ripple above the loop's bandwidth
XCW W VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* reservoir, about 29 pF
* the loop's gain falls through one at 320 to 410 Hz, so at 1 kHz this capacitor does most of the rejection
XCQ VQ VSS sky130_fd_pr__cap_mim_m3_1 w=120 l=120

* target, one I0 branch from VQ down to X
* ten triode units gated by VGR give the PTAT part, 12 mV each at ss and 0 C, 15 mV at 70 C
XT1 c1 VGR VQ VQ sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XT2 c2 VGR c1 VQ sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XT3 c3 VGR c2 VQ sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XT4 c4 VGR c3 VQ sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XT5 c5 VGR c4 VQ sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XT6 c6 VGR c5 VQ sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XT7 c7 VGR c6 VQ sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XT8 c8 VGR c7 VQ sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XT9 c9 VGR c8 VQ sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XT10 tc VGR c9 VQ sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2

* narrow diode, 11 units in series as one device of l=220, the drop of the core's top pair
XG1 g1 tg tc VQ sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XG2 g2 tg g1 VQ sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XG3 g3 tg g2 VQ sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XG4 g4 tg g3 VQ sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XG5 g5 tg g4 VQ sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XG6 g6 tg g5 VQ sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XG7 g7 tg g6 VQ sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XG8 g8 tg g7 VQ sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XG9 g9 tg g8 VQ sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XG10 g10 tg g9 VQ sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XG11 tg tg g10 VQ sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2

* copy of the PB diode, the drop of the core's top tail
XTP1 tpm X tg tg sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=20 ad=1.25 as=1.25 pd=6 ps=6
XTP2 X X tpm tg sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21

* sink of 1.5 units, the half unit left over from the target runs the gate diode
* l=10 rather than the unit's l=20, because NB is in the current source's loop and 300 um2 of gate on
* it slowed the loop's slow mode from 0.86 to 0.95 ms at ss
XS1 X NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=2.5 as=2.5 pd=11 ps=11
XS2 X NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=10 ad=1.25 as=1.25 pd=6 ps=6

* folding cascode
* narrow, because its drain swings with VDD and its overlap capacitance couples that ripple into NB
XFC PG NB X VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5

* default: pulls the pass gate down until the loop runs
* The hold node H rises once I0 flows and then clamps D, so a supply step with the loop running
* cannot fire the default. After a dip to 1 V, H is left near 1 V, so the clamp is long and the
* kick large enough to overcome it on a fast return; a short clamp kept the default off there
* and the rail took 12 ms to come back at ss.
XKC VDD D sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XDEF PG D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XDCL D H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=10 ad=0.25 as=0.25 pd=2 ps=2

* wiring estimates
CWPG PG VSS 10f
CWX X VSS 10f
CWD D VSS 5f
CWW W VSS 80f
.ends bgr_rail
