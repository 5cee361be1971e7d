* nodesets_stb.inc   first guess for the stb bench's bias copies (generated)
* Written by benches/nodesets.py from the operating point of the sp
* deck at tt, -40 C, 1.62 V, code 0, for the copies
* xbias_buf, xbias_vret, xbias_fol; do not edit by hand.
.nodeset v(xbias_buf.nc) = 0.76173
.nodeset v(xbias_buf.pb) = 0.428021
.nodeset v(xbias_buf.sp2a) = 1.5859
.nodeset v(xbias_buf.sp2b) = 1.5859
.nodeset v(xbias_buf.nb) = 0.583906
.nodeset v(xbias_buf.d2) = 0.141208
.nodeset v(xbias_buf.rs) = 0.0339823
.nodeset v(xbias_buf.xr1.rb) = 0.0326317
.nodeset v(xbias_buf.xrn.rb) = 0.760422
.nodeset v(xbias_buf.nb2) = 0.719762
.nodeset v(xbias_buf.su1) = 1.55009
.nodeset v(xbias_buf.su2) = 1.46574
.nodeset v(xbias_buf.su3) = 1.35263
.nodeset v(xbias_buf.su) = 0.0108541
.nodeset v(xbias_buf.vrep) = 1.03123
.nodeset v(xbias_buf.ft) = 0.969847
.nodeset v(xbias_buf.fd) = 0.62538
.nodeset v(xbias_buf.fo) = 0.626725
.nodeset v(xbias_buf.ga) = 1.05005
.nodeset v(xbias_buf.gb) = 0.815968
.nodeset v(xbias_buf.da) = 0.486772
.nodeset v(xbias_buf.db) = 0.529591
.nodeset v(xbias_buf.xrs.rb) = 1.04951
.nodeset v(xbias_buf.ca) = 0.172592
.nodeset v(xbias_buf.gt) = 0.0379677
.nodeset v(xbias_buf.cb) = 0.126688
.nodeset v(xbias_buf.x) = 1.03375
.nodeset v(xbias_buf.gm) = 0.183229
.nodeset v(xbias_buf.s9) = 1.38067
.nodeset v(xbias_buf.s10) = 1.38149
.nodeset v(xbias_buf.xrg9.rb) = 1.61959
.nodeset v(xbias_buf.xrg10.rb) = 1.61959
.nodeset v(xbias_buf.q) = 0.619045
.nodeset v(xbias_buf.dp) = 0.555469
.nodeset v(xbias_buf.st1a) = 1.58593
.nodeset v(xbias_buf.st1b) = 1.58593
.nodeset v(xbias_buf.st2a) = 0.0185549
.nodeset v(xbias_buf.st2b) = 0.0185549
.nodeset v(xbias_buf.xrp.rb) = 0.554307
.nodeset v(xbias_buf.st3a) = 1.58595
.nodeset v(xbias_buf.st3b) = 1.58595
.nodeset v(xbias_buf.st4a) = 0.0187584
.nodeset v(xbias_buf.st4b) = 0.0187584
.nodeset v(xbias_buf.dt) = 0.309936
.nodeset v(xbias_buf.dc1) = 0.421928
.nodeset v(xbias_buf.dc2) = 0.421076
.nodeset v(xbias_buf.dg) = 0.794267
.nodeset v(xbias_buf.ds3) = 1.45419
.nodeset v(xbias_buf.dd) = 0.942354
.nodeset v(xbias_buf.ds4) = 1.45323
.nodeset v(xbias_buf.xrd.rb) = 0.937116
.nodeset v(xbias_buf.xrf.rb) = 0.876385
.nodeset v(xbias_vret.nc) = 0.76173
.nodeset v(xbias_vret.pb) = 0.428021
.nodeset v(xbias_vret.sp2a) = 1.5859
.nodeset v(xbias_vret.sp2b) = 1.5859
.nodeset v(xbias_vret.nb) = 0.583906
.nodeset v(xbias_vret.d2) = 0.141208
.nodeset v(xbias_vret.rs) = 0.0339823
.nodeset v(xbias_vret.xr1.rb) = 0.0326317
.nodeset v(xbias_vret.xrn.rb) = 0.760422
.nodeset v(xbias_vret.nb2) = 0.719762
.nodeset v(xbias_vret.su1) = 1.55009
.nodeset v(xbias_vret.su2) = 1.46574
.nodeset v(xbias_vret.su3) = 1.35263
.nodeset v(xbias_vret.su) = 0.0108541
.nodeset v(xbias_vret.vrep) = 1.03123
.nodeset v(xbias_vret.ft) = 0.969847
.nodeset v(xbias_vret.fd) = 0.62538
.nodeset v(xbias_vret.fo) = 0.626725
.nodeset v(xbias_vret.ga) = 1.05005
.nodeset v(xbias_vret.gb) = 0.815968
.nodeset v(xbias_vret.da) = 0.486772
.nodeset v(xbias_vret.db) = 0.529591
.nodeset v(xbias_vret.xrs.rb) = 1.04951
.nodeset v(xbias_vret.ca) = 0.172592
.nodeset v(xbias_vret.gt) = 0.0379677
.nodeset v(xbias_vret.cb) = 0.126688
.nodeset v(xbias_vret.x) = 1.03375
.nodeset v(xbias_vret.gm) = 0.183229
.nodeset v(xbias_vret.s9) = 1.38067
.nodeset v(xbias_vret.s10) = 1.38149
.nodeset v(xbias_vret.xrg9.rb) = 1.61959
.nodeset v(xbias_vret.xrg10.rb) = 1.61959
.nodeset v(xbias_vret.q) = 0.619045
.nodeset v(xbias_vret.dp) = 0.555469
.nodeset v(xbias_vret.st1a) = 1.58593
.nodeset v(xbias_vret.st1b) = 1.58593
.nodeset v(xbias_vret.st2a) = 0.0185549
.nodeset v(xbias_vret.st2b) = 0.0185549
.nodeset v(xbias_vret.xrp.rb) = 0.554307
.nodeset v(xbias_vret.st3a) = 1.58595
.nodeset v(xbias_vret.st3b) = 1.58595
.nodeset v(xbias_vret.st4a) = 0.0187584
.nodeset v(xbias_vret.st4b) = 0.0187584
.nodeset v(xbias_vret.dt) = 0.309936
.nodeset v(xbias_vret.dc1) = 0.421928
.nodeset v(xbias_vret.dc2) = 0.421076
.nodeset v(xbias_vret.dg) = 0.794267
.nodeset v(xbias_vret.ds3) = 1.45419
.nodeset v(xbias_vret.dd) = 0.942354
.nodeset v(xbias_vret.ds4) = 1.45323
.nodeset v(xbias_vret.xrd.rb) = 0.937116
.nodeset v(xbias_vret.xrf.rb) = 0.876385
.nodeset v(xbias_fol.nc) = 0.76173
.nodeset v(xbias_fol.pb) = 0.428021
.nodeset v(xbias_fol.sp2a) = 1.5859
.nodeset v(xbias_fol.sp2b) = 1.5859
.nodeset v(xbias_fol.nb) = 0.583906
.nodeset v(xbias_fol.d2) = 0.141208
.nodeset v(xbias_fol.rs) = 0.0339823
.nodeset v(xbias_fol.xr1.rb) = 0.0326317
.nodeset v(xbias_fol.xrn.rb) = 0.760422
.nodeset v(xbias_fol.nb2) = 0.719762
.nodeset v(xbias_fol.su1) = 1.55009
.nodeset v(xbias_fol.su2) = 1.46574
.nodeset v(xbias_fol.su3) = 1.35263
.nodeset v(xbias_fol.su) = 0.0108541
.nodeset v(xbias_fol.vrep) = 1.03123
.nodeset v(xbias_fol.ft) = 0.969847
.nodeset v(xbias_fol.fd) = 0.62538
.nodeset v(xbias_fol.fo) = 0.626725
.nodeset v(xbias_fol.ga) = 1.05005
.nodeset v(xbias_fol.gb) = 0.815968
.nodeset v(xbias_fol.da) = 0.486772
.nodeset v(xbias_fol.db) = 0.529591
.nodeset v(xbias_fol.xrs.rb) = 1.04951
.nodeset v(xbias_fol.ca) = 0.172592
.nodeset v(xbias_fol.gt) = 0.0379677
.nodeset v(xbias_fol.cb) = 0.126688
.nodeset v(xbias_fol.x) = 1.03375
.nodeset v(xbias_fol.gm) = 0.183229
.nodeset v(xbias_fol.s9) = 1.38067
.nodeset v(xbias_fol.s10) = 1.38149
.nodeset v(xbias_fol.xrg9.rb) = 1.61959
.nodeset v(xbias_fol.xrg10.rb) = 1.61959
.nodeset v(xbias_fol.q) = 0.619045
.nodeset v(xbias_fol.dp) = 0.555469
.nodeset v(xbias_fol.st1a) = 1.58593
.nodeset v(xbias_fol.st1b) = 1.58593
.nodeset v(xbias_fol.st2a) = 0.0185549
.nodeset v(xbias_fol.st2b) = 0.0185549
.nodeset v(xbias_fol.xrp.rb) = 0.554307
.nodeset v(xbias_fol.st3a) = 1.58595
.nodeset v(xbias_fol.st3b) = 1.58595
.nodeset v(xbias_fol.st4a) = 0.0187584
.nodeset v(xbias_fol.st4b) = 0.0187584
.nodeset v(xbias_fol.dt) = 0.309936
.nodeset v(xbias_fol.dc1) = 0.421928
.nodeset v(xbias_fol.dc2) = 0.421076
.nodeset v(xbias_fol.dg) = 0.794267
.nodeset v(xbias_fol.ds3) = 1.45419
.nodeset v(xbias_fol.dd) = 0.942354
.nodeset v(xbias_fol.ds4) = 1.45323
.nodeset v(xbias_fol.xrd.rb) = 0.937116
.nodeset v(xbias_fol.xrf.rb) = 0.876385
