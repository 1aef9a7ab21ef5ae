* nodesets near the regulated point, for the loop (pumreg_loop) as xdut
* The bias has a second DC state, and damp carries no DC current, so Newton can land away
* from the regulated point without them.
.nodeset v(vout)=1.8 v(xdut.fb)=1.2 v(xdut.nb)=0.93 v(xdut.pb)={vdd-1.15}
+ v(xdut.ncas)=1.24 v(xdut.pcas)={vdd-1.45} v(xdut.xea.damp)={vdd}
+ v(xdut.xdriver.busy)=0 v(xdut.xdriver.enable)={vdd} v(xdut.xdriver.sscmp)=0.14
