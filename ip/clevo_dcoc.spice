.subckt clevo_dcoc sensp sensn inject dcoc_en range_hi vbn vbp gc vdd vss

* sense resistors
xrsensep sensp gp vss sky130_fd_pr__res_high_po w=0.5 l=36 $ about 25 kohm, keeps the pairs' gate capacitance off the outputs, a pole near 2 mhz
xrsensen sensn gn vss sky130_fd_pr__res_high_po w=0.5 l=36 $ matched to xrsensep

* integrator transconductor
xpairp vint gn tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=20 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ weak inversion near a na, area for about 0.5 mv sigma, long so vint's level moves its current little; lvt keeps the tail inside the supply at ss_cold
xpairn mirror gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=20 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ matched to xpairp
xfastp vint gn fastsrc vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ fast pair, least w/l, so the fast tail runs it near strong inversion with about 0.4 of the tracking pair's gm per na; the slew is the whole tail, while the crossing stays below the driver and cascode poles
xfastn mirror gp fastsrc vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xfastp; off in tracking, so its offset acts in fast mode alone
xcascn mirror mirror cascmid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, so vint's level gives little systematic offset; narrow for a small drain junction
xloadn cascmid cascmid vss vss sky130_fd_pr__nfet_01v8 w=16 l=10 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ area for the load's share of the offset, about 0.7 mv sigma
xcascp vint mirror cascout vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xcascn; its junction leaks a few pa at 85 c, against a tail of 0.5 na
xloadp cascout cascmid vss vss sky130_fd_pr__nfet_01v8 w=16 l=10 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ matched to xloadn

* tail currents
* every ratio is between devices of one length, so the tail holds within 0.50 to 1.02 na over the corners
xdivide ndivide vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ about 0.98 ua at tt from the 1.25 ua/um reference
xdivdiode ndivide ndivide vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=40 ad=11.6 as=11.6 pd=103 ps=103 $ 40 fingers of 2 um, so its one-finger copy takes a fortieth
xdivcopy divide ndivide vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger, about 27 na at tt
xdivload divide divide vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=1 nf=36 ad=10.4 as=10.4 pd=92.9 ps=92.9 $ fingers of 2 um like every copy, so narrow-width effects cancel in the ratios; 36 keep the tracking tail near 0.76 na at tt
xtail tail divide vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger, about 0.76 na
xtailfast tailfast divide vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=32 ad=9.28 as=9.28 pd=82.6 ps=82.6 $ 32 fingers; 49 left 33 deg held fast at ss_cold with 25 ua of light
xfastsw fastsrc fast_b tailfast vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ fast mode, small so its leakage stays far below the tail

* integrating capacitor
xcint1 vss vint vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 nf=5 ad=8.7 as=8.7 pd=62 ps=62 $ 14 pf at the null (0.69 v at tt), 11 pf at 0.47 v; to vss, like the driver that vint sets
xcint2 vss vint vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 nf=5 ad=8.7 as=8.7 pd=62 ps=62 $ with the other five, 84 pf at the null at tt
xcint3 vss vint vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 nf=5 ad=8.7 as=8.7 pd=62 ps=62 $ third sixth
xcint4 vss vint vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 nf=5 ad=8.7 as=8.7 pd=62 ps=62 $ fourth sixth
xcint5 vss vint vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 nf=5 ad=8.7 as=8.7 pd=62 ps=62 $ fifth and sixth bring 84 pf, which holds the fast loop at ss_cold above 45 deg
xcint6 vss vint vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 nf=5 ad=8.7 as=8.7 pd=62 ps=62 $ sixth sixth

* gate driver
* vint stays inside the integrator's output range, so this stage spreads it over the injection's gate range
xdrive gate vint drivesrc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ about 90 ua at the clamp; a high gm and a small degeneration keep the noise referred to vint near 8 nv/rthz; lvt holds vint near the load mirror's level
xdrivedeg drivesrc vss vss sky130_fd_pr__res_high_po w=1 l=5 $ about 2 kohm, keeps vint below the integrator's ceiling at ss_cold
xgateload vdd gate vss sky130_fd_pr__res_high_po w=1 l=44 $ about 15 kohm, about 1.4 v of gate range at 90 ua
xgateoff gate active vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the injection off while inactive
xgatecap gate vdd sky130_fd_pr__cap_mim_m3_1 w=47 l=47 $ 4.4 pf to vdd, with the gates a pole near 2 mhz that filters the driver's noise and holds the vsg against ripple

