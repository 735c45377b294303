.subckt clevo_dcoc sensp sensn inject dcoc_en range_hi vbn vbp vdd vss

* sense resistors
xrsensep sensp gp vss sky130_fd_pr__res_high_po w=0.5 l=100 $ about 70 kohm, keeps the pair's gate capacitance off the outputs
xrsensen sensn gn vss sky130_fd_pr__res_high_po w=0.5 l=100 $ matched to xrsensep

* integrator transconductor
xpairp vint gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ weak inversion near a na, area for about 1 mv sigma; lvt keeps the tail inside the supply at ss_cold
xpairn mirror gn tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ matched to xpairp
xcascn mirror mirror cascmid vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, so vint's level gives no systematic offset
xloadn cascmid cascmid vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ area for the load's share of the offset
xcascp vint mirror cascout vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xcascn
xloadp cascout cascmid vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ matched to xloadn

* tail current
xdivide divide vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.13 ua from the 6.25 ua/um reference
xdivdiode divide divide vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ wide, so the tail's share is small
xtaila taildiv divide vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two in series, a long narrow device for about 1 na
xtailb tail divide taildiv vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second half of the tail

* integrating capacitor
* to vdd, so the injection's vsg holds against supply ripple
xcint1 vdd vint vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 nf=5 ad=8.7 as=8.7 pd=62 ps=62 $ about 17 pf of gate oxide
xcint2 vdd vint vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 nf=5 ad=8.7 as=8.7 pd=62 ps=62 $ second half of the 34 pf

* injection
xinject inject vint source vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=43 ps=43 $ 0.7 ma at the low range's clamp with vsg inside the ss_cold headroom
xdeghigh vdd source vss sky130_fd_pr__res_high_po w=2 l=9 $ about 1.7 kohm, sets the gm and noise of the injection
xdeglow lowside source vss sky130_fd_pr__res_high_po w=2 l=9 $ parallel in the low range, about 0.85 kohm in all
xlowsw lowside rangeh vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=22.6 ps=22.6 $ on in the low range, small against 1.7 kohm

* offset sink
xsink inject vbn sinkdeg vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=43 ps=43 $ wide, so vbn less its vgs leaves about 0.1 v over the degeneration
xsinkdeg sinkdeg sinksw vss sky130_fd_pr__res_high_po w=1 l=8 $ about 3 kohm, about 35 ua with a low gm
xsinksw sinksw active vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off while disabled or unbiased

* reset
xreset vint active vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and narrow, so its leakage is small against the tail

* bias detector
xbiassink unbiased vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 12 ua once the bias tree is up
xbiaspull unbiased vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 ua, loses to the sink once vbn is up

* enable logic
xenbn enable_b dcoc_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control, minimum size
xenbp enable_b dcoc_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static control, minimum size
xactp1 actmid enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor of enable_b and unbiased
xactp2 active unbiased actmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series half of the nor
xactn1 active enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control, minimum size
xactn2 active unbiased vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control, minimum size

* range decode
xrngn rangeb range_hi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control, minimum size
xrngp rangeb range_hi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static control, minimum size
xrngbn rangeh rangeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control, minimum size
xrngbp rangeh rangeb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static control, minimum size

* wire load, estimate
cwinject inject vss 10f
cwsensep gp vss 5f
cwsensen gn vss 5f
.ends
