* bgr_buffer: source follower for the VREF2 test copy, and its replica for the trim
.subckt bgr_buffer VDD VSS VQ NB VTEST VREF1 VREF2 VREF2R

* follower
* wide and short, so its gate adds little to VREF1 and VREF2 sits near half of VREF1
* the cascode on VQ takes the follower's current from VDD, so the test sinks and the pads never load
* the rail, and holds the follower's drain still against supply ripple
XC1 VDD VQ fd VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21
XF1 fd VREF1 VREF2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41

* self-cascode sink, one unit
* a quarter of the gate area of the current source's sinks, because every um2 on NB slows the
* return from a brown-out; its current only sets VREF2, and lies within 7% of the unit
XK1 km NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=2.5 as=2.5 pd=11 ps=11
XK2 VREF2 NB km VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21

* replica follower and sink, copies of the above with VTEST on the gate
* at VTEST = VSS the follower is off, so neither carries current
XC2 VDD VQ fr VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21
XF2 fr VTEST VREF2R VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
XKR1 kr NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=2.5 as=2.5 pd=11 ps=11
XKR2 VREF2R NB kr VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21

* test sinks, switched by VTEST
* About twenty units more in each follower while VTEST is high, so that pad leakage at 70 C that
* differs between the two pins moves the null by a twentieth as much. The sinks are short to keep
* the load on NB small, and each switch sits above its sink, so that at VTEST = VSS it is off at VGS = 0.
XE1 VREF2 VTEST ea VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
XE2 ea NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
XER1 VREF2R VTEST er VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
XER2 er NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41

* wire estimates
CWV2 VREF2 VSS 20f
CWV2R VREF2R VSS 20f
CWT VTEST VSS 20f
.ends bgr_buffer