* injection
xinject inject gate source vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=13.9 as=13.9 pd=102 ps=102 $ lvt and wide, so 0.33 ma keeps its vdsat inside the ss_hot headroom
xsupply supply active_b vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=11.6 pd=85 ps=85 $ opens the injection's supply while inactive, since the lvt units leak about 1 ua with vsg 0 at ff and 85 c; about 25 ohm
xdeg supply source vss sky130_fd_pr__res_high_po w=2 l=9 $ about 1.7 kohm, sets the gm and noise of the injection
xinjectlow inject gate sourcelow vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=13.9 as=13.9 pd=102 ps=102 $ second unit, added in the low range
xdeglow lowside sourcelow vss sky130_fd_pr__res_high_po w=2 l=9 $ matched to xdeg
xlowsw lowside rangeh supply vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=43 ps=43 $ on in the low range, small against 1.7 kohm

* overload bank
* five more units on a gate of their own, which leaves vdd only once the driver's current passes a fixed share,
* so the bank adds its current smoothly above the onset and below it the injection's gm is that of the first units
xdrivebank gatebank vint drivebanksrc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of xdrive
xdrivebankdeg drivebanksrc vss vss sky130_fd_pr__res_high_po w=1 l=10 $ about 4 kohm, twice xdrivedeg
xgatebankload vdd gatebank vss sky130_fd_pr__res_high_po w=1 l=190 $ about 65 kohm
xgatebankhold gatebank vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2 $ about 25 ua, the dead zone: the bank stays off until the half-size driver passes it
xgatebankoff gatebank active vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the bank off while inactive
xgatebankcap gatebank vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf, a pole near 3 mhz with the load, beside the gate's own
xbanksupply banksupply link_b vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.15 nf=32 ad=46.4 as=46.4 pd=340 ps=340 $ about 6 ohm for 1.5 ma, open until the links close
xbank1 bank1 gatebank banksrc1 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=13.9 as=13.9 pd=102 ps=102 $ as xinject
xbankdeg1 banksupply banksrc1 vss sky130_fd_pr__res_high_po w=2 l=9 $ as xdeg
xlink1 inject link_b bank1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=3.48 pd=27.5 ps=27.5 $ pmos, whose vsg from the bank's drain stays near 1 v; an nmos link lost its vgs to body effect at ss_cold
xbank2 bank2 gatebank banksrc2 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=13.9 as=13.9 pd=102 ps=102 $ as xinject
xbankdeg2 banksupply banksrc2 vss sky130_fd_pr__res_high_po w=2 l=9 $ as xdeg
xlink2 inject link_b bank2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=3.48 pd=27.5 ps=27.5 $ as xlink1
xbank3 bank3 gatebank banksrc3 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=13.9 as=13.9 pd=102 ps=102 $ as xinject
xbankdeg3 banksupply banksrc3 vss sky130_fd_pr__res_high_po w=2 l=9 $ as xdeg
xlink3 inject link_b bank3 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=3.48 pd=27.5 ps=27.5 $ as xlink1
xbank4 bank4 gatebank banksrc4 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=13.9 as=13.9 pd=102 ps=102 $ as xinject
xbankdeg4 banksupply banksrc4 vss sky130_fd_pr__res_high_po w=2 l=9 $ as xdeg
xlink4 inject link_b bank4 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=3.48 pd=27.5 ps=27.5 $ as xlink1
xbank5 bank5 gatebank banksrc5 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=13.9 as=13.9 pd=102 ps=102 $ as xinject
xbankdeg5 banksupply banksrc5 vss sky130_fd_pr__res_high_po w=2 l=9 $ as xdeg
xlink5 inject link_b bank5 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=3.48 pd=27.5 ps=27.5 $ as xlink1

