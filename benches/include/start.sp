* Known start
* Reset holds every enable low, so every latch starts with its cell on
* IOUTN. The toggle pair starts high. Only the high node of each pair is
* set, at AVDD, its own level: the low node finds VLO through the latch.
* A low node set to a fixed voltage drags VLO to it through 36 latches in
* the operating point (doc/notes/bench_start_vlo.md).
.ic v(xdut.xcore.db0)={vdd}
.ic v(xdut.xcore.db1)={vdd}
.ic v(xdut.xcore.db2)={vdd}
.ic v(xdut.xcore.db3)={vdd}
.ic v(xdut.xcore.db4)={vdd}
.ic v(xdut.xcore.db5)={vdd}
.ic v(xdut.xcore.db6)={vdd}
.ic v(xdut.xcore.db7)={vdd}
.ic v(xdut.xcore.db8)={vdd}
.ic v(xdut.xcore.db9)={vdd}
.ic v(xdut.xcore.db10)={vdd}
.ic v(xdut.xcore.db11)={vdd}
.ic v(xdut.xcore.db12)={vdd}
.ic v(xdut.xcore.db13)={vdd}
.ic v(xdut.xcore.db14)={vdd}
.ic v(xdut.xcore.db15)={vdd}
.ic v(xdut.xcore.db16)={vdd}
.ic v(xdut.xcore.db17)={vdd}
.ic v(xdut.xcore.db18)={vdd}
.ic v(xdut.xcore.db19)={vdd}
.ic v(xdut.xcore.db20)={vdd}
.ic v(xdut.xcore.db21)={vdd}
.ic v(xdut.xcore.db22)={vdd}
.ic v(xdut.xcore.db23)={vdd}
.ic v(xdut.xcore.db24)={vdd}
.ic v(xdut.xcore.db25)={vdd}
.ic v(xdut.xcore.db26)={vdd}
.ic v(xdut.xcore.db27)={vdd}
.ic v(xdut.xcore.db28)={vdd}
.ic v(xdut.xcore.db29)={vdd}
.ic v(xdut.xcore.db30)={vdd}
.ic v(xdut.xcore.db31)={vdd}
.ic v(xdut.xcore.db32)={vdd}
.ic v(xdut.xcore.db33)={vdd}
.ic v(xdut.xcore.db34)={vdd}
.ic v(xdut.xcore.db35)={vdd}
.ic v(xdut.xcore.t)={vdd}

* Set the toggle stage
* It has no reset. Left alone, the operating point finds it between its
* states with T and TB both high, and every driver's XOR then ties its
* latch outputs together. Its master holds while CLK is low and the slave
* follows, and its low rail is AVSS, so both nodes of each pair are set.
.ic v(xdut.xcore.xclktree.m)=0 v(xdut.xcore.xclktree.mb)={vdd}
.ic v(xdut.xcore.xclktree.s)=0 v(xdut.xcore.xclktree.sb)={vdd}
