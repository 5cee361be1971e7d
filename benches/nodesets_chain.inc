* nodesets_chain.inc   first guess for the chain's control loops (generated)
* Written by benches/nodesets.py from the operating point of the sp
* deck at tt, -40 C, 1.62 V, code 0, with the shifter
* at xdut.xshift; do not edit by hand.
.nodeset v(xdut.xshift.vret) = 0.873625
.nodeset v(xdut.xshift.vctl) = 0.100525
.nodeset v(xdut.xshift.vdac) = 0.100299
.nodeset v(xdut.xshift.vmid) = 0.449447
.nodeset v(xdut.xshift.ib) = 0.711905
.nodeset v(xdut.xshift.xbuf.ba) = 0.475043
.nodeset v(xdut.xshift.xbuf.bb) = 0.393178
.nodeset v(xdut.xshift.xbuf.tail) = 0.849635
.nodeset v(xdut.xshift.xbuf.d1) = 0.508529
.nodeset v(xdut.xshift.xbuf.n1) = 0.513594
.nodeset v(xdut.xshift.xbuf.cz) = 0.513594
.nodeset v(xdut.xshift.xbuf.xrz.rb) = 0.513594
.nodeset v(xdut.xshift.xbias.nc) = 0.773145
.nodeset v(xdut.xshift.xbias.pb) = 0.429335
.nodeset v(xdut.xshift.xbias.nb) = 0.585778
.nodeset v(xdut.xshift.xbias.d2) = 0.139507
.nodeset v(xdut.xshift.xbias.rs) = 0.0348042
.nodeset v(xdut.xshift.xbias.xr1.rb) = 0.033421
.nodeset v(xdut.xshift.xbias.xrn.rb) = 0.771767
.nodeset v(xdut.xshift.xbias.nb2) = 0.718486
.nodeset v(xdut.xshift.xbias.su1) = 1.55009
.nodeset v(xdut.xshift.xbias.su2) = 1.46574
.nodeset v(xdut.xshift.xbias.su3) = 1.35263
.nodeset v(xdut.xshift.xbias.su) = 0.0110426
.nodeset v(xdut.xshift.xbias.vrep) = 1.0306
.nodeset v(xdut.xshift.xbias.ft) = 0.968827
.nodeset v(xdut.xshift.xbias.fd) = 0.624521
.nodeset v(xdut.xshift.xbias.fo) = 0.625862
.nodeset v(xdut.xshift.xbias.ga) = 1.04834
.nodeset v(xdut.xshift.xbias.gb) = 0.815364
.nodeset v(xdut.xshift.xbias.da) = 0.485387
.nodeset v(xdut.xshift.xbias.db) = 0.529098
.nodeset v(xdut.xshift.xbias.xrs.rb) = 1.0478
.nodeset v(xdut.xshift.xbias.ca) = 0.172222
.nodeset v(xdut.xshift.xbias.gt) = 0.0374969
.nodeset v(xdut.xshift.xbias.cb) = 0.125588
.nodeset v(xdut.xshift.xbias.x) = 1.03321
.nodeset v(xdut.xshift.xbias.gm) = 0.18238
.nodeset v(xdut.xshift.xbias.s9) = 1.38007
.nodeset v(xdut.xshift.xbias.s10) = 1.38089
.nodeset v(xdut.xshift.xbias.xrg9.rb) = 1.61959
.nodeset v(xdut.xshift.xbias.xrg10.rb) = 1.61959
.nodeset v(xdut.xshift.xbias.q) = 0.61915
.nodeset v(xdut.xshift.xbias.dp) = 0.558106
.nodeset v(xdut.xshift.xbias.xrp.rb) = 0.556926
.nodeset v(xdut.xshift.xbias.dt) = 0.310183
.nodeset v(xdut.xshift.xbias.dc1) = 0.422159
.nodeset v(xdut.xshift.xbias.dc2) = 0.421154
.nodeset v(xdut.xshift.xbias.dg) = 0.798843
.nodeset v(xdut.xshift.xbias.ds3) = 1.45688
.nodeset v(xdut.xshift.xbias.dd) = 0.943743
.nodeset v(xdut.xshift.xbias.ds4) = 1.45587
.nodeset v(xdut.xshift.xbias.xrd.rb) = 0.938618
.nodeset v(xdut.xshift.xbias.xrf.rb) = 0.873938
