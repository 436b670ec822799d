# Clock tree return rail

With the clock tree between AVDD and VLO, the step bench at tt showed the full-scale output dipping by 12 LSB at every update and by 3 LSB half a period later, when CLKA rises. VLO kicked by 116 mV, and the settling figure was 33.6 ns because the output never stayed in the 0.5 LSB band (`benches/step.sp`, tt, schematic).

## Cause

Every ON switch has its gate at VLO, so its source (SRC) follows VLO. A kick on VLO charges the 28 fF of every SRC node and moves the steered current until VLO recovers. The clock tree's buffers returned about 5 pC a cycle into VLO, as much as the 36 drivers and latches together, and half of it arrived at the rising edge of CLKA, in the middle of the settling window.

## Fix

The tree's low rail is tied to AVSS in `idac_core`, so CLKA, CLKAB and the toggle pair swing from 0 to AVDD. The latch's clocked NMOS have their sources at VLO, and a gate at 0 V turns them off harder. The transmission gates of the driver's dummy path take the wider swing the same way. The step bench at tt then gave a 53 mV VLO kick, a 5.6 LSB dip for about 1 ns at each update, under 0.6 LSB for the rest of the period, and a settling time of 6.0 ns.

The remaining dip comes from the drivers and latches, which still return their charge into VLO. It is the same at every update, whether the code changes or not, so it is read as part of the next update and not of the step before it. It is listed as open under vlo_kick in `signoff/pending`.
