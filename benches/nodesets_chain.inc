* nodesets_chain.inc   first guess for the chain's control loops (generated)
* Written by benches/nodesets.py from the operating point of the sp
* deck at tt, -40 C, 1.62 V, code 0, with the shifter
* at xdut.xshift; do not edit by hand.
.nodeset v(xdut.xshift.vret) = 0.876076
.nodeset v(xdut.xshift.vctl) = 0.100524
.nodeset v(xdut.xshift.vdac) = 0.100299
.nodeset v(xdut.xshift.vmid) = 0.449447
.nodeset v(xdut.xshift.ib) = 0.713126
.nodeset v(xdut.xshift.xbuf.ba) = 0.473989
.nodeset v(xdut.xshift.xbuf.bb) = 0.391696
.nodeset v(xdut.xshift.xbuf.tail) = 0.850482
.nodeset v(xdut.xshift.xbuf.d1) = 0.509313
.nodeset v(xdut.xshift.xbuf.n1) = 0.514379
.nodeset v(xdut.xshift.xbuf.cz) = 0.514379
.nodeset v(xdut.xshift.xbuf.xrz.rb) = 0.514379
.nodeset v(xdut.xshift.xbias.nc) = 0.76173
.nodeset v(xdut.xshift.xbias.pb) = 0.428021
.nodeset v(xdut.xshift.xbias.sp2a) = 1.5859
.nodeset v(xdut.xshift.xbias.sp2b) = 1.5859
.nodeset v(xdut.xshift.xbias.nb) = 0.583906
.nodeset v(xdut.xshift.xbias.d2) = 0.141208
.nodeset v(xdut.xshift.xbias.rs) = 0.0339823
.nodeset v(xdut.xshift.xbias.xr1.rb) = 0.0326317
.nodeset v(xdut.xshift.xbias.xrn.rb) = 0.760422
.nodeset v(xdut.xshift.xbias.nb2) = 0.719762
.nodeset v(xdut.xshift.xbias.su1) = 1.55009
.nodeset v(xdut.xshift.xbias.su2) = 1.46574
.nodeset v(xdut.xshift.xbias.su3) = 1.35263
.nodeset v(xdut.xshift.xbias.su) = 0.0108541
.nodeset v(xdut.xshift.xbias.vrep) = 1.03123
.nodeset v(xdut.xshift.xbias.ft) = 0.969847
.nodeset v(xdut.xshift.xbias.fd) = 0.62538
.nodeset v(xdut.xshift.xbias.fo) = 0.626725
.nodeset v(xdut.xshift.xbias.ga) = 1.05005
.nodeset v(xdut.xshift.xbias.gb) = 0.815968
.nodeset v(xdut.xshift.xbias.da) = 0.486772
.nodeset v(xdut.xshift.xbias.db) = 0.529591
.nodeset v(xdut.xshift.xbias.xrs.rb) = 1.04951
.nodeset v(xdut.xshift.xbias.ca) = 0.172592
.nodeset v(xdut.xshift.xbias.gt) = 0.0379677
.nodeset v(xdut.xshift.xbias.cb) = 0.126688
.nodeset v(xdut.xshift.xbias.x) = 1.03375
.nodeset v(xdut.xshift.xbias.gm) = 0.183229
.nodeset v(xdut.xshift.xbias.s9) = 1.38067
.nodeset v(xdut.xshift.xbias.s10) = 1.38149
.nodeset v(xdut.xshift.xbias.xrg9.rb) = 1.61959
.nodeset v(xdut.xshift.xbias.xrg10.rb) = 1.61959
.nodeset v(xdut.xshift.xbias.q) = 0.619045
.nodeset v(xdut.xshift.xbias.dp) = 0.555469
.nodeset v(xdut.xshift.xbias.st1a) = 1.58593
.nodeset v(xdut.xshift.xbias.st1b) = 1.58593
.nodeset v(xdut.xshift.xbias.st2a) = 0.0185549
.nodeset v(xdut.xshift.xbias.st2b) = 0.0185549
.nodeset v(xdut.xshift.xbias.xrp.rb) = 0.554307
.nodeset v(xdut.xshift.xbias.st3a) = 1.58595
.nodeset v(xdut.xshift.xbias.st3b) = 1.58595
.nodeset v(xdut.xshift.xbias.st4a) = 0.0187584
.nodeset v(xdut.xshift.xbias.st4b) = 0.0187584
.nodeset v(xdut.xshift.xbias.dt) = 0.309936
.nodeset v(xdut.xshift.xbias.dc1) = 0.421928
.nodeset v(xdut.xshift.xbias.dc2) = 0.421076
.nodeset v(xdut.xshift.xbias.dg) = 0.794267
.nodeset v(xdut.xshift.xbias.ds3) = 1.45419
.nodeset v(xdut.xshift.xbias.dd) = 0.942354
.nodeset v(xdut.xshift.xbias.ds4) = 1.45323
.nodeset v(xdut.xshift.xbias.xrd.rb) = 0.937116
.nodeset v(xdut.xshift.xbias.xrf.rb) = 0.876385
