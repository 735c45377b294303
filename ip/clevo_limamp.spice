.subckt clevo_limamp inp inn outp outn vbn vdd vss

* stage 1
* drains are named for their phase against inp - inn
xt1 t1 vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ 0.25 mA at 6.25 uA/um, 4 um fingers as in the reference diode
xm1a d1n inp t1 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ 18 uA/um, the best gain-bandwidth into the next stage at ss_hot
xm1b d1p inn t1 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ matched to xm1a
xr1a vdd d1p vss sky130_fd_pr__res_high_po w=1 l=6.2 $ about 2.35 kohm, a 0.29 v drop gives about 10 db and the common mode
xr1b vdd d1n vss sky130_fd_pr__res_high_po w=1 l=6.2 $ matched to xr1a
xc1a inp d1p sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ about 3.1 ff against 2 ff of cgd, so the next stage's miller load shrinks; 1.5 um peaks 4 db at ss_cold
xc1b inn d1n sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ matched to xc1a

* stage 2
xt2 t2 vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ as xt1
xm2a d2n d1p t2 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ as xm1a
xm2b d2p d1n t2 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ as xm1a
xr2a vdd d2p vss sky130_fd_pr__res_high_po w=1 l=6.2 $ as xr1a
xr2b vdd d2n vss sky130_fd_pr__res_high_po w=1 l=6.2 $ as xr1a
xc2a d1p d2p sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ as xc1a
xc2b d1n d2n sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ as xc1a

* stage 3
xt3 t3 vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ as xt1
xm3a d3n d2p t3 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ as xm1a
xm3b d3p d2n t3 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ as xm1a
xr3a vdd d3p vss sky130_fd_pr__res_high_po w=1 l=6.2 $ as xr1a
xr3b vdd d3n vss sky130_fd_pr__res_high_po w=1 l=6.2 $ as xr1a
xc3a d2p d3p sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ as xc1a
xc3b d2n d3n sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ as xc1a

* stage 4, limiter
* the shared resistor takes the rest of the common-mode drop, so the loads alone set the swing
xt4 t4 vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ 0.3 mA, so the swing needs loads low enough for the buffer's 22 ff
xm4a outn d3p t4 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ as xm1a, so stage 3 sees the load of stages 1 and 2
xm4b outp d3n t4 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ matched to xm4a
xr4a top outp vss sky130_fd_pr__res_high_po w=2 l=4.69 $ about 944 ohm, 0.28 v per side, near 570 mvpp after the buffer
xr4b top outn vss sky130_fd_pr__res_high_po w=2 l=4.69 $ matched to xr4a
xr4c vdd top vss sky130_fd_pr__res_high_po w=4 l=5.08 $ about 506 ohm, 0.15 v, the output common mode of stages 1 to 3
xc4a d3p outp sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ as xc1a
xc4b d3n outn sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ as xc1a

* wire loads, estimate
cw1p d1p vss 4f
cw1n d1n vss 4f
cw2p d2p vss 4f
cw2n d2n vss 4f
cw3p d3p vss 4f
cw3n d3n vss 4f
cw4p outp vss 6f
cw4n outn vss 6f

.ends clevo_limamp
