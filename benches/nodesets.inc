* nodesets.inc   first guess for the control loops (generated)
* Written by benches/nodesets.py from the operating point of the sp
* deck at tt, code 0; do not edit by hand.
.nodeset v(xdut.vret) = 0.9039
.nodeset v(xdut.vctl) = 0.100627
.nodeset v(xdut.vdac) = 0.100291
.nodeset v(xdut.vmid) = 0.449458
.nodeset v(xdut.ib) = 0.691564
.nodeset v(xdut.xbuf.ba) = 0.752539
.nodeset v(xdut.xbuf.bb) = 0.647299
.nodeset v(xdut.xbuf.tail) = 0.779986
.nodeset v(xdut.xbuf.d1) = 0.470263
.nodeset v(xdut.xbuf.n1) = 0.477359
.nodeset v(xdut.xbuf.cz) = 0.477359
.nodeset v(xdut.xbuf.xrz.rb) = 0.477359
.nodeset v(xdut.xbias.nc) = 0.77485
.nodeset v(xdut.xbias.pb) = 0.69333
.nodeset v(xdut.xbias.nb) = 0.535312
.nodeset v(xdut.xbias.d2) = 0.231187
.nodeset v(xdut.xbias.rs) = 0.0450418
.nodeset v(xdut.xbias.xr1.rb) = 0.0433292
.nodeset v(xdut.xbias.xrn.rb) = 0.773139
.nodeset v(xdut.xbias.nb2) = 0.69746
.nodeset v(xdut.xbias.su1) = 1.70051
.nodeset v(xdut.xbias.su2) = 1.5809
.nodeset v(xdut.xbias.su3) = 1.4214
.nodeset v(xdut.xbias.su) = 0.0171011
.nodeset v(xdut.xbias.vrep) = 0.992438
.nodeset v(xdut.xbias.ft) = 0.930393
.nodeset v(xdut.xbias.fd) = 0.610174
.nodeset v(xdut.xbias.fo) = 0.61201
.nodeset v(xdut.xbias.ga) = 0.977726
.nodeset v(xdut.xbias.gb) = 0.734187
.nodeset v(xdut.xbias.da) = 0.425776
.nodeset v(xdut.xbias.db) = 0.467642
.nodeset v(xdut.xbias.xrs.rb) = 0.977178
.nodeset v(xdut.xbias.ca) = 0.224376
.nodeset v(xdut.xbias.gt) = 0.0680851
.nodeset v(xdut.xbias.cb) = 0.186743
.nodeset v(xdut.xbias.x) = 0.991929
.nodeset v(xdut.xbias.gm) = 0.614975
.nodeset v(xdut.xbias.s9) = 1.64943
.nodeset v(xdut.xbias.s10) = 1.64977
.nodeset v(xdut.xbias.xrg9.rb) = 1.79975
.nodeset v(xdut.xbias.xrg10.rb) = 1.79975
.nodeset v(xdut.xbias.q) = 0.538717
.nodeset v(xdut.xbias.dp) = 0.54432
.nodeset v(xdut.xbias.xrp.rb) = 0.543202
.nodeset v(xdut.xbias.dt) = 0.30954
.nodeset v(xdut.xbias.dd) = 0.686316
.nodeset v(xdut.xbias.xrf.rb) = 0.904068