* bank links
* closed once gc is up, at a lower current than the one where the bank's gate leaves vdd
xlinksense link_b gc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls link_b down once gc passes about 0.6 v
xlinkpull link_b vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.2 ua, loses to xlinksense

* clamp
* a copy of the net injected current from the gain control against a fixed limit; above it the copy pulls vint down
xlimitsource over gcmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=5.8 pd=43 ps=43 $ a sixteenth of the net injected current, as xgcsource
xlimit over vbn vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.5 nf=2 ad=2.47 as=2.47 pd=18.7 ps=18.7 $ about 106 ua, a clamp near 1.7 ma of net current at tt
xpull vint over vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off while the copy is below its limit, outruns the fast tail above it; long and narrow for little leakage into vint
xcover over vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 ff, a slow node keeps the clamp's own loop stable

* offset sink
xsink inject vbn sinkdeg vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=43 ps=43 $ wide, so vbn less its vgs leaves about 0.1 v over the degeneration
xsinkdeg sinkdeg sinksw vss sky130_fd_pr__res_high_po w=1 l=8 $ about 3 kohm, about 35 ua with a low gm
xsinksw sinksw active vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off while disabled or unbiased

* reset
* a replica of the driver, a quarter of each injection unit and a quarter of the sink settles rest where their net current is zero, so an enable at zero light starts at balance
xreset vint active_b rest vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow and long, so its leakage stays small against the tail
xrestdrive restgate rest restdsrc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ full copy of xdrive, since a narrower device falls in another model bin; about 33 ua at the null
xrestddeg restdsrc vss vss sky130_fd_pr__res_high_po w=1 l=5 $ copy of xdrivedeg
xrestload vdd restgate vss sky130_fd_pr__res_high_po w=1 l=44 $ copy of xgateload
xrestsupply restsupply vss vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=22.6 ps=22.6 $ a quarter of xsupply, always on
xrestinj restsum restgate restisrc vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=3 ad=3.48 as=3.48 pd=27.5 ps=27.5 $ a quarter of xinject, three of its 8 um fingers
xrestdeg1 restsupply restdeg1 vss sky130_fd_pr__res_high_po w=2 l=9 $ four copies of xdeg in series
xrestdeg2 restdeg1 restdeg2 vss sky130_fd_pr__res_high_po w=2 l=9 $ second of four
xrestdeg3 restdeg2 restdeg3 vss sky130_fd_pr__res_high_po w=2 l=9 $ third of four
xrestdeg4 restdeg3 restisrc vss sky130_fd_pr__res_high_po w=2 l=9 $ fourth of four
xrestlowsw restlowside rangeh restsupply vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ a quarter of xlowsw, so the low range's second unit is copied too
xrestinjlow restsum restgate restisrclow vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=3 ad=3.48 as=3.48 pd=27.5 ps=27.5 $ a quarter of xinjectlow
xrestdeglow1 restlowside restdeglow1 vss sky130_fd_pr__res_high_po w=2 l=9 $ four copies of xdeglow in series
xrestdeglow2 restdeglow1 restdeglow2 vss sky130_fd_pr__res_high_po w=2 l=9 $ second of four
xrestdeglow3 restdeglow2 restdeglow3 vss sky130_fd_pr__res_high_po w=2 l=9 $ third of four
xrestdeglow4 restdeglow3 restisrclow vss sky130_fd_pr__res_high_po w=2 l=9 $ fourth of four
xrestsink restsum vbn restsdeg1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ a quarter of xsink, one of its 10 um fingers
xrestsdeg1 restsdeg1 restsdeg2 vss sky130_fd_pr__res_high_po w=1 l=8 $ four copies of xsinkdeg in series
xrestsdeg2 restsdeg2 restsdeg3 vss sky130_fd_pr__res_high_po w=1 l=8 $ second of four
xrestsdeg3 restsdeg3 restsdeg4 vss sky130_fd_pr__res_high_po w=1 l=8 $ third of four
xrestsdeg4 restsdeg4 restssw vss sky130_fd_pr__res_high_po w=1 l=8 $ fourth of four
xrestssw1 restssw vdd restssw1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four copies of xsinksw in series, always on; a narrower switch falls in another bin
xrestssw2 restssw1 vdd restssw2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second of four
xrestssw3 restssw2 vdd restssw3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ third of four
xrestssw4 restssw3 vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fourth of four
xrestsumsrc restsum vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=1 ad=0.23 as=0.23 pd=2.18 ps=2.18 $ about 1.5 ua that keeps the diode on at balance
xrestdiode restsum restsum restfoot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the replica's net current and 1.5 ua; lvt leaves restfoot above vss at ss_cold
xrestmirror rest restsum restfoot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xrestdiode, pulls rest down while the replica's net current is positive
xrestsrc rest vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=1 ad=0.23 as=0.23 pd=2.18 ps=2.18 $ matched to xrestsumsrc, so rest settles where the net current is zero
xrestcap rest vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ about 2 pf, the replica loop's dominant pole while vint is not attached

