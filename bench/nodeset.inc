* nodesets near the regulated point, for the regulator as xdut
* The bias has a second DC state, and damp carries no DC current, so Newton can land away
* from the regulated point without them.
.nodeset v(vout)=1.8 v(xdut.xloop.fb)=1.2 v(xdut.xloop.nb)=0.93 v(xdut.xloop.pb)={vdd-1.15}
+ v(xdut.xloop.ncas)=1.24 v(xdut.xloop.pcas)={vdd-1.45} v(xdut.xloop.xea.damp)={vdd}
+ v(xdut.xloop.xdriver.busy)=0 v(xdut.xloop.xdriver.enable)={vdd} v(xdut.xloop.xdriver.sscmp)=0.14
