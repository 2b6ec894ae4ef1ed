# Yosys: the register file's control to sg13g2_stdcell; the cemgen cells stay black boxes.
# yosys -c flow/synth.tcl, from the project's root; writes build/block/rf4x4.v
yosys -import
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set lib $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set top rf4x4

# READ
read_liberty -lib $lib
foreach v [lsort [glob verilog/cem_*.v]] { read_verilog -lib $v }
read_verilog flow/gen/rf_array_4x4.v
read_verilog flow/rf4x4.v
hierarchy -check -top $top

# MAP
# flattened names join levels with _ so that no net name needs escaping
yosys proc
flatten -separator _ -noscopeinfo
synth -top $top
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
# check warns of the bank T read bitlines, which are tri-state buses with one driver a bit per word
check
stat -liberty $lib
exec mkdir -p build/block
write_verilog -noattr -noexpr -nohex -nodec build/block/$top.v
