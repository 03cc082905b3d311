* 3.472 GHz input clock and a defined divider start, for the testbenches that run from CKP/CKN
* The instance of the IP must be named xdut.

* clock at the 300 mV differential minimum, 100 ohm per side
* The phase reader's grid starts at the middle of the first rising edge, 1.025 ns.
vckp ckp_source 0 pulse(0.525 0.675 1n 50p 50p 94p 288p)
vckn ckn_source 0 pulse(0.675 0.525 1n 50p 50p 94p 288p)
rckp ckp_source ckp 100
rckn ckn_source ckn 100

* defined divider start
.ic v(xdut.xdiv.s1m)={vdd} v(xdut.xdiv.s1mb)={vdd-0.3} v(xdut.xdiv.s1s)={vdd} v(xdut.xdiv.s1sb)={vdd-0.3}
.ic v(xdut.xdiv.s2ip)={vdd} v(xdut.xdiv.s2in)={vdd-0.3} v(xdut.xdiv.s2q)={vdd} v(xdut.xdiv.s2qb)={vdd-0.3}
.ic v(xdut.p0)={vdd} v(xdut.p180)={vdd-0.3} v(xdut.p45)={vdd} v(xdut.p225)={vdd-0.3}
.ic v(xdut.p90)={vdd} v(xdut.p270)={vdd-0.3} v(xdut.p135)={vdd} v(xdut.p315)={vdd-0.3}
