* nodesets.inc   first guess for the control loops (generated)
* Written by benches/nodesets.py from the operating point of the sp
* deck at tt, code 0; do not edit by hand.
.nodeset v(xdut.vret) = 0.90881
.nodeset v(xdut.vctl) = 0.100628
.nodeset v(xdut.vdac) = 0.100291
.nodeset v(xdut.vmid) = 0.449458
.nodeset v(xdut.ib) = 0.693068
.nodeset v(xdut.xbuf.ba) = 0.75123
.nodeset v(xdut.xbuf.bb) = 0.645436
.nodeset v(xdut.xbuf.tail) = 0.78099
.nodeset v(xdut.xbuf.d1) = 0.471159
.nodeset v(xdut.xbuf.n1) = 0.478272
.nodeset v(xdut.xbuf.cz) = 0.478272
.nodeset v(xdut.xbuf.xrz.rb) = 0.478272
.nodeset v(xdut.xbias.nb) = 0.699018
.nodeset v(xdut.xbias.pb) = 0.691687
.nodeset v(xdut.xbias.rs) = 0.0701982
.nodeset v(xdut.xbias.xr1.rb) = 0.0684505
.nodeset v(xdut.xbias.su1) = 1.70051
.nodeset v(xdut.xbias.su2) = 1.5809
.nodeset v(xdut.xbias.su3) = 1.4214
.nodeset v(xdut.xbias.su) = 0.0168315
.nodeset v(xdut.xbias.vrep) = 0.993212
.nodeset v(xdut.xbias.ft) = 0.931753
.nodeset v(xdut.xbias.fd) = 0.611229
.nodeset v(xdut.xbias.fo) = 0.613076
.nodeset v(xdut.xbias.ga) = 1.07402
.nodeset v(xdut.xbias.gb) = 0.83192
.nodeset v(xdut.xbias.da) = 0.515357
.nodeset v(xdut.xbias.db) = 0.554057
.nodeset v(xdut.xbias.xrs.rb) = 1.07348
.nodeset v(xdut.xbias.ca) = 0.216542
.nodeset v(xdut.xbias.gt) = 0.0600332
.nodeset v(xdut.xbias.cb) = 0.184776
.nodeset v(xdut.xbias.x) = 0.992705
.nodeset v(xdut.xbias.gm) = 0.789913
.nodeset v(xdut.xbias.q) = 0.54825
.nodeset v(xdut.xbias.dp) = 0.550131
.nodeset v(xdut.xbias.xrp.rb) = 0.549062
.nodeset v(xdut.xbias.dt) = 0.309349
.nodeset v(xdut.xbias.dd) = 0.68485
.nodeset v(xdut.xbias.xrf.rb) = 0.908988
