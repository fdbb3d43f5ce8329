* NODESETS
* Operating points of the three corners at code 12, copied from .op runs of this netlist. The
* pseudo-resistor and bias nodes have gigaohm paths, so without a close start the operating point
* can fail over to a transient one. pick() chooses by supply: 1.08 V slow_cold, 1.32 V fast_hot.
.func pick(typical, slow, fast) {vdd < 1.14 ? slow : (vdd > 1.26 ? fast : typical)}
* BIAS
.nodeset v(xdut.xbias.vp)={pick(0.727, 0.567, 0.893)}
.nodeset v(xdut.xbias.vn)={pick(0.183, 0.260, 0.116)}
.nodeset v(xdut.xbias.rs)={pick(0.074, 0.054, 0.094)}
.nodeset v(xdut.xbias.st)={pick(0.015, 0.003, 0.026)}
.nodeset v(xdut.xbias.vsum)={pick(0.375, 0.250, 0.489)}
.nodeset v(xdut.xbias.level)={pick(1.034, 0.988, 1.071)}
.nodeset v(xdut.xbias.nlow)={pick(0.243, 0.311, 0.182)}
.nodeset v(xdut.xbias.plow)={pick(0.911, 0.705, 1.122)}
.nodeset v(xdut.xbias.rds)={pick(0.651, 0.618, 0.647)}
.nodeset v(xdut.xbias.rdn)={pick(0.771, 0.965, 0.520)}
.nodeset v(xdut.xbias.rdb)={pick(0.649, 0.715, 0.549)}
.nodeset v(xdut.xbias.rss)={pick(0.415, 0.314, 0.478)}
.nodeset v(xdut.xbias.rsn)={pick(0.521, 0.619, 0.367)}
.nodeset v(xdut.xbias.rsb)={pick(0.413, 0.399, 0.392)}
.nodeset v(xdut.vcml)={pick(0.677, 0.609, 0.744)}
.nodeset v(xdut.vcmb)={pick(0.378, 0.341, 0.416)}
.nodeset v(xdut.vbn)={pick(0.486, 0.561, 0.393)}
.nodeset v(xdut.vctls)={pick(0.496, 0.495, 0.494)}
.nodeset v(xdut.vctln)={pick(0.613, 0.834, 0.379)}
.nodeset v(xdut.vctlb)={pick(0.493, 0.590, 0.404)}
* POWER-ON RESET, settled low
.nodeset v(xdut.xbias.ramp)={pick(1.199, 1.080, 1.313)} v(xdut.xbias.level)={pick(1.034, 0.988, 1.071)}
.nodeset v(xdut.xbias.hold)=0 v(xdut.xbias.x1)=0 v(xdut.xbias.x2)={vdd} v(xdut.por)=0
* LNA
.nodeset v(xdut.lnap)={pick(0.680, 0.571, 0.788)}
.nodeset v(xdut.lnan)={pick(0.680, 0.571, 0.788)}
.nodeset v(xdut.xlna.lsp)={pick(0.381, 0.219, 0.534)}
.nodeset v(xdut.xlna.lsn)={pick(0.381, 0.219, 0.534)}
.nodeset v(xdut.xlna.sump)={pick(0.385, 0.219, 0.577)}
.nodeset v(xdut.xlna.summ)={pick(0.385, 0.219, 0.577)}
.nodeset v(xdut.xlna.dcp)={pick(0.383, 0.219, 0.549)}
.nodeset v(xdut.xlna.dcn)={pick(0.383, 0.219, 0.549)}
.nodeset v(xdut.xlna.gnp)={pick(0.485, 0.561, 0.389)}
.nodeset v(xdut.xlna.gnm)={pick(0.485, 0.561, 0.389)}
.nodeset v(xdut.xlna.cmc)={pick(0.780, 0.595, 0.980)}
.nodeset v(xdut.xlna.xota.fold_p)={pick(0.313, 0.381, 0.254)}
.nodeset v(xdut.xlna.xota.fold_m)={pick(0.313, 0.381, 0.254)}
.nodeset v(xdut.xlna.xota.boost_p)={pick(0.639, 0.771, 0.525)}
.nodeset v(xdut.xlna.xota.boost_m)={pick(0.639, 0.771, 0.525)}
.nodeset v(xdut.xlna.xota.tail_n)={pick(0.219, 0.226, 0.183)}
.nodeset v(xdut.xlna.xota.tail_p)={pick(0.842, 0.737, 0.966)}
* BUFFER
.nodeset v(xdut.xbuf.sump)={pick(0.393, 0.351, 0.439)}
.nodeset v(xdut.xbuf.summ)={pick(0.393, 0.351, 0.439)}
.nodeset v(xdut.xbuf.dcp)={pick(0.391, 0.351, 0.433)}
.nodeset v(xdut.xbuf.dcn)={pick(0.391, 0.351, 0.433)}
.nodeset v(xdut.xbuf.cmc)={pick(0.327, 0.413, 0.247)}
.nodeset v(xdut.xbuf.xamp.firstp)={pick(0.338, 0.393, 0.293)}
.nodeset v(xdut.xbuf.xamp.firstn)={pick(0.338, 0.393, 0.293)}
.nodeset v(xdut.xbuf.xamp.tail)={pick(0.794, 0.810, 0.779)}
* OUTPUTS
.nodeset v(outp)={pick(0.389, 0.351, 0.428)} v(outn)={pick(0.389, 0.351, 0.428)}