* level servo
* restfoot moves both diodes until restsum sits at the level of inject, since each mv between the replica's and the injection's drains costs about 10 na
xrestfootn restfoot restservo vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries both diodes' 3 ua
xrestotatail restota vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=1 ad=0.23 as=0.23 pd=2.18 ps=2.18 $ about 1.5 ua
xrestotap restotad restsum restota vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion; lvt keeps the tail inside the supply at ss_cold
xrestotan restservo inject restota vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xrestotap; a gate on inject draws no current from the pin
xrestotad restotad restotad vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
xrestotam restservo restotad vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xrestotad
xrestservocap restservo vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ about 4 pf, the servo's dominant pole; 1 pf rang at ss_cold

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
xactbn active_b active vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control, minimum size
xactbp active_b active vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static control, minimum size

* range decode
xrngn rangeb range_hi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control, minimum size
xrngp rangeb range_hi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static control, minimum size
xrngbn rangeh rangeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control, minimum size
xrngbp rangeh rangeb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static control, minimum size

* fast-mode window
* each side's mean share of the detector tail against nine tenths of it, so a limited output with few transitions sets fast mode
xdetp deta gp dettail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, moderate inversion widens the window beyond the tracking offsets
xdetn detb gn dettail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xdetp
xdettail dettail divide vdd vdd sky130_fd_pr__pfet_01v8 w=54 l=1 nf=27 ad=7.83 as=7.83 pd=70 ps=70 $ 27 fingers, about 20 na
xdetda deta deta vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion diode, area for the threshold ratio
xdetdb detb detb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xdetda
xdetma wina deta vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies side a
xdetmb winb detb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies side b
xdetra wina divide vdd vdd sky130_fd_pr__pfet_01v8 w=48.6 l=1 nf=27 ad=7.05 as=7.05 pd=66 ps=66 $ nine tenths of the detector tail
xdetrb winb divide vdd vdd sky130_fd_pr__pfet_01v8 w=48.6 l=1 nf=27 ad=7.05 as=7.05 pd=66 ps=66 $ matched to xdetra
xcwina wina vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 ff, averages the data over many runs of bits and answers a limited output within about 50 us
xcwinb winb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matched to xcwina
xwinpa window wina vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand of the two sides, window high on either
xwinpb window winb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel half of the nand
xwinna window wina winmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series half of the nand
xwinnb winmid winb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series half of the nand

* fast-mode timer
* cleared while inactive and on each range edge, then charged for about 0.2 ms
xtimecap vss timer vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 0.22 pf at 0 v rising to 0.65 pf at 0.6 v, 0.42 pf mean up to the inverter's switching point of 0.67 v at tt
xtimesrc timer divide vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ two fingers, about 1.5 na, so about 0.19 ms to the switching point
xtimeclr timer active_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the timer at zero while inactive
xtimerise timer rangeh riseclr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears on a rising range edge
xtimerisd riseclr delay_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series half
xtimefall timer rangeb fallclr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears on a falling range edge
xtimefald fallclr delay vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series half
xtimelon timing timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so the slow edge draws little through the inverter
xtimelop timing timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, as xtimelon

