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

* Start from the bias
* The SRC nodes are fed by cascodes, so Newton from zero throws them far
* off, and without these the reset operating point at tt did not converge.
.nodeset v(xdut.xcore.xanalog.xarray.vbp)={vdd - 1.18} v(xdut.xcore.xanalog.xarray.vbc)={vdd - 1.84} v(xdut.xcore.xanalog.xarray.vka)={vdd - 1.2}
* Set VLOL as VLO is set. Without it, gmin stepping at slow_cold finds both
* rails near 0 V and the transient stops within the first picosecond.
.nodeset v(xdut.xcore.vlo)=1.0 v(xdut.xcore.vlol)=1.0 v(iref)=0.69 v(ioutp)=0 v(ioutn)=0.53
.nodeset v(xdut.xcore.xanalog.xarray.src0)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src1)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src2)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src3)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src4)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src5)={vdd - 1.0}
.nodeset v(xdut.xcore.xanalog.xarray.src6)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src7)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src8)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src9)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src10)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src11)={vdd - 1.0}
.nodeset v(xdut.xcore.xanalog.xarray.src12)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src13)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src14)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src15)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src16)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src17)={vdd - 1.0}
.nodeset v(xdut.xcore.xanalog.xarray.src18)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src19)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src20)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src21)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src22)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src23)={vdd - 1.0}
.nodeset v(xdut.xcore.xanalog.xarray.src24)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src25)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src26)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src27)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src28)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src29)={vdd - 1.0}
.nodeset v(xdut.xcore.xanalog.xarray.src30)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src31)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src32)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src33)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src34)={vdd - 1.0} v(xdut.xcore.xanalog.xarray.src35)={vdd - 1.0}
