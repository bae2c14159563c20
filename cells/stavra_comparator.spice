.subckt stavra_comparator VDD VSS IB INP INN CLK COMP_EN COMP EN

* ENABLE AND CLOCK GATING
* Every pfet_01v8 in the logic has L = 0.35 um. At L = 0.15 um one off device leaks
* about 54 nA per um at ff_hot, which alone would break the disabled-current budget.
* ACTIVE is COMP_EN and EN, so the comparator is off in power-down whatever the logic drives.
XENP1 ACTIVE_B COMP_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2, long L for leakage
XENP2 ACTIVE_B EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN1 ACTIVE_B COMP_EN ENM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair, twice the width
XENN2 ENM EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XACP ACTIVE ACTIVE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L for leakage
XACN ACTIVE ACTIVE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum inverter
XCKP CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L for leakage
XCKN CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum inverter

* CLKI is CLK or not ACTIVE, so the latch is held in reset while disabled.
XCIP1 CLKI CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2
XCIP2 CLKI ACTIVE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCIN1 CLKI CLKB CIM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair, twice the width
XCIN2 CIM ACTIVE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CURRENT REFERENCE
* The series switch is an lvt NMOS because a PMOS switch with its source at VDD - VSG
* (0.73 V at ss_cold) barely conducts and starves the reference.
XNSW IB ACTIVE NREF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt keeps VGS above VT at ss_cold
XPUP NREF ACTIVE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls the mirror gates to VDD when off
XPREF NREF NREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit at 0.5 uA

* PREAMPLIFIER
XPT1 PTAIL NREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units for 2 uA
XPT2 PTAIL NREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPT3 PTAIL NREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPT4 PTAIL NREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Pair drawn as four 30/4 units a side, each load as ten 45 um units in series
XPIP1 OP INP PTAIL PTAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 480 um2 for 0.7 mV pair sigma
XPIP2 OP INP PTAIL PTAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
XPIP3 OP INP PTAIL PTAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
XPIP4 OP INP PTAIL PTAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
XPIN1 ON INN PTAIL PTAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matches XPIP
XPIN2 ON INN PTAIL PTAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
XPIN3 ON INN PTAIL PTAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
XPIN4 ON INN PTAIL PTAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
XRLP1 OP rlp_1 VSS sky130_fd_pr__res_high_po w=0.35 l=45 $ 450 kOhm, 0.45 V at 1 uA for a gain near 8
XRLP2 rlp_1 rlp_2 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRLP3 rlp_2 rlp_3 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRLP4 rlp_3 rlp_4 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRLP5 rlp_4 rlp_5 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRLP6 rlp_5 rlp_6 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRLP7 rlp_6 rlp_7 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRLP8 rlp_7 rlp_8 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRLP9 rlp_8 rlp_9 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRLP10 rlp_9 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRLN1 ON rln_1 VSS sky130_fd_pr__res_high_po w=0.35 l=45 $ matches XRLP, 0.15 mV input sigma
XRLN2 rln_1 rln_2 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRLN3 rln_2 rln_3 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRLN4 rln_3 rln_4 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRLN5 rln_4 rln_5 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRLN6 rln_5 rln_6 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRLN7 rln_6 rln_7 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRLN8 rln_7 rln_8 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRLN9 rln_8 rln_9 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRLN10 rln_9 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=45

* SECOND STAGE
* This stage keeps the latch kickback away from the preamplifier, which loaded the
* latch directly and put 2.5 mV on VREF.
XQT1 QTAIL NREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units for 1 uA
XQT2 QTAIL NREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQIP VO OP QTAIL QTAIL sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 32 um2, 0.34 mV at the input
XQIN VD ON QTAIL QTAIL sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XQIP
XQLD VD VD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L, low gm against the pair
XQLO VO VD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XQLD

* LATCH
* PMOS-input StrongARM. It resets low while CLKI is high and decides on its falling edge.
* VO sits above VD when INP is above INN, so the VD side wins and LP rises.
XLT LTAIL CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clocked tail
XLIP DP VD LTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, VSG near 0.9 V at ss_cold
XLIN DN VO LTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XLIP
XLPP LP LN DP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled pair
XLPN LN LP DN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNP LP LN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ cross-coupled pair
XLNN LN LP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XRLPS LP CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset switches
XRLNS LN CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRDPS DP CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRDNS DN CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SR LATCH
* LP and LN each drive one identical inverter. Unequal gate loads on them gave the latch
* a systematic offset larger than its input.
XSP SB LP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced latch load
XSN SB LP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XRP RB LN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced latch load
XRN RB LN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* Q = nand(SB, QB), QB = nand(RB, Q, ACTIVE), so ACTIVE low forces QB high and COMP low.
XQP1 Q SB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2
XQP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQN1 Q SB QM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQN2 QM QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP1 QB RB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand3
XBP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP3 QB ACTIVE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN1 QB RB QBM1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ three in series
XBN2 QBM1 Q QBM2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XBN3 QBM2 ACTIVE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* OUTPUT DRIVER
XOP COMP QB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the logic input
XON COMP QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends stavra_comparator
