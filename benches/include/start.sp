* Known start
* Reset holds every enable low, so every latch starts with its cell on
* IOUTN. The toggle pair starts high.
.ic v(xdut.xcore.d0)=1.0 v(xdut.xcore.db0)={vdd}
.ic v(xdut.xcore.d1)=1.0 v(xdut.xcore.db1)={vdd}
.ic v(xdut.xcore.d2)=1.0 v(xdut.xcore.db2)={vdd}
.ic v(xdut.xcore.d3)=1.0 v(xdut.xcore.db3)={vdd}
.ic v(xdut.xcore.d4)=1.0 v(xdut.xcore.db4)={vdd}
.ic v(xdut.xcore.d5)=1.0 v(xdut.xcore.db5)={vdd}
.ic v(xdut.xcore.d6)=1.0 v(xdut.xcore.db6)={vdd}
.ic v(xdut.xcore.d7)=1.0 v(xdut.xcore.db7)={vdd}
.ic v(xdut.xcore.d8)=1.0 v(xdut.xcore.db8)={vdd}
.ic v(xdut.xcore.d9)=1.0 v(xdut.xcore.db9)={vdd}
.ic v(xdut.xcore.d10)=1.0 v(xdut.xcore.db10)={vdd}
.ic v(xdut.xcore.d11)=1.0 v(xdut.xcore.db11)={vdd}
.ic v(xdut.xcore.d12)=1.0 v(xdut.xcore.db12)={vdd}
.ic v(xdut.xcore.d13)=1.0 v(xdut.xcore.db13)={vdd}
.ic v(xdut.xcore.d14)=1.0 v(xdut.xcore.db14)={vdd}
.ic v(xdut.xcore.d15)=1.0 v(xdut.xcore.db15)={vdd}
.ic v(xdut.xcore.d16)=1.0 v(xdut.xcore.db16)={vdd}
.ic v(xdut.xcore.d17)=1.0 v(xdut.xcore.db17)={vdd}
.ic v(xdut.xcore.d18)=1.0 v(xdut.xcore.db18)={vdd}
.ic v(xdut.xcore.d19)=1.0 v(xdut.xcore.db19)={vdd}
.ic v(xdut.xcore.d20)=1.0 v(xdut.xcore.db20)={vdd}
.ic v(xdut.xcore.d21)=1.0 v(xdut.xcore.db21)={vdd}
.ic v(xdut.xcore.d22)=1.0 v(xdut.xcore.db22)={vdd}
.ic v(xdut.xcore.d23)=1.0 v(xdut.xcore.db23)={vdd}
.ic v(xdut.xcore.d24)=1.0 v(xdut.xcore.db24)={vdd}
.ic v(xdut.xcore.d25)=1.0 v(xdut.xcore.db25)={vdd}
.ic v(xdut.xcore.d26)=1.0 v(xdut.xcore.db26)={vdd}
.ic v(xdut.xcore.d27)=1.0 v(xdut.xcore.db27)={vdd}
.ic v(xdut.xcore.d28)=1.0 v(xdut.xcore.db28)={vdd}
.ic v(xdut.xcore.d29)=1.0 v(xdut.xcore.db29)={vdd}
.ic v(xdut.xcore.d30)=1.0 v(xdut.xcore.db30)={vdd}
.ic v(xdut.xcore.d31)=1.0 v(xdut.xcore.db31)={vdd}
.ic v(xdut.xcore.d32)=1.0 v(xdut.xcore.db32)={vdd}
.ic v(xdut.xcore.d33)=1.0 v(xdut.xcore.db33)={vdd}
.ic v(xdut.xcore.d34)=1.0 v(xdut.xcore.db34)={vdd}
.ic v(xdut.xcore.d35)=1.0 v(xdut.xcore.db35)={vdd}
.ic v(xdut.xcore.t)={vdd} v(xdut.xcore.tb)=1.0
