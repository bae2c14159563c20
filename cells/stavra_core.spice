.subckt stavra_core VDD VSS IB VX FB

* CURRENT REFERENCE AND MIRRORS
* The reference and both feeds are 4/16 at 0.5 uA, each split into two 2/16 halves that the
* layout interleaves common-centroid. The tail and output source are 4/16 units, repeated for
* the ratios. The large area holds the VT sigma of the MH and ML feeds to 1.4 mV, and the long
* L keeps the output conductance low. The IB pin then sits 0.76 V below VDD at tt and 0.86 V
* below at ss_cold.
* A half needs about 8 mV less VSG than a 4/16 unit at the same density, so the tail and
* output source run about 5 % below 1 uA and 3 uA.
xpref1 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half of the 4/16 reference
xpref2 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xph1 VH IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ MH feed 0.5 uA in two halves
xph2 VH IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl1 VL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ ML feed 0.5 uA in two halves
xpl2 VL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpt1 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ A1 tail 1 uA
xpt2 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo1 VX IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ A1 output source 3 uA
xpo2 VX IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo3 VX IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo4 VX IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo5 VX IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo6 VX IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* THRESHOLD PAIR
* VX = a VGS_H - b VGS_L with b = R2/R1 = 18/20 = 0.90 and a = 1 + b = 1.90.
* The slopes cancel for b = sH / (sL - sH), where sH and sL are the slopes of VGS_H and
* VGS_L as biased here (-0.57 and -1.19 mV/K at tt, bias current TC included), so b = 0.91.
* ML also takes I_R = (VGS_H - VGS_L) / R1 = 0.30 V / 1.5 MOhm = 0.2 uA, and the density ratio is
* N = (I_H / (W/L)_H) / ((I_L + I_R) / (W/L)_L) = (0.50 / 1.25) / (0.70 / 800) = 460 at tt.
* MH runs at 0.4 uA a square so that VGS_H, the common mode of A1, stays at 0.62 V at ss_cold.
xmh1 VH VH VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58      $ 2 x 2.5/4, moderate density
xmh2 VH VH VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xml1 VL VL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6  $ 8 x 50/0.5, deep weak inversion
xml2 VL VL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xml3 VL VL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xml4 VL VL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xml5 VL VL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xml6 VL VL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xml7 VL VL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xml8 VL VL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6

* R1, 20 UNITS FROM P TO VL
* A unit is 0.35/75 of res_high_po, about 75 kOhm. R1 and R2 share the unit so that b tracks.
xr1a P r1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr1b r1_1 r1_2 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr1c r1_2 r1_3 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr1d r1_3 r1_4 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr1e r1_4 r1_5 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr1f r1_5 r1_6 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr1g r1_6 r1_7 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr1h r1_7 r1_8 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr1i r1_8 r1_9 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr1j r1_9 r1_10 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr1k r1_10 r1_11 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr1l r1_11 r1_12 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr1m r1_12 r1_13 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr1n r1_13 r1_14 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr1o r1_14 r1_15 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr1p r1_15 r1_16 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr1q r1_16 r1_17 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr1r r1_17 r1_18 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr1s r1_18 r1_19 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr1t r1_19 VL VSS sky130_fd_pr__res_high_po w=0.35 l=75

* R2, 18 UNITS FROM FB TO P
xr2a FB r2_1 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr2b r2_1 r2_2 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr2c r2_2 r2_3 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr2d r2_3 r2_4 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr2e r2_4 r2_5 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr2f r2_5 r2_6 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr2g r2_6 r2_7 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr2h r2_7 r2_8 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr2i r2_8 r2_9 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr2j r2_9 r2_10 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr2k r2_10 r2_11 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr2l r2_11 r2_12 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr2m r2_12 r2_13 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr2n r2_13 r2_14 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr2o r2_14 r2_15 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr2p r2_15 r2_16 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr2q r2_16 r2_17 VSS sky130_fd_pr__res_high_po w=0.35 l=75
xr2r r2_17 P VSS sky130_fd_pr__res_high_po w=0.35 l=75

* A1 INPUT PAIR
* P drives the side with the diode load, which is the inverting input through both stages.
* The pair has its own n-well tied to TAIL, which avoids body effect at ss_cold.
xpa1 D1 P TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58      $ 4 x 12/3 a side, sets most of the offset
xpa2 D1 P TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpa3 D1 P TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpa4 D1 P TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpb1 OUT1 VH TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpb2 OUT1 VH TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpb3 OUT1 VH TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpb4 OUT1 VH TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
* Each load is 4/8 for area, in two 2/8 halves that the layout interleaves common-centroid.
* Its VGS leaves 0.18 V on the pair at ff_hot.
xn3a D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3b D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4a OUT1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4b OUT1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* A1 OUTPUT STAGE
* Four load units at 2.2 uA (1.6 uA at ss_cold) match the load density, which keeps the
* systematic offset small.
xn6a VX OUT1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn6b VX OUT1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn6c VX OUT1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn6d VX OUT1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MILLER COMPENSATION
xrz OUT1 CZ VSS sky130_fd_pr__res_high_po w=0.35 l=50      $ 50 kOhm, above 1/gm of the output stage at ss_cold (30 kOhm)
xcc CZ VX sky130_fd_pr__cap_mim_m3_1 w=30 l=30             $ 1.8 pF

.ends stavra_core
