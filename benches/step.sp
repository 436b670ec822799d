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

* Save every node of the hv devices
* Slice, driver and switch nodes are named from the instance with $k ending
* before the next variable, because ngspice reads a dot as part of a name.
set slices = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 )
set unary = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 )
set hv_shared = ( avdd avss vdd vss iref ioutp ioutn xdut.xcore.clkb xdut.xcore.clkh xdut.xcore.clkhb xdut.xcore.clka xdut.xcore.clkab xdut.xcore.t xdut.xcore.tb xdut.xcore.vlo xdut.xcore.xanalog.xarray.avddu xdut.xcore.xanalog.xarray.avddb xdut.xcore.xanalog.xarray.avddr xdut.xcore.xanalog.xarray.vbp xdut.xcore.xanalog.xarray.vbc xdut.xcore.xanalog.xarray.vbuf xdut.xcore.xanalog.xarray.vka xdut.xcore.xanalog.xarray.vlob xdut.xcore.xanalog.xarray.xlow.cg xdut.xcore.xanalog.xarray.xlow.fd xdut.xcore.vlol xdut.xcore.xanalog.xarray.xlowl.cg xdut.xcore.xanalog.xarray.xlowl.fd )
set hv_slice = ( .enb .sp .sn .xshift.a .xshift.a_assist .xshift.a_late .xshift.b .xshift.b_assist .xshift.b_late .xshift.inb .xlatch.ma_dn .xlatch.ma_dp .xlatch.ma_kn .xlatch.ma_kp .xlatch.mb_dn .xlatch.mb_dp .xlatch.mb_kn .xlatch.mb_kp )
set hv_driver = ( .dgn .dgp .mdn_pu .mdp_pu .mn_pu .mp_pu .x .xb )
set hv_bias = ( nb nk nr pb pr sc sq t ts tx vlor xu y yc z )
set hv_shifter = ( a a_assist a_late b b_assist b_late inb )
set hv_tree = ( mma_dn mma_dp mma_kn mma_kp mmb_dn mmb_dp mmb_kn mmb_kp msa_dn msa_dp msa_kn msa_kp msb_dn msb_dp msb_kn msb_kp clka_pre clkab_pre m mb s sb t_pre tb_pre )
foreach node $hv_shared
  save v($node)
end
foreach k $slices
  foreach node xdut.xcore.d$k xdut.xcore.db$k xdut.xcore.xanalog.gp$k xdut.xcore.xanalog.gn$k xdut.xcore.xanalog.xarray.src$k
    save v($node)
  end
  foreach n $hv_slice
    save v(xdut.xcore.xslice$k$n)
  end
  foreach n $hv_driver
    save v(xdut.xcore.xanalog.xdrv$k$n)
  end
  foreach n .nn .np
    save v(xdut.xcore.xanalog.xarray.xsw$k$n)
  end
end
foreach k $unary
  save v(xdut.xcore.xanalog.xarray.xunary.n$k)
end
foreach k 0 1 2 3 4
  save v(xdut.xcore.xanalog.xarray.xbinary.n$k)
end
foreach n $hv_bias
  save v(xdut.xcore.xanalog.xarray.xbias.$n)
end
foreach n $hv_shifter
  save v(xdut.xcore.xclkshift.$n)
end
foreach n $hv_tree
  save v(xdut.xcore.xclktree.$n)
end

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
* Every terminal of every hv device is one of the nodes saved above, so the
* spread from the highest to the lowest of them at each instant bounds the
* voltage across any terminal pair. A node that cannot be read stops the run.
let hv_high = v(avdd)
let hv_low = v(avss)
let hv_tried = 0
let hv_found = 0
foreach node $hv_shared
  let hv_high = max(hv_high, v($node))
  let hv_low = min(hv_low, v($node))
  let hv_found = hv_found + length(v($node)) / length(time)
  let hv_tried = hv_tried + 1
