.subckt stavra_bias VDD VSS IB_CORE IB_BUF IB_COMP VDD_FILTERED EN

* PMOS MIRROR
XP1A NP1 VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L for output resistance, VSG 0.70 V at ss_cold, four 2/4 units
XP1B NP1 VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1C NP1 VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1D NP1 VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2A NP2 VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XP1
XP2B NP2 VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2C NP2 VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2D NP2 VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC1A VGN VCP NP1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide cascode keeps XP1 saturated at 1.6 V, four 2/1 units
XPC1B VGN VCP NP1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC1C VGN VCP NP1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC1D VGN VCP NP1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC2A VGP VCP NP2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XPC1
XPC2B VGP VCP NP2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC2C VGP VCP NP2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC2D VGP VCP NP2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BETA MULTIPLIER
XNC1A VGN VCN N1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low VGS leaves 0.23 V to 0.32 V on XN1, two 2/1 halves
XNC1B VGN VCN N1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 N1 VGN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit device, near weak inversion at 0.5 uA
XNC2A VGP VCN N2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XNC1
XNC2B VGP VCN N2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2A N2 VGN NS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units for the 1:4 ratio
XN2B N2 VGN NS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2C N2 VGN NS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2D N2 VGN NS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SOURCE RESISTOR
XRS1 NS RS1 VSS sky130_fd_pr__res_high_po w=0.69 l=53 $ 102 kOhm in four units sets 0.5 uA at tt
XRS2 RS1 RS2 VSS sky130_fd_pr__res_high_po w=0.69 l=53
XRS3 RS2 RS3 VSS sky130_fd_pr__res_high_po w=0.69 l=53
XRS4 RS3 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=53

* CASCODE BIAS
* XNB2A and XNB2B take their gate from VCN, not from VGN, so that VCP falls as soon as the
* start-up branch pulls VGP. A copy gated by VGN would hold the PMOS cascodes off in the zero state.
XP3 VCN VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter of the branch current
XNBA VCN VCN NB VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ two in series for a low density, VCN about 0.3 V above VGN
XNBB NB VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
XNB2A VCP VCN NB2 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ copies the XNBA, XNBB current
XNB2B NB2 VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
XPB VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VCP about 0.25 V below VGP

* START-UP
* Once the loop runs, XSC sinks several times what the pull-up stack supplies, so VSTART_OFF
* sits within 20 mV of VSS and XSW leaks picoamps.
* XSC senses through a cascode on VCN: a supply ramp can couple VGN up to 0.47 V while VCN,
* VGP and VCP keep every cascode off, and an uncascoded XSC then read that as a running loop.
XSD VGP VGP NSD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode limits the kick on VGP
XSE NSD EN NSU VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ cuts the diode leg in power-down, wide enough to add little to XSW
XSW NSU VSTART_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ start-up switch
XSC SC VGN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy of the branch current
XSCC VSTART_OFF VCN SC VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ conducts only once VCN is up
* The stack's gates are on VSS, not VGN. Its 350 fF of gate area sits on channels that follow
* VDD, and on VGN it turned a 0.2 V supply edge into a 15 % bump of every output current.
* With EN low, VGN sits at VSS and the whole stack is on, so XPUE cuts it at the top and XSO
* holds the switch off. Without XPUE the stack would draw about 0.1 uA into XSO.
XPUE PU0 EN_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack cut
XPU1 PU0 VSS PU1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ five in series for a weak pull-up, 0.1 uA at tt
XPU2 PU1 VSS PU2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPU3 PU2 VSS PU3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPU4 PU3 VSS PU4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPU5 PU4 VSS VSTART_OFF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

XSO VSTART_OFF EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ start-up switch held off

* POWER-DOWN
* EN low holds the loop in its zero-current state: the PMOS gates at VDD and the NMOS gates at VSS.
XENP EN_B EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L for leakage
XENN EN_B EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum inverter
XOGP VGP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ PMOS mirror off
XOCP VCP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ PMOS cascodes off
XOGN VGN EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NMOS mirror off
XOCN VCN EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NMOS cascodes off

