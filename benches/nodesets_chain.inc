* nodesets_chain.inc   first guess for the chain's control loops (generated)
* Written by benches/nodesets.py from the operating point of the sp
* deck at tt, -40 C, 1.62 V, code 0, with the shifter
* at xdut.xshift; do not edit by hand.
.nodeset v(xdut.xshift.vret) = 0.890187
.nodeset v(xdut.xshift.vctl) = 0.100525
.nodeset v(xdut.xshift.vdac) = 0.100299
.nodeset v(xdut.xshift.vmid) = 0.449447
.nodeset v(xdut.xshift.ib) = 0.711894
.nodeset v(xdut.xshift.xbuf.ba) = 0.475052
.nodeset v(xdut.xshift.xbuf.bb) = 0.393192
.nodeset v(xdut.xshift.xbuf.tail) = 0.849627
.nodeset v(xdut.xshift.xbuf.d1) = 0.508522
.nodeset v(xdut.xshift.xbuf.n1) = 0.513586
.nodeset v(xdut.xshift.xbuf.cz) = 0.513586
.nodeset v(xdut.xshift.xbuf.xrz.rb) = 0.513586
.nodeset v(xdut.xshift.xbias.nc) = 0.773102
.nodeset v(xdut.xshift.xbias.pb) = 0.429347
.nodeset v(xdut.xshift.xbias.nb) = 0.585771
.nodeset v(xdut.xshift.xbias.d2) = 0.184096
.nodeset v(xdut.xshift.xbias.rs) = 0.035375
.nodeset v(xdut.xshift.xbias.xr1.rb) = 0.0339921
.nodeset v(xdut.xshift.xbias.xrn.rb) = 0.771725
.nodeset v(xdut.xshift.xbias.nb2) = 0.718474
.nodeset v(xdut.xshift.xbias.su1) = 1.55009
.nodeset v(xdut.xshift.xbias.su2) = 1.46574
.nodeset v(xdut.xshift.xbias.su3) = 1.35263
.nodeset v(xdut.xshift.xbias.su) = 0.0110444
.nodeset v(xdut.xshift.xbias.vrep) = 1.05335
.nodeset v(xdut.xshift.xbias.ft) = 0.968801
.nodeset v(xdut.xshift.xbias.fd) = 0.624527
.nodeset v(xdut.xshift.xbias.fo) = 0.62584
.nodeset v(xdut.xshift.xbias.ga) = 1.04832
.nodeset v(xdut.xshift.xbias.gb) = 0.815358
.nodeset v(xdut.xshift.xbias.da) = 0.485374
.nodeset v(xdut.xshift.xbias.db) = 0.529093
.nodeset v(xdut.xshift.xbias.xrs.rb) = 1.04778
.nodeset v(xdut.xshift.xbias.ca) = 0.172316
.nodeset v(xdut.xshift.xbias.gt) = 0.0374909
.nodeset v(xdut.xshift.xbias.cb) = 0.125574
.nodeset v(xdut.xshift.xbias.x) = 1.04977
.nodeset v(xdut.xshift.xbias.gm) = 0.18235
.nodeset v(xdut.xshift.xbias.s9) = 1.38004
.nodeset v(xdut.xshift.xbias.s10) = 1.38089
.nodeset v(xdut.xshift.xbias.xrg9.rb) = 1.61959
.nodeset v(xdut.xshift.xbias.xrg10.rb) = 1.61959
.nodeset v(xdut.xshift.xbias.q) = 0.619154
.nodeset v(xdut.xshift.xbias.dp) = 0.558072
.nodeset v(xdut.xshift.xbias.xrp.rb) = 0.556892
.nodeset v(xdut.xshift.xbias.dt) = 0.328103
.nodeset v(xdut.xshift.xbias.dd) = 0.420691
.nodeset v(xdut.xshift.xbias.xrf.rb) = 0.8905
