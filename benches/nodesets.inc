* nodesets.inc   first guess for the control loops (generated)
* Written by benches/nodesets.py from the operating point of the sp
* deck at tt, code 0; do not edit by hand.
.nodeset v(xdut.vret) = 0.903887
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
.nodeset v(xdut.xbias.ga) = 1.07234
.nodeset v(xdut.xbias.gb) = 0.831009
.nodeset v(xdut.xbias.da) = 0.513972
.nodeset v(xdut.xbias.db) = 0.553379
.nodeset v(xdut.xbias.xrs.rb) = 1.07179
.nodeset v(xdut.xbias.ca) = 0.221733
.nodeset v(xdut.xbias.gt) = 0.0654313
.nodeset v(xdut.xbias.cb) = 0.189481
.nodeset v(xdut.xbias.x) = 0.991795
.nodeset v(xdut.xbias.gm) = 0.800527
.nodeset v(xdut.xbias.q) = 0.538717
.nodeset v(xdut.xbias.dp) = 0.54432
.nodeset v(xdut.xbias.xrp.rb) = 0.543202
.nodeset v(xdut.xbias.dt) = 0.309484
.nodeset v(xdut.xbias.dd) = 0.686218
.nodeset v(xdut.xbias.xrf.rb) = 0.904038
