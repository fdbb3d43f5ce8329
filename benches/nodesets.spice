* NODESETS
* The pseudo-resistor nodes have gigaohm paths, so the operating point is guided to the state that
* the power-on reset leaves.
.nodeset v(xdut.xbias.vp)={vdd-0.5} v(xdut.xbias.vn)=0.25
.nodeset v(xdut.lnap)={0.56*vdd} v(xdut.lnan)={0.56*vdd}
.nodeset v(xdut.xlna.lsp)={0.56*vdd-0.3} v(xdut.xlna.lsn)={0.56*vdd-0.3}
.nodeset v(xdut.xlna.sump)={0.56*vdd-0.3} v(xdut.xlna.summ)={0.56*vdd-0.3}
.nodeset v(xdut.xlna.dcp)={0.56*vdd-0.3} v(xdut.xlna.dcn)={0.56*vdd-0.3}
.nodeset v(xdut.xlna.gnp)=0.48 v(xdut.xlna.gnm)=0.48
.nodeset v(xdut.xbuf.sump)=0.37 v(xdut.xbuf.summ)=0.37 v(xdut.xbuf.dcp)=0.37 v(xdut.xbuf.dcn)=0.37
.nodeset v(outp)=0.37 v(outn)=0.37
