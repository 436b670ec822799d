# idac_digital synthesis

yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty "$pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
set out [expr {[info exists ::env(LOGIC_BUILD)] ? $::env(LOGIC_BUILD) : "build/logic"}]

# Read and elaborate
read_liberty -lib $liberty
read_slang logic/idac_digital.sv --top idac_digital
hierarchy -check -top idac_digital

# Map to the kit cells
synth -top idac_digital -flatten

# Turn the falling-edge register into rising-edge flops behind a clock inverter
# The kit has no falling-edge flop, and this dfflibmap does not invert clocks
# itself. dfflegalize adds one inverter for each flop, so merge them into one.
dfflegalize -cell {$_DFF_PN0_} 01
opt_merge
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# Tie constants through tie cells
# The macro's flow must see a driver on TEST_BUSY rather than a bare assign.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge

# Check and report
check -assert
tee -o $out/idac_digital_stat.txt stat -liberty $liberty

# Write the netlist
write_verilog -noattr -noexpr -nohex -nodec $out/idac_digital_syn.v
