.subckt stavra_buffer VDD VSS IB INP INN OUT VX EN VDD_OK

* CURRENT REFERENCE
XPREF IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit at 0.5 uA, long L for mirror accuracy

* TAIL
XPT1 TAILS IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units for 2 uA
XPT2 TAILS IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPT3 TAILS IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPT4 TAILS IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPTS TAIL STOP TAILS VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail switch, a few mV at 2 uA

* BIAS BRANCHES
XPB1 NBIAS IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XNB NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of every NMOS sink
XPB2 NCAS IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XNC NCAS NCAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode leaves about 0.2 V on the folded sinks
XNP PCAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XPP PCAS PCAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ leaves about 0.15 V on XPLL, XPLR

* INPUT PAIR
* The well of the pair is TAIL, so each source sits about 56 mV below its well.
XPIN FL INN SN TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide for low VSG at ss_cold and 0.71 V in
XPIP FR INP SP TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XPIN
XRSN TAIL SN VSS sky130_fd_pr__res_high_po w=0.35 l=55 $ 56 kOhm halves gm, so Cc is 7 pF instead of 15 pF
XRSP TAIL SP VSS sky130_fd_pr__res_high_po w=0.35 l=55 $ matches XRSN

* FOLDED SINKS
XNL1 FL NBIAS SINKS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units for 2 uA
XNL2 FL NBIAS SINKS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNL3 FL NBIAS SINKS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNL4 FL NBIAS SINKS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR1 FR NBIAS SINKS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units for 2 uA
XNR2 FR NBIAS SINKS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR3 FR NBIAS SINKS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR4 FR NBIAS SINKS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSS SINKS VDD_OK VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sink switch shared by both sides, under 1 mV at 4 uA

* CASCODES
XNCL ML NCAS FL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low VGS at 1 uA
XNCR X1 NCAS FR VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XNCL
XPCL ML PCAS PL VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for headroom above X1 at ff_hot
XPCR X1 PCAS PR VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XPCL

* LOAD MIRROR
XPLL PL ML VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ near weak inversion at 1 uA, small VDSAT
XPLR PR ML VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XPLL

* OUTPUT HOLD
* XPH holds X1 at VDD and XNH holds OUT at VSS until a copy of the bias current has charged XCH,
* because XPO conducts before the first stage early in a supply ramp. HOLD crossing 0.7 V
* releases X1, OUT and RAMP at the same moment, so the loop starts at VSS against a target at
* VSS and has nothing to wind up against.
XPS HOLD IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.1 uA, idle once HOLD reaches VDD
XCH HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, 2 us to 7 us of hold, longer than the decoupled bias lines take to settle
XPI HOLD_B HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ trips near 0.7 V
XNI HOLD_B HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPJ HOLD_D HOLD_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L for leakage
XNJ HOLD_D HOLD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum inverter
XPH X1 HOLD_D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ not lvt, which leaks tens of nA into X1 at ff_hot
XNH OUT HOLD_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps OUT below 0.3 V against XPO in a 1 us ramp

* SOFT START
* XPSI shares the tail with XPIP, so the first stage follows the lower of VTAP and RAMP, and
* VREF rises with RAMP at 0.07 V/us to 0.2 V/us, inside the slew rate of 0.27 V/us. Released
* straight against the tap, the loop slewed, Cc lifted FR off XNCR, and VREF overshot and fell
* back by up to 42 % of its level before rising again.
* XNAC holds the class-AB sinks at rest until RAMP is past the tap. Left free, NAB followed the
* rising VREF through XCAB, the sinks drew up to 0.4 mA, and VREF lagged RAMP and then overshot.
XPRC RAMP IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.1 uA, RAMP ends at VDD with XPSI off
* XCR is a gate capacitor, because in an operating point at ss_cold above 40 C the MIM model
* took the whole charging current and left RAMP at 0.4 V with VREF on it.
XCR VDD RAMP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.9 pF while RAMP is low
XNRC RAMP HOLD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ RAMP at VSS through the hold
XPSI FR RAMP SP TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XPIP, so the stage is balanced with RAMP and VREF at VSS
XPK RAMP_B RAMP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trips near 0.9 V, once VTAP has taken over
XNK RAMP_B RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNAC NAB RAMP_B NABR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ class-AB sinks at rest through the start

* SUPPLY DIP DETECTOR
* MEM keeps the supply level through a dip. Once VDD falls about a threshold below MEM, below
* 0.6 V (ss_cold) to 1.0 V (ff_hot), XPD outruns XND and DET discharges HOLD, so the hold starts
* again as at power-up. Nothing conducts while VDD is steady.
XPM VDD MEM MEM MEM sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode with its well on MEM, so MEM cannot discharge into VDD
XCM MEM VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
XPD DET VDD MEM MEM sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ loses to XND with VDD at 1.2 V at ff_hot
XND1 DET VDD DETN VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ two long devices keep MEM up through 100 us at 0.5 V at ff_hot
XND2 DETN VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ w=0.42 stopped the ss_cold operating point at VDD = 0
XNHD HOLD DET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties XCH within 1 us

