* Output load
* 250 ohm of kit rppd from each output to ground (249.8 ohm at res_typ), the
* route to the next stage as a wire estimate, and the next stage's 1 pF input
* as kit MIM. The zero-volt sources read the output currents.
vsensep IOUTP LOADP 0
vsensen IOUTN LOADN 0
xloadp LOADP 0 SUB rppd w=10u l=9.35u m=1 b=0
xloadn LOADN 0 SUB rppd w=10u l=9.35u m=1 b=0
vsub SUB 0 0
xroutep IOUTP 0 cparasitic C=300f
xroutep2 IOUTN 0 cparasitic C=300f
xnextp IOUTP 0 cap_cmim w=25.8u l=25.8u m=1
xnextn IOUTN 0 cap_cmim w=25.8u l=25.8u m=1