end
foreach k $slices
  foreach node xdut.xcore.d$k xdut.xcore.db$k xdut.xcore.xanalog.gp$k xdut.xcore.xanalog.gn$k xdut.xcore.xanalog.xarray.src$k
    let hv_high = max(hv_high, v($node))
    let hv_low = min(hv_low, v($node))
    let hv_found = hv_found + length(v($node)) / length(time)
    let hv_tried = hv_tried + 1
  end
  foreach n $hv_slice
    let hv_high = max(hv_high, v(xdut.xcore.xslice$k$n))
    let hv_low = min(hv_low, v(xdut.xcore.xslice$k$n))
    let hv_found = hv_found + length(v(xdut.xcore.xslice$k$n)) / length(time)
    let hv_tried = hv_tried + 1
  end
  foreach n $hv_driver
    let hv_high = max(hv_high, v(xdut.xcore.xanalog.xdrv$k$n))
    let hv_low = min(hv_low, v(xdut.xcore.xanalog.xdrv$k$n))
    let hv_found = hv_found + length(v(xdut.xcore.xanalog.xdrv$k$n)) / length(time)
    let hv_tried = hv_tried + 1
  end
  foreach n .nn .np
    let hv_high = max(hv_high, v(xdut.xcore.xanalog.xarray.xsw$k$n))
    let hv_low = min(hv_low, v(xdut.xcore.xanalog.xarray.xsw$k$n))
    let hv_found = hv_found + length(v(xdut.xcore.xanalog.xarray.xsw$k$n)) / length(time)
    let hv_tried = hv_tried + 1
  end
end
foreach k $unary
  let hv_high = max(hv_high, v(xdut.xcore.xanalog.xarray.xunary.n$k))
  let hv_low = min(hv_low, v(xdut.xcore.xanalog.xarray.xunary.n$k))
  let hv_found = hv_found + length(v(xdut.xcore.xanalog.xarray.xunary.n$k)) / length(time)
  let hv_tried = hv_tried + 1
end
foreach k 0 1 2 3 4
  let hv_high = max(hv_high, v(xdut.xcore.xanalog.xarray.xbinary.n$k))
  let hv_low = min(hv_low, v(xdut.xcore.xanalog.xarray.xbinary.n$k))
  let hv_found = hv_found + length(v(xdut.xcore.xanalog.xarray.xbinary.n$k)) / length(time)
  let hv_tried = hv_tried + 1
end
foreach n $hv_bias
  let hv_high = max(hv_high, v(xdut.xcore.xanalog.xarray.xbias.$n))
  let hv_low = min(hv_low, v(xdut.xcore.xanalog.xarray.xbias.$n))
  let hv_found = hv_found + length(v(xdut.xcore.xanalog.xarray.xbias.$n)) / length(time)
  let hv_tried = hv_tried + 1
end
foreach n $hv_shifter
  let hv_high = max(hv_high, v(xdut.xcore.xclkshift.$n))
  let hv_low = min(hv_low, v(xdut.xcore.xclkshift.$n))
  let hv_found = hv_found + length(v(xdut.xcore.xclkshift.$n)) / length(time)
  let hv_tried = hv_tried + 1
end
foreach n $hv_tree
  let hv_high = max(hv_high, v(xdut.xcore.xclktree.$n))
  let hv_low = min(hv_low, v(xdut.xcore.xclktree.$n))
  let hv_found = hv_found + length(v(xdut.xcore.xclktree.$n)) / length(time)
  let hv_tried = hv_tried + 1
end
if hv_found <> hv_tried
  echo "ERROR: an hv node is missing from the record"
  quit 1
end
let hv_stress_max_v = vecmax(hv_high - hv_low)
let hv_over_avdd_mv = vecmax(hv_high - v(avdd)) * 1e3
let hv_under_avss_mv = vecmax(v(avss) - hv_low) * 1e3
echo "hv_nodes = $&hv_tried"
echo "hv_over_avdd_mv = $&hv_over_avdd_mv"
echo "hv_under_avss_mv = $&hv_under_avss_mv"
echo "hv_stress_max_v = $&hv_stress_max_v"
.endc
.end
