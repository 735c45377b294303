dcoc_caps: small-signal capacitance of the integrator's and the timer's gate-oxide capacitors against their voltage
.param vint=0.69 vtimer=0.5 vend=0.67

* the six integrator devices of clevo_dcoc, gate on vint, the rest on vss
vint nint 0 dc {vint} ac 1
xcint1 0 nint 0 0 sky130_fd_pr__nfet_01v8 w=100 l=20 nf=5 ad=8.7 as=8.7 pd=62 ps=62
xcint2 0 nint 0 0 sky130_fd_pr__nfet_01v8 w=100 l=20 nf=5 ad=8.7 as=8.7 pd=62 ps=62
xcint3 0 nint 0 0 sky130_fd_pr__nfet_01v8 w=100 l=20 nf=5 ad=8.7 as=8.7 pd=62 ps=62
xcint4 0 nint 0 0 sky130_fd_pr__nfet_01v8 w=100 l=20 nf=5 ad=8.7 as=8.7 pd=62 ps=62
xcint5 0 nint 0 0 sky130_fd_pr__nfet_01v8 w=100 l=20 nf=5 ad=8.7 as=8.7 pd=62 ps=62
xcint6 0 nint 0 0 sky130_fd_pr__nfet_01v8 w=100 l=20 nf=5 ad=8.7 as=8.7 pd=62 ps=62

* the timer's capacitor and its inverter
vtimer ntimer 0 dc {vtimer} ac 1
xtimecap 0 ntimer 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
vramp nramp 0 pwl(0 0 1m {vend})
xtimecopy 0 nramp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
vdd vdd 0 {vdd}
vsweep nsweep 0 0
xtimelon timing nsweep 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtimelop timing nsweep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
set num_threads=1

* capacitance at 1 khz, c = im(i)/(2 pi f) for 1 v of ac
foreach v 0.47 0.6 0.69 0.8 0.95
  alterparam vint=$v
  reset
  ac lin 1 1k 1k
  let cint_pf = abs(imag(i(vint)))/(2*pi*1e3)*1e12
  echo "cint_pf at $v v = $&cint_pf"
end

* the inverter's switching point, where timing crosses half the supply
dc vsweep 0 1.98 0.002
let half = v(vdd)[0]/2
let vswitch = -1
meas dc vswitch when v(timing)=half fall=1
set switch = "$&vswitch"

foreach v 0 0.2 0.4 0.6 0.8 1.0
  alterparam vtimer=$v
  reset
  ac lin 1 1k 1k
  let ctimer_ff = abs(imag(i(vtimer)))/(2*pi*1e3)*1e15
  echo "ctimer_ff at $v v = $&ctimer_ff"
end

* charge from 0 v to the switching point over that voltage, the capacitance that sets the timer
alterparam vend=$switch
reset
tran 1u 1m
meas tran qtimer integ i(vramp) from=0 to=1m
let switch_v = $switch
let ctimer_mean_ff = abs(qtimer)/switch_v*1e15
echo "switch_v = $&switch_v"
echo "ctimer_mean_ff = $&ctimer_mean_ff"
.endc
.end