* POWER-DOWN
* STOP is high while VDD_OK is low, from EN or from the supply monitor. XPTS and XNSS cut the
* first stage's tail and sinks in series. Switching their gate lines instead gave a path from
* VDD into IB with STOP half way, which starved the monitor and held the buffer off for good.
* X1 is pulled to VDD, OUT to VSS, and XCH is emptied, so STOP falling restarts the hold.
XENP EN_B EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L for leakage
XENN EN_B EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum inverter
XSTP STOP VDD_OK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L for leakage
XSTN STOP VDD_OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum inverter
XNPD OUT STOP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VREF to VSS
XPPD X1 VDD_OK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ X1 to VDD, with nothing pulling X1 down
XNHP HOLD STOP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties XCH

* SUPPLY MONITOR
* VDD_OK is high while 16/27 of VDD is above VX, VX is up (RVD low), the bias runs and EN is
* high. VX is held by the core's loop, so the monitor takes it on a gate only.

* MONITOR BIAS
XMPB MB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 26 nA, a twentieth of a unit
XMNB MB MB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode of the monitor's sinks

* DIVIDER
* 16 units of 27 below TAP set the trip level at VX / 0.593. With VDD_OK low XMNH shorts half
* a unit, so the release level is VX / 0.585, about 18 mV higher. The comparator's delay on a
* 10 mV/us ramp adds about as much again.
XMDE DB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cuts the divider with EN low
XMNH D1 STOP DB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hysteresis, a few kOhm against 0.26 MOhm
XRMH D1 DB VSS sky130_fd_pr__res_high_po w=0.35 l=265 $ half unit, shorted while VDD_OK is low
XRMG D2 D1 VSS sky130_fd_pr__res_high_po w=0.35 l=265 $ half unit
XRM1 DM2 D2 VSS sky130_fd_pr__res_high_po w=0.35 l=530 $ 27 units of about 0.52 MOhm, 14 MOhm and 0.13 uA at 1.8 V
XRM2 DM3 DM2 VSS sky130_fd_pr__res_high_po w=0.35 l=530
XRM3 DM4 DM3 VSS sky130_fd_pr__res_high_po w=0.35 l=530
XRM4 DM5 DM4 VSS sky130_fd_pr__res_high_po w=0.35 l=530
XRM5 DM6 DM5 VSS sky130_fd_pr__res_high_po w=0.35 l=530
XRM6 DM7 DM6 VSS sky130_fd_pr__res_high_po w=0.35 l=530
XRM7 DM8 DM7 VSS sky130_fd_pr__res_high_po w=0.35 l=530
XRM8 DM9 DM8 VSS sky130_fd_pr__res_high_po w=0.35 l=530
XRM9 DM10 DM9 VSS sky130_fd_pr__res_high_po w=0.35 l=530
XRM10 DM11 DM10 VSS sky130_fd_pr__res_high_po w=0.35 l=530
XRM11 DM12 DM11 VSS sky130_fd_pr__res_high_po w=0.35 l=530
XRM12 DM13 DM12 VSS sky130_fd_pr__res_high_po w=0.35 l=530
XRM13 DM14 DM13 VSS sky130_fd_pr__res_high_po w=0.35 l=530
XRM14 DM15 DM14 VSS sky130_fd_pr__res_high_po w=0.35 l=530
XRM15 TAP DM15 VSS sky130_fd_pr__res_high_po w=0.35 l=530
XRM16 DT1 TAP VSS sky130_fd_pr__res_high_po w=0.35 l=530
XRM17 DT2 DT1 VSS sky130_fd_pr__res_high_po w=0.35 l=530
XRM18 DT3 DT2 VSS sky130_fd_pr__res_high_po w=0.35 l=530
XRM19 DT4 DT3 VSS sky130_fd_pr__res_high_po w=0.35 l=530
XRM20 DT5 DT4 VSS sky130_fd_pr__res_high_po w=0.35 l=530
XRM21 DT6 DT5 VSS sky130_fd_pr__res_high_po w=0.35 l=530
XRM22 DT7 DT6 VSS sky130_fd_pr__res_high_po w=0.35 l=530
XRM23 DT8 DT7 VSS sky130_fd_pr__res_high_po w=0.35 l=530
XRM24 DT9 DT8 VSS sky130_fd_pr__res_high_po w=0.35 l=530
XRM25 DT10 DT9 VSS sky130_fd_pr__res_high_po w=0.35 l=530
XRM26 VDD DT10 VSS sky130_fd_pr__res_high_po w=0.35 l=530

* The capacitors set about the string's ratio, so TAP follows a supply edge at once instead of
* over the string's RC of several microseconds.
XCMT VDD TAP sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.2 pF
XCMB TAP VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.53 pF, the string's own capacitance makes up the rest

