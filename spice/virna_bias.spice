* virna_bias: triode MOS resistor loop that sets vb, with the mirror gate pb and the cascode bias pc

.subckt virna_bias vdd vss vb pb pc nb

* pfet mirror, three branches
* w=2 l=4x20: strong inversion at about 50 nA, 160 um2 each; shorter pfets made the pb pole
* faster but led the slope budget (about 170 ppm/C for mp2 at l=2x20)
xmp1a nb_c pb mp1_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1b mp1_1 pb mp1_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1c mp1_2 pb mp1_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1d mp1_3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2a pb_c pb mp2_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2b mp2_1 pb mp2_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2c mp2_2 pb mp2_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2d mp2_3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4a vb_c pb mp4_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4b mp4_1 pb mp4_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4c mp4_2 pb mp4_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4d mp4_3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfet cascodes, gate pc, w=6 for a low V_SG
* without them the loop gain on the drain-voltage ratio error gave about 70 %/V of line sensitivity
xmp1k nb pc nb_c vdd sky130_fd_pr__pfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2k pb pc pb_c vdd sky130_fd_pr__pfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp4k vb pc vb_c vdd sky130_fd_pr__pfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cascode bias: half of I_B into a pfet diode of one sixteenth the aspect ratio, so that the
* mirror pfets keep about 0.2 V of V_SD behind their cascodes
xmq pc nb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqp1 pc pc mq_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqp2 mq_1 pc mq_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqp3 mq_2 pc mq_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqp4 mq_3 pc mq_4 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqp5 mq_4 pc mq_5 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqp6 mq_5 pc mq_6 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqp7 mq_6 pc mq_7 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqp8 mq_7 pc mq_8 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqp9 mq_8 pc mq_9 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqp10 mq_9 pc mq_10 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqp11 mq_10 pc mq_11 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqp12 mq_11 pc mq_12 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqp13 mq_12 pc mq_13 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqp14 mq_13 pc mq_14 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqp15 mq_14 pc mq_15 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqp16 mq_15 pc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* m1: diode, K1 = 2 units of w=10 l=20 at 50 nA, near weak inversion (indicator 0.76 to 0.81);
* 400 um2, because the m1/m2 offset reaches the slope of the output through the loop
xm1a nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1b nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* leakage match: gives nb the drain junction of m2, so that above 50 C the two branches lose
* equal current to the substrate; held off by its grounded gate
xm1x nb vss vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58

* m2: K2/K1 = 4 in the same unit, so V_DS3 = eta V_T ln 4 (about 45 mV)
xm2a m2_d nb r vss sky130_fd_pr__nfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2b m2_d nb r vss sky130_fd_pr__nfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2c m2_d nb r vss sky130_fd_pr__nfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2d m2_d nb r vss sky130_fd_pr__nfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2e m2_d nb r vss sky130_fd_pr__nfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2f m2_d nb r vss sky130_fd_pr__nfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2g m2_d nb r vss sky130_fd_pr__nfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2h m2_d nb r vss sky130_fd_pr__nfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* m2 cascode, gate vb, nfet_01v8 (w=2 l=10): holds V_DS2 while pb follows the supply; pb sits at
* 0.33 V at ss_cold, and the narrow device takes m2_d down far enough to leave it V_DS there (at
* w=10 it had 51 mV, and line sensitivity read 2.15 %/V at sf, 1.6 V, 0 C)
xmc2 pb vb m2_d vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* m3: triode MOS resistor, K3 = 3.2 K4 (w=1 l=4x14), which puts m4 0.3 V into strong inversion
* and holds the loop's return ratio under 0.65; with K3 = 2 K4 the crossing was so flat that the
* loop took 300 us to settle

xm3a r vb m3_1 vss sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3b m3_1 vb m3_2 vss sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3c m3_2 vb m3_3 vss sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3d m3_3 vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58

* m4: diode that sets vb, nfet_01v8 (w=1 l=10x18), the upper half of the threshold step against m5;
* I_B is about 50 nA, so that the loop settles with a time constant near 70 us
xm4a vb vb m4_1 vss sky130_fd_pr__nfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4b m4_1 vb m4_2 vss sky130_fd_pr__nfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4c m4_2 vb m4_3 vss sky130_fd_pr__nfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4d m4_3 vb m4_4 vss sky130_fd_pr__nfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4e m4_4 vb m4_5 vss sky130_fd_pr__nfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4f m4_5 vb m4_6 vss sky130_fd_pr__nfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4g m4_6 vb m4_7 vss sky130_fd_pr__nfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4h m4_7 vb m4_8 vss sky130_fd_pr__nfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4i m4_8 vb m4_9 vss sky130_fd_pr__nfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4j m4_9 vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends virna_bias