* range edge delay
xrdelay rangeh delayrc vss sky130_fd_pr__res_high_po w=0.5 l=100 $ about 70 kohm into 200 ff, an edge pulse near 15 ns
xcdelay delayrc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 ff
xdlybn delay_b delayrc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control, minimum size
xdlybp delay_b delayrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static control, minimum size
xdlyn delay delay_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control, minimum size
xdlyp delay delay_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static control, minimum size

* fast-mode select
* the fast tail is off while inactive, since through xreset it would hold vint several mv off the reset level
xfastp1 fastmid timing vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor of timing and window
xfastp2 fast_b window fastmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series half of the nor
xfastp3 fast_b active vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the fast tail off while inactive
xfastn1 fast_b timing fastfoot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control, minimum size
xfastn2 fast_b window fastfoot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control, minimum size
xfastn3 fastfoot active vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series with both, twice as wide

* gain control
* an eighth of every unit less an eighth of the sink, so the control follows the net injected current,
* which at balance is the mean photocurrent whatever the tias' gain
xcopy gcnet gate copysrc vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=1.74 pd=14.6 ps=14.6 $ an eighth of xinject
xcopysupply copysupply active_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ an eighth of xsupply
xcopydeg copysupply copysrc vss sky130_fd_pr__res_high_po w=2 l=79 $ about 13.3 kohm, eight times xdeg
xcopylow gcnet gate copylowsrc vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=1.74 pd=14.6 ps=14.6 $ an eighth of xinjectlow
xcopylowdeg copylowside copylowsrc vss sky130_fd_pr__res_high_po w=2 l=79 $ as xcopydeg
xcopylowsw copylowside rangeh copysupply vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ an eighth of xlowsw
xcopybank gcnet gatebank copybanksrc vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=10 ad=8.7 as=8.7 pd=73 ps=73 $ an eighth of the five bank units
xcopybankdeg copybanksupply copybanksrc vss sky130_fd_pr__res_high_po w=2 l=14 $ about 2.7 kohm, eight fifths of xdeg
xcopybanksupply copybanksupply link_b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=43 ps=43 $ an eighth of xbanksupply, so the copy counts the bank only while it is linked
xgcsink gcnet vbn gcsinkdeg vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ an eighth of xsink
xgcsinkdeg gcsinkdeg gcsinksw vss sky130_fd_pr__res_high_po w=1 l=64 $ about 24 kohm, eight times xsinkdeg
xgcsinksw gcsinksw active vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsinksw

* net current, folded to vdd at a sixteenth
xgcdiode gcnet gcnet vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ takes the net copy and holds gcnet near the injection's drain level
xgcfold gcmirror gcnet vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ half of xgcdiode; long, so its drain's level moves the ratio little
xgcmirror gcmirror gcmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=5.8 pd=43 ps=43 $ wide for a low vdsat, so gc can reach 1.45 v at ss_hot; l 1 against the drains' unequal levels

* control voltage
* gc sits a follower's vsg above ref_in, which follows the tias' input level over the corners;
* below the onset xgconset wins and gc falls to vss
xgcsource gc gcmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=5.8 pd=43 ps=43 $ a sixteenth of the net injected current
xgconset gc vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ about 3 ua, an onset near 35 ua of net current
xgcfollow vss gcsense gc gc sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=9.28 pd=73.2 ps=73.2 $ in its own well; wide and long, so its vsg rises steeply just above the onset and slowly up to the clamp
xgcsense inject gcsense vss sky130_fd_pr__res_high_po w=0.5 l=60 $ about 40 kohm, keeps the follower's gate capacitance off ref_in above a few mhz
xgcoff gc active_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the shunts off while inactive
xgccap gc vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pf, holds gc against the signal that the shunts' gate-drain capacitance couples in

* wire load, estimate
cwinject inject vss 10f
cwsensep gp vss 5f
cwsensen gn vss 5f
.ends
