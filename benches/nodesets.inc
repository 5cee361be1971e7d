* nodesets.inc   first guess for the control loops (generated)
* Written by benches/nodesets.py from the operating point of the sp
* deck at tt, -40 C, 1.62 V, code 0; do not edit by hand.
.nodeset v(xdut.vret) = 0.873625
.nodeset v(xdut.vctl) = 0.100525
.nodeset v(xdut.vdac) = 0.100299
.nodeset v(xdut.vmid) = 0.449447
.nodeset v(xdut.ib) = 0.711905
.nodeset v(xdut.xbuf.ba) = 0.475043
.nodeset v(xdut.xbuf.bb) = 0.393178
.nodeset v(xdut.xbuf.tail) = 0.849635
.nodeset v(xdut.xbuf.d1) = 0.508529
.nodeset v(xdut.xbuf.n1) = 0.513594
.nodeset v(xdut.xbuf.cz) = 0.513594
.nodeset v(xdut.xbuf.xrz.rb) = 0.513594
.nodeset v(xdut.xbias.nc) = 0.773145
.nodeset v(xdut.xbias.pb) = 0.429335
.nodeset v(xdut.xbias.nb) = 0.585778
.nodeset v(xdut.xbias.d2) = 0.139507
.nodeset v(xdut.xbias.rs) = 0.0348042
.nodeset v(xdut.xbias.xr1.rb) = 0.033421
.nodeset v(xdut.xbias.xrn.rb) = 0.771767
.nodeset v(xdut.xbias.nb2) = 0.718486
.nodeset v(xdut.xbias.su1) = 1.55009
.nodeset v(xdut.xbias.su2) = 1.46574
.nodeset v(xdut.xbias.su3) = 1.35263
.nodeset v(xdut.xbias.su) = 0.0110426
.nodeset v(xdut.xbias.vrep) = 1.0306
.nodeset v(xdut.xbias.ft) = 0.968827
.nodeset v(xdut.xbias.fd) = 0.624521
.nodeset v(xdut.xbias.fo) = 0.625862
.nodeset v(xdut.xbias.ga) = 1.04834
.nodeset v(xdut.xbias.gb) = 0.815364
.nodeset v(xdut.xbias.da) = 0.485387
.nodeset v(xdut.xbias.db) = 0.529098
.nodeset v(xdut.xbias.xrs.rb) = 1.0478
.nodeset v(xdut.xbias.ca) = 0.172222
.nodeset v(xdut.xbias.gt) = 0.0374969
.nodeset v(xdut.xbias.cb) = 0.125588
.nodeset v(xdut.xbias.x) = 1.03321
.nodeset v(xdut.xbias.gm) = 0.18238
.nodeset v(xdut.xbias.s9) = 1.38007
.nodeset v(xdut.xbias.s10) = 1.38089
.nodeset v(xdut.xbias.xrg9.rb) = 1.61959
.nodeset v(xdut.xbias.xrg10.rb) = 1.61959
.nodeset v(xdut.xbias.q) = 0.61915
.nodeset v(xdut.xbias.dp) = 0.558106
.nodeset v(xdut.xbias.xrp.rb) = 0.556926
.nodeset v(xdut.xbias.dt) = 0.310183
.nodeset v(xdut.xbias.dc1) = 0.422159
.nodeset v(xdut.xbias.dc2) = 0.421154
.nodeset v(xdut.xbias.dg) = 0.798843
.nodeset v(xdut.xbias.ds3) = 1.45688
.nodeset v(xdut.xbias.dd) = 0.943743
.nodeset v(xdut.xbias.ds4) = 1.45587
.nodeset v(xdut.xbias.xrd.rb) = 0.938618
.nodeset v(xdut.xbias.xrf.rb) = 0.873938
