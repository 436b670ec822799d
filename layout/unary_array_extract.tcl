# Extract the drawn unary array with its capacitance
# The make rule runs this in batch in the build folder, after
# layout/unary_array.tcl has written the cell and its device cells. Each
# device cell stays a subcircuit, so every finger keeps its own junction
# areas and each device keeps the layout's instance name, which is the
# schematic's; tools/merge_extracted.py then merges the fingers.
set out_dir $env(OUT_DIR)
cd $out_dir
load unary_array
select top cell
extract path extfiles
extract all
ext2spice lvs
ext2spice format ngspice
ext2spice hierarchy on
ext2spice cthresh 0
ext2spice -p extfiles -o unary_array_magic.spice
puts "unary_array: extracted"
quit -noprompt
