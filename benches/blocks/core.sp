Core decisions for one and two pixels
.option num_threads=1 method=gear
.include $ROOT/spice/core.sp

VDD vdd 0 {vdd}
Vcore vdd_core 0 {vdd}
Xbias VBN VBD VBT VBC 0 0 0 0 vdd vdd 0 bias_gen

* main input network
Xcal sum 0 0 VBN vdd 0 cal_inject
XCsum sum 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
Vsense sum pix 0
Xpix0 pix en_a VBN 0 unit_source
Xpix1 pix en_b VBN 0 unit_source
Xpix2 pix 0 VBN 0 unit_source
Xpix3 pix 0 VBN 0 unit_source
Xpix4 pix 0 VBN 0 unit_source
Xpix5 pix 0 VBN 0 unit_source
Xpix6 pix 0 VBN 0 unit_source
Xpix7 pix 0 VBN 0 unit_source
Xpix8 pix 0 VBN 0 unit_source
Xpix9 pix 0 VBN 0 unit_source
Xpix10 pix 0 VBN 0 unit_source
Xpix11 pix 0 VBN 0 unit_source

* replicas at code 16
Xtrim_one in_one 0 0 0 0 vdd VBN vdd 0 trim_dac thr=0.5
Xtrim_strobe in_strobe 0 0 0 0 vdd VBN vdd 0 trim_dac thr=1.5

* one pixel at 30 ns, two aligned at 60 ns, with 80 ps edges
Va en_a_src 0 pwl(0 0 30n 0 30.08n {vdd} 32.5n {vdd} 32.58n 0 60n 0 60.08n {vdd} 62.5n {vdd} 62.58n 0)
Ren_a en_a_src en_a 1k
Vb en_b_src 0 pwl(0 0 60n 0 60.08n {vdd} 62.5n {vdd} 62.58n 0)
Ren_b en_b_src en_b 1k

* device under test, each decision loaded by 20 fF and a kit inverter
Xcore sum in_one in_strobe dec_one dec_strobe out_main out_one out_strobe VBT VBC vdd_core 0 core
Cdec_one dec_one 0 20f
Xload_one dec_one 0 0 vdd vdd load_one sky130_fd_sc_hd__inv_1
Cdec_strobe dec_strobe 0 20f
Xload_strobe dec_strobe 0 0 vdd vdd load_strobe sky130_fd_sc_hd__inv_1

.save v(vdd) v(dec_one) v(dec_strobe) i(Vsense) i(Vcore)

.control
set num_threads=1
tran 5p 90n 0 20p

* idle state and current
meas tran supply avg v(vdd) from=20n to=29n
let half = supply/2
meas tran idle_current avg i(Vcore) from=20n to=29n
let idle_ma = -idle_current*1e3
meas tran idle_one max v(dec_one) from=20n to=29n
meas tran idle_strobe max v(dec_strobe) from=20n to=29n

* one pixel
meas tran single_one max v(dec_one) from=30n to=45n
meas tran single_strobe max v(dec_strobe) from=30n to=45n
meas tran single_edge when i(Vsense)=10u rise=1 from=29n
meas tran single_dec when v(dec_one)=half rise=1 from=29n

* two aligned pixels
meas tran pair_one max v(dec_one) from=60n to=75n
meas tran pair_strobe max v(dec_strobe) from=60n to=75n
meas tran pair_edge when i(Vsense)=20u rise=1 from=59n
meas tran pair_dec when v(dec_strobe)=half rise=1 from=59n

let single_gives_one = single_one gt half
let single_gives_strobe = single_strobe gt half
let pair_gives_one = pair_one gt half
let pair_gives_strobe = pair_strobe gt half
let idle_decisions = (idle_one gt half) + (idle_strobe gt half)
let latency_one_ns = (single_dec - single_edge)*1e9
let latency_strobe_ns = (pair_dec - pair_edge)*1e9

echo idle_ma = $&idle_ma
echo idle_decisions = $&idle_decisions
echo single_gives_one = $&single_gives_one
echo single_gives_strobe = $&single_gives_strobe
echo pair_gives_one = $&pair_gives_one
echo pair_gives_strobe = $&pair_gives_strobe
echo latency_one_ns = $&latency_one_ns
echo latency_strobe_ns = $&latency_strobe_ns
.endc
.end
