* step: full-scale step from code 0 to 1023, whole DAC

.include $ROOT/spice/idac_top.sp
.include $ROOT/build/benches/stim_step.sp
.include $ROOT/benches/include/whole.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(ioutp) v(ioutn) v(xdut.xcore.clka) v(xdut.xcore.vlo) v(xdut.xcore.xanalog.xarray.vbp) v(avdds) v(avdd) v(vdds) i(vsensep) i(vsensen) i(vavdd) i(vvdd)
save v(avss) v(xdut.xcore.xanalog.xarray.xlow.fd) v(xdut.xcore.xanalog.xarray.xlow.cg) v(xdut.xcore.xanalog.xarray.vlob) v(xdut.xcore.xanalog.xarray.xbias.vlor)
save v(xdut.xcore.vlol) v(xdut.xcore.xanalog.xarray.xlowl.fd) v(xdut.xcore.xanalog.xarray.xlowl.cg)

* Save every node of the hv devices
.include $ROOT/build/benches/step_hv_save.sp

* Cell stacks over the record
* Save VDS and Vdsat of every source quarter, cascode, switch and buffer, and
* both switch gates of each cell, from which the measurement tells the ON side.
* The 690 vectors make a table of about 28 MB at tt.
set stack = ( )
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  foreach quarter 0 1 2 3
    set stack = ( $stack @n.xdut.xcore.xanalog.xarray.xunary.xmq{$cell}_{$quarter}.nsg13_hv_pmos[vds] @n.xdut.xcore.xanalog.xarray.xunary.xmq{$cell}_{$quarter}.nsg13_hv_pmos[vdss] )
  end
  set stack = ( $stack @n.xdut.xcore.xanalog.xarray.xunary.xmc{$cell}.nsg13_hv_pmos[vds] @n.xdut.xcore.xanalog.xarray.xunary.xmc{$cell}.nsg13_hv_pmos[vdss] )
end
foreach cell 0 1 2 3 4
  set stack = ( $stack @n.xdut.xcore.xanalog.xarray.xbinary.xms{$cell}.nsg13_hv_pmos[vds] @n.xdut.xcore.xanalog.xarray.xbinary.xms{$cell}.nsg13_hv_pmos[vdss] )
  set stack = ( $stack @n.xdut.xcore.xanalog.xarray.xbinary.xmc{$cell}.nsg13_hv_pmos[vds] @n.xdut.xcore.xanalog.xarray.xbinary.xmc{$cell}.nsg13_hv_pmos[vdss] )
end
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35
  set stack = ( $stack v(xdut.xcore.xanalog.gp{$cell}) v(xdut.xcore.xanalog.gn{$cell}) )
  foreach device xmsp xmsn xmbp xmbn
    set stack = ( $stack @n.xdut.xcore.xanalog.xarray.xsw{$cell}.{$device}.nsg13_hv_pmos[vds] @n.xdut.xcore.xanalog.xarray.xsw{$cell}.{$device}.nsg13_hv_pmos[vdss] )
  end
end
save $stack

* Run and keep what the measurement reads
* XSPICE cuts trtol from 7 to 1 for the whole circuit once d_cosim is in it,
* which doubles the Newton iterations and moves no figure of the step bench
* (doc/notes/whole_dac_run_time.md), so the analog default is put back.
set xtrtol=7
tran 20p $&tstop 0 100p
rusage all
let vdiff = v(ioutp) - v(ioutn)
let clka = v(xdut.xcore.clka)
let vlo = v(xdut.xcore.vlo)
let vbp = v(xdut.xcore.xanalog.xarray.vbp)
let itot = i(vsensep) + i(vsensen)
let psupply = -v(avdds) * i(vavdd) - v(vdds) * i(vvdd)
wrdata step.txt vdiff clka vlo vbp itot psupply avdd

* Write the cell stacks
wrdata stack.txt $stack

* Report the worst terminal voltages of the thin-oxide devices on AVDD
* MF and MC share VLO in the low rail, and the replica follower MFR in the
* bias is diode-connected, so its VGD is zero. The latches' rail VLOL has its
* own MF and MC. The stdcells run from VDD.
let lv_fd = v(xdut.xcore.xanalog.xarray.xlow.fd)
let lv_cg = v(xdut.xcore.xanalog.xarray.xlow.cg)
let lv_vlob = v(xdut.xcore.xanalog.xarray.vlob)
let lv_vlor = v(xdut.xcore.xanalog.xarray.xbias.vlor)
let mf_vds_max_v = vecmax(abs(vlo - lv_fd))
let mf_vgs_max_v = vecmax(abs(vlo - lv_vlob))
let mf_vgd_max_v = vecmax(abs(lv_vlob - lv_fd))
let mc_vds_max_v = vecmax(abs(lv_fd - v(avss)))
let mc_vgs_max_v = vecmax(abs(lv_fd - lv_cg))
let mc_vgd_max_v = vecmax(abs(lv_cg - v(avss)))
let mfr_vds_max_v = vecmax(abs(lv_vlor - lv_vlob))
let lvl_vlo = v(xdut.xcore.vlol)
let lvl_fd = v(xdut.xcore.xanalog.xarray.xlowl.fd)
let lvl_cg = v(xdut.xcore.xanalog.xarray.xlowl.cg)
let mfl_vds_max_v = vecmax(abs(lvl_vlo - lvl_fd))
let mfl_vgs_max_v = vecmax(abs(lvl_vlo - lv_vlob))
let mfl_vgd_max_v = vecmax(abs(lv_vlob - lvl_fd))
let mcl_vds_max_v = vecmax(abs(lvl_fd - v(avss)))
let mcl_vgs_max_v = vecmax(abs(lvl_fd - lvl_cg))
let mcl_vgd_max_v = vecmax(abs(lvl_cg - v(avss)))
let lv_vds_max_v = max(max(max(mf_vds_max_v, mc_vds_max_v), mfr_vds_max_v), max(mfl_vds_max_v, mcl_vds_max_v))
let lv_vgs_max_v = max(max(max(mf_vgs_max_v, mc_vgs_max_v), mfr_vds_max_v), max(mfl_vgs_max_v, mcl_vgs_max_v))
let lv_vgd_max_v = max(max(mf_vgd_max_v, mc_vgd_max_v), max(mfl_vgd_max_v, mcl_vgd_max_v))
let lv_stress_max_v = max(max(lv_vds_max_v, lv_vgs_max_v), lv_vgd_max_v)
echo "lv_vds_max_v = $&lv_vds_max_v"
echo "lv_vgs_max_v = $&lv_vgs_max_v"
echo "lv_vgd_max_v = $&lv_vgd_max_v"
echo "lv_stress_max_v = $&lv_stress_max_v"

* Report the worst terminal voltage of the hv devices
* tools/hv_stress.py walks the netlists from idac_top and writes, for each
* distinct node pair across the d, g, s and b of every hv device, its worst
* voltage over the record, and the span of all their nodes. It reads the
* schematic of unary_array, whose quarter sources sit on the AVDD that the
* extraction splits into AVDD__cXrY pieces, microvolts apart.
.include $ROOT/build/benches/step_hv_measure.sp
let hv_over_avdd_mv = vecmax(hv_high - v(avdd)) * 1e3
let hv_under_avss_mv = vecmax(v(avss) - hv_low) * 1e3
echo "hv_over_avdd_mv = $&hv_over_avdd_mv"
echo "hv_under_avss_mv = $&hv_under_avss_mv"

* Time the run with the measurements
rusage all
.endc
.end
