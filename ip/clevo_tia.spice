.subckt clevo_tia in fb out vdd vss vbleed vcas lo lo_b gc

* gain stage
xgain cas in vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=12 ad=34.8 as=38.3 pd=137 ps=151 $ 1.28 ma at gm/id near 16 gives gm near 20 ms at tt; lvt keeps the tia output near 0.62 v for the post-amplifier
xcasc out vcas cas vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.9 as=13.9 pd=55.3 ps=55.3 $ 25 ua/um like its bias replica, low vdsat for headroom at ss_hot

* active-inductor load
xdegen vdd src vss sky130_fd_pr__res_high_po w=2 l=1 $ about 360 ohm, holds the load current against the supply
xload out gate src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=17.2 ps=17.2 $ 0.56 ma at tt, 1/gm near 570 ohm over the degeneration sets a loop gain near 22 db
xrga out gmid vss sky130_fd_pr__res_high_po w=1 l=6 $ rg segment kept in both ranges, about 2.3 kohm
xrgb gmid gate vss sky130_fd_pr__res_high_po w=1 l=15 $ rg segment shorted in the low range for a lower m, about 5.3 kohm
xtgn_g gmid lo gate vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ rg switch, small so its capacitance adds little to cgs
xtgp_g gmid lo_b gate vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ rg switch, pmos half

* bleed source
xbleed out vbleed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=6.96 as=6.96 pd=28.6 ps=28.6 $ 0.6 ma nominal at 25 ua/um from the bleed reference, 0.7 ma at tt

* feedback bank
xrfa out fmid vss sky130_fd_pr__res_high_po w=1 l=2.4 $ low-range rf, about 1.16 kohm with the switch on-resistance
xrfb fmid fb vss sky130_fd_pr__res_high_po w=1 l=5 $ added for the high range, about 2.0 kohm
xtgn_f fmid lo fb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=21.2 ps=21.2 $ rf switch, on-resistance small against 1.1 kohm
xtgp_f fmid lo_b fb vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=5.8 as=5.8 pd=21.2 ps=21.2 $ rf switch, pmos half

* gain-control shunt
xshunt fb gc out vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=9.28 pd=66.3 ps=66.3 $ gain-control shunt, off below the onset with gc at vss; 64 um at minimum length keeps the output inside the post-amplifier's window at 2.29 ma with gc near 1.45 v at ss_hot

* overload clamp
xclamp fb fb out vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ lvt diode, off at the 0.16 v that 50 uapp drops across rf, carries the 2 ma overload
.ends
