.subckt clevo_postamp inp inn outp outn vbp vbn vdd vss

* stage 1, pmos pair with resistor and diode loads to vss
* the pair sits in its own n-well tied to t1, so its threshold carries no body effect
xm1t t1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=1 nf=32 ad=185.6 as=185.6 pd=662 ps=702 $ 0.8 mA at 1.25 uA/um from vbp, low density for tail headroom at ss_cold
xm1a s1a inp t1 t1 sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=23.2 as=23.2 pd=89.3 ps=99.3 $ area for offset, width for tail headroom, capped by input capacitance
xm1b s1b inn t1 t1 sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=23.2 as=23.2 pd=89.3 ps=99.3 $ matched to xm1a
xr1a s1a d1a vss sky130_fd_pr__res_high_po w=4.23 l=7.6 $ about 690 ohm, 0.28 v at 0.4 ma sets the second tail's vds since the diode cancels the pair's vgs; large for matching
xd1a d1a d1a vss vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=8 ad=27.8 as=27.8 pd=110 ps=110 $ same device as the second-stage pair at a quarter of its density, so the level tracks its vgs over corners
xr1b s1b d1b vss sky130_fd_pr__res_high_po w=4.23 l=7.6 $ matched to xr1a
xd1b d1b d1b vss vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=8 ad=27.8 as=27.8 pd=110 ps=110 $ matched to xd1a

* stage 2, nmos pair with resistor loads to vdd
* the pair's p-well is isolated in deep n-well and tied to t2, which lowers its gate-source voltage at the tail
xm2t t2 vbn vss vss sky130_fd_pr__nfet_01v8 w=512 l=1 nf=32 ad=148.5 as=148.5 pd=531 ps=563 $ 0.8 mA at 1.56 uA/um from the low-density reference, for tail headroom at ss_cold
xm2a outp s1a t2 t2 sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=26.3 ps=38.3 $ low vgs for tail headroom, small for the stage 1 pole
xm2b outn s1b t2 t2 sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=26.3 ps=38.3 $ matched to xm2a
xr2a vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=7.5 $ output level near 1.39 V at tt for the follower sinks; wide for matching
xr2b vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=7.5 $ matched to xr2a

* wire loads, estimate
cw1 t1 vss 3f $ wire load, estimate
cw2 s1a vss 5f $ wire load, estimate
cw3 s1b vss 5f $ wire load, estimate
cw4 t2 vss 3f $ wire load, estimate
cw5 outp vss 8f $ wire load, estimate
cw6 outn vss 8f $ wire load, estimate

.ends clevo_postamp
