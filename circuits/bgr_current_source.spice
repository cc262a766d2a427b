* bgr_current_source: self-biased nanoamp current source
.subckt bgr_current_source VDD VSS PB NB VGR H

* pb diode, branch a
* self-cascode unit: 50 um2 top device sets the current, 10 um x 4 um lower device keeps it saturated
XMA1 pbm PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=20 ad=1.25 as=1.25 pd=6 ps=6
XMA2 PB PB pbm VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
XNA1 nam NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=5 as=5 pd=21 ps=21
XNA2 PB NB nam VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41

* triode resistor, branch b
* eight 0.5 um x 20 um devices in series against eleven in the bias diode, so the resistor is
* 11/8 wider; the current moves by about 25% for one device more or less on either side
XR1 r1 VGR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XR2 r2 VGR r1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XR3 r3 VGR r2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XR4 r4 VGR r3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XR5 r5 VGR r4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XR6 r6 VGR r5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XR7 r7 VGR r6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XR8 R VGR r7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2

* degenerated pair side, branch b
* eight units in a well tied to R, so VDD - R = n VT ln 8 with no body effect.
* The step is taken on PMOS because n VT of this kit's 5 V NMOS hardly moves with temperature.
XB1A b1 PB R R sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=20 ad=1.25 as=1.25 pd=6 ps=6
XB1B NB PB b1 R sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
XB2A b2 PB R R sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=20 ad=1.25 as=1.25 pd=6 ps=6
XB2B NB PB b2 R sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
XB3A b3 PB R R sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=20 ad=1.25 as=1.25 pd=6 ps=6
XB3B NB PB b3 R sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
XB4A b4 PB R R sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=20 ad=1.25 as=1.25 pd=6 ps=6
XB4B NB PB b4 R sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
XB5A b5 PB R R sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=20 ad=1.25 as=1.25 pd=6 ps=6
XB5B NB PB b5 R sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
XB6A b6 PB R R sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=20 ad=1.25 as=1.25 pd=6 ps=6
XB6B NB PB b6 R sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
XB7A b7 PB R R sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=20 ad=1.25 as=1.25 pd=6 ps=6
XB7B NB PB b7 R sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
XB8A b8 PB R R sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=20 ad=1.25 as=1.25 pd=6 ps=6
XB8B NB PB b8 R sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
XNB1 nbm NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=5 as=5 pd=21 ps=21
XNB2 NB NB nbm VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41

* resistor gate diode, branch c
XG1 g1 VGR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XG2 g2 VGR g1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XG3 g3 VGR g2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XG4 g4 VGR g3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XG5 g5 VGR g4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XG6 g6 VGR g5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XG7 g7 VGR g6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XG8 g8 VGR g7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XG9 g9 VGR g8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XG10 g10 VGR g9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XG11 VGR VGR g10 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XNC1 ncm NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=5 as=5 pd=21 ps=21
XNC2 VGR NB ncm VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41

* start-up
* SU follows VDD through the MIM capacitor at power-up and XS0 pushes current into NB.
* 1.5 pF (27 um x 27 um): after a dip to about 1 V, NB stays near 0.5 V, so XS0 conducts only
* once SU is a threshold above it, and 1 pF from a 1.8 V return over 1 ms left the loop to
* regenerate by itself (5.5 ms to recover with low-capacitance passives).
XCS VDD SU sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XS0 VDD SU NB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
* XS1 empties SU with about 0.57 I0, copied from the PMOS side through SD, so the kick ends
* once the loop has carried a fixed charge of its own. Gated by the kicked NB it ended the kick
* before the loop held itself, and gated by V1 it ended early on slow supply returns.
XSP1 sp1 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=20 ad=1.25 as=1.25 pd=6 ps=6
XSP2 spm PB sp1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=20 ad=1.25 as=1.25 pd=6 ps=6
XSP3 SD PB spm VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
XSD SD SD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
XS1 SU SD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21

* static hold
* H rises to VDD while the loop runs, because its PMOS unit outweighs the half unit on NB, and
* XSH then shorts SU through XSHD, so that a supply step with the loop running fires no kick.
* XSHD raises the hold's threshold to about two VGS, so that H left at a 1 V supply after a dip
* lets the return kick the loop again. XHC holds H down while a fast ramp couples it up.
XHP1 hp PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=20 ad=1.25 as=1.25 pd=6 ps=6
XHP2 H PB hp VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=4 ad=1.25 as=1.25 pd=6 ps=6
XHN H NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=2.5 as=2.5 pd=11 ps=11
XHC VSS H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=5 ad=5 as=5 pd=21 ps=21
XSH SU H shd VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
XSHD shd shd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3

* R follows a fast supply edge through XCR rather than through its well alone, which left it
* 0.75 V below NB on a 1 us ramp
XCR VDD R sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* wire estimates
CWPB PB VSS 50f
CWNB NB VSS 50f
CWGR VGR VSS 10f
CWSU SU VSS 10f
CWSD SD VSS 5f
CWH H VSS 5f
* R carries the n-well of the eight XB units, about 1500 um2 at 0.12 fF/um2
CWR R VSS 190f
.ends bgr_current_source
