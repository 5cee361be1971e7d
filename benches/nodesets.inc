* nodesets.inc   first guess for the control loops (generated)
* Written by benches/nodesets.py from the operating point of the sp
* deck at tt, -40 C, 1.62 V, code 0; do not edit by hand.
.nodeset v(xdut.vret) = 0.876076
.nodeset v(xdut.vctl) = 0.100524
.nodeset v(xdut.vdac) = 0.100299
.nodeset v(xdut.vmid) = 0.449447
.nodeset v(xdut.ib) = 0.713126
.nodeset v(xdut.xbuf.ba) = 0.473989
.nodeset v(xdut.xbuf.bb) = 0.391696
.nodeset v(xdut.xbuf.tail) = 0.850482
.nodeset v(xdut.xbuf.d1) = 0.509313
.nodeset v(xdut.xbuf.n1) = 0.514379
.nodeset v(xdut.xbuf.cz) = 0.514379
.nodeset v(xdut.xbuf.xrz.rb) = 0.514379
.nodeset v(xdut.xbias.nc) = 0.76173
.nodeset v(xdut.xbias.pb) = 0.428021
.nodeset v(xdut.xbias.sp2a) = 1.5859
.nodeset v(xdut.xbias.sp2b) = 1.5859
.nodeset v(xdut.xbias.nb) = 0.583906
.nodeset v(xdut.xbias.d2) = 0.141208
.nodeset v(xdut.xbias.rs) = 0.0339823
.nodeset v(xdut.xbias.xr1.rb) = 0.0326317
.nodeset v(xdut.xbias.xrn.rb) = 0.760422
.nodeset v(xdut.xbias.nb2) = 0.719762
.nodeset v(xdut.xbias.su1) = 1.55009
.nodeset v(xdut.xbias.su2) = 1.46574
.nodeset v(xdut.xbias.su3) = 1.35263
.nodeset v(xdut.xbias.su) = 0.0108541
.nodeset v(xdut.xbias.vrep) = 1.03123
.nodeset v(xdut.xbias.ft) = 0.969847
.nodeset v(xdut.xbias.fd) = 0.62538
.nodeset v(xdut.xbias.fo) = 0.626725
.nodeset v(xdut.xbias.ga) = 1.05005
.nodeset v(xdut.xbias.gb) = 0.815968
.nodeset v(xdut.xbias.da) = 0.486772
.nodeset v(xdut.xbias.db) = 0.529591
.nodeset v(xdut.xbias.xrs.rb) = 1.04951
.nodeset v(xdut.xbias.ca) = 0.172592
.nodeset v(xdut.xbias.gt) = 0.0379677
.nodeset v(xdut.xbias.cb) = 0.126688
.nodeset v(xdut.xbias.x) = 1.03375
.nodeset v(xdut.xbias.gm) = 0.183229
.nodeset v(xdut.xbias.s9) = 1.38067
.nodeset v(xdut.xbias.s10) = 1.38149
.nodeset v(xdut.xbias.xrg9.rb) = 1.61959
.nodeset v(xdut.xbias.xrg10.rb) = 1.61959
.nodeset v(xdut.xbias.q) = 0.619045
.nodeset v(xdut.xbias.dp) = 0.555469
.nodeset v(xdut.xbias.st1a) = 1.58593
.nodeset v(xdut.xbias.st1b) = 1.58593
.nodeset v(xdut.xbias.st2a) = 0.0185549
.nodeset v(xdut.xbias.st2b) = 0.0185549
.nodeset v(xdut.xbias.xrp.rb) = 0.554307
.nodeset v(xdut.xbias.st3a) = 1.58595
.nodeset v(xdut.xbias.st3b) = 1.58595
.nodeset v(xdut.xbias.st4a) = 0.0187584
.nodeset v(xdut.xbias.st4b) = 0.0187584
.nodeset v(xdut.xbias.dt) = 0.309936
.nodeset v(xdut.xbias.dc1) = 0.421928
.nodeset v(xdut.xbias.dc2) = 0.421076
.nodeset v(xdut.xbias.dg) = 0.794267
.nodeset v(xdut.xbias.ds3) = 1.45419
.nodeset v(xdut.xbias.dd) = 0.942354
.nodeset v(xdut.xbias.ds4) = 1.45323
.nodeset v(xdut.xbias.xrd.rb) = 0.937116
.nodeset v(xdut.xbias.xrf.rb) = 0.876385