* OUTPUTS
XO1 O1 VGN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy, same VDS as XN1
XOC1 IB_CORE VCN O1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode holds the current flat against VDD
XO2 O2 VGN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy
XOC2 IB_BUF VCN O2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XO3 O3 VGN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy
XOC3 IB_COMP VCN O3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode

* MIRROR LINE DECOUPLING
* Each gate line is tied by MOS capacitors to the rail of its mirror's sources, so that a
* supply edge leaves VSG and VGS where they were. The lines to the core, buffer and
* comparator are decoupled here at the outputs, because the core is drawn.
XDGP1 VDD VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.5 pF at tt, half of Cox at 0.54 V of VSG
XDGP2 VDD VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDGP3 VDD VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDGP4 VDD VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDCP1 VDD VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.6 pF, a cascode gate needs less
XDGN1 VSS VGN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.7 pF
XDGN2 VSS VGN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDGN3 VSS VGN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDGN4 VSS VGN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDCN1 VSS VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.7 pF
XDIC1 VDD IB_CORE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 pF beside the core's own 6 pF of mirror gates
XDIC2 VDD IB_CORE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDIC3 VDD IB_CORE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDIC4 VDD IB_CORE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDIC5 VDD IB_CORE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDIC6 VDD IB_CORE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDIC7 VDD IB_CORE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDIC8 VDD IB_CORE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDIB1 VDD IB_BUF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 4 pF, a double share for the buffer's small diode
XDIB2 VDD IB_BUF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDIB3 VDD IB_BUF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDIB4 VDD IB_BUF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDIB5 VDD IB_BUF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDIB6 VDD IB_BUF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDIB7 VDD IB_BUF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDIB8 VDD IB_BUF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDIM1 VDD IB_COMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1 pF
XDIM2 VDD IB_COMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FILTERED RAIL
* The ladder's inverters and switch wells and the code drivers run from VDD_FILTERED. The
* filter sits here with the macro's other supply-side devices, so that the drawn ladder keeps
* its ports. A code change that raises four complement lines takes about 1.6 pC from the
* rail, so the capacitor, not the time constant, sets the droop and the tap's settling after
* it. The rail carries only leakage, 18 mV of drop at ff_hot.
XRF1 VDD RF1 VSS sky130_fd_pr__res_high_po w=0.35 l=75 $ seven 75 kOhm units, 530 kOhm and 12 us with XCF
XRF2 RF1 RF2 VSS sky130_fd_pr__res_high_po w=0.35 l=75
XRF3 RF2 RF3 VSS sky130_fd_pr__res_high_po w=0.35 l=75
XRF4 RF3 RF4 VSS sky130_fd_pr__res_high_po w=0.35 l=75
XRF5 RF4 RF5 VSS sky130_fd_pr__res_high_po w=0.35 l=75
XRF6 RF5 RF6 VSS sky130_fd_pr__res_high_po w=0.35 l=75
XRF7 RF6 VDD_FILTERED VSS sky130_fd_pr__res_high_po w=0.35 l=75
XCF1 VSS VDD_FILTERED VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1.58 pF each in inversion, 22 pF in all
XCF2 VSS VDD_FILTERED VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF3 VSS VDD_FILTERED VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF4 VSS VDD_FILTERED VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF5 VSS VDD_FILTERED VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF6 VSS VDD_FILTERED VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF7 VSS VDD_FILTERED VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF8 VSS VDD_FILTERED VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF9 VSS VDD_FILTERED VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF10 VSS VDD_FILTERED VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF11 VSS VDD_FILTERED VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF12 VSS VDD_FILTERED VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF13 VSS VDD_FILTERED VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF14 VSS VDD_FILTERED VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends
