Core decisions on one and two unit pulses
.option num_threads=1

VDD vdd 0 {vdd}

* bias diodes at the 10 uA reference of the bias generator
Ibt vdd vbt 10u
XDbt vbt vbt 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ibc vdd vbc 10u
XDbc vbc vbc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* main input: 0.5 pF summing wire, 0.8 u pedestal, then one unit at 20 ns and two at 40 ns
XCsum in 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
Iped in 0 16u
Ipix in 0 pwl(0 0 20n 0 20.08n 20u 22.5n 20u 22.58n 0 40n 0 40.08n 40u 42.5n 40u 42.58n 0)

* replica inputs at trim code 16: 1.3 u and 2.3 u
Ione in_one 0 26u
Istrobe in_strobe 0 46u

* device under test, each decision loaded by 20 fF
Xcore in in_one in_strobe dec_one dec_strobe out_main out_one out_strobe vbt vbc vdd 0 core
Cdec_one dec_one 0 20f
Cdec_strobe dec_strobe 0 20f

.save v(vdd) v(dec_one) v(dec_strobe)

.control
set num_threads=1
tran 5p 55n

meas tran supply avg v(vdd) from=12n to=19n
let half = supply/2
meas tran idle_one max v(dec_one) from=12n to=19n
meas tran idle_strobe max v(dec_strobe) from=12n to=19n
meas tran single_one max v(dec_one) from=20n to=32n
meas tran single_strobe max v(dec_strobe) from=20n to=32n
meas tran pair_strobe max v(dec_strobe) from=40n to=52n

* each decision is judged from its own window, so every measure above always finds a value
let idle_decisions = (idle_one gt half) + (idle_strobe gt half)
let single_gives_one = single_one gt half
let single_gives_strobe = single_strobe gt half
let pair_gives_strobe = pair_strobe gt half
echo idle_decisions = $&idle_decisions
echo single_gives_one = $&single_gives_one
echo single_gives_strobe = $&single_gives_strobe
echo pair_gives_strobe = $&pair_gives_strobe
.endc
.end