* COMPARATOR
XMCT CA TAP CS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair near weak inversion
XMCX CB VX CS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMCT, the only load on VX
XMTL CS MB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ tail, about 0.2 uA, so the drawn wiring on CA and CB adds little delay on a 10 mV/us ramp
XMLA CA CA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror load, small for little capacitance on CB
XMLB CB CA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XMLA
XMCB VSS CB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds CB low, and so NOK high, while nothing flows

* SECOND STAGE
XMP2 NOK CB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt beats XMN2 with VDD at 0.8 V, long L leaks 0.7 nA at ff_hot
XMN2 NOK MB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=8 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 0.1 uA against the wiring on NOK, and nothing while VDD_OK is high

* REFERENCE CHECK
* RVB stays high until VX lifts XMNR above a twentieth of a unit, about 0.6 V. Without it the
* comparator reads VDD as high while the bias runs and VX is still near 0 V.
XMPR RVB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 26 nA
XMNR RVB VX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ threshold check on VX
XMRC VDD RVB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ RVB rises with VDD while nothing flows

* On a slow supply ramp VX rises through the check and past TAP within a few microseconds of
* the bias starting, and the two decisions race. So RVD, the check that the gate reads, goes
* invalid at once but valid only after XMQS has charged XCQ, a few microseconds later.
XMQS RQ0 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two in series, about 13 nA
XMQT RQ1 IB RQ0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQP RVS RVB RQ1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQN RVS RVB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties XCQ within 0.1 us
XCQ RVS VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 80 fF, a longer delay lets the tap settle first and the start-up overshoots
XMDP RVD RVS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L limits the current through the slow edge
XMDN RVD RVS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT GATE
* NOR of NOK, RVD and EN_B. Its pull-up runs from a copy of the bias current, so VDD_OK
* cannot rise without the bias.
XMOS PO1 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=8 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ about 0.2 uA against the wiring on VDD_OK, and nothing once VDD_OK is high
XMOA PO2 NOK PO1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOB PO3 RVD PO2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOC VDD_OK EN_B PO3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOD VDD_OK NOK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOE VDD_OK RVD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOF VDD_OK EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOK VSS VDD_OK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 17 fF, keeps VDD_OK low on a fast supply ramp

* OUTPUT STAGE
XPO OUT X1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 103 uA at ss_cold with X1 above 0.5 V, VSG 0.3 V at ff_hot
XNO1 OUT NAB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ six units for 3 uA, weak inversion for the steepest rise on an overshoot
XNO2 OUT NAB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNO3 OUT NAB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNO4 OUT NAB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNO5 OUT NAB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNO6 OUT NAB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CLASS-AB SINK
* The sink gates follow OUT through XCAB and rest at the level of the replica XNAR through
* 2 MOhm. OUT is the regulated node, so neither the load nor VDD moves NAB. A drive from X1
* reached 35 uA on a released load but carried VDD into the sinks (PSRR 13 dB at 6 MHz).
XPAR NABR IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.13 uA
XNAR NABR NABR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter of a sink unit, so the six sinks carry 24 times its current
XCAB NAB OUT sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF against about 0.45 pF of sink gates
XRAB1 NABR RAB1 VSS sky130_fd_pr__res_high_po w=0.35 l=250 $ eight units, 2 MOhm, about 7 us with XCAB
XRAB2 RAB1 RAB2 VSS sky130_fd_pr__res_high_po w=0.35 l=250
XRAB3 RAB2 RAB3 VSS sky130_fd_pr__res_high_po w=0.35 l=250
XRAB4 RAB3 RAB4 VSS sky130_fd_pr__res_high_po w=0.35 l=250
XRAB5 RAB4 RAB5 VSS sky130_fd_pr__res_high_po w=0.35 l=250
XRAB6 RAB5 RAB6 VSS sky130_fd_pr__res_high_po w=0.35 l=250
XRAB7 RAB6 RAB7 VSS sky130_fd_pr__res_high_po w=0.35 l=250
XRAB8 RAB7 NAB VSS sky130_fd_pr__res_high_po w=0.35 l=250

* COMPENSATION
* Cc feeds FR, the source of XNCR (indirect compensation), which leaves X1 free to follow VDD.
* XRD and XCD damp the local loop from OUT through Cc, XNCR and X1 back to XPO. Without them it
* rings near 40 MHz at 1 pF and 100 uA. A larger XCD slows X1 and the load step.
XCC1 FR OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ four units, 7.3 pF in all
XCC2 FR OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC3 FR OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC4 FR OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD X1 XD VSS sky130_fd_pr__res_high_po w=0.69 l=80 $ 38 kOhm
XCD XD VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, gain margin 14 dB at ff_hot

* BIAS DECOUPLING
XCIB IB VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
XCPC PCAS VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
XCNB NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
XCNC NCAS VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

.ends stavra_buffer
