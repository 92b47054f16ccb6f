* pump nodes at an output of {vpreset}: stage outputs evenly spaced, branches low, auxiliary nodes on their stage outputs
.param stage={(vpreset - vdd)/5}
.ic v(vout)={vpreset}
.ic v(xdut.xpump.xcore.s1)={vdd + stage} v(xdut.xpump.xcore.s2)={vdd + 2*stage}
.ic v(xdut.xpump.xcore.s3)={vdd + 3*stage} v(xdut.xpump.xcore.s4)={vdd + 4*stage}
.ic v(xdut.xpump.xcore.a1)={vdd} v(xdut.xpump.xcore.b1)={vdd}
.ic v(xdut.xpump.xcore.a2)={vdd + stage} v(xdut.xpump.xcore.b2)={vdd + stage}
.ic v(xdut.xpump.xcore.a3)={vdd + 2*stage} v(xdut.xpump.xcore.b3)={vdd + 2*stage}
.ic v(xdut.xpump.xcore.a4)={vdd + 3*stage} v(xdut.xpump.xcore.b4)={vdd + 3*stage}
.ic v(xdut.xpump.xcore.a5)={vdd + 4*stage} v(xdut.xpump.xcore.b5)={vdd + 4*stage}
.ic v(xdut.xpump.xcore.ca1)={vdd + stage} v(xdut.xpump.xcore.cb1)={vdd + stage}
.ic v(xdut.xpump.xcore.ca2)={vdd + 2*stage} v(xdut.xpump.xcore.cb2)={vdd + 2*stage}
.ic v(xdut.xpump.xcore.ca3)={vdd + 3*stage} v(xdut.xpump.xcore.cb3)={vdd + 3*stage}
.ic v(xdut.xpump.xcore.ca4)={vdd + 4*stage} v(xdut.xpump.xcore.cb4)={vdd + 4*stage}
.ic v(xdut.xpump.xcore.ca5)={vpreset} v(xdut.xpump.xcore.cb5)={vpreset}
.ic v(xdut.xpump.vrail)=1.0 v(xdut.xpump.da)=0 v(xdut.xpump.db)=0
.ic v(xdut.xpump.dc)=1.0 v(xdut.xpump.dd)=1.0

* phase generator logic at rest: no slot selected, branch A next
.ic v(xdut.xpump.xphasegen.ga)=0 v(xdut.xpump.xphasegen.gb)=0
.ic v(xdut.xpump.xphasegen.tog)=0 v(xdut.xpump.xphasegen.togn)={vdd}
