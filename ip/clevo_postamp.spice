.subckt clevo_postamp inp inn outp outn vbp vbn vdd vss

* level shift, pmos followers
* each follower sits in its own n-well tied to its source, so its vsg carries no body effect
xsourcep shiftp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ about 54 ua from vbp; l 2 for area, since its current mismatch reaches the input divided by the follower's gm
xsourcen shiftn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ matched to xsourcep
xfollowp vss inp shiftp shiftp sky130_fd_pr__pfet_01v8_lvt w=150 l=0.5 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5 $ 0.36 ua/um: vsg 0.63 v at ss_cold leaves the source its headroom, 0.24 v at ff 85 c lifts the first tail clear; l 0.5 for area at that vsg
xfollown vss inn shiftn shiftn sky130_fd_pr__pfet_01v8_lvt w=150 l=0.5 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5 $ matched to xfollowp

* bypass of the followers
* the follower alone has its pole below 1 ghz, so the signal above that passes through these capacitors
* their divider against the shifted node's capacitance of about 190 ff matches the follower's dc gain of 0.955
xbypassp inp shiftp sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5 $ 4 pf, 21 times the shifted node's capacitance
xbypassn inn shiftn sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5 $ matched to xbypassp

* stage 1, nmos pair with resistor loads to vdd
* both pairs sit in p-wells isolated in deep n-well and tied to their tails, which lowers their gate-source voltage
xm1t t1 vbn vss vss sky130_fd_pr__nfet_01v8 w=352 l=1 nf=16 ad=51.04 as=57.42 pd=356.6 ps=401.2 $ about 0.59 ma at 1.56 ua/um from vbt, low vdsat for headroom at ff 85 c
xm1a s1a shiftp t1 t1 sky130_fd_pr__nfet_01v8_lvt w=60 l=0.18 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ 4.9 ua/um for gm/id and a low vgs at ff 85 c; area for offset, capped by the load it puts on the tia through the bypass
xm1b s1b shiftn t1 t1 sky130_fd_pr__nfet_01v8_lvt w=60 l=0.18 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ matched to xm1a
xr1a vdd s1a vss sky130_fd_pr__res_high_po w=3 l=6.7 $ about 850 ohm, drop equal to the output's so stage 2 sees its own output level
xr1b vdd s1b vss sky130_fd_pr__res_high_po w=3 l=6.7 $ matched to xr1a
xn1a shiftp s1b sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ 12 ff across to the opposite drain, near the pair's gate-drain capacitance; more leaves a negative input conductance at 1 ghz that the tia loop sees
xn1b shiftn s1a sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ matched to xn1a

* stage 2, nmos pair with resistor loads to vdd
xm2t t2 vbn vss vss sky130_fd_pr__nfet_01v8 w=416 l=1 nf=16 ad=60.32 as=67.86 pd=420.6 ps=473.2 $ about 0.72 ma at 1.56 ua/um from vbt
xm2a outp s1a t2 t2 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.18 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ 12 ua/um, small for the stage-1 pole
xm2b outn s1b t2 t2 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.18 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ matched to xm2a
xr2a vdd outp vss sky130_fd_pr__res_high_po w=3 l=5.2 $ about 700 ohm, output level near vdd - 0.25 v
xr2b vdd outn vss sky130_fd_pr__res_high_po w=3 l=5.2 $ matched to xr2a
xn2a s1a outn sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 22 ff, above the pair's gate-drain capacitance so the net capacitance at s1a falls
xn2b s1b outp sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ matched to xn2a

* wire loads, estimate
cw1 shiftp vss 45f $ follower n-well and bypass bottom plate, estimate
cw2 shiftn vss 45f $ follower n-well and bypass bottom plate, estimate
cw3 s1a vss 5f $ wire load, estimate
cw4 s1b vss 5f $ wire load, estimate
cw5 outp vss 8f $ wire load, estimate
cw6 outn vss 8f $ wire load, estimate

.ends clevo_postamp
